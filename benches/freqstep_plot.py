#!/usr/bin/env python3
"""lynpll frequency-step plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORD = "loop_freqstep.npz"
NEEDED = ["corner", "source", "date", "target_hz", "band", "release_s", "edge_s", "cycle_s", "frequency_hz",
          "model_frequency_hz", "vctrl_v", "model_vctrl_v", "vlock_v", "vmid_v", "freq_error_pct"]


def frequency_step(record, path):
    release = float(record["release_s"])
    cycle_us = (record["cycle_s"] - release) * 1e6
    edge_us = (record["edge_s"] - release) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)

    # plot the frequency error over each reference cycle
    upper.plot(cycle_us, record["frequency_hz"] / 1e6, ".-", markersize=2, linewidth=0.8, label="transistors")
    upper.plot(cycle_us, record["model_frequency_hz"] / 1e6, "-", linewidth=1, label="model")
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.set_ylabel("f_out - N f_ref (MHz)")
    upper.legend(loc="lower right", fontsize=8)
    upper.set_title(f"Frequency step, {record['corner']}, {float(record['target_hz']) / 1e6:.0f} MHz in band "
                    f"{int(record['band'])}, normalised error {float(record['freq_error_pct']):.1f}%\n"
                    f"make freqstep of {record['date']}, whole top on transistors ({record['source']} ring)",
                    fontsize=9)

    # plot vctrl at each reference edge
    lower.plot(edge_us, record["vctrl_v"], ".-", markersize=2, linewidth=0.8, label="transistors")
    lower.plot(edge_us, record["model_vctrl_v"], "-", linewidth=1, label="model")
    lower.axhline(float(record["vlock_v"]), color="grey", linewidth=0.8, linestyle="--")
    lower.axhline(float(record["vmid_v"]), color="grey", linewidth=0.8, linestyle=":")
    lower.set_ylabel("vctrl at ref (V)")
    lower.set_xlabel("time after release (us)")
    lower.legend(loc="upper right", fontsize=8)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="plot a frequency-step run")
    parser.add_argument("run", help="run folder that holds " + RECORD)
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"), help="folder for the PNG file")
    arguments = parser.parse_args()
    source = Path(arguments.run) / RECORD
    if not source.is_file():
        print(f"error: {source} not found; run make freqstep first", file=sys.stderr)
        return 1
    record = np.load(source)
    missing = [name for name in NEEDED if name not in record]
    if missing:
        print(f"error: {source} holds no {', '.join(missing)}", file=sys.stderr)
        return 1

    # write the plot
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"freqstep_{record['corner']}.png"
    frequency_step(record, path)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
