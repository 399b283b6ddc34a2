"""Waveform measurements"""

from typing import NamedTuple

import numpy as np

from model.errors import MeasureError


class Leg(NamedTuple):
    """One control leg: its name, state, channel current, output node and supply."""

    name: str
    enabled: bool
    current: np.ndarray
    output: np.ndarray
    vdd: float


def worst(values, what="value"):
    """Return the largest of the values, which must be finite and not empty."""
    array = np.asarray(list(values), dtype=float)
    if array.size == 0:
        raise MeasureError(f"no {what} to take the worst of")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} list holds NaN or infinity")
    return float(np.max(array))


def _trace(t, v, what="signal"):
    """Return t and v as checked float arrays of one length."""
    if t is None or v is None:
        raise MeasureError(f"{what}: vector missing")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"{what}: time has {t.shape} points, values have {v.shape}")
    if t.size < 2:
        raise MeasureError(f"{what}: fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{what}: NaN or infinity in the waveform")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{what}: time is not strictly increasing")
    return t, v


def _edges(edge_times, what="edges"):
    """Return edge times as a checked, strictly increasing float array."""
    if edge_times is None:
        raise MeasureError(f"{what}: missing")
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{what}: not a list of times")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{what}: NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what}: times are not strictly increasing")
    return edges


def _window(t_from, t_to):
    """Check a window given as two times."""
    try:
        valid = np.isfinite(t_from) and np.isfinite(t_to) and t_to > t_from
    except TypeError:
        valid = False
    if not valid:
        raise MeasureError(f"empty window from {t_from} to {t_to}")


def _inside(edges, t_from, t_to):
    """Return the edges that lie in the closed window."""
    if t_from is None and t_to is None:
        return edges
    _window(t_from, t_to)
    return edges[(edges >= t_from) & (edges <= t_to)]


def crossings(t, v, level, direction):
    """Return the linearly interpolated times at which v crosses level ("rise" or "fall")."""
    t, v = _trace(t, v)
    if not np.isfinite(level):
        raise MeasureError(f"crossing level {level} is not a number")

    # Count a sample exactly at the level as high, so that rises and falls alternate.
    high = v >= level
    if direction == "rise":
        index = np.nonzero(~high[:-1] & high[1:])[0]
    elif direction == "fall":
        index = np.nonzero(high[:-1] & ~high[1:])[0]
    else:
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")

    # interpolate inside each bracketing step
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def differential_edges(t, v_pos, v_neg, direction="rise"):
    """Return the times at which v_pos - v_neg crosses zero in the given direction."""
    t, v_pos = _trace(t, v_pos, "positive side")
    t, v_neg = _trace(t, v_neg, "negative side")
    return crossings(t, v_pos - v_neg, 0.0, direction)


def periods(edge_times, t_from=None, t_to=None):
    """Return the periods between successive edges in the window."""
    edges = _inside(_edges(edge_times), t_from, t_to)
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edge(s) in the window, two or more needed")
    return np.diff(edges)


def mean_frequency(edge_times, t_from=None, t_to=None):
    """Return the mean frequency in Hz over the whole cycles between edges in the window."""
    edges = _inside(_edges(edge_times), t_from, t_to)
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edge(s) in the window, two or more needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_pct(t, v, level, t_from=None, t_to=None):
    """Return the mean duty cycle in % of whole cycles, rising edge to rising edge."""
    rises = _inside(crossings(t, v, level, "rise"), t_from, t_to)
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edge(s) in the window, a whole cycle needed")

    # take the fall that follows each rise, since crossings alternate
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return 100.0 * float(np.mean(high / np.diff(rises)))


def phase_errors_s(ref_edges, fb_edges, t_from, t_to, slips=False):
    """Return each reference edge in the window and its signed error t_fb - t_ref in s.

    With slips, a reference edge whose nearest fb edge lies half a period or more away keeps
    that error, as it does while the loop slips cycles, instead of failing.
    """
    ref = _edges(ref_edges, "reference edges")
    fb = _edges(fb_edges, "feedback edges")
    if ref.size < 2:
        raise MeasureError("fewer than two reference edges, no reference period")
    if fb.size == 0:
        raise MeasureError("no feedback edges")
    ref_period = float(np.median(np.diff(ref)))
    window = _inside(ref, t_from, t_to)
    if window.size == 0:
        raise MeasureError(f"no reference edge from {t_from} to {t_to}")

    # pair each reference edge with its nearest feedback edge
    index = np.searchsorted(fb, window)
    before = fb[np.clip(index - 1, 0, fb.size - 1)]
    after = fb[np.clip(index, 0, fb.size - 1)]
    nearest = np.where(np.abs(before - window) <= np.abs(after - window), before, after)
    errors = nearest - window

    far = np.abs(errors) >= ref_period / 2
    if np.any(far) and not slips:
        first = window[np.argmax(far)]
        raise MeasureError(
            f"reference edge at {first:.6g} s has no feedback edge within half a period"
        )
    return window, errors


def frequency_errors_hz(ref_edges, fb_edges, divide, t_from, t_to):
    """Return the reference cycles that start in the window and the output's frequency error
    over each, N x (fb cycles in it) / (its length) - N / (its length), in Hz.

    fb's phase is taken as linear between its edges, so every cycle must lie between the
    first and the last fb edge.
    """
    ref = _edges(ref_edges, "reference edges")
    fb = _edges(fb_edges, "feedback edges")
    if not (np.isfinite(divide) and divide > 0):
        raise MeasureError(f"division {divide} is not positive")
    if fb.size < 2:
        raise MeasureError(f"{fb.size} feedback edge(s), two or more needed")
    _window(t_from, t_to)
    index = np.nonzero((ref >= t_from) & (ref <= t_to))[0]
    if index.size == 0:
        raise MeasureError(f"no reference edge from {t_from} to {t_to}")
    if index[-1] + 1 >= ref.size:
        raise MeasureError("the window's last reference cycle has no closing edge")
    starts, ends = ref[index], ref[index + 1]
    if starts[0] < fb[0] or ends[-1] > fb[-1]:
        raise MeasureError(f"reference cycles from {starts[0]:.6g} to {ends[-1]:.6g} s run outside the fb edges "
                           f"from {fb[0]:.6g} to {fb[-1]:.6g} s")

    # count fb cycles, fractions included, over each reference cycle
    phase = np.interp(np.concatenate((starts, ends)), fb, np.arange(fb.size, dtype=float))
    cycles = phase[index.size:] - phase[:index.size]
    return starts, divide * (cycles - 1.0) / (ends - starts)


def normalised_error_pct(model, measured, least=2):
    """Return rms(model - measured) / rms(measured) in %, for trajectories over the same edges."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.ndim != 1 or model.shape != measured.shape:
        raise MeasureError(f"trajectories of {model.shape} and {measured.shape} points do not pair")
    if measured.size < least:
        raise MeasureError(f"trajectory of {measured.size} points, {least} or more needed")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise MeasureError("NaN or infinity in a trajectory")
    scale = np.sqrt(np.mean(measured ** 2))
    if not scale > 0:
        raise MeasureError("the measured trajectory is zero throughout")
    return 100.0 * float(np.sqrt(np.mean((model - measured) ** 2)) / scale)


def phase_error_ui(ref_edges, fb_edges, f_out, t_from, t_to):
    """Return the largest |t_ref - t_fb| x f_out over the reference edges in the window."""
    if not (np.isfinite(f_out) and f_out > 0):
        raise MeasureError(f"output frequency {f_out} is not positive")
    _, errors = phase_errors_s(ref_edges, fb_edges, t_from, t_to)
    return worst(np.abs(errors), "phase errors") * f_out


def freq_error_ppm(out_edges, n, f_ref, t_from, t_to):
    """Return |mean f_out / (N f_ref) - 1| x 1e6 from the output's rising edges in the window."""
    if not (np.isfinite(n) and n > 0 and np.isfinite(f_ref) and f_ref > 0):
        raise MeasureError(f"division {n} or reference {f_ref} Hz is not positive")
    f_out = mean_frequency(out_edges, t_from, t_to)
    return abs(f_out / (n * f_ref) - 1.0) * 1e6


def _peak(t, current, start, end):
    """Return the largest |current| from start to end, ends interpolated."""
    inside = np.abs(current[(t > start) & (t < end)])
    ends = np.abs(np.interp([start, end], t, current))
    return float(max(ends.max(), inside.max() if inside.size else 0.0))


def leg_falling_pct(t, legs, t_from, t_to):
    """Return the worst leg current in a falling edge over its cycle peak in %, and each leg's."""
    _window(t_from, t_to)
    records = [leg if isinstance(leg, Leg) else Leg(*leg) for leg in legs]
    names = [leg.name for leg in records]
    if len(set(names)) != len(names):
        raise MeasureError(f"leg names repeat: {names}")
    enabled = [leg for leg in records if leg.enabled]
    if not enabled:
        raise MeasureError("no enabled leg")

    per_leg = {}
    for leg in enabled:
        time, current = _trace(t, leg.current, f"{leg.name} current")
        time, output = _trace(t, leg.output, f"{leg.name} output")
        if not (np.isfinite(leg.vdd) and leg.vdd > 0):
            raise MeasureError(f"{leg.name}: supply {leg.vdd} V is not positive")

        # find falling edges from 90% to 10% and the rising edges that bound their cycle
        starts = crossings(time, output, 0.9 * leg.vdd, "fall")
        stops = crossings(time, output, 0.1 * leg.vdd, "fall")
        rises = crossings(time, output, 0.5 * leg.vdd, "rise")

        ratios = []
        for start in starts[(starts >= t_from) & (starts <= t_to)]:
            later = stops[stops > start]
            if later.size == 0 or later[0] > t_to:
                continue
            stop = later[0]
            cycle_start = rises[rises < start]
            cycle_end = rises[rises > stop]
            if cycle_start.size == 0 or cycle_end.size == 0:
                continue
            peak = _peak(time, current, cycle_start[-1], cycle_end[0])
            if peak <= 0:
                raise MeasureError(
                    f"{leg.name}: no current in the cycle from {cycle_start[-1]:.6g} s"
                )
            ratios.append(_peak(time, current, start, stop) / peak)

        if not ratios:
            raise MeasureError(f"{leg.name}: no whole falling edge inside a cycle in the window")
        per_leg[leg.name] = 100.0 * worst(ratios)

    return worst(per_leg.values(), "leg values"), per_leg


def power_mw(t, supplies, t_from, t_to):
    """Return the sum of V x time-weighted mean(-I) over the window, in mW."""
    _window(t_from, t_to)
    if not supplies:
        raise MeasureError("no supply sources")

    total = 0.0
    for number, (volts, current) in enumerate(supplies):
        time, current = _trace(t, current, f"supply {number} current")
        if not np.isfinite(volts):
            raise MeasureError(f"supply {number}: voltage {volts} is not a number")
        if t_from < time[0] or t_to > time[-1]:
            raise MeasureError(
                f"window {t_from}..{t_to} s runs outside the data {time[0]}..{time[-1]} s"
            )

        # integrate over the window with interpolated ends
        inside = (time > t_from) & (time < t_to)
        grid = np.concatenate(([t_from], time[inside], [t_to]))
        values = np.interp(grid, time, current)
        charge = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
        total += volts * -charge / (t_to - t_from)

    # A delivering source reads negative in ngspice. A total that is not positive means a
    # current of the wrong sign or the wrong probe.
    if total <= 0:
        raise MeasureError(f"supplies deliver {total * 1e3:.4g} mW in total, a sign or probe error")
    return total * 1e3
