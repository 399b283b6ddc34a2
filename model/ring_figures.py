"""Range, band and gain figures of the ring bench"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import MeasureError  # noqa: E402
from model.tuning import Curve, band_overlap_pct, lock_point  # noqa: E402

BANDS = 8
LEVELS_MHZ = range(400, 751, 50)
REF_HZ = 50e6
COUNT_CYCLES = 64

WINDOW = re.compile(r"^window: vbot (\S+) V, vmid (\S+) V, vtop (\S+) V\s*$")
POINT = re.compile(r"^curve: band (\d+) vctrl (\S+) V f (\S+) MHz\s*$")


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

    # band ends and the q4 count that a 64-cycle window gives at vmid
    counts = []
    for curve in curves:
        count = math.floor(curve.at(vmid) * COUNT_CYCLES / REF_HZ / 4)
        counts.append(count)
        result += [
            (f"f_b{curve.band}_vtop_mhz", curve.low / 1e6),
            (f"f_b{curve.band}_vbot_mhz", curve.high / 1e6),
            (f"q4_count_b{curve.band}", count),
        ]
    result.append(("q4_gap_min_counts", min(b - a for a, b in zip(counts[:-1], counts[1:]))))

    # lock band, voltage and gain of each level
    for level in LEVELS_MHZ:
        band, vlock, slope = lock_point(curves, level * 1e6)
        result += [
            (f"band_{level}", band),
            (f"vlock_{level}_v", vlock),
            (f"kvco_{level}_mhz_per_v", slope / 1e6),
        ]
    return result


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        print(f"error: no bench log at {log}")
        return 1
    try:
        for name, value in figures(log.read_text()):
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
