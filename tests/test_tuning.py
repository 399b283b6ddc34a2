"""Band overlap and lock-point checks on made-up tuning curves"""

import numpy as np
import pytest

from benches.measure import MeasureError
from benches.ring_figures import figures
from model.tuning import Curve, band_overlap_pct, lock_point

VBOT = 0.45
VTOP = 1.10
VCTRL = np.linspace(0.0, 1.8, 19)


def linear_band(band, f_vtop, f_vbot):
    """Return a band that runs linearly from f_vbot at vbot down to f_vtop at vtop."""
    slope = (f_vtop - f_vbot) / (VTOP - VBOT)
    return Curve(band, VCTRL, f_vbot + slope * (VCTRL - VBOT), VBOT, VTOP)


def test_window_ends():
    curve = linear_band(0, 300e6, 450e6)
    assert curve.low == pytest.approx(300e6)
    assert curve.high == pytest.approx(450e6)


def test_overlap_known_answer():
    # 100 MHz spans, 80 MHz apart, so 20 MHz shared: 20%
    curves = [linear_band(k, 300e6 + 80e6 * k, 400e6 + 80e6 * k) for k in range(8)]
    least, pairs = band_overlap_pct(curves)
    assert least == pytest.approx(20.0)
    assert pairs == pytest.approx([20.0] * 7)


def test_overlap_takes_narrower_band():
    # 100 and 50 MHz spans sharing 25 MHz: 50% of the narrower
    curves = [linear_band(0, 300e6, 400e6), linear_band(1, 375e6, 425e6)]
    assert band_overlap_pct(curves)[0] == pytest.approx(50.0)


@pytest.mark.parametrize("order", [(10e6, 30e6), (30e6, 10e6)])
def test_overlap_least_pair_in_both_orders(order):
    first, second = order
    curves = [
        linear_band(0, 300e6, 400e6),
        linear_band(1, 400e6 - first, 500e6 - first),
        linear_band(2, 500e6 - first - second, 600e6 - first - second),
    ]
    assert band_overlap_pct(curves)[0] == pytest.approx(10.0)


def test_gap_reads_negative():
    curves = [linear_band(0, 300e6, 400e6), linear_band(1, 420e6, 520e6)]
    assert band_overlap_pct(curves)[0] == pytest.approx(-20.0)


def test_nested_bands_fail():
    curves = [linear_band(0, 300e6, 500e6), linear_band(1, 350e6, 450e6)]
    with pytest.raises(MeasureError):
        band_overlap_pct(curves)


def test_rising_curve_fails():
    with pytest.raises(MeasureError):
        Curve(0, VCTRL, 300e6 + 100e6 * VCTRL, VBOT, VTOP)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_garbled_curve_fails(bad):
    freq = np.linspace(500e6, 200e6, VCTRL.size)
    freq[3] = bad
    with pytest.raises(MeasureError):
        Curve(0, VCTRL, freq, VBOT, VTOP)


def test_window_outside_sweep_fails():
    with pytest.raises(MeasureError):
        Curve(0, [0.5, 1.0], [400e6, 300e6], VBOT, VTOP)


def test_one_band_fails():
    with pytest.raises(MeasureError):
        band_overlap_pct([linear_band(0, 300e6, 400e6)])


def test_lock_point_known_answer():
    # -200 MHz/V through 400 MHz at 0.775 V
    curve = linear_band(0, 335e6, 465e6)
    band, vlock, slope = lock_point([curve], 400e6)
    assert band == 0
    assert vlock == pytest.approx(0.775)
    assert slope == pytest.approx(-200e6)


@pytest.mark.parametrize("flip", [False, True])
def test_lock_point_takes_most_margin(flip):
    # 450 MHz sits 10 MHz inside band 0 and 40 MHz inside band 1
    curves = [linear_band(0, 300e6, 460e6), linear_band(1, 410e6, 570e6)]
    if flip:
        curves = curves[::-1]
    assert lock_point(curves, 450e6)[0] == 1


def test_lock_point_out_of_reach_fails():
    with pytest.raises(MeasureError):
        lock_point([linear_band(0, 300e6, 400e6)], 750e6)


def ring_log(spans, window=(0.45, 0.775, 1.10)):
    """Return a ring bench log whose bands run linearly between the given ends in MHz."""
    vbot, vmid, vtop = window
    lines = [f"window: vbot {vbot} V, vmid {vmid} V, vtop {vtop} V"]
    for band, (f_vtop, f_vbot) in enumerate(spans):
        for vctrl in (0.0, 0.45, 0.58, 0.71, 0.84, 0.97, 1.10, 1.8):
            freq = f_vbot + (f_vtop - f_vbot) * (vctrl - vbot) / (vtop - vbot)
            lines.append(f"curve: band {band} vctrl {vctrl} V f {freq} MHz")
    return "\n".join(lines) + "\n"


SPANS = [(300 + 80 * k, 400 + 80 * k) for k in range(8)]


def test_ring_figures_known_answer():
    values = dict(figures(ring_log(SPANS)))
    assert values["f_min_mhz"] == pytest.approx(300)
    assert values["f_max_mhz"] == pytest.approx(960)
    assert values["overlap_pct"] == pytest.approx(20)
    # 350 MHz at vmid over 64 cycles of 20 ns is 22.4 us x 87.5 MHz of q4
    assert values["q4_count_b0"] == 112
    assert values["q4_gap_min_counts"] == 25
    assert values["band_400"] == 1
    assert values["kvco_400_mhz_per_v"] == pytest.approx(-100 / 0.65)


def test_ring_figures_garbled_point_fails():
    text = ring_log(SPANS).replace("curve: band 3 vctrl 0.58 V f", "curve: band 3 vctrl 0.58 V f x")
    with pytest.raises(MeasureError):
        figures(text)


def test_ring_figures_missing_window_fails():
    text = "\n".join(line for line in ring_log(SPANS).splitlines() if not line.startswith("window"))
    with pytest.raises(MeasureError):
        figures(text)


def test_ring_figures_missing_band_fails():
    text = "\n".join(line for line in ring_log(SPANS).splitlines() if "band 7" not in line)
    with pytest.raises(MeasureError):
        figures(text)
