#!/usr/bin/env python3
"""TSPC 2/3 cell sweep"""
import csv
import itertools
import os
import re
import subprocess
import sys
import tempfile

LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = [("tt", 1.8, 25, [1.3, 2.0, 2.6, 3.2, 4.0]), ("ss", 1.71, 105, [0.9, 1.3, 1.7, 2.1, 2.6])]
WN = [0.42, 0.65, 0.84]
RATIO = [1.0, 1.5, 2.0]


def fet(name, d, g, s, kind, w, l=0.15):
    body = "vdd" if kind == "p" else "vss"
    model = "sky130_fd_pr__pfet_01v8" if kind == "p" else "sky130_fd_pr__nfet_01v8"
    w = round(w, 2)
    return (f"X{name} {d} {g} {s} {body} {model} w={w} l={l} nf=1 "
            f"ad={0.29 * w:.4f} as={0.29 * w:.4f} pd={2 * (w + 0.29):.4f} ps={2 * (w + 0.29):.4f}")


def cell(tag, wn, wp):
    """one 2/3 cell (two TSPC flip-flops and the AOI21 that swallows a cycle)"""
    lines = [f".subckt cell_{tag} clk mc q1 q2 vdd vss"]
    for ff, d, q in (("f1", "d1", "q1"), ("f2", "q1", "q2")):
        lines += [
            fet(f"{ff}a1", f"{ff}a", d, "vdd", "p", 2 * wp),
            fet(f"{ff}a2", f"{ff}n1", "clk", f"{ff}a", "p", 2 * wp),
            fet(f"{ff}a3", f"{ff}n1", d, "vss", "n", wn),
            fet(f"{ff}b1", f"{ff}n2", "clk", "vdd", "p", wp),
            fet(f"{ff}b2", f"{ff}n2", f"{ff}n1", f"{ff}b", "n", 2 * wn),
            fet(f"{ff}b3", f"{ff}b", "clk", "vss", "n", 2 * wn),
            fet(f"{ff}c1", f"{ff}qb", f"{ff}n2", "vdd", "p", wp),
            fet(f"{ff}c2", f"{ff}qb", "clk", f"{ff}c", "n", 3 * wn),
            fet(f"{ff}c3", f"{ff}c", f"{ff}n2", f"{ff}e", "n", 3 * wn),
            fet(f"{ff}c4", f"{ff}e", "vdd", "vss", "n", 3 * wn),
            fet(f"{ff}d1", q, f"{ff}qb", "vdd", "p", 2 * wp),
            fet(f"{ff}d2", q, f"{ff}qb", "vss", "n", 2 * wn),
        ]
    lines += [
        fet("g1", "gx", "q1", "vdd", "p", 2 * wp),
        fet("g2", "d1", "q2", "gx", "p", 2 * wp),
        fet("g3", "d1", "mc", "gx", "p", 2 * wp),
        fet("g4", "d1", "q1", "vss", "n", wn),
        fet("g5", "d1", "q2", "gy", "n", 2 * wn),
        fet("g6", "gy", "mc", "vss", "n", 2 * wn),
        ".ends",
    ]
    return "\n".join(lines)


def deck(process, vdd, temp, freqs, variants):
    out = [f"* tspc sweep {process}", f".lib {LIB} {process}", f".temp {temp}",
           f"vdd vdd 0 {vdd}", "vss vss 0 0",
           f"vclk src 0 pulse(0 {vdd} 0 50p 50p 0.45n 1n)"]
    for tag, wn, wp in variants:
        out.append(cell(tag, wn, wp))
    # clock each cell through the divider's input inverter, load it with a second cell
    for tag, wn, wp in variants:
        k = f"{tag}d3"
        out += [
            f"r{k} src in{k} 200",
            fet(f"ip{k}", f"ck{k}", f"in{k}", "vdd", "p", 2.0),
            fet(f"in{k}", f"ck{k}", f"in{k}", "vss", "n", 1.0),
            f"xa{k} ck{k} vdd q{k} qq{k} vdd vss cell_{tag}",
            f"xb{k} q{k} vss qb{k} qqb{k} vdd vss cell_{tag}",
        ]
    saves = " ".join(f"v(q{tag}d3)" for tag, _, _ in variants)
    out += [".control", "set num_threads=1", "option method=trap", f"save {saves}"]
    for f in freqs:
        # step the clock, edges kept at 50 ps
        period = 1e-9 / f
        out += [f"alter @vclk[pulse] = [ 0 {vdd} 0 50p 50p {period / 2 - 50e-12:.4e} {period:.4e} ]",
                f"tran {period / 50:.4e} {24 * period:.4e}"]
        for tag, _, _ in variants:
            k = f"{tag}d3"
            out += [f"let p_{k} = -1",
                    f"meas tran p_{k} trig v(q{k}) val={vdd / 2} rise=2 targ v(q{k}) val={vdd / 2} rise=6",
                    f"echo result {f} {k} $&p_{k}"]
        out.append("destroy all")
    out += ["quit", ".endc", ".end"]
    return "\n".join(out)


def main():
    variants = [(f"n{i}r{j}", wn, wn * r) for (i, wn), (j, r) in
                itertools.product(enumerate(WN), enumerate(RATIO))]
    rows = []
    for process, vdd, temp, freqs in CORNERS:
        print(f"running {process} {vdd} V {temp} C, {len(variants)} sizes", flush=True)
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "sweep.sp")
            with open(path, "w") as handle:
                handle.write(deck(process, vdd, temp, freqs, variants))
            stdout = []
            with subprocess.Popen(["ngspice", "-b", path], stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True) as proc:
                for line in proc.stdout:
                    stdout.append(line)
                    if line.startswith("result") and line.split()[2] == variants[-1][0] + "d3":
                        print(f"  {line.split()[1]} GHz done", flush=True)
            if proc.returncode != 0:
                sys.exit(f"ngspice failed at {process}:\n{''.join(stdout[-40:])}")
            text = "".join(stdout)
        # keep the highest frequency below the first failure
        good = {}
        found = 0
        for m in re.finditer(r"^result (\S+) (\S+) (\S+)", text, re.M):
            f, k, p = float(m.group(1)), m.group(2), float(m.group(3))
            found += 1
            ratio = p * f * 1e9 / 4
            good.setdefault(k, []).append((f, abs(ratio - 3) < 0.02))
        if found != len(freqs) * len(variants):
            sys.exit(f"missing results at {process}: {found}")
        for tag, wn, wp in variants:
            top = 0.0
            for f, ok in sorted(good[tag + "d3"]):
                if not ok:
                    break
                top = f
            rows.append([process, vdd, temp, wn, round(wp, 3), top])
            print(f"  wn={wn} wp={wp:.2f}: divides by 3 up to {top} GHz", flush=True)
    out = os.path.join(HERE, "tspc_fmax.csv")
    with open(out, "w", newline="") as handle:
        handle.write("# generated by sizing/tspc_sweep.py\n")
        writer = csv.writer(handle)
        writer.writerow(["process", "vdd", "temp", "wn_um", "wp_um", "fmax_div3_ghz"])
        writer.writerows(rows)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
