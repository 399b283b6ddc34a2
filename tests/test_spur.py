"""Reference spur arithmetic with known answers"""

from pathlib import Path

import numpy as np
import pytest

from benches.measure import MeasureError
from benches.spurbench import levels_by_code, locked_ripple, ripple_amplitude, ripple_phasor
from model.noise import spur_dbc
from model.params import LEVELS, Params

F_REF = 50e6
EXAMPLE = Path(__file__).resolve().parent / "cases" / "params_example.json"


def test_spur_formula_worked_by_hand():
    # 500 MHz/V and 100 uV at 50 MHz: 20 log10(5e8 x 1e-4 / 1e8) = 20 log10(5e-4)
    assert spur_dbc(-500e6, 100e-6, F_REF) == pytest.approx(-66.0206, abs=1e-4)
    assert spur_dbc(500e6, 100e-6, F_REF) == spur_dbc(-500e6, 100e-6, F_REF)

    # twice the ripple is 6 dB more, twice the reference 6 dB less
    assert spur_dbc(-500e6, 200e-6, F_REF) - spur_dbc(-500e6, 100e-6, F_REF) == pytest.approx(6.0206, abs=1e-4)
    assert spur_dbc(-500e6, 100e-6, 2 * F_REF) - spur_dbc(-500e6, 100e-6, F_REF) == pytest.approx(-6.0206, abs=1e-4)


def test_spur_formula_refuses_garbled_input():
    with pytest.raises(MeasureError):
        spur_dbc(0.0, 100e-6)
    with pytest.raises(MeasureError):
        spur_dbc(-500e6, 0.0)
    with pytest.raises(MeasureError):
        spur_dbc(-500e6, float("nan"))
    with pytest.raises(MeasureError):
        spur_dbc(-500e6, 100e-6, -F_REF)


def test_ripple_of_a_sine_on_a_ramp_with_harmonics():
    t = np.linspace(0, 12 / F_REF, 24001)
    first = 80e-6
    wave = (0.7 + 2e3 * t + first * np.sin(2 * np.pi * F_REF * t + 0.4)
            + 300e-6 * np.cos(4 * np.pi * F_REF * t) + 50e-6 * np.sin(6 * np.pi * F_REF * t))
    amplitude = ripple_amplitude(t, wave, F_REF, 2 / F_REF, 8)
    print(f"ripple {amplitude * 1e6:.4f} uV against {first * 1e6} uV")
    assert amplitude == pytest.approx(first, rel=2e-3)

    # the second harmonic alone gives nothing at the reference
    assert ripple_amplitude(t, 300e-6 * np.cos(4 * np.pi * F_REF * t), F_REF, 2 / F_REF, 8) < 1e-9


def test_ripple_refuses_garbled_input():
    t = np.linspace(0, 12 / F_REF, 2001)
    wave = 1e-4 * np.sin(2 * np.pi * F_REF * t)
    with pytest.raises(MeasureError):
        ripple_amplitude(t, wave, F_REF, 6 / F_REF, 8)
    with pytest.raises(MeasureError):
        ripple_amplitude(t[::-1], wave, F_REF, 2 / F_REF, 8)
    with pytest.raises(MeasureError):
        ripple_amplitude(t, np.where(t > 1e-7, np.nan, wave), F_REF, 2 / F_REF, 8)
    with pytest.raises(MeasureError):
        ripple_amplitude(t, wave, F_REF, 2 / F_REF, 2.5)
    with pytest.raises(MeasureError):
        ripple_amplitude(t, wave[:-1], F_REF, 2 / F_REF, 8)


def test_levels_share_a_deck_by_pump_code():
    params = Params.load(EXAMPLE)
    table = [[band * 2 % 16 for _ in range(LEVELS)] for band in range(8)]
    groups = levels_by_code(params, table)
    levels = sorted(level for members in groups.values() for level, *_ in members)
    assert levels == list(range(LEVELS))
    for code, members in groups.items():
        for level, band, vlock, kvco in members:
            assert table[band][level] == code
            assert params.vbot <= vlock <= params.vtop
            assert kvco < 0


def test_ripple_at_zero_net_charge_along_the_pump_current():
    # 20 uA: -0.1 fC at 5 ps and 0.2 fC at 20 ps both put the zero at 10 ps, a third of the way
    offsets = [5e-12, 20e-12]
    charges = [-0.1e-15, 0.2e-15]
    phasors = [30e-6 + 0j, 0 + 60e-6j]
    offset, ripple = locked_ripple(offsets, charges, phasors, 20e-6)
    assert offset == pytest.approx(10e-12, rel=1e-9)
    assert ripple == pytest.approx(abs(30e-6 * 2 / 3 + 20e-6j), rel=1e-9)
    assert locked_ripple(offsets[::-1], charges[::-1], phasors[::-1], 20e-6) == pytest.approx((offset, ripple), rel=1e-9)


@pytest.mark.parametrize("offsets, charges, icp", [
    # ss code 3: two runs 3.2 ps apart whose charges differ by a quarter of what 25 uA gives
    ([-14.3e-12, -11.1e-12], [-0.0930e-15, -0.0785e-15], 25e-6),
    # ff code 2: two runs 0.44 ps apart whose charges fall as fb's advance grows
    ([-0.402e-12, 0.035e-12], [0.1151e-15, 0.0849e-15], 20e-6),
])
def test_close_runs_with_a_wandering_charge_keep_the_zero_near_them(offsets, charges, icp):
    offset, _ = locked_ripple(offsets, charges, [10e-6 + 0j, 11e-6 + 0j], icp)
    print(f"zero at {offset * 1e12:.2f} ps, runs at {offsets[0] * 1e12:.2f} and {offsets[1] * 1e12:.2f} ps")
    assert min(abs(offset - offsets[0]), abs(offset - offsets[1])) < 6e-12


def test_locked_ripple_refuses_garbled_runs():
    offsets = [5e-12, 20e-12]
    phasors = [30e-6 + 0j, 0 + 60e-6j]
    with pytest.raises(MeasureError):
        locked_ripple([5e-12, 5e-12], [-0.1e-15, 0.1e-15], phasors, 20e-6)
    with pytest.raises(MeasureError):
        locked_ripple(offsets, [np.nan, 0.1e-15], phasors, 20e-6)
    with pytest.raises(MeasureError):
        locked_ripple(offsets[:1], [0.1e-15], phasors[:1], 20e-6)
    with pytest.raises(MeasureError):
        locked_ripple(offsets, [-0.1e-15, 0.2e-15], phasors, 0.0)


def test_ripple_phasor_keeps_the_phase():
    t = np.linspace(0, 10 / F_REF, 20001)
    sine = ripple_phasor(t, 1e-4 * np.sin(2 * np.pi * F_REF * t), F_REF, 1 / F_REF, 8)
    cosine = ripple_phasor(t, 1e-4 * np.cos(2 * np.pi * F_REF * t), F_REF, 1 / F_REF, 8)
    assert abs(sine) == pytest.approx(1e-4, rel=1e-3)
    assert cosine.real == pytest.approx(1e-4, rel=1e-3)
    assert sine.imag == pytest.approx(-1e-4, rel=1e-3)
