"""Slope spread, supply pushing and band gate gain of the ring bench on made-up logs"""

import numpy as np
import pytest

from benches.measure import MeasureError
from benches.ngspice import NgspiceError
from benches.ring_figures import figures, slope_ratio, supply_figures
from model.tuning import Curve

VBOT = 0.5
VTOP = 1.0
WINDOW = [VBOT + k * (VTOP - VBOT) / 5 for k in range(6)]


def bent_band(band, f_top, slopes):
    """Return a band through the window points, falling by each slope in Hz/V from vtop down."""
    volts = [0.0] + WINDOW + [1.8]
    freq = [f_top]
    for slope in reversed(slopes):
        freq.insert(0, freq[0] + slope * (WINDOW[1] - WINDOW[0]))
    freq = [freq[0] + 200e6] + freq + [freq[-1] - 100e6]
    return Curve(band, volts, freq, VBOT, VTOP)


@pytest.mark.parametrize("slopes", [[100e6, 120e6, 150e6, 130e6, 110e6], [150e6, 130e6, 120e6, 110e6, 100e6]])
def test_slope_ratio_known_answer_in_both_orders(slopes):
    # 150 over 100 MHz/V, wherever the steepest segment lies
    assert slope_ratio(bent_band(0, 300e6, slopes)) == pytest.approx(1.5)


def test_slope_ratio_of_a_straight_band_is_one():
    assert slope_ratio(bent_band(0, 300e6, [200e6] * 5)) == pytest.approx(1.0)


def test_slope_ratio_catches_a_factor_of_two():
    assert slope_ratio(bent_band(0, 300e6, [100e6, 100e6, 200e6, 100e6, 100e6])) == pytest.approx(2.0)


def test_slope_ratio_needs_two_segments():
    curve = Curve(0, [0.0, 0.5, 1.0, 1.8], [900e6, 700e6, 500e6, 400e6], 0.6, 0.9)
    with pytest.raises(MeasureError):
        slope_ratio(curve)


def ring_log(window=(VBOT, 0.75, VTOP)):
    """Return a ring bench log with eight straight bands 80 MHz apart."""
    vbot, vmid, vtop = window
    lines = [f"window: vbot {vbot} V, vmid {vmid} V, vtop {vtop} V"]
    for band in range(8):
        for vctrl in [0.0] + WINDOW + [1.8]:
            freq = 400 + 80 * band - 200 * (vctrl - vbot)
            lines.append(f"curve: band {band} vctrl {vctrl} V f {freq} MHz")
    return "\n".join(lines) + "\n"


def test_figures_print_each_band_slope_ratio():
    values = dict(figures(ring_log()))
    assert [values[f"slope_ratio_b{band}"] for band in range(8)] == pytest.approx([1.0] * 8)
    assert values["slope_ratio_max"] == pytest.approx(1.0)


PUSH_LOG = """push: vctrl from vddr, vddr 1.78 V, f 748 MHz
push: vctrl from vddr, vddr 1.82 V, f 752 MHz
push: vctrl from vss, vddr 1.78 V, f 770 MHz
push: vctrl from vss, vddr 1.82 V, f 730 MHz
band gate: vband step -0.01 V, f 765 MHz
band gate: vband step 0.01 V, f 735 MHz
"""


def test_supply_figures_known_answer():
    values = dict(supply_figures(PUSH_LOG))
    # 4 MHz over 40 mV, and -40 MHz over 40 mV with vctrl held to vss
    assert values["pushing_mhz_per_v"] == pytest.approx(100.0)
    assert values["pushing_vss_mhz_per_v"] == pytest.approx(-1000.0)
    # 30 MHz down over 20 mV up
    assert values["kband_750_mhz_per_v"] == pytest.approx(-1500.0)


def test_supply_figures_in_either_line_order():
    reordered = "\n".join(reversed(PUSH_LOG.splitlines())) + "\n"
    assert dict(supply_figures(reordered)) == pytest.approx(dict(supply_figures(PUSH_LOG)))


def test_supply_figures_keep_the_sign():
    swapped = PUSH_LOG.replace("f 748 MHz", "f 752.5 MHz").replace("f 752 MHz", "f 747.5 MHz")
    assert dict(supply_figures(swapped))["pushing_mhz_per_v"] == pytest.approx(-125.0)


@pytest.mark.parametrize("drop", ["vctrl from vddr, vddr 1.82", "vctrl from vss, vddr 1.78", "step 0.01"])
def test_supply_figures_missing_point_fails(drop):
    text = "\n".join(line for line in PUSH_LOG.splitlines() if drop not in line)
    with pytest.raises(MeasureError):
        supply_figures(text)


def test_supply_figures_garbled_point_fails():
    with pytest.raises(MeasureError):
        supply_figures(PUSH_LOG.replace("f 752 MHz", "f nan-ish MHz"))


def test_supply_figures_without_frequency_fail():
    with pytest.raises(MeasureError):
        supply_figures(PUSH_LOG.replace("f 752 MHz", "f 0 MHz"))


def test_supply_figures_same_supply_twice_fail():
    with pytest.raises(MeasureError):
        supply_figures(PUSH_LOG.replace("vddr 1.82 V, f 752", "vddr 1.78 V, f 752"))


def test_bent_band_helper_runs_through_the_window_points():
    curve = bent_band(3, 300e6, [100e6] * 5)
    volts, freq = curve.window_curve()
    assert np.allclose(volts, WINDOW)
    assert freq[-1] == pytest.approx(300e6)


# ---- control legs through falling edges, from the leg runs' raw files ----

PERIOD = 1.3e-9
SUPPLY = 1.8
LEG_LOG = "\n".join([
    f"leg check: case 0 band 5 vctrl 0.8 V f 750 MHz from {2 * PERIOD:g} s supply {SUPPLY} V",
    f"leg check: case 1 band 0 vctrl 0.6 V f 420 MHz from {2 * PERIOD:g} s supply {SUPPLY} V",
    f"leg check: case 2 band 7 vctrl 1.0 V f 900 MHz from {2 * PERIOD:g} s supply {SUPPLY} V",
])


def write_raw(path, vectors):
    """A binary raw file as ngspice's write gives it, device currents under i( )."""
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    lines = ["Title: made-up leg run", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    for number, name in enumerate(names):
        shown = f"i({name})" if name.startswith("@") else name
        lines.append(f"\t{number}\t{shown}\t{'time' if name == 'time' else 'voltage'}")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def leg_runs(folder, netlist, worst_label, worst_ratio, ratio=0.03):
    """Each case's run: sine outputs, each leg at its peak while its output rises and at
    ratio of it while the output falls, one leg at worst_ratio."""
    from benches.ringnet import ring_legs

    t = np.linspace(0, 6 * PERIOD, 6000)
    for case in range(3):
        vectors = {"time": t}
        for k in range(8):
            vectors[f"v(r{k})"] = SUPPLY * (0.5 + 0.5 * np.sin(2 * np.pi * (t / PERIOD - k / 8)))
        for leg in ring_legs(netlist):
            phase = 2 * np.pi * (t / PERIOD - int(leg.output[1:]) / 8)
            share = worst_ratio if leg.label == worst_label else ratio
            vectors[leg.vector("xring")] = -20e-6 * np.where(np.cos(phase) > 0, 1.0, share)
        write_raw(folder / f"leg_case{case}.raw", vectors)


@pytest.mark.parametrize("form", ["drawn", "flat"])
@pytest.mark.parametrize("label", ["x1.mcfp", "x4.mc4n"])
def test_leg_figures_take_the_worst_enabled_leg(tmp_path, form, label):
    from benches.ring_figures import leg_figures
    from tests.test_ringnet import SCHEMATIC, extraction_like

    netlist = SCHEMATIC if form == "drawn" else extraction_like(SCHEMATIC)
    leg_runs(tmp_path, netlist, label, 0.07)
    found = dict(leg_figures(LEG_LOG, tmp_path, netlist))
    print(f"{form}, 7% on {label}: {found}")

    # the fixed leg is on in every case; the 4x leg only in bands 5 and 7
    fixed = label.startswith("x1.mcf")
    assert found["leg_falling_750_pct"] == pytest.approx(7.0, abs=0.05)
    assert found["leg_falling_b0_pct"] == pytest.approx(7.0 if fixed else 3.0, abs=0.05)
    assert found["leg_falling_b7_pct"] == pytest.approx(7.0, abs=0.05)
    assert found["leg_falling_pct"] == pytest.approx(7.0, abs=0.05)


def test_leg_figures_ignore_a_disabled_leg(tmp_path):
    from benches.ring_figures import leg_figures
    from tests.test_ringnet import SCHEMATIC

    # the 2x leg is off in band 5 and band 0
    leg_runs(tmp_path, SCHEMATIC, "x2.mc2p", 0.5)
    found = dict(leg_figures(LEG_LOG, tmp_path, SCHEMATIC))
    assert found["leg_falling_750_pct"] == pytest.approx(3.0, abs=0.05)
    assert found["leg_falling_b7_pct"] == pytest.approx(50.0, abs=0.05)


def test_leg_figures_refuse_missing_runs_and_lines(tmp_path):
    from benches.ring_figures import leg_figures
    from tests.test_ringnet import SCHEMATIC

    leg_runs(tmp_path, SCHEMATIC, "x1.mcfp", 0.07)
    with pytest.raises(MeasureError):
        leg_figures("\n".join(LEG_LOG.splitlines()[:2]), tmp_path, SCHEMATIC)
    with pytest.raises(MeasureError):
        leg_figures(LEG_LOG.replace("from", "after"), tmp_path, SCHEMATIC)
    with pytest.raises(MeasureError):
        leg_figures(LEG_LOG + "\n" + LEG_LOG.splitlines()[0], tmp_path, SCHEMATIC)
    (tmp_path / "leg_case1.raw").unlink()
    with pytest.raises(NgspiceError):
        leg_figures(LEG_LOG, tmp_path, SCHEMATIC)
