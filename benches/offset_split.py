#!/usr/bin/env python3
"""Sources of the static offset under mismatch"""

import argparse
import json
import re
import shutil
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import cp_lock, ngspice  # noqa: E402
from model.errors import MeasureError  # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_105C_1v71", "ff_n40C_1v89")

# The pump's devices by the part they play; every other device of lynpll_cp is the replica's
CURRENT_DEVICES = r"XM(IB|RP|DP|RL|DL|NB|PB|N[0-3]|P[0-3])"
SWITCH_DEVICES = r"XMS(U|UB|D|DB|N[0-3]|P[0-3])"
GROUPS = ("detector", "currents", "replica", "switches")


class RunCorner:
    """A corner read from one of signoff's run folders, working in a folder of its own."""

    def __init__(self, source, folder, spiceinit):
        self.header = (source / "header.spice").resolve()
        self.netlist = (source / "cells.spice").resolve()
        for path in (self.header, self.netlist, spiceinit):
            if not path.is_file():
                raise MeasureError(f"{path} not found")
        found = re.search(r"^\.param\s+vdd\s*=\s*([\d.]+)", self.header.read_text(), re.M)
        if not found:
            raise MeasureError(f"{self.header}: no vdd parameter")
        self.vdd = float(found.group(1))
        self.name = source.name
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, self.folder / ".spiceinit")


def read_run(folder):
    """The levels and per-combination figures that one cp_lock run recorded."""
    path = Path(folder) / "cp_lock.json"
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    data = json.loads(path.read_text())
    combos = {(item["code"], item["level"]): item for item in data.get("combos", [])}
    if not combos:
        raise MeasureError(f"{path} holds no combinations")
    return combos


def sample_number(name):
    found = re.search(r"_sample_(\d+)$", name)
    return int(found.group(1)) if found else None


def gather(bench_folder, corner):
    """The nominal run and the samples of one corner, by sample number."""
    nominal = read_run(bench_folder / corner)
    samples = {}
    for folder in bench_folder.glob(f"{corner}_sample_*"):
        number = sample_number(folder.name)
        if number is not None:
            samples[number] = read_run(folder)
    if len(samples) < 2:
        raise MeasureError(f"{corner}: {len(samples)} sample(s), two or more needed")
    return nominal, samples


def spread(values):
    """Mean, sigma and the two 3-sigma edges of a list of values."""
    if len(values) < 2:
        raise MeasureError("a spread needs two or more values")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def time_and_charge(combos, level):
    """Fit offset charge Q = Q0 + I t over the codes at one level: return Q0 in fC and t in ps."""
    items = [item for (code, name), item in combos.items() if name == level]
    if len({item["code"] for item in items}) < 2:
        raise MeasureError(f"{level}: two or more codes are needed to split time from charge")
    current = np.array([(item["up_ua"] + item["dn_ua"]) / 2 for item in items]) * 1e-6
    charge = np.array([item["charge_fc"] for item in items]) * 1e-15
    (charge0, time), *_ = np.linalg.lstsq(np.vstack([np.ones_like(current), current]).T, charge, rcond=None)
    return charge0 * 1e15, time * 1e12


def tile(combos):
    return max((item["offset_ps"] for item in combos.values()), key=abs)


def quieted(netlist, folder, keep):
    """A copy of the netlist in which only the devices of one group keep their mismatch.

    The kit's devices divide their threshold mismatch by sqrt(l w mult) and use mult nowhere
    else, so mult=1e12 removes a device's mismatch while every device still takes its draw in
    the same order, and the sample stays the same tile.
    """
    lines, block, kept = [], None, 0
    for line in Path(netlist).read_text().splitlines():
        opened = re.match(r"^\.subckt\s+(\S+)", line, re.I)
        if opened:
            block = opened.group(1)
        device = re.match(r"^(X\S+)\s.*\bsky130_fd_pr__[np]fet_01v8", line, re.I)
        if device and block:
            if keep(block, device.group(1)):
                kept += 1
            else:
                line = line.split(" $")[0] + " mult=1e12"
        if re.match(r"^\.ends", line, re.I):
            block = None
        lines.append(line)
    if kept == 0:
        raise MeasureError(f"{netlist}: no device of the group found")
    path = Path(folder) / "cells_group.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def group_of(block, device):
    """The source of mismatch that a device of the detector, pump or bias belongs to."""
    name = device.upper()
    if block.startswith("lynpll_pfd"):
        return "detector"
    if block == "lynpll_bias" or (block == "lynpll_cp" and re.fullmatch(CURRENT_DEVICES, name)):
        return "currents"
    if block == "lynpll_cp" and re.fullmatch(SWITCH_DEVICES, name):
        return "switches"
    if block == "lynpll_cp":
        return "replica"
    return "other"


def one(corner, code, level, netlist=None):
    """Run one code from one level and return its figures, in SI units."""
    _, results = cp_lock.run(corner, [code], [level], netlist=netlist)
    return results[(code, level)]


def split_sample(bench_folder, corner_name, number, combo, work, spiceinit):
    """Split one sample's offset change from the nominal by runs with one group's mismatch each."""
    code, level = combo
    sample_folder = bench_folder / f"{corner_name}_sample_{number}"
    nominal = read_run(bench_folder / corner_name)[combo]
    recorded = read_run(sample_folder)[combo]
    current = (recorded["up_ua"] + recorded["dn_ua"]) / 2 * 1e-6
    tag = f"{corner_name}_{number}_{cp_lock.combo_name(code, level)}"

    # run the sample with the mismatch of one group at a time
    charges, replica = {}, None
    for group in GROUPS:
        corner = RunCorner(sample_folder, work / tag / group, spiceinit)
        netlist = quieted(corner.netlist, corner.folder, lambda block, device: group_of(block, device) == group)
        result = one(corner, code, level, netlist)
        charges[group] = result["charge"] - nominal["charge_fc"] * 1e-15
        if group == "replica":
            replica = result["replica"] - nominal["replica_mv"] * 1e-3
    charges["total"] = (recorded["charge_fc"] - nominal["charge_fc"]) * 1e-15
    charges["rest"] = charges["total"] - sum(charges[group] for group in GROUPS)
    capacitance = charges["replica"] / replica if abs(replica) > 1e-4 else float("nan")
    return {"corner": corner_name, "sample": number, "code": code, "level": level,
            "current_ua": current * 1e6, "replica_mv": replica * 1e3, "capacitance_ff": capacitance * 1e15,
            "charge_fc": {name: value * 1e15 for name, value in charges.items()},
            "time_ps": {name: value / current * 1e12 for name, value in charges.items()}}


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff's output folder of a cp_lock run with samples")
    parser.add_argument("--bench", default="cp_lock_mismatch", help="the bench whose samples to read")
    parser.add_argument("--worst", type=int, default=2, help="samples to split at each corner (0: the spread alone)")
    parser.add_argument("--codes", default="0,3")
    parser.add_argument("--levels", default="vbot,vtop")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", type=Path, default=Path("build/offset_split"))
    return parser.parse_args(argv)


def summary(bench_folder, corner):
    """Print the spread of each code and level and of the tile's worst, and return the worst samples."""
    nominal, samples = gather(bench_folder, corner)
    print(f"{corner}: {len(samples)} samples")
    for combo in sorted(nominal):
        values = [combos[combo]["offset_ps"] for combos in samples.values()]
        mean, sigma, low, high = spread(values)
        print(f"  code {combo[0]} at {combo[1]}: nominal {nominal[combo]['offset_ps']:+.2f} ps, "
              f"mean {mean:+.2f}, sigma {sigma:.2f}, 3 sigma {low:+.1f} to {high:+.1f} ps")
    for level in sorted({level for _, level in nominal}):
        fits = [time_and_charge(combos, level) for combos in samples.values()]
        charge = spread([fit[0] for fit in fits])
        time = spread([fit[1] for fit in fits])
        print(f"  {level}: charge part sigma {charge[1]:.3f} fC, time part sigma {time[1]:.2f} ps")
    tiles = {number: tile(combos) for number, combos in samples.items()}
    mean, sigma, low, high = spread(list(tiles.values()))
    print(f"  tile: mean {mean:+.2f}, sigma {sigma:.2f}, 3 sigma {low:+.1f} to {high:+.1f} ps")
    return sorted(tiles, key=lambda number: -abs(tiles[number])), worst_by_code(samples)


def worst_by_code(samples):
    """The sample offset of largest magnitude at each code, over the levels, with where it fell."""
    worst = {}
    for number, combos in samples.items():
        for (code, level), item in combos.items():
            if code not in worst or abs(item["offset_ps"]) > abs(worst[code]["offset_ps"]):
                worst[code] = {"offset_ps": item["offset_ps"], "sample": number, "level": level}
    return worst


def main(argv=None):
    options = arguments(argv)
    bench_folder = options.run / "spec" / options.bench
    spiceinit = options.run / "spice" / ".spiceinit"
    codes = [int(code) for code in options.codes.split(",")]
    levels = options.levels.split(",")
    try:
        jobs, by_code = [], {}
        for corner in CORNERS:
            order, by_code[corner] = summary(bench_folder, corner)
            jobs += [(corner, number, (code, level)) for number in order[:options.worst]
                     for code in codes for level in levels]
        options.out.mkdir(parents=True, exist_ok=True)
        (options.out / "worst.json").write_text(json.dumps(
            {corner: {str(code): entry for code, entry in sorted(worst.items()) if code in codes}
             for corner, worst in by_code.items()}, indent=1) + "\n")
        print(f"splitting {len(jobs)} runs on {options.jobs} threads", flush=True)
        with ThreadPoolExecutor(options.jobs) as pool:
            splits = list(pool.map(lambda job: split_sample(bench_folder, *job, options.out, spiceinit), jobs))
    except (MeasureError, ngspice.NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # print each split in fC and in ps
    names = ("total",) + GROUPS + ("rest",)
    print("corner, sample, code, level, current (uA), replica offset (mV), switched capacitance (fF) | "
          + ", ".join(names) + " (ps, then fC)")
    for split in splits:
        print(f"{split['corner']} {split['sample']} {split['code']} {split['level']} {split['current_ua']:.2f} "
              f"{split['replica_mv']:+.2f} {split['capacitance_ff']:.1f} | "
              + " ".join(f"{split['time_ps'][name]:+.1f}" for name in names) + " | "
              + " ".join(f"{split['charge_fc'][name]:+.3f}" for name in names))
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / "split.json").write_text(json.dumps(splits, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
