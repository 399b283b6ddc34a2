#!/usr/bin/env python3
"""Random level changes of lynpll_ctrl around a ring held still or moving, in plain Icarus

Three kinds of walk:
- still: the ring held at one fit's band table (5,000 changes a fit);
- blend: calibration on one band table, then level changes while the ring moves to another by a
  slow blend (reached half-way through the walk and held for the rest);
- drift: calibration on one table, then the ring sweeps to the other table and back while the
  logic holds each level for a quarter to two and a quarter sweeps, so that a band runs out under a held
  level, lock is lost and recovery chooses the band.
The tables of the blend and drift walks are each corner's two temperature ends from the ring
bench (model/fits/ring_ends), both ways; the blends between the three fits in every order are
printed too, but process does not change after calibration, so no row holds them.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.measure import MeasureError  # noqa: E402
from model import ring_tables  # noqa: E402
from model.params import BANDS, Params  # noqa: E402
from simulate import BENCH, ROOT, RTL, SOURCES, SimulationError, packed_table, say, tools  # noqa: E402

FITS = ROOT / "model" / "fits"
ENDS = FITS / "ring_ends"
CORNERS = ("tt_025C_1v80", "ss_105C_1v71", "ff_n40C_1v89")
TEMPS = (-40, 105)
CHANGES = 5000
MOVING_CHANGES = 2000
DRIFT_CHANGES = 600
SWEEP_CYCLES = 2000
SEED = 2027
STORED = 24
WORKERS = 4
FIGURES = {
    "changes": r"^walk changes = (\d+)$",
    "cycles": r"^walk cycles = (\d+)$",
    "releases": r"^walk releases = (\d+)$",
    "recoveries": r"^walk recoveries = (\d+)$",
    "misses": r"^walk misses = (\d+)$",
    "errors": r"^walk errors = (\d+)$",
    "worst_margin_mhz": r"^walk worst margin mhz = (-?[0-9.]+) at change -?\d+$",
    "best_margin_mhz": r"^walk best band worst margin mhz = (-?[0-9.]+)$",
    "lost_mhz": r"^walk worst margin lost mhz = (-?[0-9.]+)$",
    "unchanged": r"^walk stored unchanged = (\d+) of 24$",
    "ratio": r"^walk ratio = (\d+)$",
}


class Walk:
    """One walk: its mode, the table it calibrates on, the one it moves to, and its changes."""

    def __init__(self, name, mode, first, second=None, changes=MOVING_CHANGES, judged=True):
        self.name, self.mode, self.first, self.second = name, mode, first, second
        self.changes, self.judged = changes, judged


def fit_table(path):
    """A fit's band table: (vbot, vmid, vtop) frequencies in Hz a band."""
    params = Params.load(path)
    return [tuple(float(params.freq(band, volts)) for volts in (params.vbot, params.vmid, params.vtop))
            for band in range(BANDS)]


def end_table(corner, temp):
    """A temperature end's band table from the ring bench."""
    return ring_tables.load(ENDS / f"{corner}_{temp}C.json")[0]


def write_table(freqs, path):
    """The ring's frequency of every band at vbot, vmid and vtop, one band a line, from a table or
    from a fit's Params."""
    if isinstance(freqs, Params):
        freqs = [tuple(float(freqs.freq(band, volts)) for volts in (freqs.vbot, freqs.vmid, freqs.vtop))
                 for band in range(BANDS)]
    Path(path).write_text("\n".join(" ".join(f"{value:.6f}" for value in band) for band in freqs) + "\n")


def plan(fits=None, changes=CHANGES, moving=MOVING_CHANGES, drift=DRIFT_CHANGES):
    """Every walk of the bench."""
    fits = fits or [FITS / f"{corner}.json" for corner in CORNERS]
    fit_tables = {Params.load(fit).corner: fit_table(fit) for fit in fits}
    walks = [Walk(f"still {corner}", "still", table, changes=changes) for corner, table in fit_tables.items()]
    for corner in CORNERS:
        for start, end in (TEMPS, TEMPS[::-1]):
            walks.append(Walk(f"blend {corner} {start} to {end} C", "blend", end_table(corner, start),
                              end_table(corner, end), moving))
        for start, end in (TEMPS, TEMPS[::-1]):
            walks.append(Walk(f"drift {corner} from {start} C", "drift", end_table(corner, start),
                              end_table(corner, end), drift))
    for first in fit_tables:
        for second in fit_tables:
            if first != second:
                walks.append(Walk(f"blend fit {first} to {second}", "blend", fit_tables[first],
                                  fit_tables[second], moving, judged=False))
    return walks


def build(folder):
    """Compile the logic with the bench's ring once."""
    tools()
    packed_table(folder)
    image = folder / "still.vvp"
    sources = [str(path) for path in SOURCES] + [str(BENCH / "still_tb.sv")]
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


def run_walk(image, walk, folder, seed=SEED):
    """One walk; gives its figures and the failure, or None."""
    stem = walk.name.replace(" ", "_")
    first = folder / f"{stem}_a.txt"
    write_table(walk.first, first)
    command = ["vvp", "-n", str(image), f"+table={first}", f"+seed={seed}", f"+changes={walk.changes}",
               f"+mode={walk.mode}", f"+sweep={SWEEP_CYCLES}"]
    if walk.second is not None:
        second = folder / f"{stem}_b.txt"
        write_table(walk.second, second)
        command.append(f"+tableb={second}")
    log = folder / f"{stem}.log"
    ran = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SimulationError(f"the walk {walk.name} stopped, see {log}")
    figures = parse(ran.stdout)
    failure = None
    if figures["changes"] < walk.changes:
        failure = f"{walk.name}: {figures['changes']:.0f} of {walk.changes} changes run"
    elif figures["errors"] or figures["misses"]:
        failure = (f"{walk.name}: {figures['misses']:.0f} bands that cannot hold their level, "
                   f"{figures['errors']:.0f} errors")
    elif figures["unchanged"] != STORED:
        failure = f"{walk.name}: {figures['unchanged']:.0f} of {STORED} stored counts read back unchanged"
    return figures, failure


def walks(folder, fits=None, changes=CHANGES, moving=MOVING_CHANGES, drift=DRIFT_CHANGES, workers=WORKERS):
    """Every walk, a few at once; gives (tests, failures, figures of the bench)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    todo = plan(fits, changes, moving, drift)
    say(f"building the walks ({len(todo)}: the ring held still, blended between tables, drifting while locked)")
    image = build(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda walk: run_walk(image, walk, folder), todo))
    failed = []
    judged = []
    for walk, (figures, failure) in zip(todo, results):
        say(f"  walk {walk.name}: {figures['changes']:.0f} changes and {figures['recoveries']:.0f} recoveries in "
            f"{figures['cycles']:.0f} cycles; chosen band's worst margin {figures['worst_margin_mhz']:.2f} MHz, "
            f"best band's {figures['best_margin_mhz']:.2f} MHz, worst lost {figures['lost_mhz']:.2f} MHz, "
            f"{figures['misses']:.0f} bands that cannot hold their level, {figures['errors']:.0f} errors, "
            f"{figures['unchanged']:.0f} of {STORED} stored counts unchanged"
            + ("" if walk.judged else " (printed, held by no row)"))
        if failure and walk.judged:
            failed.append(f"walk {failure}")
        elif failure:
            say(f"  listed miss, not judged: walk {failure}")
        if walk.judged and walk.mode != "still":
            judged.append(figures)
    bench = {
        "walk_margin_mhz": min(figures["worst_margin_mhz"] for figures in judged),
        "walk_best_margin_mhz": min(figures["best_margin_mhz"] for figures in judged),
        "walk_lost_mhz": max(figures["lost_mhz"] for figures in judged),
        "walk_misses": sum(figures["misses"] for figures in judged),
        "walk_recoveries": sum(figures["recoveries"] for figures in judged),
    }
    return len(results), failed, bench


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "walk"), help="folder to work in")
    parser.add_argument("--changes", type=int, default=CHANGES, help="changes of each still walk")
    parser.add_argument("--moving", type=int, default=MOVING_CHANGES, help="changes of each blend walk")
    parser.add_argument("--drift", type=int, default=DRIFT_CHANGES, help="changes of each drift walk")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("fits", nargs="*", help="Params files (default: the three fits in model/fits)")
    arguments = parser.parse_args()
    try:
        tests, failed, bench = walks(Path(arguments.out).resolve(), [Path(fit) for fit in arguments.fits] or None,
                                     arguments.changes, arguments.moving, arguments.drift, arguments.workers)
    except (MeasureError, SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in failed:
        say(f"failed: {name}")
    for name, value in bench.items():
        say(f"{name} = {value:g}")
    say(f"walks = {tests}")
    say(f"walk failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
