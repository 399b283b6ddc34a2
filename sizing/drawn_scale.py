"""Drawn ring speed against the cell's width scale"""

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULT = re.compile(r"^ring_drawn (\S+): f_top_mhz=(\S+), f_bottom_mhz=(\S+)\s*$", re.M)


def scaled(text, scale, control_length, input_length=0.0):
    """The ring's schematic with every device of its cell widened by scale, junctions with it."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "lynpll_ring_cell"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("X"):
            def widen(match):
                key, value = match.group(1), float(match.group(2))
                factor = scale if key in ("w", "ad", "as") else 1.0
                return f"{key}={value * factor:.4g}"
            line = re.sub(r"\b(w|ad|as)=([0-9.]+)", widen, line)
            if control_length and "pfet_01v8_lvt" in line:
                line = re.sub(r"\bl=[0-9.]+", f"l={control_length:g}", line)
            if input_length and "nfet_01v8_lvt" in line:
                line = re.sub(r"\bl=[0-9.]+", f"l={input_length:g}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_case(scale, control_length, input_length, corners):
    """Draw, extract and time one scale in its own copy of the project."""
    name = (f"scale_{scale:g}" + (f"_l{control_length:g}" if control_length else "")
            + (f"_n{input_length:g}" if input_length else ""))
    copy = ROOT / "build" / "sizing" / name
    if copy.exists():
        shutil.rmtree(copy)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for file in files:
        target = copy / file
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / file, target)
    schematic = copy / "circuits" / "lynpll_ring.sp"
    schematic.write_text(scaled(schematic.read_text(), scale, control_length, input_length))
    subprocess.run([sys.executable, "layout/lynpll_ring.py"], cwd=copy, check=True, capture_output=True)
    found = {}
    for corner in corners:
        done = subprocess.run(["signoff", "sim", "signoff/ring.toml", "ring_drawn", "--corner", corner],
                              cwd=copy, capture_output=True, text=True)
        match = RESULT.search(done.stdout)
        if not match:
            print(f"{name} {corner}: no result\n{done.stdout[-600:]}")
            continue
        found[corner] = (float(match[2]), float(match[3]))
        print(f"{name} {corner}: top {match[2]} MHz, bottom {match[3]} MHz", flush=True)
    return name, found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--scales", type=float, nargs="+", default=[1.0, 1.5, 2.0])
    parser.add_argument("--control-length", type=float, default=0.0)
    parser.add_argument("--input-length", type=float, default=0.0)
    parser.add_argument("--corners", nargs="+", default=["ss_105C_1v71", "ff_n40C_1v89"])
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    # draw and time each scale in parallel
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda scale: run_case(scale, args.control_length, args.input_length, args.corners), args.scales))
    print("scale " + " ".join(f"{corner}:top,bottom" for corner in args.corners))
    for name, found in results:
        print(name, " ".join(f"{found.get(corner, (0, 0))[0]:.1f},{found.get(corner, (0, 0))[1]:.1f}"
                             for corner in args.corners))


if __name__ == "__main__":
    main()
