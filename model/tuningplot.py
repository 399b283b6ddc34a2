#!/usr/bin/env python3
"""Tuning curves of the fitted corners"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.params import BANDS, Params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FITS = ["tt_025C_1v80", "ss_105C_1v71", "ff_n40C_1v89"]
OUTPUT = ROOT / "doc" / "img" / "tuning_curves.png"
RANGE_MHZ = (400, 750)


def main():
    parser = argparse.ArgumentParser(description="plot every band's tuning curve from the model's fits")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    figure, axes = plt.subplots(1, len(FITS), figsize=(10, 3.6), dpi=90, sharey=True)
    for axis, corner in zip(axes, FITS):
        params = Params.load(ROOT / "model" / "fits" / f"{corner}.json")
        print(f"{corner}: {params.source} ring, window {params.vbot:.3f} to {params.vtop:.3f} V")

        # shade the window and mark the output range
        axis.axvspan(params.vbot, params.vtop, color="0.9")
        for level in RANGE_MHZ:
            axis.axhline(level, color="0.5", linewidth=0.8, linestyle="--")
        for band in range(BANDS):
            axis.plot(params.ring_vctrl, np.asarray(params.ring_freq[band]) / 1e6, linewidth=1.2,
                      label=f"band {band}")
        axis.set_title(f"{corner}, {params.temp:g} C", fontsize=10)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    axes[-1].legend(fontsize=7, loc="upper right")
    figure.suptitle("Ring tuning curves fitted by the model bench (window shaded)", fontsize=11)
    figure.tight_layout()
    figure.savefig(arguments.out)
    plt.close(figure)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
