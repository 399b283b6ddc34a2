#!/usr/bin/env python3
"""lynpll frequency-step record"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.freqstep import LIMIT_PCT, RECORD  # noqa: E402
from benches.freqstep_plot import NEEDED, frequency_step  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = "build/signoff/lynpll.freqstep.{corner}/spec/loop_freqstep/{corner}"
LOGS = "build/freqstep"
LATER_HEADING = "## Second attempt"
TABLE_KEYS = ["divide", "code", "vbot_v", "vtop_v", "f_held_hz", "f_model_start_hz", "phase_s", "phase_error_pct",
              "vctrl_error_pct", "settle_s", "model_settle_s", "stop_s", "points_taken", "ngspice_s", "wall_s",
              "tail_phase_s", "tail_ppm", "vband_release_v", "vband_end_v"]


def last_error(*paths):
    """The last error line of the first log that holds one."""
    for path in paths:
        if path.is_file():
            lines = [line.strip() for line in path.read_text(errors="replace").splitlines()
                     if line.strip().lower().startswith("error")]
            if lines:
                return lines[-1]
    return None


def exit_status(path):
    try:
        return int(path.read_text().strip())
    except (OSError, ValueError):
        return None


def judge(corner, record, status, error=None):
    """A corner's verdict: the frequency trajectory within the limit, the loop settled, the run's exit 0.

    record is None for a run that wrote none; error is the run's last error line.
    """
    if record is None:
        cause = error or "the run wrote no record and no error line"
        return {"corner": corner, "record": None, "status": status, "passed": False, "verdict": "failed",
                "settled": "no record", "misses": [f"the run failed: {cause}"]}
    missing = [name for name in NEEDED + TABLE_KEYS if name not in record]
    if missing:
        return {"corner": corner, "record": None, "status": status, "passed": False, "verdict": "failed",
                "settled": "no record", "misses": [f"the record holds no {', '.join(missing)}"]}

    # judge the frequency trajectory, and the run's own settling
    misses = []
    error_pct = float(record["freq_error_pct"])
    agreed = bool(error_pct <= LIMIT_PCT)
    if not agreed:
        misses.append(f"the model's frequency trajectory is {error_pct:.1f}% off the transistors', above "
                      f"{LIMIT_PCT:.0f}%")
    settled = bool(np.isfinite(float(record["settle_s"])))
    if not settled:
        misses.append(f"the transistor loop had not settled by the end of the run: "
                      f"{float(record['tail_phase_s']) * 1e12:.0f} ps and {float(record['tail_ppm']):.0f} ppm "
                      f"over its last 20 reference cycles")
    if status != 0:
        misses.append(f"the run exited with {status}" + (f" ({error})" if error else ""))
    return {"corner": corner, "record": record, "status": status, "passed": not misses,
            "verdict": "met" if agreed else "missed", "settled": "yes" if settled else "no", "misses": misses}


def read_corner(corner):
    """One corner's record, exit status and last error line, judged."""
    folder = ROOT / RUNS.format(corner=corner)
    status = exit_status(ROOT / LOGS / f"{corner}.status")
    error = last_error(folder / "command.log", ROOT / LOGS / f"{corner}.log")
    source = folder / RECORD
    record = dict(np.load(source)) if source.is_file() else None
    return judge(corner, record, status, error)


def number(record, name, scale=1.0, digits=3, unit=""):
    value = float(record[name]) * scale
    if not np.isfinite(value):
        return "not settled in the run"
    return f"{value:.{digits}f}{unit}"


def rows(results):
    """The result table, one column a corner."""
    lines = [
        ("level (MHz), N", lambda r: f"{float(r['target_hz']) / 1e6:.0f}, {int(r['divide'])}"),
        ("band, pump code", lambda r: f"{int(r['band'])}, {int(r['code'])}"),
        ("vbot, vmid, vtop (V)", lambda r: f"{float(r['vbot_v']):.3f}, {float(r['vmid_v']):.3f}, "
                                           f"{float(r['vtop_v']):.3f}"),
        ("lock voltage (V)", lambda r: number(r, "vlock_v")),
        ("ring at vmid before release (MHz)", lambda r: number(r, "f_held_hz", 1e-6, 1)),
        ("initial frequency error, transistors (%)",
         lambda r: f"{100 * (float(r['f_held_hz']) / float(r['target_hz']) - 1):+.1f}"),
        ("initial frequency error, model's fit (%)",
         lambda r: f"{100 * (float(r['f_model_start_hz']) / float(r['target_hz']) - 1):+.1f}"),
        ("first phase error (ns)", lambda r: f"{float(r['phase_s'][0]) * 1e9:+.2f}"),
        ("normalised error, frequency (%)", lambda r: number(r, "freq_error_pct", 1, 1)),
        ("normalised error, phase (%)", lambda r: number(r, "phase_error_pct", 1, 1)),
        ("normalised error, vctrl (%)", lambda r: number(r, "vctrl_error_pct", 1, 1)),
        ("phase error over the last 20 cycles, largest (ps)", lambda r: number(r, "tail_phase_s", 1e12, 0)),
        ("mean frequency error over the last 20 cycles (ppm)", lambda r: number(r, "tail_ppm", 1, 0)),
        ("vband at release (V), its move over the run (mV)",
         lambda r: f"{float(r['vband_release_v']):.4f}, "
                   f"{1e3 * (float(r['vband_end_v']) - float(r['vband_release_v'])):+.2f}"),
        ("settling, transistors (us)", lambda r: number(r, "settle_s", 1e6, 2)),
        ("settling, model (us)", lambda r: number(r, "model_settle_s", 1e6, 2)),
        ("run after release (us), reference cycles",
         lambda r: f"{(float(r['stop_s']) - float(r['release_s'])) * 1e6:.2f}, {len(r['edge_s'])}"),
        ("ngspice points, time (min)", lambda r: f"{int(r['points_taken'])}, {float(r['ngspice_s']) / 60:.0f}"),
        ("wall time of the bench (min)", lambda r: f"{float(r['wall_s']) / 60:.0f}"),
        ("date of the run", lambda r: str(r["date"])),
    ]
    table = ["| | " + " | ".join(result["corner"] for result in results) + " |",
             "|---|" + "---|" * len(results)]
    for label, text in lines:
        cells = [text(result["record"]) if result["record"] is not None else "no record" for result in results]
        table.append(f"| {label} | " + " | ".join(cells) + " |")
    table.append(f"| frequency error at most {LIMIT_PCT:.0f}% | "
                 + " | ".join(result["verdict"] for result in results) + " |")
    table.append("| transistor loop settled in the run | " + " | ".join(result["settled"] for result in results) + " |")
    return table


def page(results):
    lines = [
        "# Frequency step", "",
        "This run checks the loop model against the whole top on transistors on a frequency step, as",
        "design review finding R7 asks. A relock leaves the control window, and the loop bench",
        "compares the model only on a 2 ns phase step near lock, so a frequency step is the case in",
        "which the model could be optimistic. Every figure below comes from the last run of",
        "`make freqstep`, with the drawn ring's extraction and the other blocks' schematics.", "",
        "## The step",
        "At each corner the model bench's block decks are run first and fitted. Of the eight levels,",
        "each in the band that calibration gives it, the level whose lock voltage lies farthest from",
        "vmid is taken. vctrl and vc1 start at the fitted vmid, the divider is set to the level's N and",
        "the pump to the default table's code. The detector reset and the divider's rstb are released",
        "together 0.5 ns after a ref edge, as the logic releases them, and the whole top runs on",
        "transistors for 1.25 times the model's settling time from vmid plus 22 reference cycles. The",
        "time-domain model then starts from the run's vctrl and vc1 at release and its first phase",
        "error, and runs over the same reference edges.", "",
        "The judged figure is the normalised error rms(model - transistors) / rms(transistors) of the",
        "output frequency error over each reference cycle, N times the fb cycles in that reference",
        "cycle over its length, less N f_ref, with fb's phase taken as linear between its edges. It",
        f"must be at most {LIMIT_PCT:.0f}%. The phase error at each ref edge (to the nearest fb edge,",
        "with the wraps of slipped cycles kept) and vctrl's move from its value at release are",
        "compared in the same way and printed beside it. The phase error is not judged, because a",
        "slip that comes one cycle earlier in one trajectory than in the other gives a large error.",
        "The loop counts as settled from the edge after which it stays within 0.1 UI and 100 ppm,",
        "as in the loop bench, and the transistor loop must have settled before the run ends. vband",
        "is saved as well, because the model holds the band gate still.", "",
        "## Running it",
        "`make freqstep` runs `signoff sim signoff/lynpll.toml loop_freqstep` at ss_105C_1v71 and",
        "ff_n40C_1v89 at once, each with one ngspice thread and in its own folder under",
        "`build/signoff/`, then plots both runs into `doc/img/` and writes this page. It exits non-zero",
        "when a run fails or misses. To check the deck quickly, set FREQSTEP_SMOKE_US to a run length",
        "after release in microseconds; such a run writes no record. Two options serve the second",
        "attempt below. FREQSTEP_VBAND=running first measures the current that the running ring's band",
        "lines draw from vband and starts vband where that current holds it, and FREQSTEP_BYPASS=0",
        "runs every deck of the bench with device bypass off, at about twice the run time. The record",
        "below was made with bypass on, which the second attempt shows is wrong for vband, so set",
        "FREQSTEP_BYPASS=0 in the environment of the next `make freqstep`.", "",
        "## Results", "",
    ]
    lines += rows(results)
    lines.append("")
    for result in results:
        if result["record"] is not None:
            record = result["record"]
            lines += [f"![Frequency step at {result['corner']}, make freqstep run of {record['date']}, whole top "
                      f"on transistors ({record['source']} ring) against the model]"
                      f"(img/freqstep_{result['corner']}.png)", ""]
    failed = [result for result in results if not result["passed"]]
    if failed:
        lines += ["## Misses and failures", ""]
        lines += [f"- {result['corner']}: {miss}." for result in failed for miss in result["misses"]]
        lines += ["", "Each design failure found this way has its cause and fix in Design failures.", ""]
    else:
        lines += [f"The model's frequency trajectory is within {LIMIT_PCT:.0f}% of the transistors' at both "
                  "corners.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="record the frequency-step runs in doc/freqstep.md")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--record", default=str(ROOT / "doc" / "freqstep.md"))
    parser.add_argument("--images", default=str(ROOT / "doc" / "img"))
    arguments = parser.parse_args()

    # read and plot each corner
    Path(arguments.images).mkdir(parents=True, exist_ok=True)
    results = []
    for corner in arguments.corners:
        result = read_corner(corner)
        print(f"{corner}: frequency error {result['verdict']}, settled {result['settled']}"
              + "".join(f"; {miss}" for miss in result["misses"]), flush=True)
        if result["record"] is not None:
            path = Path(arguments.images) / f"freqstep_{corner}.png"
            frequency_step(result["record"], path)
            print(f"wrote {path}", flush=True)
        results.append(result)

    # write the page, keeping the later attempts that were run by hand with the bench's options
    record = Path(arguments.record)
    text = page(results)
    earlier = record.read_text() if record.is_file() else ""
    if LATER_HEADING in earlier:
        text = text.rstrip("\n") + "\n\n" + earlier[earlier.index(LATER_HEADING):]
    record.write_text(text)
    print(f"wrote {arguments.record}")
    return 0 if all(result["passed"] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
