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
DESIGN = "lynpll_ctrl"
PLATFORM = "sky130hd"
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
TT_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
FAST_FIT = ROOT / "model" / "fits" / "ff_n40C_1v89.json"
# The SDC's q4 and fb clocks must be this much faster than the fit's fastest band-search count
MARGIN = 1.05
# Power: the clocks as they run in lock at 750 MHz, and the data's default activity
F_VCO_LOCK = 750e6
LOCK_DIVIDE = 15
DATA_ACTIVITY = 0.1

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


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--analyse-only", action="store_true",
                        help="read the reports and time the routed design of an earlier run in the same folder")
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
    drc = count_drc(reports, logs)
    antenna_nets, antenna_pins = count_antenna(reports, logs)

    libs = Path(pdk) / LIB_DIR
    odb = results / "5_route.odb"
    if not odb.is_file():
        raise FlowError(f"no routed database {odb}")
    env = {
        "ODB": str(odb),
        "SDC": str(SDC),
        "RCX_RULES": str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
        "SLOW_LIB": str(libs / "sky130_fd_sc_hd__ss_100C_1v60.lib"),
        "FAST_LIB": str(libs / "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
        "TT_LIB": str(libs / TT_LIB),
        "REPORT_DIR": str(work),
        "FB_LOCK_PERIOD": f"{1e9 * LOCK_DIVIDE / F_VCO_LOCK:.6f}",
        "Q4_LOCK_PERIOD": f"{1e9 * 4 / F_VCO_LOCK:.6f}",
        "DATA_ACTIVITY": str(DATA_ACTIVITY),
    }
    timing = openroad("timing", env, work)
    power = openroad("power", env, work)
    total_s = time.monotonic() - start

    slack = {(kind, corner): need(timing, f"{kind}_slack_{corner}_ns")
             for kind in ("setup", "hold") for corner in ("slow", "fast")}
    for (kind, corner), value in slack.items():
        if abs(value) > 1e3:
            raise FlowError(f"{kind} slack at the {corner} corner reads {value:g} ns: no path was timed")
    power_mw = 1e3 * need(power, "power_w")
    cells = int(need(timing, "std_cells"))
    area = need(timing, "core_area_um2")

    say("note: slow = sky130_fd_sc_hd__ss_100C_1v60, fast = sky130_fd_sc_hd__ff_n40C_1v95, "
        "5% derate early and late, propagated clocks, OpenRCX parasitics of the routed design")
    say(f"note: power at tt_025C_1v80 on the routed parasitics, clocks as in lock at 750 MHz (ref 50 MHz, "
        f"fb {F_VCO_LOCK / LOCK_DIVIDE / 1e6:g} MHz, q4 {F_VCO_LOCK / 4e6:g} MHz), every data net at "
        f"{DATA_ACTIVITY} transitions a ref cycle; with no data switching at all (clock tree and registers' "
        f"clock pins) {1e3 * need(power, 'power_clocks_only_w'):.3f} mW; the logic's budget line is 0.5 mW")
    say(f"note: {cells} standard cells (no fill, tap or decap), core area {area:.0f} um2, "
        f"die {need(timing, 'die_area_um2'):.0f} um2")
    if args.analyse_only:
        say(f"note: an earlier run's routed design in {work}, timed and measured in {total_s:.0f} s")
    else:
        say(f"note: ORFS took {flow_s:.0f} s to route on {args.cores} cores, {total_s:.0f} s with timing and power")
    for corner in ("slow", "fast"):
        say(f"setup_slack_{corner}_ns = {slack_text(slack['setup', corner])}")
        say(f"hold_slack_{corner}_ns = {slack_text(slack['hold', corner])}")
    say(f"drc_violations = {drc}")
    say(f"antenna_violations = {antenna_nets}")
    say(f"note: antenna pin violations {antenna_pins}")
    say(f"setup_slack_ns = {slack_text(min(slack['setup', c] for c in ('slow', 'fast')))}")
    say(f"hold_slack_ns = {slack_text(min(slack['hold', c] for c in ('slow', 'fast')))}")
    say(f"violations = {drc + antenna_nets}")
    say(f"power_mw = {power_mw:.3f}")
    if not args.analyse_only:
        say(f"flow_minutes = {total_s / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
