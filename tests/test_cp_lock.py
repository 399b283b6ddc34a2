"""Lock-point bench measurements on synthetic waveforms"""

import numpy as np
import pytest

from benches import cp_lock
from benches.cp_lock import (
    DN_EDGE, PERIOD, PROBES, READ_CYCLES, READ_FROM, STOP, UP_EDGE, combo_figures, mean_between,
    net_charge, pulse_widths, pump_currents, read_levels, static_offset, table_codes, tile_offset,
)
from model import pump_table
from model.errors import MeasureError

VDD = 1.8
PS = 1e-12
FC = 1e-15
CAPACITANCE = 26.6e-12


def timeline():
    return np.linspace(0, STOP, 36801)


def drifting(charge, capacitance=CAPACITANCE):
    """vc1 and the calibration node for a net charge a cycle and a known capacitance."""
    t = timeline()
    vc1 = 0.9 + charge / capacitance * t / PERIOD
    vcal1 = 0.9 + 1e-6 * t / capacitance
    return {"time": t, "v(vc1)": vc1, "v(vcal1)": vcal1}


def pulses(t, starts, width, high=True):
    """A 0 to VDD train with a pulse of width at half swing at each start and 10 ps ramps; low
    pulses if not high."""
    v = np.zeros_like(t)
    for start in starts:
        ramps = np.minimum((t - start) / (10 * PS), (start + width - t) / (10 * PS)) + 0.5
        v = np.maximum(v, np.clip(ramps, 0, 1))
    return VDD * (v if high else 1 - v)


# charge and capacitance

def test_net_charge_reads_the_drift_through_the_calibrated_filter():
    charge, capacitance = net_charge(drifting(0.25 * FC))
    assert charge == pytest.approx(0.25 * FC, rel=1e-6)
    assert capacitance == pytest.approx(CAPACITANCE, rel=1e-6)


def test_net_charge_keeps_the_sign_and_follows_the_capacitance():
    charge, capacitance = net_charge(drifting(-0.4 * FC, capacitance=13.3e-12))
    assert charge == pytest.approx(-0.4 * FC, rel=1e-6)
    assert capacitance == pytest.approx(13.3e-12, rel=1e-6)


def test_net_charge_fails_without_the_calibration_current():
    table = drifting(0.1 * FC)
    table["v(vcal1)"] = np.full_like(table["time"], 0.9)
    with pytest.raises(MeasureError):
        net_charge(table)


def test_net_charge_fails_when_the_run_is_short():
    table = drifting(0.1 * FC)
    keep = table["time"] < READ_FROM + READ_CYCLES * PERIOD - 1e-9
    with pytest.raises(MeasureError):
        net_charge({name: values[keep] for name, values in table.items()})


# currents and conversion

def test_pump_currents_read_the_charge_of_each_long_pulse():
    t = timeline()
    edges = 2e-9 + PERIOD * np.arange(19)
    current = np.zeros_like(t)
    for edge in edges:
        up_end = edge + 0.3e-9 + (3e-9 if abs(edge - UP_EDGE) < 1e-12 else 0)
        dn_end = edge + 0.3e-9 + (3e-9 if abs(edge - DN_EDGE) < 1e-12 else 0)
        current -= np.where((t > edge) & (t < up_end), 10e-6, 0.0)
        current += np.where((t > edge) & (t < dn_end), 9e-6, 0.0)

        # the replica's reply through the pair's gate, which returns within the cycle
        current += np.where((t > edge + 4e-9) & (t < edge + 6e-9), 1e-6, 0.0)
        current -= np.where((t > edge + 6e-9) & (t < edge + 8e-9), 1e-6, 0.0)
    up, dn = pump_currents({"time": t, "i(vsense)": current})
    assert up == pytest.approx(10e-6, rel=2e-3)
    assert dn == pytest.approx(9e-6, rel=2e-3)


def test_pump_currents_fail_on_a_swapped_sign():
    t = timeline()
    current = np.where((t > UP_EDGE) & (t < UP_EDGE + 3e-9), 10e-6, 0.0)
    current += np.where((t > DN_EDGE) & (t < DN_EDGE + 3e-9), -9e-6, 0.0)
    assert STOP > DN_EDGE + 19e-9
    with pytest.raises(MeasureError):
        pump_currents({"time": t, "i(vsense)": current})


def test_static_offset_divides_by_the_side_that_cancels_the_charge():
    assert static_offset(0.1 * FC, 10e-6, 20e-6) == pytest.approx(10 * PS)
    assert static_offset(-0.1 * FC, 10e-6, 20e-6) == pytest.approx(-5 * PS)
    with pytest.raises(MeasureError):
        static_offset(0.1 * FC, 0.0, 20e-6)


def test_mean_between_averages_a_ramp():
    t = np.linspace(0, 10e-9, 11)
    assert mean_between(t, t * 1e9, 2.5e-9, 6.5e-9) == pytest.approx(4.5)
    with pytest.raises(MeasureError):
        mean_between(t, t, 5e-9, 12e-9)


# pulse widths

def test_pulse_widths_read_up_high_and_dnb_low():
    t = timeline()
    starts = 2e-9 + PERIOD * np.arange(18)
    table = {"time": t, "v(up)": pulses(t, starts, 300 * PS),
             "v(dnb)": pulses(t, starts + 5 * PS, 280 * PS, high=False)}
    width_up, width_dn = pulse_widths(table, VDD, READ_FROM, READ_FROM + READ_CYCLES * PERIOD)
    assert width_up == pytest.approx(300 * PS, abs=0.1 * PS)
    assert width_dn == pytest.approx(280 * PS, abs=0.1 * PS)


def test_pulse_widths_fail_without_pulses():
    t = timeline()
    table = {"time": t, "v(up)": np.zeros_like(t), "v(dnb)": np.full_like(t, VDD)}
    with pytest.raises(MeasureError):
        pulse_widths(table, VDD, READ_FROM, READ_FROM + READ_CYCLES * PERIOD)


def test_combo_figures_fail_on_a_missing_waveform():
    table = drifting(0.1 * FC)
    with pytest.raises(MeasureError, match="missing"):
        combo_figures(table, VDD)
    assert "i(vsense)" in PROBES


# worst and levels

def test_tile_offset_keeps_the_sign_of_the_largest_magnitude():
    first = {(0, "vbot"): {"offset": -30 * PS}, (3, "vtop"): {"offset": 20 * PS}}
    second = {(0, "vbot"): {"offset": 30 * PS}, (3, "vtop"): {"offset": -20 * PS}}
    assert tile_offset(first) == -30 * PS
    assert tile_offset(second) == 30 * PS
    assert tile_offset(dict(reversed(list(first.items())))) == -30 * PS
    with pytest.raises(MeasureError):
        tile_offset({})


def test_read_levels_reads_the_printed_levels():
    text = "v(vbot) = 6.463e-01\nv(vmid) = 8.782e-01\nv(vtop) = 1.110e+00\n"
    assert read_levels(text) == {"vbot": 0.6463, "vmid": 0.8782, "vtop": 1.11}


def test_read_levels_fails_on_a_missing_or_disordered_level():
    with pytest.raises(MeasureError):
        read_levels("v(vbot) = 6.463e-01\nv(vtop) = 1.110e+00\n")
    with pytest.raises(MeasureError):
        read_levels("v(vbot) = 1.2\nv(vmid) = 0.8\nv(vtop) = 1.0\n")


def test_table_codes_are_the_default_tables_codes():
    used = sorted({code for row in pump_table.read_table() for code in row})
    print(f"table codes {used}")
    assert table_codes() == used
    assert 0 in used


def test_moved_edges_are_late_by_three_nanoseconds():
    text = cp_lock.moved_edge(UP_EDGE, VDD)
    values = [float(field) for field in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times[2] == pytest.approx(UP_EDGE + 80 * PS)
    assert times[4] - times[1] == pytest.approx(3e-9 + 80 * PS)
    assert min(levels) == -VDD
