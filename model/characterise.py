#!/usr/bin/env python3
"""lynpll characterisation at one corner"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loopbench  # noqa: E402
from model.bench import BLOCKS, Corner, note  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.ngspice import NgspiceError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="lynpll characterisation at one corner")
    what = parser.add_mutually_exclusive_group(required=True)
    what.add_argument("--loop", action="store_true", help="the model, then the whole transistor loop")
    what.add_argument("--model", action="store_true", help="the block decks and the phase-domain model")
    parser.add_argument("--behavioural", nargs="?", const=",".join(BLOCKS), default="",
                        help="stand-ins for these blocks (comma-separated, default all)")
    arguments = parser.parse_args()
    if arguments.model:
        print("error: the phase-domain model is not built yet", file=sys.stderr)
        return 2
    behavioural = [block for block in arguments.behavioural.split(",") if block]
    unknown = [block for block in behavioural if block not in BLOCKS]
    if unknown:
        print(f"error: no stand-in for {', '.join(unknown)}", file=sys.stderr)
        return 2
    corner = Corner()
    if behavioural:
        note("stand-ins", " ".join(behavioural))
    try:
        loopbench.run_loop(corner, behavioural)
    except (MeasureError, NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
