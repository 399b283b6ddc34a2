"""Timing steps of a kicked ring against its twin"""

from dataclasses import dataclass

import numpy as np

from benches import measure
from benches.measure import MeasureError


def edge_series(t, waves, level):
    """Rising and falling crossings of every wave at a level, one array each."""
    series = []
    for wave in waves:
        for direction in ("rise", "fall"):
            series.append(measure.crossings(t, wave, level, direction))
    return series


@dataclass
class KickFit:
    """Steps of the ring's timing at each kick, from the edges around it."""

    jumps_s: np.ndarray
    phases: np.ndarray
    periods_s: np.ndarray
    residual_s: float
    edges_used: int
    errors_s: np.ndarray = None


def _checked_series(series):
    checked = []
    for number, edges in enumerate(series):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or edges.size < 2:
            raise MeasureError(f"edge series {number} holds fewer than two edges")
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasureError(f"edge series {number} is not a rising list of finite times")
        checked.append(edges)
    if not checked:
        raise MeasureError("no edge series")
    return checked


def fit_kicks(kicked, twin, kicks, settle_s, start_s):
    """Timing step of each kick and the kick's place in the cycle, against an unkicked twin.

    kicked and twin hold the same edge series (a node's rise or fall) of two identical rings
    run side by side, of which only the first is kicked, so that the twin carries every drift
    of the period and every numerical error that the kicked ring shares. Edge n of series s of
    the kicked ring lies a_s + (sum of the steps of the kicks before it) from the twin's, and
    the steps are fitted by least squares. Edges before start_s, and within settle_s after a
    kick, are left out. The twin's first series is the phase reference: a kick's phase is its
    place, from 0 to 1, in the kicked ring's cycle that starts at that series' edge before it.
    A step is positive when the edges come later.
    """
    kicked = _checked_series(kicked)
    twin = _checked_series(twin)
    if len(kicked) != len(twin):
        raise MeasureError(f"{len(kicked)} kicked edge series against {len(twin)} of the twin")
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0:
        raise MeasureError("no kicks")
    if not np.all(np.isfinite(kicks)) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("kick times must be finite and rising")
    if not (np.isfinite(settle_s) and settle_s >= 0 and np.isfinite(start_s)):
        raise MeasureError(f"settling time {settle_s} or start {start_s} is not a time")
    if kicks[0] <= start_s:
        raise MeasureError("the first kick comes before the fit's start")
    reference = twin[0][twin[0] > start_s]
    if reference.size < 2:
        raise MeasureError("fewer than two reference edges after the fit's start")
    period = float(np.median(np.diff(reference)))

    # pair every edge with the twin's, leaving out those that follow a kick too closely
    rows = []
    for number, (edges, partners) in enumerate(zip(kicked, twin)):
        edges = edges[edges > start_s]
        if edges.size == 0:
            raise MeasureError(f"edge series {number} has no edge after the fit's start")
        nearest = np.clip(np.searchsorted(partners, edges), 1, partners.size - 1)
        choice = np.where(np.abs(partners[nearest] - edges) < np.abs(partners[nearest - 1] - edges),
                          nearest, nearest - 1)
        offsets = edges - partners[choice]
        if np.any(np.abs(offsets) > 0.25 * period) or np.any(np.diff(choice) != 1):
            raise MeasureError(f"edge series {number} does not pair edge for edge with the twin's")
        before = np.searchsorted(kicks, edges, side="left")
        recent = np.where(before > 0, edges - kicks[np.maximum(before - 1, 0)], np.inf)
        keep = recent > settle_s
        rows += [(number, offset, index) for offset, index in zip(offsets[keep], before[keep])]
    if not rows:
        raise MeasureError("no edge lies outside the kicks' settling")
    rows = np.array(rows)
    which = rows[:, 0].astype(int)
    offsets = rows[:, 1]
    index = rows[:, 2].astype(int)
    for kick in range(kicks.size):
        if not np.any(index == kick) or not np.any(index == kick + 1):
            raise MeasureError(f"kick {kick} at {kicks[kick]:.6g} s has no settled edges on one side")

    # solve for each series' offset and each kick's step
    columns = [(which == number).astype(float) for number in range(len(kicked))]
    columns += [(index > kick).astype(float) for kick in range(kicks.size)]
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, offsets, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError(f"the kick fit is degenerate (rank {rank} of {matrix.shape[1]})")
    residual = offsets - matrix @ solution
    jumps = solution[len(kicked):]

    # standard error of each step from the residual's spread
    freedom = max(offsets.size - matrix.shape[1], 1)
    spread = float(np.sum(residual ** 2)) / freedom
    errors = np.sqrt(spread * np.diag(np.linalg.inv(matrix.T @ matrix)))[len(kicked):]

    # place each kick in the kicked ring's reference cycle
    edges = twin[0]
    phases = np.empty(kicks.size)
    periods = np.empty(kicks.size)
    for kick, when in enumerate(kicks):
        shifted = when - solution[0] - jumps[:kick].sum()
        cycle = np.searchsorted(edges, shifted, side="right") - 1
        if cycle < 0 or cycle + 1 >= edges.size:
            raise MeasureError(f"kick {kick} lies outside the twin's cycles")
        periods[kick] = edges[cycle + 1] - edges[cycle]
        phases[kick] = (shifted - edges[cycle]) / periods[kick]
    return KickFit(jumps_s=jumps, phases=phases, periods_s=periods,
                   residual_s=float(np.sqrt(np.mean(residual ** 2))), edges_used=int(offsets.size), errors_s=errors)
