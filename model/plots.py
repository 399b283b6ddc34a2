#!/usr/bin/env python3
"""lynpll loop plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def lock_transient(record, path):
    release = float(record["release_s"])
    f_out = float(record["f_out_hz"])
    time_us = (record["time_s"] - release) * 1e6
    edge_us = (record["edge_s"] - release) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)

    # control voltage
    upper.plot(time_us, record["vctrl_v"], label="vctrl")
    upper.plot(time_us, record["vc1_v"], label="vc1")
    upper.set_ylabel("V")
    upper.legend(loc="upper right", fontsize=8)
    run = str(record["run"]) if "run" in record else "whole top on transistors"
    upper.set_title(f"Lock from a phase step, {record['corner']}\n{run}", fontsize=9)

    # phase error at each reference edge, fb against ref, and the model from the same start
    label = "settling run" if run.startswith("settling") else "transistors"
    lower.plot(edge_us, record["phase_error_s"] * f_out, ".-", markersize=3, label=label)
    if "model_error_s" in record:
        lower.plot(edge_us, record["model_error_s"] * f_out, "-", linewidth=1, label="model")
        lower.legend(loc="upper right", fontsize=8)
    lower.axhline(0.1, color="grey", linewidth=0.8, linestyle="--")
    lower.axhline(-0.1, color="grey", linewidth=0.8, linestyle="--")
    lower.set_ylabel("t_fb - t_ref (UI)")
    lower.set_xlabel("time after release (us)")
    lower.set_xlim(left=time_us[0])
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def leg_current(record, path):
    time_ns = (record["leg_time_s"] - record["leg_time_s"][0]) * 1e9
    figure, current_axis = plt.subplots(figsize=(6, 3), dpi=100)

    # channel current of the worst enabled leg and the output that it drives
    current_axis.plot(time_ns, np.abs(record["leg_current_a"]) * 1e6, color="C0")
    current_axis.set_ylabel(f"|id| of {record['leg_name']} (uA)", color="C0")
    current_axis.set_xlabel("time (ns)")
    output_axis = current_axis.twinx()
    output_axis.plot(time_ns, record["leg_output_v"], color="C1")
    output_axis.set_ylabel(f"{record['leg_output_name']} (V)", color="C1")
    current_axis.set_title(f"Control leg through its output edges, {record['corner']}", fontsize=10)
    current_axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="plot a loop run")
    parser.add_argument("run", help="run folder that holds loop.npz")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"), help="folder for the PNG files")
    parser.add_argument("--record", default="loop.npz", help="record in the run folder")
    parser.add_argument("--name", default="loop_lock.png", help="file of the lock plot")
    arguments = parser.parse_args()
    source = Path(arguments.run) / arguments.record
    if not source.is_file():
        print(f"error: {source} not found; run the loop bench first", file=sys.stderr)
        return 1
    record = np.load(source)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # write each plot that the record holds data for
    lock_transient(record, out / arguments.name)
    print(f"wrote {out / arguments.name}")
    if "leg_current_a" in record:
        leg_current(record, out / "loop_leg.png")
        print(f"wrote {out / 'loop_leg.png'}")
    else:
        print("leg plot: not written, the record holds no leg current")
    return 0


if __name__ == "__main__":
    sys.exit(main())
