"""Charge that a band switch puts on vband, against the dummy capacitors' size"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.ngspice import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "lynpll_ring.spice"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
EDGE_S = 20e-9
WINDOW_S = 60e-9


def scaled_dummies(text, scale):
    """The netlist with every MIM capacitor's sides scaled by the square root of scale."""
    def widen(match):
        return f"{match.group(1)}={float(match.group(2)) * np.sqrt(scale):.4g}"

    lines = []
    for line in text.splitlines():
        if "cap_mim_m3_1" in line:
            line = re.sub(r"\b(w|l)=([0-9.]+)", widen, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(netlist, bit, vband, vdd, temp, corner):
    """The stopped ring with vband held, one band bit switched on at EDGE_S and off a window later."""
    bits = []
    for index in range(3):
        if index == bit:
            edge_off = 2 * EDGE_S + WINDOW_S
            bits.append(f"Vb{index} b{index} 0 pwl(0 0 {EDGE_S:g} 0 {EDGE_S + 100e-12:g} {vdd} "
                        f"{edge_off:g} {vdd} {edge_off + 100e-12:g} 0)")
        else:
            bits.append(f"Vb{index} b{index} 0 0")
    holds = "\n".join(f"Rh{k} {'hold' if k < 4 else '0'} r{k} 100" for k in range(8))
    stop = 3 * EDGE_S + 2 * WINDOW_S
    return f"""* band switch charge on vband
.lib "{LIBRARY}" {corner}
.temp {temp}
{netlist}
Vddr vddr 0 {vdd}
Vhold hold 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 0.8
Vband vband 0 {vband}
{chr(10).join(bits)}
{holds}
xring en vctrl vband b0 b1 b2 r0 r1 r2 r3 r4 r5 r6 r7 vddr 0 lynpll_ring
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 10p {stop:g} 0 50p
wrdata charge.txt i(vband)
.endc
.end
"""


def charges(text, bit, vband, vdd, temp, corner):
    """Net charge into vband over the on and the off switch, in fC, leakage taken out."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "charge.sp"
        path.write_text(deck(text, bit, vband, vdd, temp, corner))
        subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, check=True, timeout=600)
        data = read_wrdata(Path(folder) / "charge.txt")
    t, current = data["time"], data["i(vband)"]
    result = []
    for start in (EDGE_S, 2 * EDGE_S + WINDOW_S):
        inside = (t >= start - 1e-9) & (t <= start + WINDOW_S - 1e-9)
        before = (t >= start - 10e-9) & (t <= start - 1e-9)
        leak = np.mean(current[before])
        result.append(np.trapezoid(current[inside] - leak, t[inside]) * 1e15)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=Path, default=EXTRACTED)
    parser.add_argument("--scales", type=float, nargs="+", default=[1.0, 1.5])
    parser.add_argument("--vband", type=float, default=0.879)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    text = args.netlist.read_text()
    for scale in args.scales:
        for bit in range(3):
            on, off = charges(scaled_dummies(text, scale), bit, args.vband, args.vdd, args.temp, args.corner)
            print(f"dummy area x{scale:g}, bit {bit}: {on:+.2f} fC on, {off:+.2f} fC off", flush=True)


if __name__ == "__main__":
    main()
