"""The noise bench's ring cell, kick schedules and parting rate on synthetic input"""

import numpy as np
import pytest

from benches import noisebench
from benches.measure import MeasureError
from benches.noisebench import kick_nodes, kick_schedule, parting_rate, read_subckts, ring_cell, ring_cells
from tests.test_ringnet import SCHEMATIC, extraction_like


def test_parting_rate_reads_a_slower_ring():
    period = 1 / 750e6
    twin = [0.2e-9 + lag * period + period * np.arange(40) for lag in np.arange(16) / 16]
    start = 30 * period
    rate = -0.0125

    # the kicked ring runs 1.25% faster after the step and carries a fixed offset from earlier kicks
    kicked = [edges + 40e-15 + np.where(edges > start, rate * (edges - start), 0.0) for edges in twin]
    assert parting_rate(kicked, twin, start + period) == pytest.approx(rate, rel=1e-9)
    assert parting_rate(twin, kicked, start + period) == pytest.approx(-rate / (1 + rate), rel=1e-3)

    with pytest.raises(MeasureError):
        parting_rate(kicked, twin, twin[0][-1])


RING_PORTS = ["en_ring", "vctrl", "vband_ring", "b0", "b1", "b2"] + [f"r{k}" for k in range(8)] + ["vddr_ring", "vss"]
CUT_PORTS = ["en_ring", "vctrl", "vddr_ring", "vss"]


def drawn_and_flat():
    return {"drawn": SCHEMATIC, "flat": extraction_like(SCHEMATIC)}


@pytest.mark.parametrize("form", ["drawn", "flat"])
def test_ring_cell_is_found_and_its_nets_sorted(form):
    subckts = read_subckts(drawn_and_flat()[form])
    nets = dict(zip(subckts["lynpll_ring"].ports, RING_PORTS))
    cell = ring_cell(subckts, CUT_PORTS, "xring", nets)
    inner = "x1." if form == "drawn" else "x1_"
    assert cell.outputs == {"outp": "r0", "outn": "r4"}
    assert cell.kind[f"{inner}tail"] == "tail"
    assert cell.half == {f"{inner}leg{leg}{half}": "outp" if half == "p" else "outn"
                         for leg in "f124" for half in "pn"}
    assert cell.control[f"{inner}leg2p"].width() == pytest.approx(2.9)
    print(f"{form}: {len(cell.devices)} devices in the cell on r0")
    assert len(cell.devices) == 23

    # nets as the deck names them: ports of the cut, the ring's own, the cell's own
    assert cell.top["outp"] == "xdut.r0"
    assert cell.top["vctrl"] == "vctrl"
    assert cell.top["vddr"] == "vddr_ring"
    assert cell.top["vss"] == "0"
    assert cell.top["enb"] == "xdut.xring.enb"
    assert cell.top[f"{inner}legfp"] == f"xdut.xring.{inner}legfp"

    # band 6 enables the 2x and 4x legs, and the widest takes the kicks
    nodes, switched, enabled = kick_nodes(cell, 6)
    assert switched == [f"{inner}leg1p", f"{inner}leg2p", f"{inner}leg4p"]
    assert enabled == [f"{inner}leg2p", f"{inner}leg4p"]
    assert nodes == {"out": "outp", "fixed": f"{inner}legfp", "band": f"{inner}leg4p", "tail": f"{inner}tail"}
    assert "band" not in kick_nodes(cell, 0)[0]
    assert ring_cells(subckts) == 4


def test_ring_cell_refuses_a_netlist_without_it():
    broken = SCHEMATIC.replace("X1 r7 r3 r6 r2 r0 r4", "X1 r7 r3 r6 r2 r1 r4")
    subckts = read_subckts(broken)
    nets = dict(zip(subckts["lynpll_ring"].ports, RING_PORTS))
    with pytest.raises(MeasureError):
        ring_cell(subckts, CUT_PORTS, "xring", nets)
    with pytest.raises(MeasureError):
        ring_cells(subckts)
    with pytest.raises(MeasureError):
        ring_cells(read_subckts(SCHEMATIC.replace(".subckt lynpll_ring en", ".subckt other_ring en")))


@pytest.mark.parametrize("name", ["main", *noisebench.SCHEDULES])
def test_kicks_keep_their_spacing_and_spread_over_the_cycle(name):
    schedule = noisebench.SCHEDULES.get(name, noisebench.SCHEDULE)
    period = 1.3e-9
    times = kick_schedule(period, schedule)
    gaps = np.diff(times) / period
    print(f"{name}: {times.size} kicks {gaps[0]:.4f} cycles apart, first at {times[0] / period:.2f} cycles")
    assert times.size == schedule.kicks >= 36
    assert times[0] == pytest.approx(schedule.start_cycles * period)
    assert np.all(gaps >= schedule.spacing_cycles)
    assert np.all(gaps < schedule.spacing_cycles + 1)
    assert schedule.settle_cycles < schedule.spacing_cycles

    # the kicks leave no gap of a tenth of a cycle, and each half none of a seventh
    for part in (times, times[:times.size // 2], times[times.size // 2:]):
        phases = np.sort(np.mod(part / period, 1.0))
        widest = np.max(np.diff(np.concatenate((phases, [phases[0] + 1]))))
        assert widest < (0.1 if part.size == times.size else 1 / 7)
