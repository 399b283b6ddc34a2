"""Loop equations, level choice and the pump table on textbook cases"""

import math

import numpy as np
import pytest

from benches.measure import MeasureError
from model import loop, pump_table
from model.params import BANDS, CODES, Params

C1 = 25e-12
C2 = 1.6e-12
R = 16e3
N = 15


def optimal_loop(delay):
    """A loop whose crossover sits at the geometric mean of the filter's zero and pole.

    There |G| = gain x sqrt(b) / ((C1 + C2) w^2) with b = 1 + C1 / C2, and the phase margin
    is atan(sqrt(b)) - atan(1 / sqrt(b)) - w Td.
    """
    b = 1 + C1 / C2
    omega = math.sqrt(b) / (R * C1)
    gain = (C1 + C2) * omega ** 2 / math.sqrt(b)
    kvco = -400e6
    return loop.Loop(icp=gain * N / abs(kvco), kvco=kvco, r=R, c1=C1, c2=C2, divide=N, delay=delay), omega, b


@pytest.mark.parametrize("delay", [0.0, 10e-9, 20e-9])
def test_margin_of_a_textbook_loop_with_delay(delay):
    model, omega, b = optimal_loop(delay)
    margin, crossing = loop.phase_margin_deg(model)
    expected = math.degrees(math.atan(math.sqrt(b)) - math.atan(1 / math.sqrt(b)) - omega * delay)
    assert crossing == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(expected, abs=0.01)


def test_detector_delay_is_half_a_reference_period():
    # R8: about 5 degrees at a 1.5 MHz crossover
    assert loop.DETECTOR_DELAY_S == pytest.approx(10e-9)
    model, omega, _ = optimal_loop(loop.DETECTOR_DELAY_S)
    without, _ = loop.phase_margin_deg(optimal_loop(0.0)[0])
    with_delay, _ = loop.phase_margin_deg(model)
    assert without - with_delay == pytest.approx(math.degrees(omega * 10e-9), abs=0.01)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.0])
def test_bandwidth_of_a_second_order_loop(zeta):
    # with C2 negligible and no delay the loop is second order:
    # wn^2 = gain / C1, zeta = R C1 wn / 2, w3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1))
    natural = 2 * math.pi * 1e6
    c1 = 25e-12
    r = 2 * zeta / (c1 * natural)
    gain = natural ** 2 * c1
    model = loop.Loop(icp=gain * N / 400e6, kvco=-400e6, r=r, c1=c1, c2=1e-20, divide=N, delay=0.0)
    term = 1 + 2 * zeta ** 2
    expected = natural * math.sqrt(term + math.sqrt(term ** 2 + 1)) / (2 * math.pi)
    assert loop.bandwidth_hz(model) == pytest.approx(expected, rel=1e-4)


def test_closed_loop_passes_n_at_low_frequency():
    model, _, _ = optimal_loop(10e-9)
    assert abs(model.closed_loop(1e3)) == pytest.approx(N, rel=1e-4)


def test_bandwidth_grows_with_pump_current():
    low = loop.Loop(icp=20e-6, kvco=-400e6, r=R, c1=C1, c2=C2, divide=N)
    high = loop.Loop(icp=40e-6, kvco=-400e6, r=R, c1=C1, c2=C2, divide=N)
    assert loop.bandwidth_hz(high) > 1.5 * loop.bandwidth_hz(low)


def test_gain_sign_does_not_matter():
    falling = loop.Loop(icp=20e-6, kvco=-400e6, r=R, c1=C1, c2=C2, divide=N)
    rising = loop.Loop(icp=20e-6, kvco=400e6, r=R, c1=C1, c2=C2, divide=N)
    assert loop.bandwidth_hz(falling) == pytest.approx(loop.bandwidth_hz(rising))


@pytest.mark.parametrize("field, value", [("icp", -20e-6), ("icp", 0.0), ("kvco", math.nan), ("kvco", 0.0),
                                          ("r", 0.0), ("c1", -1e-12), ("divide", 0), ("delay", -1e-9),
                                          ("c2", "1.6p"), ("icp", None)])
def test_garbled_loop_refused(field, value):
    values = {"icp": 20e-6, "kvco": -400e6, "r": R, "c1": C1, "c2": C2, "divide": N, "delay": 10e-9}
    values[field] = value
    with pytest.raises(MeasureError):
        loop.Loop(**values)


# ---- levels ----

def made_up_params(shift=0.0, scale=1.0, corner="tt_025C_1v80", pump_scale=1.0):
    """Eight linear bands of 120 MHz/V from 300 + 60 x band MHz at vtop, and an ideal pump."""
    grid = np.linspace(0.0, 1.8, 19)
    vbot, vtop = 0.45, 1.05
    curves = []
    for band in range(BANDS):
        at_vtop = (300e6 + 60e6 * band + shift) * scale
        curves.append(at_vtop - 400e6 * scale * (grid - vtop))
    pump = np.linspace(0.1, 1.7, 17)
    currents = np.array([[pump_scale * (10e-6 + 5e-6 * code)] * pump.size for code in range(CODES)])
    return Params(corner=corner, source="example", vdd=1.8, temp=25.0, vbot=vbot, vmid=0.75, vtop=vtop,
                  ring_vctrl=grid, ring_freq=np.array(curves), pump_vctrl=pump, pump_up=currents,
                  pump_dn=currents, r_ohm=R, c1_f=C1, c2_f=C2, pfd_overlap_s=280e-12,
                  div_latency_cycles=7.6, preset_settle_s=120e-9, lockwin_s=85e-12)


def test_calibration_picks_the_band_with_most_margin():
    # band k spans 300 + 60k MHz at vtop to 540 + 60k MHz at vbot, so 600 MHz sits
    # 120 MHz inside band 3 and 60 MHz inside bands 2 and 4
    params = made_up_params()
    margins = [min(540 + 60 * band - 600, 600 - 300 - 60 * band) for band in range(BANDS)]
    assert int(np.argmax(margins)) == 3
    assert loop.calibration_band(params, 600e6) == 3


def test_calibration_band_in_both_orders():
    params = made_up_params()
    # 500 MHz: band 1 has 100 MHz of margin against band 2's 80, so the lower band wins
    assert loop.calibration_band(params, 500e6) == 1
    # 560 MHz: band 2 has 100 MHz against band 1's 40, so the higher band wins
    assert loop.calibration_band(params, 560e6) == 2


def test_no_band_reaches_fails():
    with pytest.raises(MeasureError):
        loop.calibration_band(made_up_params(), 2e9)


def test_usable_bands_add_neighbours_inside_their_window():
    params = made_up_params()
    bands = loop.usable_bands(params, 600e6)
    assert loop.calibration_band(params, 600e6) in bands
    assert all(params.reach(band)[0] < 600e6 < params.reach(band)[1] for band in bands)
    assert len(bands) == 3


def test_level_reads_the_table_by_band_then_level():
    params = made_up_params()
    level = 4
    band = loop.calibration_band(params, 600e6)
    table = [[0] * 8 for _ in range(BANDS)]
    table[band][level] = 7
    result = loop.level_figures(params, level, table)
    assert result["band"] == band and result["code"] == 7
    assert result["icp"] == pytest.approx(45e-6)
    assert result["kvco"] == pytest.approx(-400e6)
    assert result["gain"] == pytest.approx(45e-6 * 400e6 / 12)


def test_level_out_of_range_fails():
    with pytest.raises(MeasureError):
        loop.level_figures(made_up_params(), 8, [[0] * 8 for _ in range(BANDS)])


# ---- pump table ----

def test_table_round_trip(tmp_path):
    table = [[(band + level) % CODES for level in range(8)] for band in range(BANDS)]
    path = tmp_path / "table.svh"
    path.write_text(pump_table.format_table(table, "python3 model/pump_table.py --write a b c", ["tt"]))
    assert pump_table.read_table(path) == table
    assert path.read_text().startswith("// Generated by python3 model/pump_table.py")


@pytest.mark.parametrize("change", ["rows", "code", "entry", "declaration"])
def test_garbled_table_refused(tmp_path, change):
    table = [[1] * 8 for _ in range(BANDS)]
    text = pump_table.format_table(table, "test", ["tt"])
    if change == "rows":
        text = text.replace("  '{4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1},\n", "", 1)
    elif change == "code":
        text = text.replace("4'd1", "4'd16", 1)
    elif change == "entry":
        text = text.replace("4'd1", "4'dx", 1)
    else:
        text = text.replace("PUMP_DEFAULT", "PUMP_OTHER")
    path = tmp_path / "table.svh"
    path.write_text(text)
    with pytest.raises(MeasureError):
        pump_table.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        pump_table.read_table(tmp_path / "none.svh")


def test_chosen_codes_hold_every_corner_inside_the_limits():
    # two corners with pump currents 1.3:1 apart, which one code per entry can still serve
    corners = [made_up_params(corner="a"), made_up_params(corner="b", pump_scale=1.3)]
    table, report = pump_table.choose(corners)
    for (band, level), (code, margin, phase, figures) in report.items():
        assert table[band][level] == code
        assert margin > 0 and phase >= pump_table.MARGIN_DEG
        for _, bandwidth, _ in figures:
            assert pump_table.BANDWIDTH_HZ[0] < bandwidth < pump_table.BANDWIDTH_HZ[1]
    assert all(0 <= code < CODES for row in table for code in row)


def test_chosen_code_centres_the_spread():
    # the weaker corner wants a higher code than either corner alone would take at the centre
    strong = made_up_params(corner="a", pump_scale=1.3)
    weak = made_up_params(corner="b")
    both, _ = pump_table.choose([strong, weak])
    alone, _ = pump_table.choose([strong])
    band = loop.calibration_band(strong, 600e6)
    assert both[band][4] >= alone[band][4]
