#!/usr/bin/env python3
"""lynpll_ctrl bench: cocotb cases around the time-domain loop and the Icarus reset test"""

import argparse
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.measure import MeasureError  # noqa: E402
from model.params import Params  # noqa: E402
from simulate import BENCH, ROOT, RTL, SOURCES, SimulationError, build, packed_table, run, say, tools  # noqa: E402
from walk import walks  # noqa: E402

PARAMS = ROOT / "model" / "fits" / "tt_025C_1v80.json"
CASES = ("test_logic", "test_bringup")
PROGRESS = re.compile(r"(running \S+|\S+ passed|\S+ failed)")
FIGURES = re.compile(r"cocotb\.bringup\s+(.*)")


def follow(path, stop):
    """Echo each case's start and end, and the bring-up figures, from the cocotb log while it runs."""
    while not path.exists() and not stop.is_set():
        time.sleep(0.2)
    if not path.exists():
        return
    with open(path, errors="replace") as handle:
        while True:
            line = handle.readline()
            if line:
                match = PROGRESS.search(line)
                figures = FIGURES.search(line)
                if match and "cocotb.regression" in line:
                    say(f"  {match.group(1)}")
                elif figures:
                    say(f"    {figures.group(1).rstrip()}")
            elif stop.is_set():
                return
            else:
                time.sleep(0.2)


def cocotb_cases(folder, params):
    say("building lynpll_ctrl and its testbench in Icarus")
    runner = build(folder)
    tests, failed = 0, []
    for module in CASES:
        say(f"running {module}")
        log = folder / f"{module}.log"
        log.unlink(missing_ok=True)
        stop = threading.Event()
        echo = threading.Thread(target=follow, args=(log, stop), daemon=True)
        echo.start()
        try:
            count, failures = run(runner, folder, module, {"LYNPLL_PARAMS": str(params)})
        finally:
            stop.set()
            echo.join(timeout=5)
        say(f"{module}: {count} tests, {len(failures)} failed")
        tests += count
        failed += [f"{module}.{name}" for name in failures]
    return tests, failed


def reset_test(folder):
    """Plain Icarus: every output known after reset. Returns the failure, or None."""
    say("running the reset test in Icarus")
    packed_table(folder)
    image = folder / "reset.vvp"
    sources = [str(path) for path in SOURCES] + [str(BENCH / "reset_tb.sv")]
    compile_command = ["iverilog", "-g2012", "-DLYNPLL_PACKED_TABLE", "-I", str(folder), "-I", str(RTL),
                       "-o", str(image)] + sources
    built = subprocess.run(compile_command, capture_output=True, text=True)
    if built.returncode != 0:
        raise SimulationError(f"iverilog failed on the reset test: {built.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    checks = re.search(r"^reset checks = (\d+)$", ran.stdout, re.M)
    unknown = re.search(r"^reset unknown = (\d+)$", ran.stdout, re.M)
    if not checks or not unknown or int(checks.group(1)) == 0:
        return "reset test printed no result"
    say(f"  reset test: {checks.group(1)} checks, {unknown.group(1)} unknown or floating")
    if ran.returncode != 0 or int(unknown.group(1)) != 0:
        return f"reset test: {unknown.group(1)} unknown or floating outputs"
    return None


def main():
    parser = argparse.ArgumentParser(description="lynpll_ctrl bench")
    parser.add_argument("--out", help="folder to work in (default $SIGNOFF_DIR, else build/logic_bench)")
    parser.add_argument("--params", default=str(PARAMS), help="Params file of the loop model, the model bench's fit at tt by default")
    arguments = parser.parse_args()
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    if folder == ROOT:
        print("error: the bench does not run in the repository's root", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()
    try:
        params = Path(arguments.params).resolve()
        Params.load(params)
        tools()
        say(f"logic bench in {folder}, loop model from {params}")
        tests, failed = cocotb_cases(folder, params)
        walked, walk_failed, walk_figures = walks(folder / "walk")
        reset_failure = reset_test(folder)
    except (MeasureError, SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    tests += walked + 1
    failed += walk_failed
    if reset_failure:
        failed.append(reset_failure)
    for name in failed:
        say(f"failed: {name}")
    for name, value in walk_figures.items():
        say(f"{name} = {value:g}")
    say(f"bench took {time.time() - began:.0f} s")
    say(f"tests = {tests}")
    say(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
