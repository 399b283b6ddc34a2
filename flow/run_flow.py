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
DESIGN = "lynpll_ctrl"
PLATFORM = "sky130hd"
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
MODEL_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TT_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
FAST_FIT = ROOT / "model" / "fits" / "ff_n40C_1v89.json"
TT_FIT = ROOT / "model" / "fits" / "tt_025C_1v80.json"
# The SDC's q4 and fb clocks must be this much faster than the fit's fastest band-search count
MARGIN = 1.05
# The two activity windows, each of 8,000 reference cycles (160 us): lock at 750 MHz, and a level
# change in the middle of every 1,000 cycles (20 us)
WINDOWS = ("lock", "changes")
WINDOW_CYCLES = 8000
CHANGE_INTERVAL = 1000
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
    # Passive OpenMP waits, because spinning threads beside eight ngspice runs took placement from 0.5 to 14.6 min
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
    say(f"running {' '.join(command)} with OMP_WAIT_POLICY=PASSIVE (log {log})")
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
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


def openroad(mode, env, work, window=None):
    """One OpenROAD/OpenSTA session of sta.tcl; returns its `figure NAME = VALUE` lines and its log."""
    name = f"{mode}_{window}" if window else mode
    env = dict(os.environ, **env, STA_MODE=mode, POWER_WINDOW=window or "")
    log = work / f"sta_{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA)],
                                stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=work)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"OpenROAD ({name}) failed, see {log}")
    figures = dict(re.findall(r"^figure (\S+) = (\S+)$", text, re.M))
    if not figures:
        raise FlowError(f"OpenROAD ({name}) printed no figures, see {log}")
    return figures, text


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


def window_figures(window, text, log):
    """The testbench's figures of one window, each one required and checked against the run asked for."""
    figures = {}
    for name, pattern in (("span", r"^activity window = ([0-9.]+) to ([0-9.]+) us$"),
                          ("cycles", r"^activity window cycles = (\d+)$"),
                          ("changes", r"^activity changes = (\d+)$"),
                          ("relock", r"^activity worst relock cycles = (\d+)$"),
                          ("q4_mhz", r"^activity q4 rate mhz = ([0-9.]+)$")):
        match = re.search(pattern, text, re.M)
        if not match:
            raise FlowError(f"the {window} window printed no {name}, see {log}")
        values = tuple(float(value) for value in match.groups())
        figures[name] = values if len(values) > 1 else values[0]
    expected = WINDOW_CYCLES // CHANGE_INTERVAL if window == "changes" else 0
    if figures["cycles"] != WINDOW_CYCLES or figures["changes"] != expected:
        raise FlowError(f"the {window} window ran {figures['cycles']:.0f} cycles with {figures['changes']:.0f} "
                        f"level changes, not {WINDOW_CYCLES} with {expected}")
    return figures


def simulate(folder, netlist, pdk):
    """The routed netlist in each activity window at the tt fit; gives each window's VCD and the
    testbench's figures."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    models = Path(pdk) / MODEL_DIR
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (models / name).is_file():
            raise FlowError(f"$PDK_ROOT holds no {MODEL_DIR}/{name}")
    table = folder / "bands_tt.txt"
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    from model.params import Params
    from walk import write_table

    write_table(Params.load(TT_FIT), table)

    # Compile with the kit's functional models and a unit delay on every flop and latch
    image = folder / "activity.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-DGATE_LEVEL", "-s", "activity_tb",
               "-o", str(image), str(ACTIVITY_TB), str(models / "primitives.v"),
               str(models / "sky130_fd_sc_hd.v"), str(netlist)]
    built = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not image.is_file():
        raise FlowError(f"iverilog failed on the routed netlist, see {folder / 'iverilog.log'}")

    # Run both windows at once, each after its own power-up at level 7
    runs = {}
    for window in WINDOWS:
        vcd = folder / f"activity_{window}.vcd"
        log = folder / f"vvp_{window}.log"
        command = ["vvp", "-n", str(image), f"+table={table}", f"+vcd={vcd}", f"+mode={window}",
                   f"+window={WINDOW_CYCLES}", f"+interval={CHANGE_INTERVAL}"]
        say(f"simulating the routed netlist in Icarus, {window} window (log {log})")
        runs[window] = (vcd, log, subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                   text=True, cwd=folder))
    results = {}
    for window, (vcd, log, process) in runs.items():
        try:
            text, _ = process.communicate(timeout=SIMULATION_LIMIT_S)
        except subprocess.TimeoutExpired:
            for _, _, other in runs.values():
                other.kill()
            raise FlowError(f"the {window} window's simulation ran past {SIMULATION_LIMIT_S} s")
        log.write_text(text)
        if process.returncode != 0 or re.search(r"^(FATAL|ERROR|error)", text, re.M):
            raise FlowError(f"the {window} window's simulation failed, see {log}")
        for line in text.splitlines():
            if line.startswith("activity: "):
                say(f"  {window}: {line[len('activity: '):]}")
        if not vcd.is_file() or vcd.stat().st_size == 0:
            raise FlowError(f"the {window} window's simulation wrote no VCD {vcd}")
        results[window] = (vcd, window_figures(window, text, log))
    return results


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


def count_gates(netlist):
    """Instances of the kit's clock gate in the routed netlist."""
    found = re.findall(r"^\s*sky130_fd_sc_hd__dlclkp_\d+\s+(\S+)", netlist.read_text(errors="replace"), re.M)
    if not found:
        raise FlowError(f"the routed netlist {netlist.name} holds no sky130_fd_sc_hd__dlclkp cell")
    return len(found)


def gating_checks(timing, log, gates):
    """Worst slack of the setup and hold checks on the gates' GATE pins at each corner; every gate
    must have all four."""
    if int(need(timing, "clock_gates")) != gates:
        raise FlowError(f"the routed database holds {need(timing, 'clock_gates'):.0f} clock gates, "
                        f"the routed netlist {gates}")
    checks = {"found": 0}
    for kind in ("setup", "hold"):
        for corner in ("slow", "fast"):
            found = int(need(timing, f"gating_checks_{kind}_{corner}"))
            if found != gates:
                missing = re.findall(rf"^no gating check: (\S+) {kind} {corner}$", log, re.M)
                raise FlowError(f"OpenSTA reports a {kind} check at the {corner} corner on {found} of {gates} clock "
                                f"gates (none on {', '.join(missing) or 'a gate it did not name'})")
            checks["found"] += found
            checks[kind, corner] = need(timing, f"gating_{kind}_{corner}_ns")
    return checks


def measure_power(window, vcd, figures, env, work):
    """OpenSTA's power at tt over one window from its VCD, and the share of pins, nets and
    registers whose activity came from the simulation."""
    opened, closed, transitions = read_vcd_clocks(vcd)
    told = figures["span"]
    if abs(opened - 1e3 * told[0]) > REF_PERIOD_NS or abs(closed - 1e3 * told[1]) > REF_PERIOD_NS:
        raise FlowError(f"{vcd.name} spans {opened / 1e3:.3f} to {closed / 1e3:.3f} us, the testbench's window "
                        f"{told[0]:.3f} to {told[1]:.3f} us")
    periods = {}
    for name, count in transitions.items():
        if count < 2:
            raise FlowError(f"{name} makes {count} transitions in {vcd.name}")
        periods[name] = 2 * (closed - opened) / count

    # Check that q4 ran at the divider's rate through the lock window
    if window == "lock":
        expected = 1e3 / figures["q4_mhz"]
        if abs(periods["q4"] - expected) > 0.01 * expected:
            raise FlowError(f"q4's mean period in the lock window is {periods['q4']:.3f} ns, the divider's "
                            f"{expected:.3f} ns")

    session = dict(env, VCD=str(vcd), REF_SIM_PERIOD=f"{periods['ref_clk']:.6f}",
                   FB_SIM_PERIOD=f"{periods['fb']:.6f}", Q4_SIM_PERIOD=f"{periods['q4']:.6f}")
    power, _ = openroad("power", session, work, window)
    total_mw = 1e3 * need(power, "power_w")
    split = {name: 1e3 * watts
             for name, watts in power_split(work / f"power_{window}_tt.rpt", total_mw / 1e3).items()}
    measured = {"total": total_mw, "split": split, "periods": periods, "priced": int(need(power, "pins_clock"))}
    for name in ("pins", "nets", "registers"):
        measured[name] = int(need(power, name))
    measured["share"] = {name: int(need(power, f"{name}_simulated")) for name in ("pins", "nets", "registers")}
    if min(measured[name] for name in ("pins", "nets", "registers")) <= 0:
        raise FlowError(f"OpenSTA counted no pins, nets or registers in the {window} window")
    if measured["share"]["pins"] < MIN_ANNOTATED * measured["pins"]:
        raise FlowError(f"only {measured['share']['pins']} of {measured['pins']} pins took their activity from "
                        f"the {window} window's simulation")
    return measured


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR, else build/flow)")
    # Four threads, because in CI the flow runs beside eight single-threaded simulations
    parser.add_argument("--cores", type=int, default=min(4, os.cpu_count() or 1),
                        help="threads for ORFS (default 4, or the machine's cores if fewer)")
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
    timing, timing_log = openroad("timing", env, work)
    timed_s = time.monotonic()

    # Write the routed netlist and count its clock gates
    say("writing the routed netlist")
    netlist_start = time.monotonic()
    shutil.rmtree(netlist.parent, ignore_errors=True)
    netlist.parent.mkdir(parents=True)
    written, _ = openroad("netlist", env, work)
    if not netlist.is_file():
        raise FlowError(f"OpenROAD wrote no netlist {netlist}")
    gates = count_gates(netlist)
    checks = gating_checks(timing, timing_log, gates)

    # Simulate the routed netlist through both windows for OpenSTA's activity
    simulated = simulate(netlist.parent, netlist, pdk)
    simulated_s = time.monotonic() - netlist_start
    power = {}
    for window, (vcd, figures) in simulated.items():
        power[window] = measure_power(window, vcd, figures, env, work)
    total_s = time.monotonic() - start

    slack = {(kind, corner): need(timing, f"{kind}_slack_{corner}_ns")
             for kind in ("setup", "hold") for corner in ("slow", "fast")}
    for (kind, corner), value in slack.items():
        if abs(value) > 1e3:
            raise FlowError(f"{kind} slack at the {corner} corner reads {value:g} ns: no path was timed")
    cells = int(need(timing, "std_cells"))
    area = need(timing, "core_area_um2")
    if int(need(written, "netlist_cells")) <= 0:
        raise FlowError("the routed netlist holds no cell")
    power_mw = max(power[window]["total"] for window in WINDOWS)

    say("note: slow = sky130_fd_sc_hd__ss_100C_1v60, fast = sky130_fd_sc_hd__ff_n40C_1v95, "
        "5% derate early and late, propagated clocks, OpenRCX parasitics of the routed design")
    say(f"note: {gates} clock gates (sky130_fd_sc_hd__dlclkp) in the routed netlist, each with its setup and hold "
        f"check on GATE against CLK at both corners; worst setup {checks['setup', 'slow']:.3f} ns slow and "
        f"{checks['setup', 'fast']:.3f} ns fast, worst hold {checks['hold', 'fast']:.3f} ns fast and "
        f"{checks['hold', 'slow']:.3f} ns slow")
    gated = ", ".join(f"{net} {sinks}" for net, sinks in trees)
    say(f"note: CTS found {found} clock nets and built trees on {len(trees)} of them (net and sinks: {gated})")
    for window in WINDOWS:
        figures, measured = simulated[window][1], power[window]
        split, share, pins, nets, registers = (measured[name] for name in ("split", "share", "pins", "nets", "registers"))
        periods = measured["periods"]
        if window == "lock":
            what = "in lock at 750 MHz with no level change"
        else:
            what = (f"with a level change every {CHANGE_INTERVAL} cycles ({figures['changes']:.0f} changes over "
                    f"every level, lock again within {figures['relock']:.0f} cycles of each write)")
        say(f"note: {window} window, power at tt_025C_1v80 on the routed parasitics from the routed netlist simulated in "
            f"Icarus (kit's functional models, unit delay 0.1 ns) at the tt fit's band table, after a power-up at "
            f"level 7: {figures['cycles']:.0f} reference cycles {what}, {figures['span'][0]:.3f} to "
            f"{figures['span'][1]:.3f} us; {measured['total']:.4f} mW, clock network {split['clock']:.4f} mW, "
            f"registers {split['sequential']:.4f} mW, combinational {split['combinational']:.4f} mW, leakage "
            f"{split['leakage']:.6f} mW")
        say(f"note: {window} window, activity from the simulation on {share['pins']} of {pins} pins "
            f"({100 * share['pins'] / pins:.2f}%), {share['nets']} of {nets} nets "
            f"({100 * share['nets'] / nets:.2f}%) and {share['registers']} of {registers} registers "
            f"({100 * share['registers'] / registers:.2f}%); {share['pins'] - measured['priced']} pins read it from "
            f"the VCD, and the {measured['priced']} pins of the ungated clock trees from the clocks, redefined at the "
            f"simulated mean periods (ref_clk {periods['ref_clk']:.3f} ns, fb {periods['fb']:.3f} ns, "
            f"q4 {periods['q4']:.3f} ns)")
    say("note: power_mw is the larger of the two windows' figures, against the logic's budget line of 0.5 mW")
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
    say(f"clock_gates = {gates}")
    say(f"gating_checks = {checks['found']}")
    for corner in ("slow", "fast"):
        say(f"gating_setup_{corner}_ns = {slack_text(checks['setup', corner])}")
        say(f"gating_hold_{corner}_ns = {slack_text(checks['hold', corner])}")
    for window in WINDOWS:
        say(f"power_{window}_mw = {power[window]['total']:.4f}")
    say(f"power_mw = {power_mw:.4f}")
    if not args.analyse_only:
        say(f"flow_minutes = {total_s / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
