"""The ring's netlist, as drawn cells or as one flat extraction"""

import re
from dataclasses import dataclass

from benches.measure import MeasureError

RING = "lynpll_ring"
SUPPLIES = ("vddr", "vss")
CONTROL = "vctrl"
LEG_NAMES = ("f", "1", "2", "4")
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+")


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list


@dataclass
class Mos:
    """A kit transistor, its nets by terminal and its size text."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    size: str

    @property
    def pmos(self):
        return "pfet" in self.model

    def width(self):
        found = re.search(r"(?:^|\s)w=(\S+)", self.size)
        if not found:
            raise MeasureError(f"{self.name}: no width in {self.size!r}")
        return float(found.group(1))

    def channel(self):
        return {self.drain, self.source}


def read_subckts(text):
    """Every subcircuit of a netlist by lower-case name, comments and continuations removed."""
    text = re.sub(r"\n\+", " ", text)
    subckts = {}
    current = None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            current = Subckt(fields[1].lower(), [port.lower() for port in fields[2:]], [])
            subckts[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current.lines.append(fields)
    return subckts


def subckt_of(subckts, name):
    if name not in subckts:
        raise MeasureError(f"subcircuit {name} is not in the netlist")
    return subckts[name]


def instances(subckt, known):
    """(name, nets, subcircuit) of each instance of a known subcircuit."""
    found = []
    for fields in subckt.lines:
        if fields[0][0].lower() != "x":
            continue
        nets = [field.lower() for field in fields[1:] if "=" not in field]
        if nets and nets[-1] in known:
            found.append((fields[0].lower(), nets[:-1], nets[-1]))
    return found


def transistors(subckt):
    devices = []
    for fields in subckt.lines:
        if fields[0][0].lower() in "xm" and len(fields) > 5 and MOS_MODEL.fullmatch(fields[5]):
            drain, gate, source, bulk = (net.lower() for net in fields[1:5])
            devices.append(Mos(fields[0].lower(), drain, gate, source, bulk, fields[5], " ".join(fields[6:])))
    return devices


def flat_devices(subckts, name=RING):
    """Every transistor of a subcircuit with its instance path and its nets as paths inside it.

    A drawn netlist's cell x1 gives device x1.xmcfp on net x1.legfp; a flat extraction keeps
    its own device names and its net names (x1_legfp), so both read as ngspice paths below
    the subcircuit's instance.
    """
    subckt = subckt_of(subckts, name)
    devices = transistors(subckt)
    for instance, nets, cell in instances(subckt, subckts):
        inner = subckts[cell]
        if len(nets) != len(inner.ports):
            raise MeasureError(f"{instance} gives {len(nets)} nets to {cell}'s {len(inner.ports)} ports")
        mapping = dict(zip(inner.ports, nets))

        def path(net):
            return mapping.get(net, f"{instance}.{net}")

        for device in flat_devices(subckts, cell):
            devices.append(Mos(f"{instance}.{device.name}", path(device.drain), path(device.gate),
                               path(device.source), path(device.bulk), device.model, device.size))
    return devices


def output_pairs(ports):
    """The ring's complementary outputs (r0, r4) to (r3, r7)."""
    outputs = [port for port in ports if re.fullmatch(r"r\d+", port)]
    half = len(outputs) // 2
    if not outputs or len(outputs) % 2 or sorted(outputs, key=lambda n: int(n[1:])) != [f"r{k}" for k in range(2 * half)]:
        raise MeasureError(f"{RING} has outputs {outputs}, r0 up to an odd rk expected")
    return [(f"r{k}", f"r{k + half}") for k in range(half)]


def channel_group(devices, start):
    """Every net joined to the start nets through channels, short of the supplies."""
    group = set(start)
    grown = True
    while grown:
        grown = False
        for device in devices:
            ends = device.channel()
            if ends & group and not ends <= group:
                for net in ends - group:
                    if net not in SUPPLIES:
                        group.add(net)
                        grown = True
    return group


def cell_devices(devices, pair):
    """The devices of the cell that drives one output pair: any channel on the pair's group."""
    group = channel_group(devices, pair)
    found = [device for device in devices if device.channel() & group]
    if not found:
        raise MeasureError(f"no device drives {pair[0]} or {pair[1]}")
    other_outputs = {net for net in group if re.fullmatch(r"r\d+", net)} - set(pair)
    if other_outputs:
        raise MeasureError(f"{pair} share a channel group with {sorted(other_outputs)}")
    return found, group


@dataclass
class Leg:
    """One control leg of the ring: its cell by output, its half, its name and its control device."""

    cell: int
    half: str
    leg: str
    output: str
    device: Mos

    @property
    def label(self):
        return f"x{self.cell}.mc{self.leg}{self.half}"

    @property
    def node(self):
        """The node that the control device shares with its input device."""
        return next(iter(self.device.channel() - {"vddr"}))

    def vector(self, prefix):
        """The device's channel current in ngspice, below the ring's instance path."""
        return f"@m.{prefix}.{self.device.name}.m{self.device.model}[id]"


def control_legs(devices, pair, number):
    """The control legs of the cell on one output pair, fixed leg first and band legs by width."""
    found, group = cell_devices(devices, pair)
    legs = []
    for half, output in zip("pn", pair):
        controls = []
        for device in found:
            ends = device.channel()
            if not device.pmos or "vddr" not in ends or len(ends) != 2:
                continue
            node = next(iter(ends - {"vddr"}))
            if node not in pair and any(other.channel() == {node, output} for other in found):
                controls.append(device)
        fixed = [device for device in controls if device.gate == CONTROL]
        switched = sorted((device for device in controls if device.gate != CONTROL), key=Mos.width)
        if len(fixed) != 1 or len(switched) != len(LEG_NAMES) - 1:
            raise MeasureError(f"the cell on {output} has {len(fixed)} fixed and {len(switched)} band legs "
                               f"on its {half} half, 1 and {len(LEG_NAMES) - 1} expected")
        for leg, device in zip(LEG_NAMES, fixed + switched):
            legs.append(Leg(number, half, leg, output, device))
    return legs


def ring_legs(netlist_text):
    """Every control leg of the ring in a netlist, cells numbered from the one that drives r0."""
    subckts = read_subckts(netlist_text)
    ring = subckt_of(subckts, RING)
    devices = flat_devices(subckts)
    legs = []
    for number, pair in enumerate(output_pairs(ring.ports), start=1):
        legs += control_legs(devices, pair, number)
    return legs


def enabled_legs(legs, band_bits):
    """The fixed legs and the band legs whose bit is set (1x, 2x, 4x in bit order)."""
    on = {"f"} | {leg for leg, bit in zip(LEG_NAMES[1:], band_bits) if bit}
    return [leg for leg in legs if leg.leg in on]


def ring_source(netlist_text):
    """'extracted' when the netlist's ring is one flat extraction, 'schematic' when it holds cells."""
    subckts = read_subckts(netlist_text)
    ring = subckt_of(subckts, RING)
    return "schematic" if instances(ring, subckts) else "extracted"
