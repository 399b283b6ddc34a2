#!/usr/bin/env python3
"""Duty-cycle figures of the buffer bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.measure import MeasureError, crossings  # noqa: E402
from benches.ngspice import NgspiceError, read_wrdata  # noqa: E402

PHASES = 8
TARGETS_MHZ = (400, 750)
WINDOW_CYCLES = 2
DRIFT = 1e-3
SPREAD_PCT = 0.1


def furthest(values):
    """Return the index and value of the entry furthest from 50%, the first of equals."""
    array = np.asarray(list(values), dtype=float)
    if array.size == 0:
        raise MeasureError("no duty cycle to take the worst of")
    if not np.all(np.isfinite(array)):
        raise MeasureError("duty list holds NaN or infinity")
    index = int(np.argmax(np.abs(array - 50.0)))
    return index, float(array[index])


def cycle_duties(t, v, level, t_from):
    """Return the duty in % of each whole cycle that starts at a rise after t_from."""
    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= t_from]
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edge(s) after {t_from:.4g} s, a whole cycle needed")
    after = np.searchsorted(falls, rises[:-1])
    if np.any(after >= falls.size) or np.any(falls[np.minimum(after, falls.size - 1)] >= rises[1:]):
        raise MeasureError("a cycle has no falling edge between its rises")
    return 100.0 * (falls[after] - rises[:-1]) / np.diff(rises)


def phase_duties(table):
    """Return the duty of ph0 to ph7 and of the ring's crossings r(k) - r(k+4), in %.

    Cycles count from the start of the last WINDOW_CYCLES cycles of ph0, where the bench
    stopped its run once the ring had settled. The run fails if those cycles' periods differ
    by more than DRIFT of a period, or a phase's duty over them by more than SPREAD_PCT.
    """
    for name in ["time", "v(vddb)"] + [f"v(ph{k})" for k in range(PHASES)] + [f"v(r{k})" for k in range(PHASES)]:
        if name not in table:
            raise MeasureError(f"waveform {name} missing")
    t = table["time"]
    supply = float(np.median(table["v(vddb)"]))
    if not 1.0 < supply < 2.5:
        raise MeasureError(f"buffer supply reads {supply:.4g} V")
    level = supply / 2

    rises = crossings(t, table["v(ph0)"], level, "rise")
    if rises.size < WINDOW_CYCLES + 1:
        raise MeasureError(f"ph0 rises {rises.size} time(s), the window needs {WINDOW_CYCLES + 1}")
    periods = np.diff(rises[-WINDOW_CYCLES - 1:])
    drift = np.ptp(periods) / np.mean(periods)
    if drift > DRIFT:
        raise MeasureError(f"ring not settled, the last {WINDOW_CYCLES} periods of ph0 differ by {drift:.2e} of a period")
    t_from = rises[-WINDOW_CYCLES - 1]

    buffers, ring = [], []
    for k in range(PHASES):
        cycles = cycle_duties(t, table[f"v(ph{k})"], level, t_from)
        if np.ptp(cycles) > SPREAD_PCT:
            raise MeasureError(f"ph{k} not settled, its cycles read {np.min(cycles):.3f} to {np.max(cycles):.3f}%")
        buffers.append(float(np.mean(cycles)))
        difference = table[f"v(r{k})"] - table[f"v(r{(k + PHASES // 2) % PHASES})"]
        ring.append(float(np.mean(cycle_duties(t, difference, 0.0, t_from))))
    return buffers, ring


def figures(tables):
    """Return the figures of the bench as (name, value) pairs and its notes, from one table a target."""
    result, notes, every = [], [], []
    ring_every = []
    for target in TARGETS_MHZ:
        if target not in tables:
            raise MeasureError(f"no waveforms at {target} MHz")
        buffers, ring = phase_duties(tables[target])
        index, value = furthest(buffers)
        result.append((f"duty_{target}_pct", value))
        notes.append(f"{target} MHz: " + " ".join(f"ph{k} {duty:.3f}" for k, duty in enumerate(buffers))
                     + f", worst ph{index}")
        every += [(target, k, duty) for k, duty in enumerate(buffers)]
        ring_every += ring

    index, value = furthest(duty for _, _, duty in every)
    target, phase, _ = every[index]
    result.append(("duty_pct", value))
    result.append(("duty_worst_phase", phase))
    result.append(("ring_duty_pct", furthest(ring_every)[1]))
    notes.append(f"worst phase ph{phase} at {target} MHz")
    return result, notes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        tables = {target: read_wrdata(folder / f"wave_{target}.txt") for target in TARGETS_MHZ}
        result, notes = figures(tables)
    except (MeasureError, NgspiceError) as error:
        print(f"error: {error}")
        return 1
    for line in notes:
        print(f"note: {line}")
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
