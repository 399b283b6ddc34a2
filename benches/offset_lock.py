#!/usr/bin/env python3
"""Lock flag with a static offset held at the detector"""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import lockwin_bench, ngspice  # noqa: E402
from benches.offset_split import RunCorner  # noqa: E402
from model.errors import MeasureError  # noqa: E402

CYCLES = 24
LOCK_CYCLES = 16
RELTOL = lockwin_bench.FINE_RELTOL


def lock_rises(readings, needed=LOCK_CYCLES):
    """True when inwin reads 1 on needed consecutive cycles, as the lock detector counts."""
    run = 0
    for reading in readings:
        if reading not in (0, 1):
            raise MeasureError(f"inwin reading {reading!r} is not 0 or 1")
        run = run + 1 if reading == 1 else 0
        if run >= needed:
            return True
    return False


def worst_offsets(path):
    """The worst sample's offset in ps at each corner and code, from the split's record."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    worst = json.loads(path.read_text())
    if not worst:
        raise MeasureError(f"{path} holds no offsets")
    return worst


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lockwin", type=Path, help="signoff's output folder of a lockwin run at the corners")
    parser.add_argument("worst", type=Path, help="worst.json that benches/offset_split.py wrote")
    parser.add_argument("--out", type=Path, default=Path("build/offset_lock"))
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    spiceinit = options.lockwin / "spice" / ".spiceinit"
    rows = []
    try:
        for corner_name, codes in worst_offsets(options.worst).items():
            for code, entry in sorted(codes.items()):
                offset = entry["offset_ps"]
                source = options.lockwin / "spec" / "lockwin" / corner_name
                corner = RunCorner(source, options.out / f"{corner_name}_code{code}", spiceinit)
                print(f"{corner_name} code {code}: holding {offset:+.1f} ps (sample {entry['sample']}) "
                      f"for {CYCLES} cycles", flush=True)

                # the bench's offsets are ref leading positive, as the pump's are
                _, readings, _ = lockwin_bench.run_cycles(corner, [round(offset)] * CYCLES, "held", RELTOL)
                rises = lock_rises(list(readings))
                rows.append((corner_name, code, offset, entry["sample"], "".join(map(str, readings)), rises))
    except (MeasureError, ngspice.NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # print one line a case
    print("corner, code, offset (ps), sample, inwin each cycle, lock flag rises")
    for corner_name, code, offset, sample, readings, rises in rows:
        print(f"{corner_name} {code} {offset:+.1f} {sample} {readings} {'yes' if rises else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
