"""Phase noise by source"""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.errors import MeasureError  # noqa: E402

SIZE_LIMIT = 100_000


def write(path, plot):
    """Output L(f) of each source and their total, as a small PNG."""
    try:
        f = np.asarray(plot["f_hz"], dtype=float)
        total = np.asarray(plot["total"], dtype=float)
        lines = plot["lines"]
        corner = plot["corner"]
    except (KeyError, TypeError) as error:
        raise MeasureError(f"phase noise plot data incomplete: {error}") from None
    if f.ndim != 1 or total.shape != f.shape or not lines:
        raise MeasureError("phase noise plot data do not match their offsets")

    figure, axis = plt.subplots(figsize=(6, 4), dpi=90)
    floor = -200.0
    for label, values in lines.items():
        values = np.asarray(values, dtype=float)
        if values.shape != f.shape:
            raise MeasureError(f"plot line {label} does not match the offsets")
        axis.semilogx(f, 10 * np.log10(np.maximum(values, 10 ** (floor / 10))), linewidth=1, label=label)
    axis.semilogx(f, 10 * np.log10(total), color="black", linewidth=1.8, label="total")
    top = 10 * np.log10(total.max())
    axis.set_ylim(max(floor, top - 90), top + 5)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Output phase noise at {plot.get('f_out', 750e6) / 1e6:.0f} MHz by source, {corner} "
                   "(estimate)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()

    path = Path(path)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    if path.stat().st_size > SIZE_LIMIT:
        raise MeasureError(f"{path} is {path.stat().st_size} bytes, over {SIZE_LIMIT}")
    return path
