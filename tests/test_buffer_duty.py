"""Buffer bench duty figures on synthetic phases"""

import numpy as np
import pytest

from benches import buffer_duty
from benches.buffer_duty import cycle_duties, figures, furthest, phase_duties
from benches.measure import MeasureError

VDD = 1.8
EDGE = 30e-12
CYCLES = 7


def clock(period, duty, edge, first, t):
    """Return a 0 to VDD clock with rises from `first` on, its duty taken at VDD/2."""
    vertices = []
    for start in first + period * np.arange(-1, CYCLES + 2):
        vertices += [(start, 0.0), (start + edge, VDD),
                     (start + duty * period, VDD), (start + duty * period + edge, 0.0)]
    times, values = zip(*vertices)
    return np.interp(t, times, values)


def ring_node(period, first, t):
    """Return a ring node that rises slowly and falls fast, high for half a period at 0.9 V."""
    rise, fall = 0.35 * period, 0.08 * period
    vertices = []
    for start in first + period * np.arange(-1, CYCLES + 2):
        vertices += [(start - rise / 2, 0.0), (start + rise / 2, VDD),
                     (start + period / 2 - fall / 2, VDD), (start + period / 2 + fall / 2, 0.0)]
    times, values = zip(*vertices)
    return np.interp(t, times, values)


def table(frequency, duties, ring_skew=0.0):
    """Return a bench table: eight phases with the given duties and the ring behind them.

    ring_skew delays r0 alone, which moves the crossing duty of r0 - r4 and of r4 - r0.
    """
    period = 1 / frequency
    t = np.arange(0, CYCLES * period, period / 400)
    data = {"time": t, "v(vddb)": np.full(t.size, VDD)}
    for k in range(8):
        first = 0.3e-9 + k * period / 8
        data[f"v(ph{k})"] = clock(period, duties[k], EDGE, first, t)
        data[f"v(r{k})"] = ring_node(period, first + (ring_skew if k == 0 else 0.0), t)
    return data


def test_furthest_takes_the_far_side_in_either_order():
    assert furthest([50.0, 47.0, 52.5]) == (1, 47.0)
    assert furthest([52.5, 47.0, 50.0]) == (1, 47.0)
    assert furthest([48.0, 53.0]) == (1, 53.0)
    assert furthest([53.0, 48.0]) == (0, 53.0)
    assert furthest([49.0, 51.0]) == (0, 49.0)


def test_furthest_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        furthest([])
    with pytest.raises(MeasureError):
        furthest([50.0, float("nan")])


def test_cycle_duties_of_a_40_percent_clock():
    period = 1 / 750e6
    t = np.arange(0, CYCLES * period, period / 400)
    v = clock(period, 0.4, EDGE, 0.3e-9, t)
    duties = cycle_duties(t, v, VDD / 2, 0.0)
    print(f"{duties.size} cycles, {duties.min():.4f} to {duties.max():.4f}%")
    np.testing.assert_allclose(duties, 40.0, atol=0.01)
    np.testing.assert_allclose(cycle_duties(t, VDD - v, VDD / 2, 0.0), 60.0, atol=0.01)


def test_phase_duties_read_each_phase_and_the_ring():
    duties = [0.50, 0.48, 0.535, 0.50, 0.46, 0.50, 0.52, 0.50]
    buffers, ring = phase_duties(table(750e6, duties))
    print("buffers " + " ".join(f"{value:.3f}" for value in buffers))
    print("ring " + " ".join(f"{value:.3f}" for value in ring))
    np.testing.assert_allclose(buffers, 100 * np.array(duties), atol=0.01)
    np.testing.assert_allclose(ring, 50.0, atol=0.05)


def test_phase_duties_see_a_late_ring_node():
    period = 1 / 400e6
    _, ring = phase_duties(table(400e6, [0.5] * 8, ring_skew=0.02 * period))

    # A late r0 moves the crossing by the skew times its share of the differential slope:
    # 0.186 of it where r0 rises slowly and 0.814 where it falls fast, so r0 - r4 gains 1.256%.
    print("ring " + " ".join(f"{value:.3f}" for value in ring))
    assert ring[0] == pytest.approx(51.256, abs=0.02)
    assert ring[4] == pytest.approx(100 - ring[0], abs=0.01)
    np.testing.assert_allclose([ring[k] for k in (1, 2, 3, 5, 6, 7)], 50.0, atol=0.05)


def test_figures_take_the_worst_of_both_frequencies():
    low = table(400e6, [0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.46, 0.5])
    high = table(750e6, [0.5, 0.5, 0.5, 0.535, 0.5, 0.5, 0.5, 0.5])
    result, notes = figures({400: low, 750: high})
    values = dict(result)
    print(values, notes)
    assert values["duty_400_pct"] == pytest.approx(46.0, abs=0.01)
    assert values["duty_750_pct"] == pytest.approx(53.5, abs=0.01)
    assert values["duty_pct"] == pytest.approx(46.0, abs=0.01)
    assert values["duty_worst_phase"] == 6
    assert "worst phase ph6 at 400 MHz" in notes

    # swap the frequencies, so the worst moves to 750 MHz
    low = table(400e6, [0.5, 0.5, 0.5, 0.535, 0.5, 0.5, 0.5, 0.5])
    high = table(750e6, [0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.46, 0.5])
    result, notes = figures({400: low, 750: high})
    values = dict(result)
    assert values["duty_pct"] == pytest.approx(46.0, abs=0.01)
    assert values["duty_worst_phase"] == 6
    assert "worst phase ph6 at 750 MHz" in notes
    assert values["duty_400_pct"] == pytest.approx(53.5, abs=0.01)


def test_missing_or_garbled_waveforms_fail():
    good = table(750e6, [0.5] * 8)

    missing = dict(good)
    del missing["v(ph5)"]
    with pytest.raises(MeasureError, match="ph5"):
        phase_duties(missing)

    garbled = dict(good)
    garbled["v(ph3)"] = np.where(good["time"] > 3e-9, np.nan, good["v(ph3)"])
    with pytest.raises(MeasureError):
        phase_duties(garbled)

    unpowered = dict(good, **{"v(vddb)": np.zeros(good["time"].size)})
    with pytest.raises(MeasureError, match="supply"):
        phase_duties(unpowered)

    short = {name: values[:150] for name, values in good.items()}
    with pytest.raises(MeasureError):
        phase_duties(short)

    # a phase whose duty moves from 45 to 55% inside the window has not settled
    period = 1 / 750e6
    drifting = dict(good)
    drifting["v(ph2)"] = np.where(good["time"] < 5.1 * period + 0.3e-9,
                                  clock(period, 0.45, EDGE, 0.3e-9 + 2 * period / 8, good["time"]),
                                  clock(period, 0.55, EDGE, 0.3e-9 + 2 * period / 8, good["time"]))
    with pytest.raises(MeasureError, match="not settled"):
        phase_duties(drifting)

    with pytest.raises(MeasureError, match="750"):
        figures({400: table(400e6, [0.5] * 8)})


def test_phase_duties_read_the_last_two_cycles_only():
    period = 1 / 750e6
    late = table(750e6, [0.5] * 8)
    early = table(750e6, [0.45] * 8)
    start = 0.3e-9 + 4 * period - period / 4
    mixed = {name: np.where(late["time"] < start, early[name], late[name]) for name in late}
    buffers, _ = phase_duties(mixed)
    print("buffers " + " ".join(f"{value:.3f}" for value in buffers))
    np.testing.assert_allclose(buffers, 50.0, atol=0.01)


def test_a_ring_still_slowing_down_fails():
    period = 1 / 750e6
    slower = 1.005 * period
    data = table(750e6, [0.5] * 8)
    change = 0.3e-9 + 5 * period
    data["v(ph0)"] = np.where(data["time"] < change,
                              data["v(ph0)"],
                              clock(slower, 0.5, EDGE, change - 5 * slower, data["time"]))
    with pytest.raises(MeasureError, match="ring not settled"):
        phase_duties(data)

    # the same step of a tenth of that passes
    slower = 1.0005 * period
    data["v(ph0)"] = np.where(data["time"] < change,
                              table(750e6, [0.5] * 8)["v(ph0)"],
                              clock(slower, 0.5, EDGE, change - 5 * slower, data["time"]))
    buffers, _ = phase_duties(data)
    print(f"ph0 {buffers[0]:.3f}")
    assert buffers[0] == pytest.approx(50.0, abs=0.01)


def write_table(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    text = " ".join(f"{name:>18}" for name in names) + "\n"
    text += "\n".join(" ".join(f"{value:18.10e}" for value in row) for row in rows) + "\n"
    path.write_text(text)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "wave_400.txt", table(400e6, [0.5] * 8))
    write_table(tmp_path / "wave_750.txt", table(750e6, [0.5, 0.5, 0.5, 0.5, 0.52, 0.5, 0.5, 0.5]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert buffer_duty.main() == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "duty_pct = 52" in printed
    assert "duty_worst_phase = 4" in printed

    # a run that left no waveforms must fail
    (tmp_path / "wave_750.txt").unlink()
    assert buffer_duty.main() == 1
    assert "error:" in capsys.readouterr().out
