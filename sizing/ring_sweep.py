#!/usr/bin/env python3
"""Ring sizing sweep"""

import argparse
import csv
import datetime
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
SUPPLY = {"tt": 1.8, "ss": 1.71, "ff": 1.89}


def junction(width, shared_drain=False, shared_source=False):
    """Junction areas of one nf=1 device, with a stack's shared strip split in half."""
    full_area, full_perimeter = 0.29 * width, 2 * (width + 0.29)
    half_area, half_perimeter = 0.145 * width, width + 0.29
    drain = (half_area, half_perimeter) if shared_drain else (full_area, full_perimeter)
    source = (half_area, half_perimeter) if shared_source else (full_area, full_perimeter)
    return (f"ad={drain[0]:.4g} as={source[0]:.4g} pd={drain[1]:.4g} ps={source[1]:.4g}")


def device(name, drain, gate, source, body, model, width, length, **shared):
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
            f"w={width:.4g} l={length} nf=1 {junction(width, **shared)}\n")


def leg(side, number, gate, width, skew, output):
    """Control device over its input device, sharing one diffusion strip."""
    node = f"leg{number}{side}"
    text = device(f"XMC{number.upper()}{side.upper()}", node, gate, "vddr", "vddr",
                  "pfet_01v8_lvt", width, 0.7, shared_drain=True)
    text += device(f"XMI{number.upper()}{side.upper()}", output, skew, node, "vddr",
                   "pfet_01v8", width, 0.15, shared_source=True)
    return text


def cell(size):
    """The ring cell with the swept widths."""
    text = ".subckt sweep_cell inp inn skewp skewn outp outn vctrl g1 g2 g4 run stop vddr vss\n"
    text += device("XM1", "outn", "inp", "tail", "vss", "nfet_01v8_lvt", size["input"], 0.15)
    text += device("XM2", "outp", "inn", "tail", "vss", "nfet_01v8_lvt", size["input"], 0.15)
    text += device("XMT", "tail", "run", "vss", "vss", "nfet_01v8", 2 * size["input"], 0.15)
    text += "Cwtail tail vss 1f\n"
    text += device("XM3", "outn", "outp", "vddr", "vddr", "pfet_01v8", size["latch"], 0.15)
    text += device("XM4", "outp", "outn", "vddr", "vddr", "pfet_01v8", size["latch"], 0.15)
    for number, gate, scale in (("f", "vctrl", None), ("1", "g1", 1), ("2", "g2", 2), ("4", "g4", 4)):
        width = size["fixed"] if scale is None else scale * size["unit"]
        text += leg("p", number, gate, width, "skewn", "outp")
        text += leg("n", number, gate, width, "skewp", "outn")
    text += device("XMSN", "outn", "stop", "vss", "vss", "nfet_01v8", 1.0, 0.15)
    text += device("XMSP", "outp", "vss", "vss", "vss", "nfet_01v8", 1.0, 0.15)
    text += ".ends sweep_cell\n"
    return text


def deck(size, corner, temp, points, check_legs):
    supply = SUPPLY[corner]
    text = f"ring sizing sweep\n.lib {LIBRARY} {corner}\n.temp {temp}\n"
    text += f".include {ROOT}/circuits/lynpll_bias.sp\n.include {ROOT}/circuits/lynpll_obuf.sp\n"
    text += cell(size)
    text += f"Vddr vddr 0 {supply}\nVen_bias en_bias 0 {supply}\n"
    text += "Xbias en_bias ib vband vbot vmid vtop vddr vddr 0 lynpll_bias\n"
    text += "XMload ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
    text += f"Ven en_drive 0 pulse(0 {supply} 0.3n 80p 80p 1 2)\nRen en_drive en 300\n"
    text += f"Venb enb_drive 0 pulse({supply} 0 0.3n 80p 80p 1 2)\nRenb enb_drive enb 300\n"
    text += "Vctrl vctrl 0 0.45\nVg1 g1 0 0\nVg2 g2 0 0\nVg4 g4 0 0\n"
    wiring = (("X1", "r7 r3 r6 r2 r0 r4", "en enb"), ("X2", "r0 r4 r7 r3 r1 r5", "vddr 0"),
              ("X3", "r1 r5 r0 r4 r2 r6", "vddr 0"), ("X4", "r2 r6 r1 r5 r3 r7", "vddr 0"))
    for name, nodes, enable in wiring:
        text += f"{name} {nodes} vctrl g1 g2 g4 {enable} vddr 0 sweep_cell\n"
    for phase in range(8):
        text += f"Cwire{phase} r{phase} 0 6f\n"
        text += f"Xob{phase} r{phase} r{(phase + 4) % 8} ph{phase} vddr 0 lynpll_obuf\n"
        text += f"Cph{phase} ph{phase} 0 50f\n"
    text += ".control\nset num_threads=1\noption method=trap\nop\n"
    text += "echo window $&v(vbot) $&v(vtop) $&v(vband)\n"
    text += "let vbot = v(vbot)\nlet vtop = v(vtop)\nlet vband = v(vband)\n"
    text += "set vbot_text = \"$&vbot\"\nset vtop_text = \"$&vtop\"\nset vband_text = \"$&vband\"\n"
    # loop variables live in the constant plot, which outlasts every transient
    text += "destroy $curplot\nsetplot const\nlet fprev = 2.5e9\n"
    for band, where in points:
        for bit, source in enumerate(("Vg1", "Vg2", "Vg4")):
            level = "$vband_text" if (band >> bit) & 1 else str(supply)
            text += f"alter {source} dc = {level}\n"
        text += f"alter Vctrl dc = ${where}_text\n"
        # points run from fast to slow, so the last frequency bounds the step and the length
        text += "let fmhz = -1\nlet attempt = 0\nwhile attempt < 4 and fmhz < 0\n"
        text += " let tmax = 1 / (50 * fprev)\n let tstop = 2e-9 + 8 / (0.7 * fprev)\n"
        text += " tran $&tmax $&tstop 0 $&tmax\n let diff = v(r0) - v(r4)\n let ta = -1\n let tb = -1\n"
        text += " meas tran ta when diff=0 rise=3 td=2n > /dev/null\n"
        text += " meas tran tb when diff=0 rise=7 td=2n > /dev/null\n"
        text += " if ta > 0 and tb > ta\n  let fprev = 4 / (tb - ta)\n  let fmhz = fprev / 1e6\n"
        text += " else\n  let fprev = 0.5 * fprev\n end\n let attempt = attempt + 1\n"
        text += " destroy $curplot\nend\n"
        text += f"echo frequency {band} {where} $&fmhz\n"
    if check_legs:
        text += "alter Vg1 dc = $vband_text\nalter Vg2 dc = $vband_text\nalter Vg4 dc = $vband_text\n"
        text += "alter Vctrl dc = $vband_text\n"
        text += "save v(r0) v(r4) i(vddr) @m.x1.xmc4p.msky130_fd_pr__pfet_01v8_lvt[id]\n"
        text += "tran 2p 10n 0 2p\n"
        text += "let ileg = abs(@m.x1.xmc4p.msky130_fd_pr__pfet_01v8_lvt[id])\n"
        text += f"meas tran thigh when v(r0)={0.9 * supply} fall=3 > /dev/null\n"
        text += f"meas tran tlow when v(r0)={0.1 * supply} fall=1 td=$&thigh > /dev/null\n"
        text += "meas tran tprev when v(r0)=" + f"{0.1 * supply}" + " fall=2 > /dev/null\n"
        text += "meas tran ipeak max ileg from=$&tprev to=$&tlow > /dev/null\n"
        text += "meas tran ifall max ileg from=$&thigh to=$&tlow > /dev/null\n"
        text += "let ratio = 100 * ifall / ipeak\necho legs $&ratio\n"
    text += ".endc\n.end\n"
    return text


def simulate(size, corner, temp, points, check_legs=False):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "sweep.sp")
        with open(path, "w") as handle:
            handle.write(deck(size, corner, temp, points, check_legs))
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    output = result.stdout
    frequency = {}
    for match in re.finditer(r"^frequency (\d) (\w+) (\S+)", output, re.M):
        value = float(match.group(3))
        frequency[(int(match.group(1)), match.group(2))] = value if value > 0 else math.nan
    legs = re.search(r"^legs (\S+)", output, re.M)
    window = re.search(r"^window (\S+) (\S+) (\S+)", output, re.M)
    return frequency, (float(legs.group(1)) if legs else math.nan), window


def overlap(frequency, low_band, high_band):
    low = (frequency.get((low_band, "vtop"), math.nan), frequency.get((low_band, "vbot"), math.nan))
    high = (frequency.get((high_band, "vtop"), math.nan), frequency.get((high_band, "vbot"), math.nan))
    shared = min(low[1], high[1]) - max(low[0], high[0])
    return 100 * shared / min(low[1] - low[0], high[1] - high[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=os.path.join(ROOT, "sizing", "ring_sweep.csv"))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    # widths in um: input pair, latch, fixed leg, switched unit
    grid = [{"input": 1.5, "latch": 0.5, "fixed": 1.4, "unit": 1.2},
            {"input": 2.0, "latch": 0.42, "fixed": 1.4, "unit": 1.3},
            {"input": 2.0, "latch": 0.42, "fixed": 1.5, "unit": 1.45},
            {"input": 2.0, "latch": 0.42, "fixed": 1.6, "unit": 1.6},
            {"input": 2.5, "latch": 0.42, "fixed": 1.6, "unit": 1.5}]
    crossings = (("tt", 25), ("ss", -40), ("ff", 105))
    points = [(7, "vbot"), (7, "vtop"), (6, "vbot"), (6, "vtop"),
              (1, "vbot"), (1, "vtop"), (0, "vbot"), (0, "vtop")]

    def run(job):
        size, (corner, temp) = job
        frequency, legs, window = simulate(size, corner, temp, points,
                                           check_legs=(corner == "tt"))
        row = dict(size)
        row.update(corner=corner, temp=temp,
                   vtop=float(window.group(2)) if window else math.nan,
                   f_b0_vtop=frequency.get((0, "vtop"), math.nan),
                   f_b0_vbot=frequency.get((0, "vbot"), math.nan),
                   f_b7_vtop=frequency.get((7, "vtop"), math.nan),
                   f_b7_vbot=frequency.get((7, "vbot"), math.nan),
                   overlap_01=overlap(frequency, 0, 1), overlap_67=overlap(frequency, 6, 7),
                   leg_falling_pct=legs)
        print(f"{corner} {temp:>4} C {size}: "
              f"{row['f_b0_vtop']:.0f}-{row['f_b7_vbot']:.0f} MHz, "
              f"overlap {row['overlap_01']:.0f}/{row['overlap_67']:.0f} %, legs {legs:.1f} %",
              flush=True)
        return row

    # sweep the grid at the three crossings
    jobs = [(size, crossing) for size in grid for crossing in crossings]
    print(f"running {len(jobs)} decks, {arguments.jobs} at a time", flush=True)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        rows = list(pool.map(run, jobs))

    # write the table
    fields = list(rows[0].keys())
    with open(arguments.output, "w", newline="") as handle:
        handle.write(f"# generated by sizing/ring_sweep.py on {datetime.date.today()}; "
                     "widths in um, frequencies in MHz at each corner's own bias window\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    print(f"wrote {arguments.output}", flush=True)
    return 0 if all(not math.isnan(row["f_b0_vtop"]) for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
