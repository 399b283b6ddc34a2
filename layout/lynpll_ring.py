"""Ring oscillator layout"""

import math
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "lynpll_ring.sp"
OUTPUT = ROOT / "build" / "gds" / "lynpll_ring.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABEL_PURPOSE = 5
SPACING = {"poly": 0.21, "li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

GRID = 0.005
CONTACT = 0.29          # licon with 0.06 of diffusion on each side
ENDCAP = 0.13
LVT_GAP = 0.42          # Magic's lvtn.3b wants 0.415 of diffusion between an lvt and a standard gate
GATE_CONTACT = 0.35     # poly contact centre beyond the diffusion edge
PAIR_CONTACT = 0.45     # the same where a drain contact column runs beside the gate
TRACK = 0.56            # met2 track pitch
LINE = 0.26             # met2 line and met1 stub width
STRAP = 0.2             # output straps and r bus lines are thin to keep the ring's nodes light
BUS_LINE = 0.14
RISER_PITCH = 0.9


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def read_schematic(path):
    """Every X line by (subcircuit, name): its nets, model, w and l."""
    devices, subcircuit = {}, None
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subcircuit = words[1]
        elif words[0].lower() == ".ends":
            subcircuit = None
        elif words[0][0] in "Xx" and subcircuit:
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            devices[subcircuit, words[0]] = {"nets": nets[:-1], "model": nets[-1],
                                             "w": float(params.get("w", 0)), "l": float(params.get("l", 0))}
    return devices


DEVICES = read_schematic(SCHEMATIC)
CELL = "lynpll_ring_cell"
TOP = "lynpll_ring"


def cell_device(name):
    return DEVICES[CELL, name]


def top_device(name):
    return DEVICES[TOP, name]


class Drawing:
    """Rectangles on kit layers. Metal and poly keep their net for the short check."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.shapes = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, purpose = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=purpose))
        if layer in SPACING:
            self.shapes.append((layer, x0, y0, x1, y1, net))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[layer][0], texttype=LABEL_PURPOSE))

    def hline(self, layer, y, x0, x1, width, net):
        self.rect(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2, net)

    def vline(self, layer, x, y0, y1, width, net):
        self.rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1), net)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many cuts as fit in the box, centred in it."""
        columns = max(1, math.floor((x1 - x0 - size) / (size + space) + 1e-6) + 1)
        rows = max(1, math.floor((y1 - y0 - size) / (size + space) + 1e-6) + 1)
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * (size + space))
                y = snap(bottom + row * (size + space))
                self.rect(layer, x, y, x + size, y + size)

    def short_check(self):
        """Shapes of different nets on one layer that touch or sit closer than the layer's spacing."""
        problems = []
        for layer, space in SPACING.items():
            shapes = sorted((s for s in self.shapes if s[0] == layer and s[5] is not None), key=lambda s: s[1])
            for index, a in enumerate(shapes):
                for b in shapes[index + 1:]:
                    if b[1] >= a[3] + space:
                        break
                    if a[5] == b[5]:
                        continue
                    dx = max(0.0, b[1] - a[3], a[1] - b[3])
                    dy = max(0.0, b[2] - a[4], a[2] - b[4])
                    if math.hypot(dx, dy) < space - 1e-6:
                        problems.append(f"{layer}: {a[5]} at {a[1:5]} and {b[5]} at {b[1:5]}")
        return problems


def poly_contact(d, x, y, net):
    d.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.rect("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165, net)
    d.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    d.rect("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165, net)
    d.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.rect("met1", x - 0.15, y - 0.175, x + 0.15, y + 0.175, net)


def via1(d, x, y, net):
    d.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
    d.rect("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13, net)


def via2(d, x, y, net):
    d.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.rect("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15, net)
    d.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)


def via3(d, x, y, net):
    d.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)
    d.rect("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)


def strip(d, u0, v0, parts, orient="h"):
    """A diffusion strip along u with its gates and contacts; v runs across it, u is x unless orient is "v".

    parts: ("c", net, length[, (v_lo, v_hi) that bounds the mcons]), ("g", device key, net) or ("s", length).
    Returns the u range of each gate, the met1 box of each contact and the strip's far end.
    """
    def box(layer, ua, va, ub, vb, net=None):
        if orient == "h":
            d.rect(layer, ua, va, ub, vb, net)
        else:
            d.rect(layer, va, ua, vb, ub, net)

    widths = {DEVICES[part[1]]["w"] for part in parts if part[0] == "g"}
    if len(widths) != 1:
        sys.exit(f"devices that share a strip must be equally wide: {[p[1][1] for p in parts if p[0] == 'g']}")
    width = widths.pop()
    gates, contacts, u = [], [], u0
    for part in parts:
        if part[0] == "g":
            length = DEVICES[part[1]]["l"]
            box("poly", u, v0 - ENDCAP, u + length, v0 + width + ENDCAP, part[2])
            gates.append((snap(u), snap(u + length)))
        elif part[0] == "s":
            length = part[1]
        else:
            length = part[2]
            middle = u + length / 2

            # Fill the width with licons, then the li or the given span with mcons
            count = max(1, math.floor((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
            first = v0 + (width - (2 * count - 1) * 0.17) / 2
            for index in range(count):
                start = snap(first + index * 0.34)
                box("licon", middle - 0.085, start, middle + 0.085, start + 0.17)
            li = (first - 0.09, first + (2 * count - 1) * 0.17 + 0.09)
            box("li", middle - 0.085, li[0], middle + 0.085, li[1], part[1])
            span = (max(li[0], part[3][0]), min(li[1], part[3][1])) if len(part) > 3 else li
            mcons = max(1, math.floor((span[1] - span[0] - 0.17) / 0.36 + 1e-6) + 1)
            low = (span[0] + span[1] - (2 * mcons - 1) * 0.17 - (mcons - 1) * 0.02) / 2
            for index in range(mcons):
                start = snap(low + index * 0.36)
                box("mcon", middle - 0.085, start, middle + 0.085, start + 0.17)

            # Keep the met1 above its minimum area
            m1 = [low - 0.06, low + (mcons - 1) * 0.36 + 0.17 + 0.06]
            if m1[1] - m1[0] < 0.35:
                m1 = [(m1[0] + m1[1]) / 2 - 0.175, (m1[0] + m1[1]) / 2 + 0.175]
            box("met1", middle - LINE / 2, m1[0], middle + LINE / 2, m1[1], part[1])
            contacts.append((middle - LINE / 2, m1[0], middle + LINE / 2, m1[1]) if orient == "h"
                            else (m1[0], middle - LINE / 2, m1[1], middle + LINE / 2))
        u += length
    box("diff", u0, v0, u, v0 + width)
    return gates, [tuple(snap(value) for value in contact) for contact in contacts], snap(u)


def tap_row(d, kind, x0, y0, x1, y1, net):
    """A tap strip contacted along its length, n or p."""
    d.rect("tap", x0, y0, x1, y1)
    d.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.rect("li", x0, y0, x1, y1, net)
    if x1 - x0 >= y1 - y0:
        d.cuts("licon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06, 0.17, 0.17)
        d.cuts("mcon", x0 + 0.1, y0, x1 - 0.1, y1, 0.17, 0.19)
    else:
        d.cuts("licon", x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12, 0.17, 0.17)
        d.cuts("mcon", x0, y0 + 0.1, x1, y1 - 0.1, 0.17, 0.19)


# Delay cell

LEGS = [  # top to bottom, each with its control contact in the gap above it
    ("XMCFP", "XMIFP", "XMCFN", "XMIFN", "vctrl"),
    ("XMC1P", "XMI1P", "XMC1N", "XMI1N", "g1"),
    ("XMC2P", "XMI2P", "XMC2N", "XMI2N", "g2"),
    ("XMC4P", "XMI4P", "XMC4N", "XMI4N", "g4"),
]
PORTS = ["inp", "inn", "skewp", "skewn", "outp", "outn", "vctrl", "g1", "g2", "g4", "run", "stop", "vddr", "vss"]
LEG_GAP = 0.9
PAIR_MIDDLE = 0.5       # keeps the input pair's gate contacts apart
STOP_MIDDLE = 0.8       # lets the vss strap pass between the stop devices' gate contacts

control_length = max(cell_device(leg[0])["l"] for leg in LEGS)
input_length = max(cell_device(leg[1])["l"] for leg in LEGS)
input_inner = snap(CONTACT / 2 + control_length + LVT_GAP)
drain_inner = snap(input_inner + input_length)
leg_half = snap(drain_inner + CONTACT)
drain_x = snap(drain_inner + CONTACT / 2)
control_x = snap(max(CONTACT / 2 + control_length / 2, LINE / 2 + 0.14 + 0.15 + 0.08))
skew_x = snap(drain_x - 0.47)
footer_width = cell_device("XMT")["w"]
footer_contact_x = snap(max(footer_width / 2 + 0.37, drain_x + 0.47))
PITCH = snap(max(footer_width + 0.9, 2 * leg_half + 1.4))


def leg_parts(leg, nets):
    """One leg pair in a strip: P half's drain, input, control, the shared vddr source, then the N half mirrored."""
    control_p, input_p, control_n, input_n, gate = leg
    parts = [("c", nets["outp"], CONTACT)]
    for control, inputs, skew in ((control_p, input_p, "skewn"), (control_n, input_n, "skewp")):
        spare = snap(drain_inner - input_inner - cell_device(inputs)["l"])
        gap = snap(input_inner - CONTACT / 2 - cell_device(control)["l"])
        run = [("s", spare)] if spare > 0 else []
        run += [("g", (CELL, inputs), nets[skew]), ("s", gap), ("g", (CELL, control), nets[gate])]
        parts += run + [("c", "vddr", CONTACT)] if control == control_p else run[::-1]
    return parts + [("c", nets["outn"], CONTACT)]


def drains_to_straps(d, xc, contacts, nets):
    for contact, side, port in ((contacts[0], -1, "outp"), (contacts[-1], 1, "outn")):
        middle = (contact[1] + contact[3]) / 2
        strap = xc + side * drain_x
        d.rect("met1", min(contact[0], strap), middle - 0.13, max(contact[2], strap), middle + 0.13, nets[port])


def ring_cell(d, xc, nets, plan):
    """One delay cell centred on xc; nets maps the cell's ports to the ring's nets."""
    left = xc - leg_half

    # Draw the stop device and its load twin, gates contacted above
    y = plan["stop"]
    parts = [("c", nets["outp"], CONTACT), ("g", (CELL, "XMSP"), nets["vss"]), ("c", nets["vss"], STOP_MIDDLE),
             ("g", (CELL, "XMSN"), nets["stop"]), ("c", nets["outn"], CONTACT)]
    length = 2 * CONTACT + 2 * cell_device("XMSN")["l"] + STOP_MIDDLE
    gates, contacts, _ = strip(d, xc - length / 2, y, parts)
    top = y + cell_device("XMSN")["w"]
    gate_y = snap(top + PAIR_CONTACT)
    d.rect("met1", contacts[1][0], plan["vss_rail"][1] - 0.1, contacts[1][2], plan["footer"] + 0.1, "vss")
    for (g0, g1), net in zip(gates, (nets["vss"], nets["stop"])):
        d.rect("poly", g0, top, g1, gate_y, net)
        poly_contact(d, (g0 + g1) / 2, gate_y, net)
        if net == "vss":
            d.vline("met1", (g0 + g1) / 2, gate_y, plan["footer"] + 0.1, 0.3, "vss")
        else:
            via1(d, (g0 + g1) / 2, gate_y, net)
            plan["lines"].setdefault(net, []).append(((g0 + g1) / 2, gate_y))
    drains_to_straps(d, xc, contacts, nets)

    # Draw the footer across the cell, its gate contacted on the right
    y = plan["footer"]
    tail = "tail_" + nets["outp"]
    inside = (xc - drain_x + 0.4, xc + drain_x - 0.4)
    parts = [("c", "vss", CONTACT, inside), ("g", (CELL, "XMT"), nets["run"]), ("c", tail, CONTACT, inside)]
    gates, _, footer_top = strip(d, y, xc - footer_width / 2, parts, orient="v")
    gate_y = (gates[0][0] + gates[0][1]) / 2
    d.rect("poly", xc + footer_width / 2, gates[0][0], xc + footer_contact_x, gates[0][1], nets["run"])
    poly_contact(d, xc + footer_contact_x, gate_y, nets["run"])
    via1(d, xc + footer_contact_x, gate_y, nets["run"])
    plan["lines"].setdefault(nets["run"], []).append((xc + footer_contact_x, gate_y))

    # Draw the input pair around the tail, gates contacted above
    y = plan["pair"]
    parts = [("c", nets["outp"], CONTACT), ("g", (CELL, "XM2"), nets["inn"]), ("c", tail, PAIR_MIDDLE),
             ("g", (CELL, "XM1"), nets["inp"]), ("c", nets["outn"], CONTACT)]
    length = 2 * CONTACT + 2 * cell_device("XM1")["l"] + PAIR_MIDDLE
    gates, contacts, _ = strip(d, xc - length / 2, y, parts)
    top = y + cell_device("XM1")["w"]
    d.rect("lvtn", xc - length / 2 + 0.1, y - 0.25, xc + length / 2 - 0.1, top + 0.25)
    d.rect("met1", contacts[1][0], contacts[1][1], contacts[1][2], footer_top - 0.1, tail)
    drains_to_straps(d, xc, contacts, nets)
    gate_y = snap(top + PAIR_CONTACT)
    for (g0, g1), port in zip(gates, ("inn", "inp")):
        d.rect("poly", g0, top, g1, gate_y, nets[port])
        poly_contact(d, (g0 + g1) / 2, gate_y, nets[port])
        plan["bus"].append((nets[port], (g0 + g1) / 2, gate_y))

    # Draw the legs, P half on the left, and join the inputs down the stack
    lowest = plan["legs"][-1][0]
    for index, (leg, (y0, y1)) in enumerate(zip(LEGS, plan["legs"])):
        gates, _, _ = strip(d, left, y0, leg_parts(leg, nets))
        contact_y = snap(y1 + GATE_CONTACT)
        for g0, g1 in (gates[1], gates[2]):
            x = xc + control_x if g0 > xc else xc - control_x
            d.rect("poly", g0, y1, g1, contact_y, nets[leg[4]])
            d.rect("poly", min(g0, x), contact_y - 0.165, max(g1, x), contact_y + 0.165, nets[leg[4]])
            poly_contact(d, x, contact_y, nets[leg[4]])
            via1(d, x, contact_y, nets[leg[4]])
        if index:
            for (g0, g1), port in ((gates[0], "skewn"), (gates[3], "skewp")):
                d.rect("poly", g0, y1, g1, plan["legs"][index - 1][0], nets[port])
    d.rect("lvtn", xc - input_inner + LVT_GAP / 2, lowest - 0.3, xc + input_inner - LVT_GAP / 2,
           plan["legs"][0][1] + 0.3)
    d.rect("psdm", left - 0.125, lowest - 0.125, xc + leg_half + 0.125,
           plan["latch"] + cell_device("XM3")["w"] + 0.125)
    d.rect("met1", xc - LINE / 2, lowest, xc + LINE / 2, plan["vddr_rail"][0] + 0.1, "vddr")

    # Bring the skewed inputs out below the lowest leg
    for side, port in ((-1, "skewn"), (1, "skewp")):
        inner, outer = xc + side * input_inner, xc + side * drain_inner
        d.rect("poly", inner, lowest, outer, plan["skew"], nets[port])
        d.rect("poly", outer, plan["skew"] - 0.165, xc + side * skew_x, plan["skew"] + 0.165, nets[port])
        poly_contact(d, xc + side * skew_x, plan["skew"], nets[port])
        plan["bus"].append((nets[port], xc + side * skew_x, plan["skew"]))

    # Draw the latch and cross its gates over to the far output in met2
    y = plan["latch"]
    middle = 2 * (drain_inner - cell_device("XM3")["l"])
    parts = [("c", nets["outp"], CONTACT), ("g", (CELL, "XM4"), nets["outn"]), ("c", "vddr", middle),
             ("g", (CELL, "XM3"), nets["outp"]), ("c", nets["outn"], CONTACT)]
    gates, _, _ = strip(d, left, y, parts)
    top = y + cell_device("XM3")["w"]
    for (g0, g1), side, level, port in ((gates[0], -1, plan["cross"][0], "outn"),
                                        (gates[1], 1, plan["cross"][1], "outp")):
        net, outer = nets[port], g0 if side < 0 else g1
        d.rect("poly", g0, top, g1, level, net)
        d.rect("poly", outer, level - 0.165, xc + side * skew_x, level + 0.165, net)
        poly_contact(d, xc + side * skew_x, level, net)
        via1(d, xc + side * skew_x, level, net)
        via1(d, xc - side * drain_x, level, net)
        d.hline("met2", level, xc + side * skew_x, xc - side * drain_x, LINE, net)

    # Run the output straps from the stop devices up to the crossovers
    bottom = plan["stop"] + cell_device("XMSN")["w"] / 2 - 0.13
    for side, port, level in ((-1, "outp", plan["cross"][1]), (1, "outn", plan["cross"][0])):
        d.vline("met1", xc + side * drain_x, bottom, level + 0.16, STRAP, nets[port])
        plan["bus"].append((nets[port], xc + side * drain_x, None))


def plan_ring(bus_count):
    """Heights in the ring, bottom up."""
    plan = {"bus": [], "lines": {}, "vss_rail": (0.0, 1.0), "stop": 1.5}
    stop_top = plan["stop"] + cell_device("XMSN")["w"]
    plan["footer"] = snap(stop_top + PAIR_CONTACT + 0.35)
    plan["pair"] = snap(plan["footer"] + 2 * CONTACT + cell_device("XMT")["l"] + 0.6)
    plan["pair_top"] = snap(plan["pair"] + cell_device("XM1")["w"])
    plan["bus_y"] = [snap(plan["pair_top"] + PAIR_CONTACT + 0.7 + index * TRACK) for index in range(bus_count)]
    plan["skew"] = snap(plan["bus_y"][-1] + 0.5)
    y, legs = snap(plan["skew"] + 0.6), []
    for leg in reversed(LEGS):
        legs.insert(0, (y, snap(y + cell_device(leg[0])["w"])))
        y = snap(legs[0][1] + LEG_GAP)
    plan["legs"], plan["latch"] = legs, y
    latch_top = y + cell_device("XM3")["w"]
    plan["cross"] = (snap(latch_top + GATE_CONTACT), snap(latch_top + GATE_CONTACT + 0.5))
    plan["control_y"] = {leg[4]: snap(y1 + GATE_CONTACT) for leg, (_, y1) in zip(LEGS, legs)}
    return plan


# Band gate lines

STATIC_CONTACT = 0.8    # contact length of the static devices, with room for a stub at each terminal


def band_parts(bit):
    """The strips of one band line, PMOS then NMOS, bit 0 with the enable inverter."""
    b, nb, on, g, dummy = f"b{bit}", f"nb{bit}", f"on{bit}", top_device(f"XT{bit}N")["nets"][0], f"d{bit}"
    p = [
        [("c", nb, STATIC_CONTACT), ("g", (TOP, f"XP{bit}A"), b), ("c", "vddr", STATIC_CONTACT)],
        [("c", "vddr", STATIC_CONTACT), ("g", (TOP, f"XP{bit}B"), "en"), ("c", nb, STATIC_CONTACT)],
        [("c", "vddr", STATIC_CONTACT), ("g", (TOP, f"XP{bit}I"), nb), ("c", on, STATIC_CONTACT)],
        [("c", "vddr", STATIC_CONTACT), ("g", (TOP, f"XU{bit}"), on), ("c", g, STATIC_CONTACT)],
    ]
    n = [
        [("c", nb, STATIC_CONTACT), ("g", (TOP, f"XN{bit}A"), b), ("s", 0.5), ("g", (TOP, f"XN{bit}B"), "en"), ("c", "vss", STATIC_CONTACT)],
        [("c", "vss", STATIC_CONTACT), ("g", (TOP, f"XN{bit}I"), nb), ("c", on, STATIC_CONTACT)],
        [("c", dummy, STATIC_CONTACT), ("g", (TOP, f"XD{bit}R"), nb), ("c", "vss", STATIC_CONTACT)],
        [("c", g, STATIC_CONTACT), ("g", (TOP, f"XT{bit}N"), on), ("c", "vband", STATIC_CONTACT)],
        [("c", dummy, STATIC_CONTACT), ("g", (TOP, f"XD{bit}N"), on), ("c", "vband", STATIC_CONTACT)],
    ]
    if bit == 0:
        p.append([("c", "vddr", STATIC_CONTACT), ("g", (TOP, "XENP"), "en"), ("c", "enb", STATIC_CONTACT)])
        n.append([("c", "vss", STATIC_CONTACT), ("g", (TOP, "XENN"), "en"), ("c", "enb", STATIC_CONTACT)])
    tracks = ["vband", "en", b, nb, on, g, dummy, "enb"]
    return p, n, tracks


def band_row(d, bit, x0, y0):
    """One band line: its devices in a row over its met2 tracks. Returns its rails, groups and track spans."""
    p, n, tracks = band_parts(bit)
    track_y = {net: snap(y0 + 0.3 + index * TRACK) for index, net in enumerate(tracks)}
    gate_y = snap(y0 + 0.3 + len(tracks) * TRACK + 0.15)
    diff_y = snap(gate_y + GATE_CONTACT)
    tallest = max(DEVICES[part[1]]["w"] for group in p + n for part in group if part[0] == "g")
    rail = (snap(diff_y + tallest + 0.5), snap(diff_y + tallest + 1.3))
    stubs = []

    def draw(groups, x):
        first = x
        for parts in groups:
            gates, contacts, x = strip(d, x, diff_y, parts)
            for (g0, g1), part in zip(gates, [part for part in parts if part[0] == "g"]):
                d.rect("poly", g0, gate_y, g1, diff_y, part[2])
                poly_contact(d, (g0 + g1) / 2, gate_y, part[2])
                stubs.append((part[2], (g0 + g1) / 2, gate_y))
            for box, part in zip(contacts, [part for part in parts if part[0] == "c"]):
                middle = (box[0] + box[2]) / 2
                if part[1] in ("vddr", "vss"):
                    d.vline("met1", middle, box[1], rail[0] + 0.1, LINE, part[1])
                else:
                    stubs.append((part[1], middle, box[3]))
            x = snap(x + 0.5)
        return first, snap(x - 0.5)

    p_first, p_last = draw(p, x0)
    n_first, n_last = draw(n, snap(p_last + 1.3))

    # Add the well, implants and taps
    d.rect("nwell", p_first - 0.4, diff_y - 0.4, p_last + 0.4, rail[1] + 0.05)
    d.rect("psdm", p_first - 0.125, diff_y - 0.125, p_last + 0.125, diff_y + tallest + 0.125)
    d.rect("nsdm", n_first - 0.125, diff_y - 0.125, n_last + 0.125, diff_y + tallest + 0.125)
    tap_row(d, "n", p_first - 0.1, rail[0] + 0.2, p_last + 0.1, rail[1] - 0.2, "vddr")
    tap_row(d, "p", n_first, rail[0] + 0.2, n_last, rail[1] - 0.2, "vss")

    # Drop every terminal to its track
    spans = {}
    for net, x, y in stubs:
        d.vline("met1", x, y, track_y[net], LINE, net)
        via1(d, x, track_y[net], net)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return {"rail": rail, "p": (p_first, p_last), "n": (n_first, n_last),
            "tracks": {net: (low, high, track_y[net]) for net, (low, high) in spans.items()}}


def riser_order(connections, space=0.7):
    """Risers left to right, so that no ring-side line runs into another riser's band-side track."""
    order, remaining = [], sorted(connections)
    while remaining:
        for net in remaining:
            ring_ys = [y for other in remaining if other != net for y in connections[other][0]]
            if not any(abs(a - b) < space for a in ring_ys for b in connections[net][1]):
                order.append(net)
                remaining.remove(net)
                break
        else:
            sys.exit(f"no riser order keeps the lines of {remaining} apart")
    return order


def main():
    print(f"reading {SCHEMATIC.relative_to(ROOT)}: {len(DEVICES)} instances")
    d = Drawing(TOP)
    cells = sorted((name for (sub, name), dev in DEVICES.items() if sub == TOP and dev["model"] == CELL), reverse=True)
    cell_nets = {name: dict(zip(PORTS, top_device(name)["nets"])) for name in cells}
    bus_nets = sorted({nets[port] for nets in cell_nets.values() for port in ("outp", "outn")})
    control_net = {leg[4]: cell_nets[cells[0]][leg[4]] for leg in LEGS}
    plan = plan_ring(len(bus_nets))

    # Place the cells side by side, X1 on the right beside the band lines
    centres = {name: snap(3.5 + index * PITCH) for index, name in enumerate(cells)}
    ring_left = snap(centres[cells[0]] - PITCH / 2)
    ring_right = snap(centres[cells[-1]] + PITCH / 2)

    # Draw the band lines in rows to the right of the risers
    riser_x0 = snap(ring_right + 1.0)
    band_x0 = snap(riser_x0 + (len(LEGS) + 2) * RISER_PITCH)
    rows, row_y = [], 1.3
    for bit in range(3):
        rows.append(band_row(d, bit, band_x0 + 0.9, row_y))
        row_y = snap(rows[-1]["rail"][1] + 0.3)
    rail_y = max(snap(plan["cross"][1] + 0.5), row_y)
    plan["vddr_rail"] = (rail_y, snap(rail_y + 1.0))
    print(f"drawing {len(cells)} cells at a {PITCH} um pitch and {len(rows)} band lines")
    for name in cells:
        ring_cell(d, centres[name], cell_nets[name], plan)

    # Lay the r bus between the input pairs and the legs
    for net, y in zip(bus_nets, plan["bus_y"]):
        xs = []
        for name, x, y0 in plan["bus"]:
            if name == net:
                if y0 is not None:
                    d.vline("met1", x, y0, y, LINE, net)
                via1(d, x, y, net)
                xs.append(x)
        d.hline("met2", y, min(xs) - 0.16, max(xs) + 0.16, BUS_LINE, net)
        d.label("met2", net, min(xs), y)

    # Join the ring's lines to the band lines' tracks through met3 risers
    connections = {"vband": ([], [])}
    for net in ("en", "enb"):
        connections[net] = ([y for _, y in plan["lines"][net]], [])
    for leg in LEGS[1:]:
        connections[control_net[leg[4]]] = ([plan["control_y"][leg[4]]], [])
    for row in rows:
        for net, (_, _, y) in row["tracks"].items():
            if net in connections:
                connections[net][1].append(y)
    riser_x = {net: snap(riser_x0 + index * RISER_PITCH) for index, net in enumerate(riser_order(connections))}
    for net, (ring_ys, band_ys) in connections.items():
        for y in ring_ys + band_ys:
            via2(d, riser_x[net], y, net)
        d.vline("met3", riser_x[net], min(ring_ys + band_ys), max(ring_ys + band_ys), 0.4, net)
    for net in ("en", "enb"):
        for x, y in plan["lines"][net]:
            d.hline("met2", y, x, riser_x[net], LINE, net)
    d.label("met3", "en", riser_x["en"], max(connections["en"][1]))
    d.label("met3", "vband", riser_x["vband"], max(connections["vband"][1]))

    # Run the control lines along the leg gaps
    for leg in LEGS:
        net = control_net[leg[4]]
        d.hline("met2", plan["control_y"][leg[4]], ring_left + 0.3, riser_x.get(net, ring_right - 0.5), LINE, net)
    d.label("met2", control_net["vctrl"], ring_left + 0.3, plan["control_y"]["vctrl"])

    # Tie the footers that are always on to the top rail through a riser on the left
    run_x = snap(ring_left - 1.2)
    held = plan["lines"]["vddr"]
    d.hline("met2", held[0][1], run_x, max(x for x, _ in held), LINE, "vddr")
    via2(d, run_x, held[0][1], "vddr")
    via2(d, run_x, plan["vddr_rail"][0] + 0.5, "vddr")
    via1(d, run_x, plan["vddr_rail"][0] + 0.5, "vddr")
    d.vline("met3", run_x, held[0][1], plan["vddr_rail"][0] + 0.5, 0.4, "vddr")

    # Tap the n-well between the cells and under the top rail, and the substrate under the bottom rail
    for index in range(len(cells) + 1):
        x = ring_left + index * PITCH
        tap_row(d, "n", x - 0.205, plan["legs"][-1][0], x + 0.205, plan["vddr_rail"][0] + 0.25, "vddr")
        d.vline("met1", x, plan["legs"][-1][0], plan["vddr_rail"][0] + 0.1, LINE, "vddr")
    tap_row(d, "n", ring_left - 0.205, plan["vddr_rail"][0] + 0.25, ring_right + 0.205, plan["vddr_rail"][1] - 0.25,
            "vddr")
    d.rect("nwell", ring_left - 0.6, plan["legs"][-1][0] - 0.6, ring_right + 0.6, plan["vddr_rail"][1] + 0.2)
    d.rect("nsdm", ring_left, plan["stop"] - 0.4, ring_right, plan["pair_top"] + 0.3)
    tap_row(d, "p", ring_left, plan["vss_rail"][0] + 0.25, ring_right, plan["vss_rail"][1] - 0.25, "vss")

    # Feed the band rows from a vddr spine on the left and a vss spine on the right
    vss_x = snap(max(row["n"][1] for row in rows) + 0.8)
    d_x = snap(vss_x + 1.0)
    d.vline("met1", band_x0, rows[0]["rail"][0], plan["vddr_rail"][0] + 0.1, 0.6, "vddr")
    d.vline("met1", vss_x, plan["vss_rail"][1] - 0.1, rows[-1]["rail"][1], 0.6, "vss")
    for bit, row in enumerate(rows):
        d.rect("met1", band_x0 - 0.3, row["rail"][0], row["p"][1] + 0.3, row["rail"][1], "vddr")
        d.rect("met1", row["n"][0] - 0.3, row["rail"][0], vss_x + 0.3, row["rail"][1], "vss")
        for net, (x0, x1, y) in row["tracks"].items():
            x0 = riser_x.get(net, x0)
            x1 = d_x if net == f"d{bit}" else x1
            d.hline("met2", y, x0 - 0.16, x1 + 0.16, LINE, net)
            if net == f"b{bit}":
                d.label("met2", net, x0, y)

    # Stack the dummy capacitors in a column, each across its line's d track
    x = snap(d_x + 1.8)
    capacitors, floor = [], None
    for bit, row in enumerate(rows):
        cap = top_device(f"XCD{bit}")
        y = row["tracks"][f"d{bit}"][2]
        bottom = snap(y - cap["l"] / 2) if floor is None else max(snap(y - cap["l"] / 2), floor)
        box = (x, bottom, snap(x + cap["w"]), snap(bottom + cap["l"]))
        if not box[1] + 0.34 <= y <= box[3] - 0.34:
            sys.exit(f"XCD{bit} no longer reaches its d track at {y} um")
        floor = snap(box[3] + 0.84)
        capacitors.append(box)
        d.rect("capm", *box)
        via2(d, d_x, y, f"d{bit}")
        via3(d, d_x, y, f"d{bit}")
        d.hline("met4", y, d_x, box[2] - 0.1, 0.4, f"d{bit}")
        d.cuts("via3", box[0] + 0.2, y - 0.1, box[2] - 0.2, y + 0.1, 0.2, 0.2)

    # Join the bottom plates in one met3 plate down to the top rail
    right = snap(x + max(box[2] - box[0] for box in capacitors) + 0.3)
    plate = (x - 0.3, min(box[1] for box in capacitors) - 0.3, right, plan["vddr_rail"][1])
    d.rect("met3", *plate, "vddr")
    top = (plate[0] + 0.2, plan["vddr_rail"][0] + 0.2, plate[2] - 0.2, plan["vddr_rail"][1] - 0.2)
    d.rect("met2", top[0] - 0.1, top[1] - 0.1, top[2] + 0.1, top[3] + 0.1, "vddr")
    d.cuts("via2", *top, 0.2, 0.2)
    d.cuts("via1", *top, 0.15, 0.17)

    # Draw the supply rails
    d.rect("met1", run_x - 0.5, plan["vddr_rail"][0], right, plan["vddr_rail"][1], "vddr")
    d.rect("met1", run_x - 0.5, plan["vss_rail"][0], vss_x + 0.3, plan["vss_rail"][1], "vss")
    d.label("met1", "vddr", run_x, sum(plan["vddr_rail"]) / 2)
    d.label("met1", "vss", run_x, sum(plan["vss_rail"]) / 2)

    problems = d.short_check()
    for problem in problems:
        print("short:", problem)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(d.cell)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {x1 - x0:.2f} um x {y1 - y0:.2f} um")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
