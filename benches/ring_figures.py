"""Range, band, gain and supply figures of the ring bench"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, ngspice, ringnet  # noqa: E402
from benches.bench import bits  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from model.tuning import Curve, band_overlap_pct, lock_point  # noqa: E402

BANDS = 8
LEVELS_MHZ = range(400, 751, 50)
REF_HZ = 50e6
COUNT_CYCLES = 64

WINDOW = re.compile(r"^window: vbot (\S+) V, vmid (\S+) V, vtop (\S+) V\s*$")
POINT = re.compile(r"^curve: band (\d+) vctrl (\S+) V f (\S+) MHz\s*$")
PUSH = re.compile(r"^push: vctrl from (vddr|vss), vddr (\S+) V, f (\S+) MHz\s*$")
GATE = re.compile(r"^band gate: vband step (\S+) V, f (\S+) MHz\s*$")
LEG_CASE = re.compile(r"^leg check: case (\d) band (\S+) vctrl (\S+) V f (\S+) MHz from (\S+) s supply (\S+) V\s*$")
LEG_CASES = {0: "leg_falling_750_pct", 1: "leg_falling_b0_pct", 2: "leg_falling_b7_pct"}


def read_log(text):
    """Return the window (vbot, vmid, vtop) and each band's (vctrl, f) points from a bench log."""
    windows = [WINDOW.match(line) for line in text.splitlines()]
    windows = [match for match in windows if match]
    if len(windows) != 1:
        raise MeasureError(f"the log gives {len(windows)} window lines, one expected")
    vbot, vmid, vtop = (float(value) for value in windows[0].groups())

    points = {band: [] for band in range(BANDS)}
    for line in text.splitlines():
        if line.startswith("curve:"):
            match = POINT.match(line)
            if not match:
                raise MeasureError(f"unreadable tuning point: {line!r}")
            band, vctrl, freq = int(match[1]), float(match[2]), float(match[3])
            if band not in points:
                raise MeasureError(f"band {band} is not one of the {BANDS}")
            if not freq > 0:
                raise MeasureError(f"band {band} at {vctrl} V has no frequency")
            points[band].append((vctrl, freq * 1e6))
    for band, curve in points.items():
        if len(curve) < 4:
            raise MeasureError(f"band {band} has {len(curve)} tuning points")
    return (vbot, vmid, vtop), points


def slope_ratio(curve):
    """Return the largest over the smallest slope magnitude of a band inside its window."""
    volts, freq = curve.window_curve()
    keep = np.concatenate(([True], np.diff(volts) > 1e-9))
    volts, freq = volts[keep], freq[keep]
    if volts.size < 3:
        raise MeasureError(f"band {curve.band}: fewer than two segments inside the window")
    slopes = np.abs(np.diff(freq) / np.diff(volts))
    if not np.all(slopes > 0):
        raise MeasureError(f"band {curve.band}: a flat segment inside the window")
    return float(slopes.max() / slopes.min())


def figures(text):
    """Return the ring bench's figures as (name, value) pairs."""
    (vbot, vmid, vtop), points = read_log(text)
    curves = []
    for band in range(BANDS):
        vctrl, freq = zip(*sorted(points[band]))
        curves.append(Curve(band, vctrl, freq, vbot, vtop))

    result = [("f_min_mhz", curves[0].low / 1e6), ("f_max_mhz", curves[-1].high / 1e6)]
    least, _ = band_overlap_pct(curves)
    result.append(("overlap_pct", least))

    # band ends, slope spread and the q4 count that a 64-cycle window gives at vmid
    counts = []
    ratios = []
    for curve in curves:
        count = math.floor(curve.at(vmid) * COUNT_CYCLES / REF_HZ / 4)
        counts.append(count)
        ratios.append(slope_ratio(curve))
        result += [
            (f"f_b{curve.band}_vtop_mhz", curve.low / 1e6),
            (f"f_b{curve.band}_vbot_mhz", curve.high / 1e6),
            (f"q4_count_b{curve.band}", count),
            (f"slope_ratio_b{curve.band}", ratios[-1]),
        ]
    result.append(("q4_gap_min_counts", min(b - a for a, b in zip(counts[:-1], counts[1:]))))
    result.append(("slope_ratio_max", max(ratios)))

    # lock band, voltage and gain of each level
    for level in LEVELS_MHZ:
        band, vlock, slope = lock_point(curves, level * 1e6)
        result += [
            (f"band_{level}", band),
            (f"vlock_{level}_v", vlock),
            (f"kvco_{level}_mhz_per_v", slope / 1e6),
        ]
    return result


def _slope(pairs, what):
    """Return the slope of frequency in MHz against volts through two points."""
    if len(pairs) != 2:
        raise MeasureError(f"{what}: {len(pairs)} points, two expected")
    (x_a, f_a), (x_b, f_b) = sorted(pairs)
    if not (x_b - x_a > 1e-6):
        raise MeasureError(f"{what}: the two points share one voltage")
    if not (f_a > 0 and f_b > 0 and np.isfinite(f_a) and np.isfinite(f_b)):
        raise MeasureError(f"{what}: a point has no frequency")
    return (f_b - f_a) / (x_b - x_a)


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"unreadable number {text!r} in {line!r}") from None


def supply_figures(text):
    """Return the pushing and band gate gain at the 750 MHz lock point, in MHz/V."""
    pushes = {"vddr": [], "vss": []}
    gate = []
    for line in text.splitlines():
        if line.startswith("push:"):
            match = PUSH.match(line)
            if not match:
                raise MeasureError(f"unreadable pushing point: {line!r}")
            pushes[match[1]].append((_number(match[2], line), _number(match[3], line)))
        elif line.startswith("band gate:"):
            match = GATE.match(line)
            if not match:
                raise MeasureError(f"unreadable band gate point: {line!r}")
            gate.append((_number(match[1], line), _number(match[2], line)))
    return [
        ("pushing_mhz_per_v", _slope(pushes["vddr"], "pushing with vctrl from vddr")),
        ("pushing_vss_mhz_per_v", _slope(pushes["vss"], "pushing with vctrl from vss")),
        ("kband_750_mhz_per_v", _slope(gate, "band gate gain")),
    ]


def leg_figures(text, folder, netlist_text):
    """Return the worst enabled control leg's current through falling edges in each leg case, in %."""
    legs = ringnet.ring_legs(netlist_text)
    cases = {}
    for line in text.splitlines():
        if line.startswith("leg check:"):
            match = LEG_CASE.match(line)
            if not match:
                raise MeasureError(f"unreadable leg check line: {line!r}")
            case = int(match[1])
            if case in cases:
                raise MeasureError(f"leg case {case} is printed twice")
            cases[case] = (round(_number(match[2], line)), _number(match[5], line), _number(match[6], line))
    if sorted(cases) != sorted(LEG_CASES):
        raise MeasureError(f"leg cases {sorted(cases)} in the log, {sorted(LEG_CASES)} expected")

    result = []
    for case, name in LEG_CASES.items():
        band, t_from, supply = cases[case]
        path = Path(folder) / f"leg_case{case}.raw"
        data = ngspice.read_raw(path)
        records = []
        for leg in ringnet.enabled_legs(legs, bits(band, 3)):
            vector = leg.vector("xring").lower()
            if vector not in data or f"v({leg.output})" not in data:
                raise MeasureError(f"{path.name} holds no {vector} or v({leg.output})")
            records.append(measure.Leg(leg.label, True, np.abs(data[vector]), data[f"v({leg.output})"], supply))
        worst, per_leg = measure.leg_falling_pct(data["time"], records, t_from, data["time"][-1])
        result.append((name, worst))
        path.unlink()
    result.insert(0, ("leg_falling_pct", max(value for _, value in result)))
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    netlist = folder / "cells.spice"
    for path in (log, netlist):
        if not path.is_file():
            print(f"error: no {path.name} at {path}")
            return 1
    try:
        text = log.read_text()
        for name, value in figures(text) + supply_figures(text) + leg_figures(text, folder, netlist.read_text()):
            print(f"{name} = {value:.6g}")
    except (MeasureError, ngspice.NgspiceError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
