"""The ring's legs and cells read from its drawn netlist and from a flat extraction"""

import random
import re
from pathlib import Path

import pytest

from benches.measure import MeasureError
from benches.ringnet import enabled_legs, flat_devices, read_subckts, ring_legs, ring_source

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = (ROOT / "circuits" / "lynpll_ring.sp").read_text()


def extraction_like(text, seed=7):
    """The ring as Magic's flat netlist gives it: devices renumbered and shuffled, some with
    drain and source exchanged, inner nets as x1_legfp, and wiring capacitors."""
    subckts = read_subckts(text)
    ring = subckts["lynpll_ring"]
    devices = flat_devices(subckts)
    order = random.Random(seed)
    order.shuffle(devices)
    lines = [f".subckt lynpll_ring {' '.join(ring.ports)}"]
    for number, device in enumerate(devices):
        drain, source = device.drain, device.source
        if number % 3 == 0:
            drain, source = source, drain
        nets = [net.replace(".", "_") for net in (drain, device.gate, source, device.bulk)]
        sizes = re.sub(r"\s*nf=1", "", device.size)
        lines.append(f"X{number} {' '.join(nets)} {device.model} {sizes}")
    lines += [f"Cw{k} r{k} vss 1.5e-15" for k in range(8)]
    lines.append(".ends lynpll_ring")
    return "\n".join(lines) + "\n"


def test_the_drawn_netlist_gives_four_legs_a_half_in_every_cell():
    legs = ring_legs(SCHEMATIC)
    print(f"{len(legs)} legs, first {legs[0].label} on {legs[0].device.name}")
    assert len(legs) == 32
    assert {leg.cell for leg in legs} == {1, 2, 3, 4}
    first = [leg for leg in legs if leg.cell == 1 and leg.half == "p"]
    assert [leg.leg for leg in first] == ["f", "1", "2", "4"]
    assert [leg.device.name for leg in first] == ["x1.xmcfp", "x1.xmc1p", "x1.xmc2p", "x1.xmc4p"]
    assert first[0].output == "r0"
    assert [leg.output for leg in legs if leg.cell == 1 and leg.half == "n"] == ["r4"] * 4
    assert [leg.output for leg in legs if leg.cell == 2 and leg.half == "p"] == ["r1"] * 4
    assert first[0].vector("xdut.xring") == "@m.xdut.xring.x1.xmcfp.msky130_fd_pr__pfet_01v8_lvt[id]"
    assert first[3].device.width() > first[2].device.width() > first[1].device.width()


def test_a_flat_extraction_gives_the_same_legs_by_connection():
    drawn = ring_legs(SCHEMATIC)
    flat = ring_legs(extraction_like(SCHEMATIC))
    assert [leg.label for leg in flat] == [leg.label for leg in drawn]
    assert [leg.device.width() for leg in flat] == [leg.device.width() for leg in drawn]
    assert [leg.output for leg in flat] == [leg.output for leg in drawn]
    assert all(re.fullmatch(r"x\d+", leg.device.name) for leg in flat)
    assert flat[0].vector("xring").startswith("@m.xring.x")
    gates = {leg.device.gate for leg in flat if leg.leg != "f"}
    print(f"band-leg gates in the flat netlist: {sorted(gates)}")
    assert gates == {"g1", "g2", "g4"}


@pytest.mark.parametrize("band, expected", [(0, ["f"]), (5, ["f", "1", "4"]), (6, ["f", "2", "4"]),
                                            (7, ["f", "1", "2", "4"])])
def test_band_bits_enable_legs_in_width_order(band, expected):
    legs = [leg for leg in ring_legs(SCHEMATIC) if leg.cell == 3 and leg.half == "n"]
    band_bits = [(band >> bit) & 1 for bit in range(3)]
    assert [leg.leg for leg in enabled_legs(legs, band_bits)] == expected


def test_a_ring_with_a_leg_missing_or_no_ring_is_refused():
    flat = extraction_like(SCHEMATIC)
    legs = ring_legs(flat)
    missing = legs[5].device.name
    cut = "\n".join(line for line in flat.splitlines() if not line.lower().startswith(missing + " "))
    with pytest.raises(MeasureError):
        ring_legs(cut)
    with pytest.raises(MeasureError):
        ring_legs(flat.replace("lynpll_ring", "other_ring"))
    with pytest.raises(MeasureError):
        ring_legs(flat.replace(" r7 vddr vss", " vddr vss", 1))


def test_the_source_tells_a_flat_extraction_from_the_drawn_cells():
    assert ring_source(SCHEMATIC) == "schematic"
    assert ring_source(extraction_like(SCHEMATIC)) == "extracted"
    with pytest.raises(MeasureError):
        ring_source(SCHEMATIC.replace(".subckt lynpll_ring en", ".subckt other_ring en"))
