"""The noise bench: the ring's kicks, the devices' noise and the estimate at a corner"""

import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

import numpy as np

from benches import blocks, kickfit, measure, ngspice, spurbench
from benches.bench import TOP, bits, emit, figure, held_call, includes, note, simulate
from benches.measure import MeasureError
from benches.ringnet import (
    CONTROL, LEG_NAMES, RING, Mos, cell_devices, control_legs, flat_devices, output_pairs, read_subckts, subckt_of,
)
from model import isf, loop
from model.noise import (BOLTZMANN, EDGE_BANDWIDTH_HZ, FOM_OFFSET_HZ, KELVIN, LINES, OFFSETS, REFERENCE_FLOOR_DBC,
                         DeviceNoise, Sources, at_offset, fit_spectrum, fom_db, jitter_s, on_grid, output_noise,
                         ring_lines, ring_phase_noise, scaled_loop, single_sideband)
from model.params import F_REF, LEVELS, level_divide, level_hz

# the output
TOP_LEVEL = LEVELS - 1

# kick transient
# From its .ic start the ring's period settles to within 30 ppm only after about ten cycles,
# so the kicks and the period run start there.
WARM_CYCLES = 10.0
GOLDEN = (np.sqrt(5) - 1) / 2
ROOT3 = np.sqrt(3) - 1
FIT_START_CYCLES = 3.0
LATE_CYCLES = 4
PERIOD_CYCLES = 6
KICK_WIDTH_S = 10e-12
KICK_LIMIT = 0.01
AC_HZ = 1e9


@dataclass(frozen=True)
class Schedule:
    """Where one node's kicks fall and when each step is read.

    Each kick lands stride of a cycle later in the cycle than the one before, so that the
    kicks spread evenly over it whatever the true period. A step is read from the edges that
    come settle_cycles or more after its kick, before the next one. The transient takes
    steps_per_cycle time steps a cycle at most.
    """

    kicks: int
    spacing_cycles: float
    settle_cycles: float
    stride: float
    start_cycles: float = WARM_CYCLES
    steps_per_cycle: int = 100


# Charge left on a leg's shared node while its input device is off reaches the output only
# on the next rising edge, so a kick's step is read from 1.2 cycles after it.
SCHEDULE = Schedule(kicks=36, spacing_cycles=1.6, settle_cycles=1.2, stride=GOLDEN)

# the schedules that the ISF schedule bench runs against SCHEDULE
SCHEDULES = {
    "second": replace(SCHEDULE, stride=ROOT3, start_cycles=WARM_CYCLES + 0.31),
    "apart": replace(SCHEDULE, spacing_cycles=2 * SCHEDULE.spacing_cycles, settle_cycles=2 * SCHEDULE.settle_cycles),
    "fine": replace(SCHEDULE, steps_per_cycle=2 * SCHEDULE.steps_per_cycle),
}

# Kick charges are fixed and checked against each node's q_max after the run. The outputs
# swing about 60 fC, the legs' shared nodes about 2.8 fC and the tail about 0.5 fC. The
# outputs' kicks are kept small too: a larger one rings for cycles and blurs the next steps.
# The legs' kicks take about 0.5% of their q_max. The tail's take 0.64% at tt and 0.86% at ff
# and -40 C, where its swing is smallest (0.0035 fC reached 1.00% there); much smaller ones
# stepped the tail by about 1 fs, no more than the fit's noise between the rings.
KICK_CHARGE_C = {"out": 0.02e-15, "leg": 0.0135e-15, "tail": 0.0030e-15}

# band-gate gain: the kicked ring's band-gate input steps after its last kick
BAND_STEP_V = 0.01
BAND_EDGE_S = 100e-12
BAND_SETTLE_CYCLES = 1.0
BAND_CYCLES = 2.5

# device noise fixtures
BIAS_POINTS = 40
NOISE_FREQ = (1e3, 1e9, 2)
# Above a few hundred MHz the fixtures' noise rises again through the devices' capacitances,
# which the white floor of eq. 1 leaves out, so the fit stops short of it.
FIT_MAX_HZ = 2e8
OFF_VOLTS = 0.05
ENABLED_BELOW_V = 0.3
NOISE_SWEEP = (1e3, 1e9, 10)
# The pump's noise current into a held vctrl rolls off from about 3 MHz at ss, where the code
# legs' gates on the bias line filter the reference's noise, so its floor and 1/f rise are
# fitted below that. The flat floor then stands beyond 3 MHz too, which overstates the line.
PUMP_FIT_MAX_HZ = 3e6

# detector and divider estimate
UNIT_DEVICES = (("sky130_fd_pr__nfet_01v8", "w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"),
                ("sky130_fd_pr__pfet_01v8", "w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"))

# keep the kick transient's waveforms for inspection
KEEP_DATA = False
CELL_OUTPUTS = ("outp", "outn")
ESTIMATE_NOTE = ("estimate from simulated sensitivities and .noise device noise; "
                 "ngspice's devices are silent in transient, so no run here shows random jitter")


# ---- the ring's first cell ----

@dataclass
class Cell:
    """The ring cell that drives r0, its devices and where each of its nets lives in the deck."""

    devices: list
    top: dict
    outputs: dict
    kind: dict
    half: dict
    control: dict
    leg: dict


def ring_wrapper(top_text, subckts):
    """lynpll_top cut to the ring and its loads, as the model bench cuts it, with three changes.

    The divider is replaced by its clock input stage, which is all of it that the ring's
    buffer sees; the ring gets a supply of its own (vddr_ring) so that its power can be read;
    and its band-gate input (vband_ring) is brought out so that the deck can offset it.
    """
    text, _, _ = blocks.ring_top(top_text)
    lines = text.strip().splitlines()
    header = lines[0].split()
    body = [line.split() for line in lines[1:-1]]
    ring_ports = subckt_of(subckts, RING).ports
    divider_ports = subckt_of(subckts, "lynpll_div").ports
    ring_name = None
    ring_nets = {}
    changed = []
    for fields in body:
        cell = fields[-1].lower()
        if cell == RING:
            nets = fields[1:-1]
            if len(nets) != len(ring_ports):
                raise MeasureError(f"{RING} takes {len(ring_ports)} nets, lynpll_top gives {len(nets)}")
            nets[ring_ports.index("vddr")] = "vddr_ring"
            nets[ring_ports.index("vband")] = "vband_ring"
            ring_name = fields[0].lower()
            ring_nets = dict(zip(ring_ports, (net.lower() for net in nets)))
            fields = [fields[0], *nets, fields[-1]]
        elif cell == "lynpll_div":
            nets = dict(zip(divider_ports, fields[1:-1]))
            fields = [fields[0], nets["clk"], "divider_ck", nets["vdd"], nets["vss"], "lynpll_div_clkin"]
        changed.append(fields)
    if ring_name is None:
        raise MeasureError(f"the ring cut holds no {RING}")

    # keep the ports that the cut still uses, and add the two new ones
    used = {net for fields in changed for net in fields[1:-1]} | {"vband"}
    ports = [port for port in header[2:] if port in used] + ["vband", "vband_ring", "vddr_ring"]
    ports = list(dict.fromkeys(ports))
    body_text = "\n".join(" ".join(fields) for fields in changed)
    subckt = f".subckt noise_ring_top {' '.join(ports)}\n{body_text}\n.ends noise_ring_top\n"
    return subckt, ports, ring_name, ring_nets


def ring_cell(subckts, ports, ring_name, ring_nets):
    """The cell that drives r0 and r4, outputs named outp and outn, each net named as the deck sees it.

    The ring may come as drawn cells or as one flat extraction; both are read as flat devices.
    """
    ring = subckt_of(subckts, RING)
    flat = flat_devices(subckts)
    pair = output_pairs(ring.ports)[0]
    found, group = cell_devices(flat, pair)
    local = dict(zip(pair, CELL_OUTPUTS))
    ring_side = dict(zip(CELL_OUTPUTS, pair))

    # rename the outputs to the cell's own names
    def named(net):
        return local.get(net, net)

    renamed = {device.name: Mos(device.name, named(device.drain), named(device.gate), named(device.source),
                                named(device.bulk), device.model, device.size) for device in found}
    devices = list(renamed.values())

    # name every net as the deck sees it
    def top_net(net):
        ring_net = ring_side.get(net, net)
        if ring_net in ring.ports:
            wrapper_net = ring_nets[ring_net]
            if wrapper_net in ports:
                return "0" if wrapper_net == "vss" else wrapper_net
            return f"xdut.{wrapper_net}"
        return f"xdut.{ring_name}.{ring_net}"

    nets_used = {net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)}
    top = {net: top_net(net) for net in nets_used}
    outputs = dict(ring_side)

    # sort the cell's channel nets: outputs, legs' shared nodes (one output side), tail (both)
    kind, half, control, leg_names = {}, {}, {}, {}
    for leg in control_legs(flat, pair, 1):
        node = named(leg.node)
        kind[node] = "leg"
        half[node] = CELL_OUTPUTS["pn".index(leg.half)]
        control[node] = renamed[leg.device.name]
        leg_names[node] = leg.leg
    for net in sorted({named(net) for net in group} - set(CELL_OUTPUTS) - set(kind)):
        sides = set()
        for device in devices:
            if net in device.channel():
                sides |= device.channel() & set(CELL_OUTPUTS)
        if len(sides) != 2:
            raise MeasureError(f"net {net} of the cell on r0 is neither a leg's node nor a tail")
        kind[net] = "tail"
    for port in CELL_OUTPUTS:
        kind[port] = "out"
    return Cell(devices=devices, top=top, outputs=outputs, kind=kind, half=half, control=control, leg=leg_names)


def kick_nodes(cell, band):
    """The nets of r0's side that take kicks: the output, the fixed leg, the widest enabled band leg, the tail.

    The band legs take the band bits in order of width (1x, 2x, 4x).
    """
    legs = {cell.leg[net]: net for net, side in cell.half.items() if side == "outp"}
    switched = [legs[name] for name in LEG_NAMES[1:]]
    enabled = [net for net, bit in zip(switched, bits(band, 3)) if bit]
    nodes = {"out": "outp", "fixed": legs[LEG_NAMES[0]]}
    if enabled:
        nodes["band"] = enabled[-1]
    tails = [net for net, kind in cell.kind.items() if kind == "tail"]
    if len(tails) == 1:
        nodes["tail"] = tails[0]
    return nodes, switched, enabled


# ---- kick transient ----

def kick_schedule(period, schedule):
    """Kick times of one node, spacing_cycles or a little more apart."""
    turns = int(np.ceil(schedule.spacing_cycles - schedule.stride))
    return (schedule.start_cycles + (turns + schedule.stride) * np.arange(schedule.kicks)) * period


def kick_sign(number):
    """Kicks alternate in sign, so that an ISF rests on charge of both signs."""
    return -1.0 if number % 2 else 1.0


# nets that the kicked ring and its twin share, all held by sources
SHARED = {"en_bias", "en_ring", "b0", "b1", "b2", "p0", "p1", "p2", "rstb", "vctrl", "vdd", "vddr", "vss"}


def twin_net(net):
    """The twin's name for a net of the kicked ring."""
    if net.startswith("xdut."):
        return "xtwin." + net[len("xdut."):]
    if net == "0" or net in SHARED:
        return net
    return "twin_" + net


def ring_deck(corner, wrapper, ports, band, vctrl, period, kicks, band_step_at, stop, ac_nets, saves, window,
              data_name, steps_per_cycle):
    """The ring at a lock point twice, one kicked and one not, after the nodes' capacitances.

    window holds the fitted vbot, vmid and vtop. Both operating points start from them and the
    transient holds them at its start: at ff and -40 C the solver otherwise found vmid above
    vtop and vband near 0.18 V, where the 41 pF of vband keeps it for the whole run. A deck
    without band_step_at leaves the band gate still, and one without ac_nets reads no capacitance.
    """
    vdd = corner.vdd
    step = period / steps_per_cycle
    levels = {"en_bias": 1, "en_ring": 1, "p0": 0, "p1": 0, "p2": 0, "rstb": 0}
    levels.update({f"b{index}": bit for index, bit in enumerate(bits(band, 3))})
    sources = "\n".join(blocks.held(node, vdd, level) for node, level in levels.items() if node in ports)
    instance = " ".join("0" if port == "vss" else port for port in ports)
    twin = " ".join(twin_net("0" if port == "vss" else port) for port in ports)
    loads = "\n".join(f"Cph{k} ph{k} 0 50f\nCtph{k} {twin_net(f'ph{k}')} 0 50f" for k in range(8) if f"ph{k}" in ports)

    # one current source a node, a triangle for each of its kicks
    by_node = {}
    for when, net, charge in kicks:
        by_node.setdefault(net, []).append((when, charge))
    kick_lines = []
    for number, (net, entries) in enumerate(by_node.items()):
        points = ["0 0"]
        for when, charge in entries:
            peak = 2 * charge / KICK_WIDTH_S
            start = when - KICK_WIDTH_S / 2
            points += [f"{start:.9g} 0", f"{when:.9g} {peak:.6g}", f"{start + KICK_WIDTH_S:.9g} 0"]
        kick_lines.append(f"Ikick{number} 0 {net} pwl({' '.join(points)})")
    ac_lines = [f"Iac{number} 0 {net} dc 0 ac 0" for number, net in enumerate(ac_nets)]
    shift = "dc 0"
    if band_step_at is not None:
        shift = (f"pwl(0 0 {band_step_at:.9g} 0 {band_step_at + BAND_EDGE_S:.9g} {BAND_STEP_V:g} "
                 f"{stop:.9g} {BAND_STEP_V:g})")

    # node capacitances with the ring stopped, one AC source at a time
    controls = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap"]
    if ac_nets:
        controls += ["alter ven_ring dc=0", "op"]
    for number, net in enumerate(ac_nets):
        controls += [f"alter @iac{number}[acmag] = 1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                     f"let admittance = 1/v({net})", f"let farads = imag(admittance)/(2*pi*{AC_HZ:g})",
                     f'echo "capacitance {net} $&farads"', f"alter @iac{number}[acmag] = 0", "destroy all"]
    save_text = " ".join(saves)
    if ac_nets:
        controls.append(f"alter ven_ring dc={vdd}")
    controls += [f"save {save_text}",
                 f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata {data_name} {save_text}",
                 "rusage time tranpoints"]
    ring_ic = " ".join(f"v({prefix}.r{k})={vdd if k < 4 else 0}" for prefix in ("xdut", "xtwin") for k in range(8))
    bias_levels = []
    for name, value in zip(("vbot", "vmid", "vtop", "vband"), (*window, window[1])):
        for prefix in ("xdut", "xtwin"):
            if name in ports:
                net = name if prefix == "xdut" else twin_net(name)
            else:
                net = f"{prefix}.{name}"
            bias_levels.append(f"v({net})={value:.6g}")
    bias_text = " ".join(bias_levels)
    return f"""* lynpll ring kicks, band {band} at vctrl {vctrl:.4f} V, {corner.name}
{includes(corner, [], bypass=False)}
{wrapper}
xdut {instance} noise_ring_top
xtwin {twin} noise_ring_top
{loads}
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vddrr vddr_ring 0 {vdd}
Vddrt {twin_net("vddr_ring")} 0 {vdd}
Vbandshift vband_ring vband {shift}
Vbandtwin {twin_net("vband_ring")} {twin_net("vband")} dc 0
Vvctrl vctrl 0 {vctrl:.6f}
{sources}
{chr(10).join(ac_lines)}
{chr(10).join(kick_lines)}
.nodeset {bias_text}
.ic {ring_ic} {bias_text}

.control
{chr(10).join(controls)}
.endc
.end
"""


def capacitances(log):
    found = {net.lower(): float(value) for net, value in re.findall(r"(?m)^capacitance (\S+) (\S+)\s*$", log)}
    if not found:
        raise MeasureError("the ring deck printed no node capacitance")
    return found


def parting_rate(kicked, twin, t_from):
    """How fast the kicked ring's edges part from the twin's after t_from, in seconds a second.

    Each series keeps its own offset and all share one rate, fitted by least squares.
    """
    rows = []
    for number, (edges, partners) in enumerate(zip(kicked, twin)):
        edges = np.asarray(edges, dtype=float)
        partners = np.asarray(partners, dtype=float)
        keep = partners > t_from
        count = min(edges.size, partners.size)
        keep = keep[:count]
        rows += [(number, when, gap) for when, gap in zip(partners[:count][keep],
                                                          edges[:count][keep] - partners[:count][keep])]
    if len(rows) < 2 * len(kicked):
        raise MeasureError(f"too few edges after {t_from:.4g} s to read the rings' parting")
    rows = np.array(rows)
    which = rows[:, 0].astype(int)
    columns = [(which == number).astype(float) for number in range(len(kicked))] + [rows[:, 1]]
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), rows[:, 2], rcond=None)
    if rank < len(columns):
        raise MeasureError("the rings' parting cannot be fitted")
    return float(solution[-1])


@dataclass
class KickRun:
    """One node's kicks: each step's phase and ISF value, the series fitted to them and its halves."""

    phases: np.ndarray
    values: np.ndarray
    isf: isf.Isf
    halves: tuple
    spread: float
    fraction: float
    residual_s: float
    seconds: float


@dataclass
class RingRun:
    f_osc: float
    power_w: float
    q_max: float
    isf: dict
    kicks: dict
    lags: dict
    bias_phases: np.ndarray
    bias: dict
    band_gain: float
    enabled: list
    switched: list
    buffer_delay_s: float
    seconds: float


def kick_plan(net, kind, period, schedule):
    """Kick times and (time, net, charge) of one node's kicks, alternating in sign."""
    times = kick_schedule(period, schedule)
    return times, [(when, net, kick_sign(number) * KICK_CHARGE_C[kind]) for number, when in enumerate(times)]


def probed_nets(cell, nodes):
    """The nets of each kicked node whose capacitance is read: r0's side and, where there is one, its twin side."""
    mirror = {}
    for role, net in nodes.items():
        if role == "out":
            mirror[role] = (cell.top["outp"], cell.top["outn"])
        elif role == "tail":
            mirror[role] = (cell.top[net],)
        else:
            twin = [other for other, side in cell.half.items() if side == "outn" and cell.leg[other] == cell.leg[net]]
            mirror[role] = (cell.top[net], cell.top[twin[0]]) if len(twin) == 1 else (cell.top[net],)
    return mirror


@dataclass
class RingSetup:
    """The ring's cut, its first cell and the nets that the kicks reach, for one band."""

    wrapper: str
    ports: list
    cell: Cell
    nodes: dict
    switched: list
    enabled: list


def ring_setup(subckts, band):
    wrapper, ports, ring_name, ring_nets = ring_wrapper(TOP.read_text(), subckts)
    cell = ring_cell(subckts, ports, ring_name, ring_nets)
    nodes, switched, enabled = kick_nodes(cell, band)
    return RingSetup(wrapper, ports, cell, nodes, switched, enabled)


def kick_role(role):
    """The charge class of a kicked node: the outputs, the tail, or a leg's shared node."""
    return role if role in ("out", "tail") else "leg"


def kick_deck_run(corner, params, band, vctrl, setup, role, period, schedule, main):
    """One node's kicks in a deck of their own, with the twin beside; the main deck also steps
    the band gate and reads the capacitances and the twin's late cycles."""
    cell = setup.cell
    times, kicks = kick_plan(cell.top[setup.nodes[role]], kick_role(role), period, schedule)
    read_to = times[-1] + schedule.spacing_cycles * period
    ring_nets = [f"{prefix}.r{k}" for prefix in ("xdut", "xtwin") for k in range(8)]
    if main:
        mirror = probed_nets(cell, setup.nodes)
        ac_nets = [net for group in mirror.values() for net in group]
        terminal_nets = sorted({twin_net(cell.top[net]) for net in cell.top} - {"0"})
        saves = [f"v({net})" for net in dict.fromkeys(ring_nets + terminal_nets + [twin_net("ph0")])]
        saves.append("i(vddrt)")
        band_step_at = read_to
        stop = band_step_at + (BAND_SETTLE_CYCLES + BAND_CYCLES) * period
    else:
        ac_nets, band_step_at, stop = [], None, read_to
        saves = [f"v({net})" for net in ring_nets]
    name = f"noise_ring_{role}"
    text = ring_deck(corner, setup.wrapper, setup.ports, band, vctrl, period, kicks, band_step_at, stop, ac_nets,
                     saves, (params.vbot, params.vmid, params.vtop), f"{name}.txt", schedule.steps_per_cycle)
    started = time.time()
    log = simulate(corner, name, text, 3600)
    seconds = time.time() - started
    data = ngspice.read_wrdata(corner.folder / f"{name}.txt")
    if not KEEP_DATA:
        (corner.folder / f"{name}.txt").unlink()

    # kick steps against the twin, timed at the differential crossings, which a common-mode
    # ringing after a kick leaves alone
    t = data["time"]
    kicked = kickfit.edge_series(t, [data[f"v(xdut.r{k})"] - data[f"v(xdut.r{k + 4})"] for k in range(4)], 0.0)
    twin = kickfit.edge_series(t, [data[f"v(xtwin.r{k})"] - data[f"v(xtwin.r{k + 4})"] for k in range(4)], 0.0)
    before = [edges[edges < read_to] for edges in kicked]
    twin_before = [edges[edges < read_to] for edges in twin]
    fit = kickfit.fit_kicks(before, twin_before, times, schedule.settle_cycles * period, FIT_START_CYCLES * period)
    charges = np.array([kick[2] for kick in kicks])
    return {"fit": fit, "charges": charges, "seconds": seconds, "log": log, "data": data if main else None,
            "kicked": kicked, "twin": twin, "band_step_at": band_step_at}


def node_kicks(fit, charges, q_max, reference_q):
    """A node's ISF values, the series fitted to them and to each half, and the size of its kicks."""
    values = isf.gamma(fit, charges, reference_q)
    whole = isf.Isf.fit(fit.phases, values)
    half = values.size // 2
    harmonics = min(whole.harmonics, (half - 1) // 2)
    halves = (isf.Isf.fit(fit.phases[:half], values[:half], harmonics),
              isf.Isf.fit(fit.phases[half:], values[half:], harmonics))
    spread = float(np.median(2 * np.pi * fit.errors_s / fit.periods_s * reference_q / np.abs(charges)))
    fraction = float(np.max(np.abs(charges)) / q_max)
    return values, whole, halves, spread, fraction


def ring_period(corner, params, band, vctrl, setup, steps_per_cycle):
    """The cut ring's own period at the lock point, from a short run without kicks.

    The kicks are placed on it rather than on the tuning fit's, which the cut's loads move by
    about half a percent: over 36 kicks such an error can bunch a schedule's phases into gaps
    of a fifth of a cycle, and 0.07% bunched the widest schedule's into threes.
    """
    guess = 1.0 / float(params.freq(band, vctrl))
    stop = (WARM_CYCLES + PERIOD_CYCLES + 1) * guess
    text = ring_deck(corner, setup.wrapper, setup.ports, band, vctrl, guess, [], None, stop, [],
                     ["v(xdut.r0)", "v(xdut.r4)"], (params.vbot, params.vmid, params.vtop), "noise_period.txt",
                     steps_per_cycle)
    simulate(corner, "noise_period", text, 600)
    data = ngspice.read_wrdata(corner.folder / "noise_period.txt")
    if not KEEP_DATA:
        (corner.folder / "noise_period.txt").unlink()
    rises = measure.differential_edges(data["time"], data["v(xdut.r0)"], data["v(xdut.r4)"], "rise")
    rises = rises[rises > WARM_CYCLES * guess]
    if rises.size < PERIOD_CYCLES:
        raise MeasureError(f"the ring ran {rises.size} cycles in its period run, {PERIOD_CYCLES} needed")
    period = float(np.mean(np.diff(rises)))
    note("noise", f"the ring runs at {1e-6 / period:.3f} MHz, {1e-6 / guess:.3f} MHz on the tuning fit")
    return period


def run_ring(corner, params, band, vctrl, setup, schedule=SCHEDULE):
    """The kicks at a lock point, one deck a kicked node run side by side, and everything read from them."""
    cell, nodes = setup.cell, setup.nodes
    switched, enabled = setup.switched, setup.enabled
    period = ring_period(corner, params, band, vctrl, setup, schedule.steps_per_cycle)
    roles = list(nodes)

    # run every node's deck at once, holding each one's lines to print them in order
    lines = {role: [] for role in roles}
    started = time.time()
    with ThreadPoolExecutor(max_workers=len(roles)) as pool:
        futures = {role: pool.submit(held_call, lines[role], kick_deck_run, corner, params, band, vctrl, setup,
                                     role, period, schedule, role == "out") for role in roles}
        try:
            runs = {role: futures[role].result() for role in roles}
        finally:
            for role in roles:
                emit(lines[role])
    seconds = time.time() - started
    main = runs["out"]
    data, log = main["data"], main["log"]
    t = data["time"]
    level = corner.vdd / 2
    waves = [data[f"v(xtwin.r{k})"] for k in range(8)]
    series = main["twin"]

    # band-gate gain from the rate at which the rings part after the step
    rate = parting_rate(main["kicked"], series, main["band_step_at"] + BAND_SETTLE_CYCLES * period)

    # the twin's last cycles give the waveforms, bias points, power and frequency
    rises = series[0]
    late = rises[-(LATE_CYCLES + 1):]
    if late.size < LATE_CYCLES + 1 or late[0] < FIT_START_CYCLES * period:
        raise MeasureError(f"the twin ran fewer than {LATE_CYCLES} whole cycles after its warm-up")
    quiet = (t >= late[0]) & (t <= late[-1])
    f_osc = LATE_CYCLES / (late[-1] - late[0])
    power = measure.power_mw(t, [(corner.vdd, data["i(vddrt)"])], late[0], late[-1]) * 1e-3
    band_gain = -rate / (1 + rate) * f_osc / BAND_STEP_V

    # q_max of each kicked node from its capacitance, averaged over its sides, and its swing
    farads = capacitances(log)
    q_max = {}
    for role, group in probed_nets(cell, nodes).items():
        values = [farads.get(net.lower()) for net in group]
        if any(value is None or not value > 0 for value in values):
            raise MeasureError(f"no positive capacitance for the {role} node")
        wave = data[f"v({twin_net(group[0])})".lower()]
        q_max[role] = float(np.mean(values)) * float(np.ptp(wave[quiet]))
    reference_q = q_max["out"]

    # one ISF for each kicked node, all normalised to the output node's q_max
    kicks = {}
    for role in roles:
        values, whole, halves, spread, fraction = node_kicks(runs[role]["fit"], runs[role]["charges"], q_max[role],
                                                             reference_q)
        if fraction > KICK_LIMIT:
            raise MeasureError(f"the {role} node's kicks reach {100 * fraction:.2f}% of its q_max, "
                               f"over {100 * KICK_LIMIT:.0f}%")
        kicks[role] = KickRun(phases=runs[role]["fit"].phases, values=values, isf=whole, halves=halves,
                              spread=spread, fraction=fraction, residual_s=runs[role]["fit"].residual_s,
                              seconds=runs[role]["seconds"])

    # lag of each ring node behind r0, in cycles
    reference = rises[rises > FIT_START_CYCLES * period]
    lags = {}
    for k, wave in enumerate(waves):
        node_rises = measure.crossings(t, wave, level, "rise")
        node_rises = node_rises[(node_rises > reference[0]) & (node_rises < reference[-1])]
        cycle = np.searchsorted(reference, node_rises, side="right") - 1
        lags[f"r{k}"] = float(np.median((node_rises - reference[cycle]) / (reference[cycle + 1] - reference[cycle])))

    # bias points over the twin's last cycle
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    at = late[-2] + phases * (late[-1] - late[-2])
    bias = {net: (np.zeros(BIAS_POINTS) if top == "0" else np.interp(at, t, data[f"v({twin_net(top)})".lower()]))
            for net, top in cell.top.items()}

    # enabled legs must match the band bits
    for net in switched:
        on = bool(np.all(bias[cell.control[net].gate] < corner.vdd - ENABLED_BELOW_V))
        if on != (net in enabled):
            raise MeasureError(f"band {band}: leg {net} is {'on' if on else 'off'} against the band bits")

    # buffer delay, ring crossing to ph0
    ring_edges = measure.differential_edges(t, waves[0], waves[4], "rise")
    buffered = measure.crossings(t, data[f"v({twin_net('ph0')})"], level, "rise")
    ring_edges = ring_edges[ring_edges >= late[0]]
    index = np.searchsorted(buffered, ring_edges)
    inside = index < buffered.size
    if not np.any(inside):
        raise MeasureError("no ph0 edge follows a ring edge")
    delay = float(np.median(buffered[index[inside]] - ring_edges[inside]))
    if not 0 < delay < 1 / f_osc:
        raise MeasureError(f"the buffer's delay reads {delay * 1e12:.1f} ps")

    return RingRun(f_osc=f_osc, power_w=power, q_max=reference_q, isf={role: run.isf for role, run in kicks.items()},
                   kicks=kicks, lags=lags, bias_phases=phases, bias=bias, band_gain=band_gain, enabled=enabled,
                   switched=switched, buffer_delay_s=delay, seconds=seconds)


def fixture_deck(corner, fixtures, units):
    """Each device with its terminals held by sources and its drain current sensed by a CCVS.

    fixtures holds (device, list of (vd, vg, vs, vb)); units holds (model, size) at the
    switching point. ngspice's KLU solver breaks .noise, so the default solver is kept.
    """
    lines = ["Vin in 0 dc 0 ac 1", "Rin in 0 1k"]
    controls = ["set num_threads=1"]
    start, stop, per_decade = NOISE_FREQ
    sweep = f"dec {per_decade} {start:g} {stop:g}"
    for number, (device, _) in enumerate(fixtures):
        lines += [f"Vd{number} d{number} 0 dc 0", f"Vg{number} g{number} 0 dc 0",
                  f"Vs{number} s{number} 0 dc 0", f"Vb{number} b{number} 0 dc 0",
                  f"Xf{number} d{number} g{number} s{number} b{number} {device.model} {device.size}",
                  f"Hf{number} o{number} 0 Vd{number} 1"]
    # a unit device driving its output through mid-rail with its input fully switched
    for number, (model, size) in enumerate(units):
        gate, source = (0.0, corner.vdd) if "pfet" in model else (corner.vdd, 0.0)
        lines += [f"Vud{number} ud{number} 0 dc {corner.vdd / 2}", f"Vug{number} ug{number} 0 dc {gate}",
                  f"Vus{number} us{number} 0 dc {source}",
                  f"Xu{number} ud{number} ug{number} us{number} us{number} {model} {size}",
                  f"Hu{number} uo{number} 0 Vud{number} 1"]
    for point in range(len(fixtures[0][1]) if fixtures else 0):
        for number, (_, biases) in enumerate(fixtures):
            for terminal, value in zip("dgsb", biases[point]):
                controls.append(f"alter v{terminal}{number} dc={value:.6f}")
        for number in range(len(fixtures)):
            controls += [f"noise v(o{number}) vin {sweep}", "setplot previous", "let s = onoise_spectrum",
                         f'echo "noise {number} {point} $&s"', "destroy all"]
    for number in range(len(units)):
        controls += [f"noise v(uo{number}) vin {sweep}", "setplot previous", "let s = onoise_spectrum",
                     f'echo "unit {number} $&s"', "destroy all", "op", f"let current = i(vud{number})",
                     f'echo "unit current {number} $&current"', "destroy all"]
    return f"""* lynpll device noise at the ring's bias points, {corner.name}
.include "{corner.header}"
{chr(10).join(lines)}

.control
{chr(10).join(controls)}
.endc
.end
"""


def noise_frequencies():
    start, stop, per_decade = NOISE_FREQ
    decades = int(round(np.log10(stop / start)))
    return start * 10 ** (np.arange(decades * per_decade + 1) / per_decade)


def read_noise_lines(log, prefix, count, points):
    """Spectra echoed by the fixture deck, keyed by (device, point) or by device."""
    found = {}
    for groups in re.findall(rf'(?m)^"?{prefix} ((?:\d+ )+)(.*?)"?\s*$', log):
        keys = tuple(int(value) for value in groups[0].split())
        try:
            values = np.array([float(value) for value in groups[1].split()])
        except ValueError:
            raise MeasureError(f"unreadable {prefix} line for {keys}") from None
        if values.size != points:
            raise MeasureError(f"{prefix} line {keys} holds {values.size} values, {points} expected")
        found[keys] = values
    if len(found) != count:
        raise MeasureError(f"the fixture deck printed {len(found)} {prefix} spectra, {count} expected")
    return found


def device_noise(corner, cell, run, effective):
    """Fit each device's noise at the bias points, and the unit devices' at the switching point."""
    fixtures = []
    for device in cell.devices:
        if device.name not in effective:
            continue
        biases = np.column_stack([run.bias[device.drain], run.bias[device.gate],
                                  run.bias[device.source], run.bias[device.bulk]])
        fixtures.append((device, [tuple(row) for row in biases]))
    text = fixture_deck(corner, fixtures, UNIT_DEVICES)
    started = time.time()
    log = simulate(corner, "noise_devices", text, 1200)
    seconds = time.time() - started
    f = noise_frequencies()
    spectra = read_noise_lines(log, "noise", len(fixtures) * BIAS_POINTS, f.size)
    fitted = f <= FIT_MAX_HZ
    result = {}
    for number, (device, _) in enumerate(fixtures):
        rows = [fit_spectrum(f[fitted], spectra[(number, point)][fitted] ** 2) for point in range(BIAS_POINTS)]
        thermal, flicker, slope = (np.array(column) for column in zip(*rows))
        result[device.name] = DeviceNoise(thermal, flicker, slope)

    # unit devices: thermal PSD and current at the switching point
    unit_spectra = read_noise_lines(log, "unit", len(UNIT_DEVICES), f.size)
    currents = {int(number): abs(float(value)) for number, value in
                re.findall(r'(?m)^"?unit current (\d+) (\S+?)"?\s*$', log)}
    if len(currents) != len(UNIT_DEVICES) or not all(value > 0 for value in currents.values()):
        raise MeasureError("the fixture deck gave no switching current for a unit device")
    units = [(fit_spectrum(f[fitted], unit_spectra[(number,)][fitted] ** 2)[0], currents[number])
             for number in range(len(UNIT_DEVICES))]
    return result, units, seconds


# ---- phase noise of the ring ----

def node_isf(cell, run):
    """The ISF of every channel net of the cell, by symmetry from the kicked ones."""
    lag_outn = run.lags[cell.outputs["outn"]] - run.lags[cell.outputs["outp"]]
    zero = isf.Isf(0.0, np.zeros(0), np.zeros(0))
    table = {}
    for net, kind in cell.kind.items():
        if kind == "out":
            table[net] = run.isf["out"] if net == "outp" else run.isf["out"].shifted(lag_outn)
        elif kind == "tail":
            table[net] = run.isf.get("tail", zero)
        else:
            side = cell.half[net]
            shift = 0.0 if side == "outp" else lag_outn
            gate = cell.control[net].gate
            if gate == CONTROL:
                source = run.isf["fixed"]
            elif any(cell.control[other].gate == gate for other in run.enabled):
                source = run.isf["band"]
            else:
                # a leg that is off follows its output through its input device
                source = run.isf["out"]
            table[net] = source.shifted(shift)
    return table


def effective_isf(cell, run):
    """Each device's ISF at the bias points: its drain net's less its source net's, in rad per coulomb."""
    table = node_isf(cell, run)
    result = {}
    for device in cell.devices:
        values = np.zeros(BIAS_POINTS)
        for net, sign in ((device.drain, 1.0), (device.source, -1.0)):
            if net in table:
                values += sign * table[net].at(run.bias_phases)
        values /= run.q_max

        # devices off through the whole cycle carry no channel noise worth a fixture
        vgs = run.bias[device.gate] - run.bias[device.source]
        on = np.any(-vgs > OFF_VOLTS) if device.pmos else np.any(vgs > OFF_VOLTS)
        if np.max(np.abs(values)) > 0 and on:
            result[device.name] = values
    return result


# ---- band gate and pump noise ----

def bias_pump_deck(corner, subckts, cell, enabled, vlock, code):
    """.noise of vband loaded by the enabled band legs' control gates, and of the pump current with up and dn on."""
    vdd = corner.vdd
    gates = [device for device in cell.control.values()
             if device.gate != CONTROL and any(cell.control[other].gate == device.gate for other in enabled)]
    loads = []
    for copy in range(ring_cells(subckts)):
        for number, device in enumerate(gates):
            loads.append(f"Xg{copy}_{number} vddr vband vddr vddr {device.model} {device.size}")
    statics = {"en": 1, "preset": 0, "psel0": 0, "psel1": 0, "up": 1, "upb": 0, "dn": 1, "dnb": 0}
    statics.update({f"i{index}": bit for index, bit in enumerate(bits(code, 4))})
    sources = "\n".join(blocks.held(node, vdd, level) for node, level in statics.items())
    start, stop, per_decade = NOISE_SWEEP
    sweep = f"dec {per_decade} {start:g} {stop:g}"
    load = blocks.IB_LOAD.format(ib="ib", vss="0")
    return f"""* lynpll band gate and pump noise, {corner.name}
.include "{corner.header}"
.include "{corner.netlist}"
Vin in 0 dc 0 ac 1
Rin in 0 1k
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
{sources}

* band gate, loaded by the control gates of the enabled band legs
xbias en ib vband vbot vmid vtop vdd vddr 0 lynpll_bias
{load}
{chr(10).join(loads)}

* pump with both switches on, vctrl held and its current sensed
xbiasp en ibp vbandp vbotp vmidp vtopp vdd vddr 0 lynpll_bias
xcp up upb dn dnb i0 i1 i2 i3 preset psel0 psel1 vbotp vmidp vtopp ibp vctrl vc1 vdd 0 lynpll_cp
Vhold vctrl 0 dc {vlock:.6f}
Vhold1 vc1 0 dc {vlock:.6f}
Hpump pumpout 0 Vhold 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vband) vin {sweep}
setplot previous
wrdata noise_vband.txt onoise_spectrum
destroy all
noise v(pumpout) vin {sweep}
setplot previous
wrdata noise_pump.txt onoise_spectrum
destroy all
.endc
.end
"""


def read_spectrum(path):
    data = ngspice.read_wrdata(path)
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise MeasureError(f"{path.name}: frequency or onoise_spectrum missing")
    f = data["frequency"]
    psd = data["onoise_spectrum"] ** 2
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{path.name}: frequencies do not rise")
    path.unlink()
    return f, psd


# ---- the whole estimate ----

@dataclass
class NoiseResult:
    figures: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    plot: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)


def ring_cells(subckts):
    """How many noise cells the ring holds: one for each output pair that a cell drives."""
    ring = subckt_of(subckts, RING)
    devices = flat_devices(subckts)
    pairs = output_pairs(ring.ports)
    for pair in pairs:
        cell_devices(devices, pair)
    return len(pairs)


def noise_figures(corner, params, table):
    """Every noise figure of the model bench at a corner, the spur's included, with the plot's data.

    The loop is level 7 (750 MHz) in the band that calibration picks, with the table's code.
    """
    result = NoiseResult()
    started = time.time()
    level = loop.level_figures(params, TOP_LEVEL, table)
    band, code, vlock = level["band"], level["code"], level["vlock"]
    model, _ = loop.lock_loop(params, band, TOP_LEVEL, code)
    f_out = level_hz(TOP_LEVEL)
    subckts = read_subckts(corner.netlist.read_text())
    cells = ring_cells(subckts)
    setup = ring_setup(subckts, band)
    cell = setup.cell
    note("noise", f"{f_out / 1e6:.0f} MHz in band {band} at {vlock:.4f} V, pump code {code}")

    # band gate and pump
    note("noise", "band gate and pump current by .noise")
    begun = time.time()
    simulate(corner, "noise_bias_pump", bias_pump_deck(corner, subckts, cell, setup.enabled, vlock, code), 600)
    result.seconds["bias_pump"] = time.time() - begun
    f_band, s_band = read_spectrum(corner.folder / "noise_vband.txt")
    f_pump, s_pump = read_spectrum(corner.folder / "noise_pump.txt")
    below = f_pump <= PUMP_FIT_MAX_HZ
    pump_floor, pump_coefficient, pump_slope = fit_spectrum(f_pump[below], s_pump[below])
    duty = params.pfd_overlap_s * F_REF

    # spur decks, which also time the detector, beside the ring's kicks; they share no file, and
    # their lines print after the kicks'
    note("noise", "reference spur, one detector and pump deck a pump code, beside the ring's kicks")
    spur_lines = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        pending = pool.submit(held_call, spur_lines, spurbench.spur_figures, corner, params, table)

        # kick transient: ISF, bias points, power and band-gate gain
        note("noise", f"ring and its twin at {SCHEDULE.steps_per_cycle} steps a cycle, {SCHEDULE.kicks} kicks a "
                      f"node {SCHEDULE.spacing_cycles:g} cycles apart, each read from {SCHEDULE.settle_cycles:g} "
                      "cycles after it, a deck a node")
        try:
            run = run_ring(corner, params, band, vlock, setup)
            spurs = pending.result()
        finally:
            emit(spur_lines)
    result.seconds["spur"] = spurs.seconds
    divider_delay = divider_delay_s(params)
    result.seconds["ring"] = run.seconds

    # device noise at the bias points, then the free-running ring
    effective = effective_isf(cell, run)
    note("noise", f".noise of {len(effective)} devices at {BIAS_POINTS} points of the cycle")
    noise, units, result.seconds["devices"] = device_noise(corner, cell, run, effective)
    thermal, flicker, shares = ring_phase_noise(effective, noise, cells, OFFSETS)
    free = thermal + flicker
    l_1mhz = 10 * np.log10(at_offset(OFFSETS, free, FOM_OFFSET_HZ))
    fom = fom_db(l_1mhz, run.f_osc, FOM_OFFSET_HZ, run.power_w)

    # divider and detector: each stage's thermal noise over its transition, as a white edge jitter
    stage_rate = float(np.mean([psd / (2 * current ** 2) for psd, current in units]))
    path = run.buffer_delay_s + divider_delay + spurs.ref_delay_s + spurs.fb_delay_s
    edge_jitter = np.sqrt(stage_rate * path)

    # every source through the loop, and through the loop scaled to 1.5 MHz
    temp_k = params.temp + KELVIN
    sources = Sources(
        ring_thermal=thermal, ring_flicker=flicker,
        band_gate=single_sideband(run.band_gain ** 2 * on_grid(f_band, s_band, OFFSETS) / OFFSETS ** 2),
        pump_white=duty * pump_floor * np.ones(OFFSETS.size),
        pump_flicker=duty ** 2 * pump_coefficient / OFFSETS ** pump_slope,
        resistor_v2=4 * BOLTZMANN * temp_k * params.r_ohm,
        reference=10 ** (REFERENCE_FLOOR_DBC / 10), detector=4 * np.pi ** 2 * F_REF * edge_jitter ** 2,
        kvco=model.kvco, temp_k=temp_k)
    lines = output_noise(model, sources, OFFSETS)
    total = sum(lines.values())
    edge_loop, scale = scaled_loop(model, EDGE_BANDWIDTH_HZ)
    edge_lines = output_noise(edge_loop, sources, OFFSETS, pump_scale=scale)
    jitter = {key: jitter_s(OFFSETS, values, f_out) for key, values in lines.items()}
    edge_jitter_lines = {key: jitter_s(OFFSETS, values, f_out) for key, values in edge_lines.items()}

    # figures
    out = result.figures
    out += [("isf_rms", run.isf["out"].rms), ("isf_dc", run.isf["out"].dc), ("qmax_fc", run.q_max * 1e15)]
    for role, value in run.isf.items():
        if role != "out":
            out += [(f"isf_{role}_rms", value.rms), (f"isf_{role}_dc", value.dc)]
    out += isf_halves(run)
    out += [(f"kick_{role}_pct", 100 * kicks.fraction) for role, kicks in run.kicks.items()]
    out += [("f_osc_mhz", run.f_osc / 1e6), ("ring_power_mw", run.power_w * 1e3),
            ("band_gain_mhz_per_v", run.band_gain / 1e6),
            ("phase_noise_thermal_1mhz_dbc", 10 * np.log10(at_offset(OFFSETS, thermal, FOM_OFFSET_HZ))),
            ("phase_noise_flicker_1mhz_dbc", 10 * np.log10(at_offset(OFFSETS, flicker, FOM_OFFSET_HZ))),
            ("phase_noise_1mhz_dbc", l_1mhz), ("fom_db", fom), ("bw_jitter_mhz", loop.bandwidth_hz(model) / 1e6)]
    out += [(f"jitter_{key}_ps", jitter[key] * 1e12) for key, _ in LINES]
    out.append(("jitter_ps", jitter_s(OFFSETS, total, f_out) * 1e12))
    out += [(f"jitter_bw1p5_{key}_ps", edge_jitter_lines[key] * 1e12) for key, _ in LINES]
    out.append(("jitter_bw1p5_ps", jitter_s(OFFSETS, sum(edge_lines.values()), f_out) * 1e12))
    out += spurs.figures

    # notes
    by_device = sorted(((at_offset(OFFSETS, white + pink, FOM_OFFSET_HZ), name) for name, (white, pink) in shares.items()),
                       reverse=True)
    thermal_line = max(jitter["ring_thermal"], edge_jitter_lines["ring_thermal"])
    result.notes += [
        ("noise estimate", ESTIMATE_NOTE),
        ("ring", f"{cells} cells of {len(effective)} noisy devices each, ISF from {len(run.isf)} kicked nodes"),
        ("isf fit", "; ".join(f"{role}: {len(kicks.values)} kicks, {kicks.isf.harmonics} harmonics, steps fitted to "
                              f"{kicks.residual_s * 1e15:.2f} fs rms, each sample within {kicks.spread:.3f} for one "
                              f"standard error, deck {kicks.seconds:.0f} s" for role, kicks in run.kicks.items())),
        ("ring devices at 1 MHz", ", ".join(f"{name} {10 * np.log10(value):.1f} dBc/Hz"
                                            for value, name in by_device[:5])),
        ("ring power", f"the budget's 6 ps thermal line needs {run.power_w * (thermal_line / 6e-12) ** 2 * 1e3:.2f} mW "
                       f"at this figure of merit (thermal jitter falls as the square root of power)"),
        ("band gate", f"{np.sqrt(np.trapezoid(s_band[(f_band >= 1e3) & (f_band <= 1e8)], f_band[(f_band >= 1e3) & (f_band <= 1e8)])) * 1e6:.1f} uV rms "
                      f"on vband from 1 kHz to 100 MHz, {run.band_gain / 1e6:.0f} MHz/V into the ring"),
        ("pump", f"{pump_floor:.3g} A2/Hz and {pump_coefficient:.3g}/f^{pump_slope:.2f} while both switches conduct, "
                 f"weighted by the detector's overlap {duty:.4f} (white) and its square (flicker)"),
        ("divider and detector", f"{edge_jitter * 1e15:.1f} fs rms an edge: switching devices' thermal noise over "
                                 f"their transitions, {stage_rate * 1e18:.3g} fs2 a ps of path, over "
                                 f"{path * 1e12:.0f} ps of buffer, divider and detector delay"),
        ("bandwidth", f"{loop.bandwidth_hz(model) / 1e6:.2f} MHz at level 7; 1.5 MHz takes {scale:.3f} of the pump "
                      "current, whose noise is scaled with it"),
    ]
    result.plot = {"corner": corner.name, "f_hz": OFFSETS, "total": total,
                   "lines": {label: lines[key] for key, label in LINES}, "f_out": f_out}
    result.seconds["total"] = time.time() - started
    return result


def schedule_figures(corner, params, table, schedules=None):
    """The ring's noise lines at level 7 from SCHEDULE and from each schedule of SCHEDULES.

    Every schedule runs its own kicks and its own device fixtures, so that nothing but the
    kicks' places and reading separates the lines.
    """
    schedules = {"main": SCHEDULE, **(SCHEDULES if schedules is None else schedules)}
    level = loop.level_figures(params, TOP_LEVEL, table)
    band, vlock = level["band"], level["vlock"]
    model, _ = loop.lock_loop(params, band, TOP_LEVEL, level["code"])
    f_out = level_hz(TOP_LEVEL)
    subckts = read_subckts(corner.netlist.read_text())
    cells = ring_cells(subckts)
    setup = ring_setup(subckts, band)
    note("schedules", f"{f_out / 1e6:.0f} MHz in band {band} at {vlock:.4f} V")
    found = {}
    for name, schedule in schedules.items():
        note("schedule", f"{name}: {schedule.kicks} kicks a node {schedule.spacing_cycles:g} cycles apart, read from "
                         f"{schedule.settle_cycles:g} cycles after each, stride {schedule.stride:.4f} of a cycle, "
                         f"first at {schedule.start_cycles:g} cycles, {schedule.steps_per_cycle} steps a cycle")
        run = run_ring(corner, params, band, vlock, setup, schedule)
        effective = effective_isf(setup.cell, run)
        noise, _, _ = device_noise(corner, setup.cell, run, effective)
        thermal, flicker, _ = ring_phase_noise(effective, noise, cells, OFFSETS)
        found[name] = ring_lines(model, thermal, flicker, f_out)
        for role, kicks in run.kicks.items():
            figure(f"isf_{role}_rms_{name}", kicks.isf.rms)
            figure(f"isf_{role}_dc_{name}", kicks.isf.dc)
            note(f"isf {role} {name}", f"{kicks.isf.harmonics} harmonics, halves rms "
                                       f"{kicks.halves[0].rms:.4f} and {kicks.halves[1].rms:.4f}, dc "
                                       f"{kicks.halves[0].dc:.4f} and {kicks.halves[1].dc:.4f}, each sample within "
                                       f"{kicks.spread:.3f}, deck {kicks.seconds:.0f} s")
        for line, value in found[name].items():
            figure(f"jitter_ring_{line}_ps_{name}", value * 1e12)
        figure(f"ring_power_mw_{name}", run.power_w * 1e3)

    # each schedule's lines against the main one's
    for name in schedules:
        if name == "main":
            continue
        for line, value in found[name].items():
            figure(f"ratio_{line}_{name}", value / found["main"][line])
    return found


def isf_halves(run):
    """Gamma rms and dc of each kicked node from the first and the second half of its kicks."""
    out = []
    for role, kicks in run.kicks.items():
        for number, half in enumerate(kicks.halves, start=1):
            out += [(f"isf_{role}_rms_half{number}", half.rms), (f"isf_{role}_dc_half{number}", half.dc)]
    return out


def divider_delay_s(params):
    """Delay from a falling ph0 edge to the rising fb edge that it launches, at the top level."""
    divide = str(level_divide(TOP_LEVEL))
    delays = params.extra.get("div_delay_s_by_n", {})
    if divide not in delays:
        raise MeasureError(f"the block fits hold no divider delay at N = {divide}")
    delay = float(delays[divide])
    if not 0 < delay < 1 / level_hz(TOP_LEVEL):
        raise MeasureError(f"the divider's delay reads {delay * 1e12:.1f} ps")
    return delay


def report(result):
    """Print the figures and notes as the model bench prints its own."""
    for name, text in result.notes:
        note(name, text)
    for name, value in result.figures:
        figure(name, value)
    note("noise run time", ", ".join(f"{name} {value:.0f} s" for name, value in result.seconds.items()))
