#!/usr/bin/env python3
"""lynpll_ctrl through the stock OpenROAD flow"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "lynpll_ctrl.sdc"
STA = FLOW / "sta.tcl"
ACTIVITY_TB = FLOW / "activity_tb.sv"
STILL_TB = ROOT / "benches" / "logic" / "still_tb.sv"
DESIGN = "lynpll_ctrl"
PLATFORM = "sky130hd"
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
MODEL_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TT_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
FAST_FIT = ROOT / "model" / "fits" / "ff_n40C_1v89.json"
TT_FIT = ROOT / "model" / "fits" / "tt_025C_1v80.json"
# The SDC's q4 and fb clocks must be this much faster than the fit's fastest band-search count
MARGIN = 1.05
# The activity window in reference cycles, and the cycle of its level change
WINDOW_CYCLES = 4000
CHANGE_CYCLE = 3000
REF_PERIOD_NS = 20.0
SIMULATION_LIMIT_S = 600
VCD_SCOPE = "activity_tb/u_ctrl"
# Share of the cells' pins that must take their activity from the simulation
MIN_ANNOTATED = 0.99
STAGES = (("synthesis", "1_"), ("floorplan", "2_"), ("placement", "3_"), ("clock tree", "4_"),
          ("global routing", "5_1_"), ("detailed routing", "5_2_"), ("fill", "5_3_"))

sys.path.insert(0, str(ROOT))


class FlowError(Exception):
    pass


def say(text):
    print(text, flush=True)


def check_clocks():
    """The SDC's q4 and fb periods against the fastest that the band search meets (band 7 at vbot,
    fast corner, divide by 8 with q4 = fvco/4)."""
    from model.params import Params

    params = Params.load(FAST_FIT)
    fvco = float(params.freq(7, params.vbot))
    text = SDC.read_text()
    periods = {}
    for name in ("q4", "fb"):
        match = re.search(rf"^set {name}_period\s+([0-9.]+)", text, re.M)
        if not match:
            raise FlowError(f"{SDC.name} sets no {name}_period")
        periods[name] = float(match.group(1))
    for name, divide in (("q4", 4), ("fb", 8)):
        fastest = fvco / divide
        timed = 1e3 / periods[name]
        say(f"note: {name} timed at {periods[name]} ns ({timed:.1f} MHz); the band search's fastest is "
            f"{fastest / 1e6:.1f} MHz (fvco {fvco / 1e6:.1f} MHz, band 7 at vbot, {FAST_FIT.name})")
        if timed * 1e6 < MARGIN * fastest:
            raise FlowError(f"{name} at {periods[name]} ns is not {MARGIN:.2f} x faster than {fastest / 1e6:.1f} MHz")


def run_orfs(flow_home, work, cores):
    """ORFS from synthesis to detailed routing (make route), its output under work."""
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / sub, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", "route"]
    say(f"running {' '.join(command)} (log {log})")
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("ORFS failed:\n" + "\n".join(tail))


def stage_seconds(logs):
    """Wall time of each ORFS stage, summed over its steps' logs."""
    seconds = {}
    for name, prefix in STAGES:
        total = 0.0
        found = False
        for log in sorted(logs.glob(f"{prefix}*.log")):
            # a step's unfinished copy of its log
            if log.name.endswith(".tmp.log"):
                continue
            match = re.search(r"^Elapsed time: (?:(\d+):)?(\d+):([0-9.]+)\[h:\]min:sec",
                              log.read_text(errors="replace"), re.M)
            if not match:
                raise FlowError(f"{log.name} gives no elapsed time")
            hours, minutes, secs = match.groups()
            total += 3600 * int(hours or 0) + 60 * int(minutes) + float(secs)
            found = True
        if not found:
            raise FlowError(f"no log of the {name} stage ({prefix}*.log) in {logs}")
        seconds[name] = total
    return seconds


def clock_trees(logs):
    """Clock nets that CTS built a tree for, with their sinks, from its log."""
    log = logs / "4_1_cts.log"
    if not log.is_file():
        raise FlowError(f"no clock tree log {log}")
    text = log.read_text(errors="replace")
    trees = re.findall(r"CTS-0010\]\s+Clock net \"(\S+)\" has (\d+) sinks", text)
    found = re.search(r"CTS-0008\] TritonCTS found (\d+) clock nets", text)
    if not found or not trees:
        raise FlowError(f"{log.name} lists no clock net (CTS-0008, CTS-0010)")
    return int(found.group(1)), [(net, int(sinks)) for net, sinks in trees]


def count_drc(reports, logs):
    """Violations left by detailed routing: the DRC report's entries, which must agree with the
    router's own last count."""
    report = reports / "5_route_drc.rpt"
    log = logs / "5_2_route.log"
    if not report.is_file():
        raise FlowError(f"no detailed-routing DRC report {report}")
    if not log.is_file():
        raise FlowError(f"no detailed-routing log {log}")
    entries = len(re.findall(r"^\s*violation type:", report.read_text(errors="replace"), re.M))
    counts = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{log.name} gives no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"{report.name} lists {entries} violations, {log.name} counts {counts[-1]}")
    return entries


def count_antenna(reports, logs):
    """Antenna violations after routing, from check_antennas' report and its log line."""
    report = reports / "drt_antennas.log"
    log = logs / "5_2_route.log"
    if not report.is_file():
        raise FlowError(f"no antenna report {report}")
    text = log.read_text(errors="replace")
    nets = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", text)
    pins = re.findall(r"ANT-0001\]\s+Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError(f"{log.name} gives no antenna count (ANT-0001, ANT-0002)")
    # each violating net opens a line "Net NAME ..." in check_antennas' report
    listed = len(re.findall(r"^Net\s", report.read_text(errors="replace"), re.M))
    if listed != int(nets[-1]):
        raise FlowError(f"{report.name} lists {listed} nets, the log counts {nets[-1]}")
    return int(nets[-1]), int(pins[-1])


def openroad(mode, env, work):
    """One OpenROAD/OpenSTA session of sta.tcl; returns its `figure NAME = VALUE` lines."""
    env = dict(os.environ, **env, STA_MODE=mode)
    log = work / f"sta_{mode}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA)],
                                stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=work)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"OpenROAD ({mode}) failed, see {log}")
    figures = dict(re.findall(r"^figure (\S+) = (\S+)$", text, re.M))
    if not figures:
        raise FlowError(f"OpenROAD ({mode}) printed no figures, see {log}")
    return figures


def need(figures, name):
    if name not in figures:
        raise FlowError(f"OpenROAD printed no {name}")
    value = float(figures[name])
    if value != value:
        raise FlowError(f"{name} is NaN")
    return value


def slack_text(value):
    """A slack in ns rounded down to the picosecond, so that no miss prints as 0."""
    return f"{math.floor(value * 1e3) / 1e3:.3f}"


def simulate(folder, netlist, pdk):
    """The routed netlist around the ring held still, at the tt fit; gives the VCD and the
    testbench's figures."""
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    from model.params import Params
    from walk import write_table

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    models = Path(pdk) / MODEL_DIR
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (models / name).is_file():
            raise FlowError(f"$PDK_ROOT holds no {MODEL_DIR}/{name}")
    # Write the tt fit's band table
    table = folder / "bands_tt.txt"
    write_table(Params.load(TT_FIT), table)

    # Compile with the kit's functional models and a unit delay on every flop and latch
    image = folder / "activity.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-DGATE_LEVEL", "-s", "activity_tb",
               "-o", str(image), str(STILL_TB), str(ACTIVITY_TB), str(models / "primitives.v"),
               str(models / "sky130_fd_sc_hd.v"), str(netlist)]
    built = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not image.is_file():
        raise FlowError(f"iverilog failed on the routed netlist, see {folder / 'iverilog.log'}")

    # Run the power-up at level 7 and the window
    vcd = folder / "activity.vcd"
    log = folder / "vvp.log"
    command = ["vvp", "-n", str(image), f"+table={table}", f"+vcd={vcd}", f"+window={WINDOW_CYCLES}",
               f"+change_at={CHANGE_CYCLE}"]
    say(f"simulating the routed netlist in Icarus (log {log})")
    try:
        ran = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=SIMULATION_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the simulation ran past {SIMULATION_LIMIT_S} s")
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or re.search(r"^(FATAL|ERROR|error)", ran.stdout + ran.stderr, re.M):
        raise FlowError(f"the simulation failed, see {log}")
    figures = {}
    for name, pattern in (("window", r"^activity window = ([0-9.]+) to ([0-9.]+) us$"),
                          ("cycles", r"^activity window cycles = (\d+)$"),
                          ("change", r"^activity change cycle = (\d+)$"),
                          ("relock", r"^activity relock cycles = (\d+)$")):
        match = re.search(pattern, ran.stdout, re.M)
        if not match:
            raise FlowError(f"the simulation printed no {name}, see {log}")
        figures[name] = tuple(float(value) for value in match.groups())
    for line in ran.stdout.splitlines():
        if line.startswith("activity: "):
            say(f"  {line[len('activity: '):]}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise FlowError(f"the simulation wrote no VCD {vcd}")
    return vcd, figures


def power_split(report, total_w):
    """Groups of report_power (watts), checked against OpenSTA's own total."""
    if not report.is_file():
        raise FlowError(f"no power report {report}")
    rows = {}
    for name, *values in re.findall(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)",
                                    report.read_text(errors="replace"), re.M):
        try:
            rows[name] = [float(value) for value in values]
        except ValueError:
            raise FlowError(f"{report.name}: the {name} row does not read as numbers")
    missing = [name for name in ("Sequential", "Combinational", "Clock", "Total") if name not in rows]
    if missing:
        raise FlowError(f"{report.name} has no {', '.join(missing)} row")
    if abs(rows["Total"][3] - total_w) > 1e-3 * total_w:
        raise FlowError(f"{report.name} totals {rows['Total'][3]:g} W, OpenSTA's design power {total_w:g} W")
    return {"clock": rows["Clock"][3], "sequential": rows["Sequential"][3],
            "combinational": rows["Combinational"][3], "leakage": rows["Total"][2]}


def read_vcd_clocks(vcd):
    """Span of the VCD in ns and the transitions of ref_clk, fb and q4 at the logic's ports."""
    ports = {"ref_clk": None, "fb": None, "q4": None}
    scope = []
    timescale = None
    first = last = None
    counts = {}
    values = {}
    with open(vcd) as handle:
        header = True
        pending_scale = False
        for line in handle:
            words = line.split()
            if not words:
                continue
            if header:
                if pending_scale:
                    timescale = words[0]
                    pending_scale = False
                if words[0] == "$timescale":
                    if len(words) > 1 and words[1] != "$end":
                        timescale = words[1]
                    else:
                        pending_scale = True
                elif words[0] == "$scope":
                    scope.append(words[2])
                elif words[0] == "$upscope":
                    scope.pop()
                elif words[0] == "$var" and "/".join(scope) == VCD_SCOPE and words[4] in ports:
                    ports[words[4]] = words[3]
                elif words[0] == "$enddefinitions":
                    header = False
                    ids = {code: name for name, code in ports.items() if code}
                    if len(ids) != len(ports):
                        missing = [name for name, code in ports.items() if not code]
                        raise FlowError(f"{vcd.name} holds no {', '.join(missing)} in {VCD_SCOPE}")
                    counts = {name: 0 for name in ports}
                continue
            token = words[0]
            if token.startswith("#"):
                last = int(token[1:])
                if first is None:
                    first = last
            elif token[0] in "01xz" and token[1:] in ids:
                name = ids[token[1:]]
                if name in values and values[name] != token[0]:
                    counts[name] += 1
                values[name] = token[0]
    match = re.fullmatch(r"(\d+)(s|ms|us|ns|ps|fs)", timescale or "")
    if header or first is None or last is None or not match:
        raise FlowError(f"{vcd.name} is not a whole VCD (definitions, timescale and time stamps)")
    scale = int(match.group(1)) * {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}[match.group(2)]
    return first * scale, last * scale, counts


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR, else build/flow)")
    # every core up to eight: in CI the flow is the last long run, alone for its last minutes
    parser.add_argument("--cores", type=int, default=min(8, os.cpu_count() or 1),
                        help="threads for ORFS (default: the machine's cores, at most 8)")
    parser.add_argument("--analyse-only", action="store_true",
                        help="read the reports, simulate and time the routed design of an earlier run in the same folder")
    args = parser.parse_args()

    # The flow is machine-provided: ORFS in $FLOW_HOME, the kit in $PDK_ROOT
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("$FLOW_HOME is unset or holds no ORFS Makefile")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / LIB_DIR / TT_LIB).is_file():
        raise FlowError(f"$PDK_ROOT holds no {LIB_DIR}/{TT_LIB}")
    if shutil.which("openroad") is None:
        raise FlowError("openroad is not on PATH")
    if args.out:
        work = args.out.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow"

    check_clocks()
    start = time.monotonic()
    if not args.analyse_only:
        run_orfs(flow_home, work, args.cores)
    flow_s = time.monotonic() - start

    tail = Path(PLATFORM) / DESIGN / "base"
    reports, logs, results = work / "reports" / tail, work / "logs" / tail, work / "results" / tail
    stages = stage_seconds(logs)
    found, trees = clock_trees(logs)
    drc = count_drc(reports, logs)
    antenna_nets, antenna_pins = count_antenna(reports, logs)

    libs = Path(pdk) / LIB_DIR
    odb = results / "5_route.odb"
    if not odb.is_file():
        raise FlowError(f"no routed database {odb}")
    netlist = work / "activity" / f"{DESIGN}_routed.v"
    env = {
        "ODB": str(odb),
        "SDC": str(SDC),
        "RCX_RULES": str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
        "SLOW_LIB": str(libs / "sky130_fd_sc_hd__ss_100C_1v60.lib"),
        "FAST_LIB": str(libs / "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
        "TT_LIB": str(libs / TT_LIB),
        "REPORT_DIR": str(work),
        "NETLIST": str(netlist),
        "VCD_SCOPE": VCD_SCOPE,
    }
    timing = openroad("timing", env, work)
    timed_s = time.monotonic()

    # Simulate the routed netlist through the window for OpenSTA's activity
    say("writing the routed netlist")
    netlist_start = time.monotonic()
    shutil.rmtree(netlist.parent, ignore_errors=True)
    netlist.parent.mkdir(parents=True)
    written = openroad("netlist", env, work)
    if not netlist.is_file():
        raise FlowError(f"OpenROAD wrote no netlist {netlist}")
    vcd, simulated = simulate(netlist.parent, netlist, pdk)
    opened, closed, transitions = read_vcd_clocks(vcd)
    window_ns = closed - opened
    told = simulated["window"]
    if abs(opened - 1e3 * told[0]) > REF_PERIOD_NS or abs(closed - 1e3 * told[1]) > REF_PERIOD_NS:
        raise FlowError(f"{vcd.name} spans {opened / 1e3:.3f} to {closed / 1e3:.3f} us, the testbench's window "
                        f"{told[0]:.3f} to {told[1]:.3f} us")
    periods = {}
    for name, count in transitions.items():
        if count < 2:
            raise FlowError(f"{name} makes {count} transitions in the VCD")
        periods[name] = 2 * window_ns / count
    simulated_s = time.monotonic() - netlist_start
    env.update({"VCD": str(vcd), "REF_SIM_PERIOD": f"{periods['ref_clk']:.6f}",
                "FB_SIM_PERIOD": f"{periods['fb']:.6f}", "Q4_SIM_PERIOD": f"{periods['q4']:.6f}"})
    power = openroad("power", env, work)
    total_s = time.monotonic() - start

    slack = {(kind, corner): need(timing, f"{kind}_slack_{corner}_ns")
             for kind in ("setup", "hold") for corner in ("slow", "fast")}
    for (kind, corner), value in slack.items():
        if abs(value) > 1e3:
            raise FlowError(f"{kind} slack at the {corner} corner reads {value:g} ns: no path was timed")
    gating = {(kind, corner): need(timing, f"gating_{kind}_{corner}_ns")
              for kind in ("setup", "hold") for corner in ("slow", "fast")}
    cells = int(need(timing, "std_cells"))
    area = need(timing, "core_area_um2")
    power_mw = 1e3 * need(power, "power_w")
    split = {name: 1e3 * watts for name, watts in power_split(work / "power_tt.rpt", power_mw / 1e3).items()}
    pins = int(need(power, "pins"))
    nets = int(need(power, "nets"))
    registers = int(need(power, "registers"))
    share = {name: int(need(power, f"{name}_simulated")) for name in ("pins", "nets", "registers")}
    priced = int(need(power, "pins_clock"))
    if min(pins, nets, registers) <= 0:
        raise FlowError("OpenSTA counted no pins, nets or registers")
    if share["pins"] < MIN_ANNOTATED * pins:
        raise FlowError(f"only {share['pins']} of {pins} pins took their activity from the simulation")
    if int(need(written, "netlist_cells")) <= 0:
        raise FlowError("the routed netlist holds no cell")

    say("note: slow = sky130_fd_sc_hd__ss_100C_1v60, fast = sky130_fd_sc_hd__ff_n40C_1v95, "
        "5% derate early and late, propagated clocks, OpenRCX parasitics of the routed design")
    say(f"note: clock-gating checks, worst setup {gating['setup', 'slow']:.3f} ns slow and "
        f"{gating['setup', 'fast']:.3f} ns fast, worst hold {gating['hold', 'fast']:.3f} ns fast and "
        f"{gating['hold', 'slow']:.3f} ns slow")
    gated = ", ".join(f"{net} {sinks}" for net, sinks in trees)
    say(f"note: CTS found {found} clock nets and built trees on {len(trees)} of them (net and sinks: {gated})")
    say(f"note: power at tt_025C_1v80 on the routed parasitics, from the routed netlist simulated in Icarus "
        f"(kit's functional models, unit delay 0.1 ns) at the tt fit's band table: power-up at level 7 (750 MHz), "
        f"then a window of {simulated['cycles'][0]:.0f} reference cycles in lock, {opened / 1e3:.3f} to "
        f"{closed / 1e3:.3f} us, with level 6 written on cycle {simulated['change'][0]:.0f} and lock again "
        f"{simulated['relock'][0]:.0f} cycles later")
    say(f"note: power split, clock network {split['clock']:.4f} mW, registers {split['sequential']:.4f} mW, "
        f"combinational {split['combinational']:.4f} mW, leakage {split['leakage']:.6f} mW of the total "
        f"{power_mw:.4f} mW; the logic's budget line is 0.5 mW")
    say(f"note: activity from the simulation on {share['pins']} of {pins} pins "
        f"({100 * share['pins'] / pins:.2f}%), {share['nets']} of {nets} nets "
        f"({100 * share['nets'] / nets:.2f}%) and {share['registers']} of {registers} registers "
        f"({100 * share['registers'] / registers:.2f}%); {share['pins'] - priced} pins read it from the VCD, "
        f"and the {priced} pins of the ungated clock trees from the clocks, redefined at the simulated mean "
        f"periods (ref_clk {periods['ref_clk']:.3f} ns, fb {periods['fb']:.3f} ns, q4 {periods['q4']:.1f} ns)")
    say(f"note: {cells} standard cells (no fill, tap or decap), core area {area:.0f} um2, "
        f"die {need(timing, 'die_area_um2'):.0f} um2")
    say("note: ORFS stages, " + ", ".join(f"{name} {seconds / 60:.2f} min" for name, seconds in stages.items()))
    if args.analyse_only:
        say(f"note: an earlier run's routed design in {work}, timed, simulated and measured in {total_s:.0f} s")
    else:
        say(f"note: ORFS took {flow_s / 60:.2f} min on {args.cores} cores, timing {timed_s - start - flow_s:.0f} s, "
            f"netlist and simulation {simulated_s:.0f} s, power {time.monotonic() - netlist_start - simulated_s:.0f} s")
    for corner in ("slow", "fast"):
        say(f"setup_slack_{corner}_ns = {slack_text(slack['setup', corner])}")
        say(f"hold_slack_{corner}_ns = {slack_text(slack['hold', corner])}")
    say(f"drc_violations = {drc}")
    say(f"antenna_violations = {antenna_nets}")
    say(f"note: antenna pin violations {antenna_pins}")
    say(f"setup_slack_ns = {slack_text(min(slack['setup', c] for c in ('slow', 'fast')))}")
    say(f"hold_slack_ns = {slack_text(min(slack['hold', c] for c in ('slow', 'fast')))}")
    say(f"violations = {drc + antenna_nets}")
    say(f"std_cells = {cells}")
    say(f"power_mw = {power_mw:.4f}")
    if not args.analyse_only:
        say(f"flow_minutes = {total_s / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
