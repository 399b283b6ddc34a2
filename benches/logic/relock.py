#!/usr/bin/env python3
"""Relock of the logic and the time-domain loop over all 56 level pairs"""

import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.measure import MeasureError  # noqa: E402
from model.params import Params  # noqa: E402
from model.timeloop import worst_pair  # noqa: E402
from simulate import SimulationError, build, run, say  # noqa: E402

PAIRS = 56


def relock(params, folder, calibrate=None):
    """Worst relock in us, its pair and every pair's time, for one corner's parameters.

    params and calibrate are Params files; with calibrate, power-up calibration runs on
    those blocks and every relock on params. The runs work in folder.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in filter(None, (params, calibrate)):
        Params.load(path)
    result = folder / "relock.json"
    result.unlink(missing_ok=True)
    environment = {"LYNPLL_PARAMS": str(Path(params).resolve()), "LYNPLL_RESULT": str(result)}
    if calibrate:
        environment["LYNPLL_CAL_PARAMS"] = str(Path(calibrate).resolve())

    runner = build(folder)
    tests, failed = run(runner, folder, "relock_case", environment)
    if failed or not result.is_file():
        raise SimulationError(f"relock run failed ({', '.join(failed) or 'no result'}), see {folder / 'relock_case.log'}")
    pairs = json.loads(result.read_text())["pairs_us"]
    if len(pairs) != PAIRS:
        raise MeasureError(f"relock ran {len(pairs)} level pairs, {PAIRS} expected")
    times = {tuple(int(level) for level in key.split("-")): value for key, value in pairs.items()}
    pair, worst = worst_pair(times)
    return {"worst_us": worst, "worst_pair": pair, "pairs_us": times}


def main():
    parser = argparse.ArgumentParser(description="relock over all 56 ordered level pairs")
    parser.add_argument("params", help="Params file of the corner")
    parser.add_argument("--calibrate-with", help="Params file for the power-up calibration")
    parser.add_argument("--out", required=True, help="folder to work in")
    arguments = parser.parse_args()
    began = time.time()
    try:
        figures = relock(arguments.params, arguments.out, arguments.calibrate_with)
    except (MeasureError, SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    source, target = figures["worst_pair"]
    for (first, second), value in sorted(figures["pairs_us"].items()):
        say(f"relock {first} to {second}: {value:.3f} us")
    say(f"worst pair: level {source} to level {target}")
    say(f"relock_us = {figures['worst_us']:.4g}")
    say(f"relock run took {time.time() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
