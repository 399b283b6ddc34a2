#!/usr/bin/env python3
"""Random level changes of lynpll_ctrl around a ring held still, in plain Icarus"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.measure import MeasureError  # noqa: E402
from model.params import BANDS, Params  # noqa: E402
from simulate import BENCH, MODULES, ROOT, RTL, SimulationError, packed_table, say, tools  # noqa: E402

FITS = ROOT / "model" / "fits"
CORNERS = ("tt_025C_1v80", "ss_105C_1v71", "ff_n40C_1v89")
CHANGES = 5000
SEED = 2027
STORED = 24
FIGURES = {
    "changes": r"^walk changes = (\d+)$",
    "cycles": r"^walk cycles = (\d+)$",
    "misses": r"^walk misses = (\d+)$",
    "errors": r"^walk errors = (\d+)$",
    "worst_margin_mhz": r"^walk worst margin mhz = (-?[0-9.]+) at change -?\d+$",
    "unchanged": r"^walk stored unchanged = (\d+) of 24$",
    "ratio": r"^walk ratio = (\d+)$",
}


def write_table(params, path):
    """The ring's frequency of every band at vbot, vmid and vtop, one band a line."""
    lines = []
    for band in range(BANDS):
        lines.append(" ".join(f"{float(params.freq(band, volts)):.6f}"
                              for volts in (params.vbot, params.vmid, params.vtop)))
    Path(path).write_text("\n".join(lines) + "\n")


def build(folder):
    """Compile the logic with the held-still ring once."""
    tools()
    packed_table(folder)
    image = folder / "still.vvp"
    sources = [str(RTL / f"{name}.sv") for name in MODULES] + [str(BENCH / "still_tb.sv")]
    command = ["iverilog", "-g2012", "-DLYNPLL_PACKED_TABLE", "-I", str(folder), "-I", str(RTL), "-s", "still_tb",
               "-o", str(image)] + sources
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise SimulationError(f"iverilog failed on the walk: {built.stderr.strip()}")
    return image


def parse(text):
    """Figures of one walk; every one must be there."""
    figures = {}
    for name, pattern in FIGURES.items():
        match = re.search(pattern, text, re.M)
        if not match:
            raise SimulationError(f"the walk printed no {name}")
        figures[name] = float(match.group(1))
    return figures


def walk(image, params_path, folder, changes=CHANGES, seed=SEED):
    """One walk on a fit; gives its figures and the failure, or None."""
    params = Params.load(params_path)
    corner = params.corner
    table = folder / f"walk_{corner}.txt"
    write_table(params, table)
    log = folder / f"walk_{corner}.log"
    ran = subprocess.run(["vvp", "-n", str(image), f"+table={table}", f"+seed={seed}", f"+changes={changes}"],
                         capture_output=True, text=True, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SimulationError(f"the walk at {corner} stopped, see {log}")
    figures = parse(ran.stdout)
    failure = None
    if figures["changes"] < changes:
        failure = f"{corner}: {figures['changes']:.0f} of {changes} changes run"
    elif figures["errors"] or figures["misses"]:
        failure = f"{corner}: {figures['misses']:.0f} bands that cannot hold their level, {figures['errors']:.0f} errors"
    elif figures["unchanged"] != STORED:
        failure = f"{corner}: {figures['unchanged']:.0f} of {STORED} stored counts read back unchanged"
    return corner, figures, failure


def walks(folder, fits=None, changes=CHANGES):
    """The walk at each fit, three at once; gives (tests, failures)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fits = fits or [FITS / f"{corner}.json" for corner in CORNERS]
    say(f"building the walk ({changes} random level changes a fit, ring held still)")
    image = build(folder)
    with ThreadPoolExecutor(max_workers=len(fits)) as pool:
        results = list(pool.map(lambda fit: walk(image, fit, folder, changes), fits))
    failed = []
    for corner, figures, failure in results:
        say(f"  walk at the {corner} fit: {figures['changes']:.0f} changes in {figures['cycles']:.0f} cycles, "
            f"{figures['misses']:.0f} bands that cannot hold their level, worst margin {figures['worst_margin_mhz']:.2f} MHz, "
            f"{figures['unchanged']:.0f} of {STORED} stored counts unchanged, ratio in use {figures['ratio'] / 1024:.4f}, "
            f"{figures['errors']:.0f} errors")
        if failure:
            failed.append(f"walk {failure}")
    return len(results), failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "walk"), help="folder to work in")
    parser.add_argument("--changes", type=int, default=CHANGES)
    parser.add_argument("fits", nargs="*", help="Params files (default: the three fits in model/fits)")
    arguments = parser.parse_args()
    try:
        tests, failed = walks(Path(arguments.out).resolve(), [Path(fit) for fit in arguments.fits] or None,
                              arguments.changes)
    except (MeasureError, SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in failed:
        say(f"failed: {name}")
    say(f"walks = {tests}")
    say(f"walk failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
