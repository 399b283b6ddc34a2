#!/usr/bin/env python3
"""Band tables at the temperature ends, written from a ring bench run

Each table gives every band's frequency at vbot, vmid and vtop and the q4 count that a 64-cycle
window reads at vmid, from the tuning points that the ring bench printed at one corner and one
temperature end (the bench's run.log). The logic bench's walks calibrate on one table and then
move the ring to another.

    python3 model/ring_tables.py build/signoff/lynpll/spec/ring --run "..."

reads <folder>/<corner>_temp_<T>/run.log for every corner and temperature end there and writes
model/fits/ring_ends/<corner>_<T>C.json.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.ring_figures import BANDS, COUNT_CYCLES, REF_HZ, read_log  # noqa: E402
from model.errors import MeasureError  # noqa: E402
from model.tuning import Curve  # noqa: E402

OUT = Path(__file__).resolve().parent / "fits" / "ring_ends"
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]{2}_n?\d+C_\dv\d+)_temp_(?P<temp>-?\d+)$")


def table(text):
    """Window and each band's frequencies at vbot, vmid and vtop and its vmid count."""
    (vbot, vmid, vtop), points = read_log(text)
    bands = []
    for band in range(BANDS):
        vctrl, freq = zip(*sorted(points[band]))
        curve = Curve(band, vctrl, freq, vbot, vtop)
        mid = curve.at(vmid)
        bands.append({
            "band": band,
            "vbot_hz": round(curve.high, 1),
            "vmid_hz": round(mid, 1),
            "vtop_hz": round(curve.low, 1),
            "q4_count_vmid": math.floor(mid * COUNT_CYCLES / REF_HZ / 4),
        })
    return {"window_v": [vbot, vmid, vtop], "bands": bands}


def write_tables(folder, run, out=OUT):
    """Every corner's temperature-end tables in folder; returns the files written."""
    written = []
    out.mkdir(parents=True, exist_ok=True)
    for sub in sorted(Path(folder).iterdir()):
        match = RUN_FOLDER.match(sub.name)
        if not match:
            continue
        log = sub / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        content = {
            "generated": (f"by model/ring_tables.py from the ring bench's run.log in {sub.name} of {run}; "
                          "do not edit"),
            "corner": match["corner"],
            "temp_c": int(match["temp"]),
        }
        content.update(table(log.read_text(errors="replace")))
        path = out / f"{match['corner']}_{match['temp']}C.json"
        path.write_text(json.dumps(content, indent=1) + "\n")
        written.append(path)
    if not written:
        raise MeasureError(f"{folder} holds no <corner>_temp_<T> run of the ring bench")
    return written


def load(path):
    """A table as (vbot, vmid, vtop) frequencies in Hz a band, and its vmid counts."""
    content = json.loads(Path(path).read_text())
    bands = content["bands"]
    if len(bands) != BANDS:
        raise MeasureError(f"{path}: {len(bands)} bands, {BANDS} expected")
    freqs = [(b["vbot_hz"], b["vmid_hz"], b["vtop_hz"]) for b in bands]
    for band, (high, mid, low) in enumerate(freqs):
        if not high > mid > low > 0:
            raise MeasureError(f"{path}: band {band} frequencies out of order")
    return freqs, [b["q4_count_vmid"] for b in bands]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the ring bench's folder of a signoff run (…/spec/ring)")
    parser.add_argument("--run", required=True, help="what run that was, written into each file")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args()
    try:
        for path in write_tables(arguments.folder, arguments.run, arguments.out):
            print(f"wrote {path}")
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
