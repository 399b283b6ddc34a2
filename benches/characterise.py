#!/usr/bin/env python3
"""lynpll characterisation at one corner"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import freqstep, loopbench, modelbench  # noqa: E402
from benches.bench import Corner  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.ngspice import NgspiceError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="lynpll characterisation at one corner")
    what = parser.add_mutually_exclusive_group(required=True)
    what.add_argument("--model", action="store_true", help="the block decks and the phase-domain model")
    what.add_argument("--loop", action="store_true",
                      help="the block fits, a settling run with stand-ins, then the whole top on transistors in lock")
    what.add_argument("--full-loop", action="store_true",
                      help="the block fits, then the whole top on transistors from the phase step until settled")
    what.add_argument("--freq-step", action="store_true",
                      help="the block fits, then the whole top on transistors released from vmid at the band-edge "
                           "level, against the model")
    what.add_argument("--isf-schedules", action="store_true",
                      help="the block fits, then the ring's kicks at level 7 under each kick schedule")
    arguments = parser.parse_args()
    corner = Corner()
    try:
        if arguments.model:
            modelbench.run(corner)
        elif arguments.loop:
            loopbench.run_loop(corner)
        elif arguments.full_loop:
            loopbench.run_full(corner)
        elif arguments.isf_schedules:
            modelbench.run_schedules(corner)
        else:
            freqstep.run_freqstep(corner)
    except (MeasureError, NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
