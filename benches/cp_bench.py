#!/usr/bin/env python3
"""Charge pump bench"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, ngspice  # noqa: E402
from benches.bench import Corner, bits, figure, inverter_pair, note  # noqa: E402
from model import pump_table  # noqa: E402
from model.errors import MeasureError  # noqa: E402

TOP_CODE = 15
POWER_CODE = 3

# The presets and the detector's power run at the table's highest code and at the top code
# alone. The preset settles on the replica buffer, which the code does not touch.
TRANSIENT_CODES = (POWER_CODE, TOP_CODE)
RUN_TIMEOUT_S = 600
STOP = 1600e-9
MAX_STEP = 0.4e-9

# pumps A and C: preset steps, then the detector released at vmid
PRESET_STEPS = (("vtop", 400e-9), ("vbot", 700e-9), ("vmid", 1000e-9))
PRESET_SPAN = 299e-9
PRESET_TOLERANCE_V = 0.01
LEVELS_AT = 1290e-9
RELEASE = 1300e-9
POWER_WINDOW = (1340e-9, 1520e-9)
RANGE_ENDS = {"vbot": 0.4, "vmid": 0.8, "vtop": 1.2}

# pump B: vctrl swept over the window and 0.1 V beyond each end, in equal steps about vmid
MARGIN_V = 0.1
SIDE_STEPS = 6
SWEEP_PROBES = ["v(vforce)", "i(vforce)"]

PROBES = ["v(vctrl)", "v(vc1)", "v(vctrlc)", "v(vc1c)", "v(vbota)", "v(vmida)", "v(vtopa)",
          "v(vbotc)", "v(vmidc)", "v(vtopc)", "i(va)"]

BENCH_CELLS = inverter_pair("bench_drv")


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def switch(vdd, on, off=None, inverted=False):
    """PWL text of a switch signal that goes high at on and low again at off, or its inverse."""
    high, low = (0.0, vdd) if inverted else (vdd, 0.0)
    points = [(0, low), (on, low), (on + 80e-12, high)]
    if off is not None:
        points += [(off, high), (off + 80e-12, low)]
    return pwl(points)


def circuit(corner):
    """Pump A on the bias's levels, pump B on a forced vctrl and pump C on the range ends."""
    vdd = corner.vdd
    preset_at = dict(PRESET_STEPS)
    return f"""* charge pump at {corner.name}
.include "{corner.header}"
.include "{corner.netlist}"
.option klu bypass=0
{BENCH_CELLS}
* supplies, with va feeding the detector and pump A alone for their power
Va va 0 {vdd}
Vb vb 0 {vdd}
Vc vc 0 {vdd}
Vd vd 0 {vdd}
Ven en 0 {vdd}

* code, set by alter before each run
Vi0 i0s 0 0
Vi1 i1s 0 0
Vi2 i2s 0 0
Vi3 i3s 0 0
xdi0 i0s i0 vd 0 bench_drv
xdi1 i1s i1 vd 0 bench_drv
xdi2 i2s i2 vd 0 bench_drv
xdi3 i3s i3 vd 0 bench_drv

* preset vbot, then vtop, vbot and vmid, released with the detector at 1300 ns
Vpre pres 0 {switch(vdd, RELEASE, inverted=True)}
Vps0 ps0s 0 {switch(vdd, preset_at["vmid"])}
Vps1 ps1s 0 {switch(vdd, preset_at["vtop"], preset_at["vbot"])}
xdpre pres preset vd 0 bench_drv
xdps0 ps0s psel0 vd 0 bench_drv
xdps1 ps1s psel1 vd 0 bench_drv

* pump A: detector, pump and filter, with both clocks from one source
Vclk clks 0 pulse(0 {vdd} 1320n 80p 80p 9.92n 20n)
Rclk clks clkr 200
xdref clkr ref vd 0 bench_drv
xdfb clkr fb vd 0 bench_drv
xbiasa en iba vbanda vbota vmida vtopa vd vd 0 lynpll_bias
xpfd ref fb preset up upb dn dnb va 0 lynpll_pfd
xcpa up upb dn dnb i0 i1 i2 i3 preset psel0 psel1 vbota vmida vtopa iba vctrl vc1 va 0 lynpll_cp
xlfa vctrl vc1 va 0 lynpll_lf

* pump B: up or dn held on by alter while vctrl is swept
Vup ups 0 0
Vupb upbs 0 {vdd}
Vdn dns 0 0
Vdnb dnbs 0 {vdd}
xdup ups upr vd 0 bench_drv
xdupb upbs upbr vd 0 bench_drv
xddn dns dnr vd 0 bench_drv
xddnb dnbs dnbr vd 0 bench_drv
Vforce vforce 0 {vdd / 2:g}
xbiasb en ibb vbandb vbotb vmidb vtopb vd vd 0 lynpll_bias
xcpb upr upbr dnr dnbr i0 i1 i2 i3 0 0 0 vbotb vmidb vtopb ibb vforce vc1b vb 0 lynpll_cp

* Place the filter capacitor on vc1 only. On vctrl the forcing source would carry its current.
XCb vc1b 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

* pump C: the same preset steps onto the range ends
Vlow lows 0 0
Vhigh highs 0 {vdd}
xdprec pres presetc vd 0 bench_drv
xdps0c ps0s psel0c vd 0 bench_drv
xdps1c ps1s psel1c vd 0 bench_drv
xdupc lows upc vd 0 bench_drv
xdupbc highs upbc vd 0 bench_drv
xddnc lows dnc vd 0 bench_drv
xddnbc highs dnbc vd 0 bench_drv
Vlevb levbs 0 {RANGE_ENDS["vbot"]}
Vlevm levms 0 {RANGE_ENDS["vmid"]}
Vlevt levts 0 {RANGE_ENDS["vtop"]}
Rlevb levbs vbotc 10k
Rlevm levms vmidc 10k
Rlevt levts vtopc 10k
xbiasc en ibc vbandc vbotx vmidx vtopx vd vd 0 lynpll_bias
xcpc upc upbc dnc dnbc i0 i1 i2 i3 presetc psel0c psel1c vbotc vmidc vtopc ibc vctrlc vc1c vc 0 lynpll_cp
xlfc vctrlc vc1c vc 0 lynpll_lf
.end
"""


def read_levels(text):
    """vbot, vmid and vtop of pump B's bias from the session's `levels` line."""
    found = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == ["levels"]]
    if len(found) != 1 or len(found[0]) != 3:
        raise MeasureError("pump B's window levels not printed")
    try:
        levels = [float(value) for value in found[0]]
    except ValueError:
        raise MeasureError(f"pump B's window levels unreadable: {' '.join(found[0])}") from None
    if not all(np.isfinite(levels)) or not levels[0] < levels[1] < levels[2]:
        raise MeasureError(f"pump B's window levels out of order: {levels}")
    return tuple(levels)


def sweep_points(vbot, vmid, vtop, vdd):
    """Equal steps about vmid that reach vbot - 0.1 V and vtop + 0.1 V, with vmid in the middle."""
    reach = max(vmid - (vbot - MARGIN_V), vtop + MARGIN_V - vmid)
    points = vmid + reach / SIDE_STEPS * np.arange(-SIDE_STEPS, SIDE_STEPS + 1)
    if not 0 < points[0] < vbot < vmid < vtop < points[-1] < vdd:
        raise MeasureError(f"sweep {points[0]:.3f} to {points[-1]:.3f} V about {vmid:.3f} V "
                           f"does not fit in 0 to {vdd} V")
    return points


def sweep_currents(table, points, direction):
    """Magnitude of the sink (up) or source (dn) current at each point of one sweep."""
    if direction not in ("up", "dn"):
        raise MeasureError(f"direction must be 'up' or 'dn', not {direction!r}")
    missing = [name for name in SWEEP_PROBES if name not in table]
    if missing:
        raise MeasureError(f"{direction} sweep: {', '.join(missing)} missing")
    forced = np.asarray(table["v(vforce)"], float)
    points = np.asarray(points, float)
    if forced.shape != points.shape or np.max(np.abs(forced - points)) > 1e-6:
        raise MeasureError(f"{direction} sweep: vctrl was not forced to the planned points")
    sink = -np.asarray(table["i(vforce)"], float)
    return sink if direction == "up" else -sink


def checked_currents(up, dn):
    """up and dn as positive float arrays of one length."""
    up = np.asarray(up, float)
    dn = np.asarray(dn, float)
    if up.ndim != 1 or up.shape != dn.shape or up.size < 2:
        raise MeasureError(f"up and dn currents do not pair up: {up.shape} and {dn.shape}")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise MeasureError("pump current holds NaN or infinity")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise MeasureError("pump current missing or of the wrong sign")
    return up, dn


def mismatch_pct(up, dn):
    """Worst 2|Iup - Idn|/(Iup + Idn) over the points in %, and its index."""
    up, dn = checked_currents(up, dn)
    mismatch = 200 * np.abs(up - dn) / (up + dn)
    worst = int(np.argmax(mismatch))
    return float(mismatch[worst]), worst


def window_var_pct(up, dn, centre):
    """Worst |I(v)/I(vmid) - 1| of up and of dn in %, with the current and index where it falls."""
    up, dn = checked_currents(up, dn)
    if not 0 <= centre < up.size:
        raise MeasureError(f"centre point {centre} lies outside the {up.size} points")
    variation = {"up": np.abs(up / up[centre] - 1), "dn": np.abs(dn / dn[centre] - 1)}
    side = max(variation, key=lambda name: variation[name].max())
    worst = int(np.argmax(variation[side]))
    return 100 * float(variation[side][worst]), side, worst


def settle_time(t, v, target, t_from, t_to, tolerance=PRESET_TOLERANCE_V):
    """Time from t_from until v last enters tolerance of target, which it must hold at t_to."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise MeasureError("preset waveform missing, unordered or not finite")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"preset from {t_from * 1e9:.0f} to {t_to * 1e9:.0f} ns lies outside the run")
    error = np.abs(v - target) - tolerance
    if np.interp(t_to, t, error) > 0:
        raise MeasureError(f"preset to {target:.4f} V is not within {tolerance * 1e3:.0f} mV "
                           f"after {(t_to - t_from) * 1e9:.0f} ns")
    inside = (t >= t_from) & (t <= t_to)
    outside = np.nonzero(inside & (error > 0))[0]
    if outside.size == 0:
        raise MeasureError(f"no preset step onto {target:.4f} V")
    last = outside[-1]
    entered = t[last] + error[last] / (error[last] - error[last + 1]) * (t[last + 1] - t[last])
    return float(entered - t_from)


def preset_steps(table):
    """Each preset step of both pumps as (pump, level, start, target, nodes), the target being the
    level as the pump's own bias holds it after the last step."""
    t = table["time"]
    for pump, suffix in (("bias levels", "a"), ("range ends", "c")):
        nodes = ("v(vctrl)", "v(vc1)") if suffix == "a" else ("v(vctrlc)", "v(vc1c)")
        for level, start in PRESET_STEPS:
            yield pump, level, start, float(np.interp(LEVELS_AT, t, table[f"v({level}{suffix})"])), nodes


def preset_error(table):
    """Each pump's signed error of largest magnitude of vctrl and vc1 against the level at the end of
    each step, as {pump: (level, error)}.

    Each step's last point is the preset's settled value: the buffer's offset, which the settling
    time cannot show once it lies outside the tolerance.
    """
    t = table["time"]
    if not all(np.all(np.isfinite(table[name])) for name in PROBES[:-1]):
        raise MeasureError("preset waveform not finite")
    worst = {}
    for pump, level, start, target, nodes in preset_steps(table):
        for node in nodes:
            error = float(np.interp(start + PRESET_SPAN, t, table[node])) - target
            if pump not in worst or abs(error) > abs(worst[pump][1]):
                worst[pump] = (level, error)
    return worst


def preset_settle(table):
    """Worst settling of vctrl and vc1 over the three steps, on the bias's levels and on the range ends."""
    t = table["time"]
    return [(pump, level, max(settle_time(t, table[node], target, start, start + PRESET_SPAN) for node in nodes))
            for pump, level, start, target, nodes in preset_steps(table)]


def code_figures(sweeps, table, points, vdd):
    """Every figure of one code, from its two sweeps and its run, if it has one."""
    up, dn = checked_currents(sweep_currents(sweeps["up"], points, "up"), sweep_currents(sweeps["dn"], points, "dn"))
    mismatch, mismatch_at = mismatch_pct(up, dn)
    variation, side, variation_at = window_var_pct(up, dn, SIDE_STEPS)
    result = {"up": up, "dn": dn, "mismatch": mismatch, "mismatch_at": mismatch_at, "variation": variation,
              "side": side, "variation_at": variation_at}
    if table is not None:
        result.update(transient_figures(table, vdd))
    return result


def transient_figures(table, vdd):
    """The presets' error and settling and the detector's power, from one code's transient."""
    missing = [name for name in ["time"] + PROBES if name not in table]
    if missing:
        raise MeasureError(f"waveform(s) {', '.join(missing)} missing")
    result = {"preset_error": preset_error(table),
              "power": measure.power_mw(table["time"], [(vdd, table["i(va)"])], *POWER_WINDOW)}
    if all(abs(error) <= PRESET_TOLERANCE_V for _, error in result["preset_error"].values()):
        result["presets"] = preset_settle(table)
    return result


def sweep_commands(vdd, points, direction, name):
    """Hold up or dn of pump B on, sweep vctrl and write the currents."""
    on = direction == "up"
    states = {"vup": on, "vupb": not on, "vdn": not on, "vdnb": on}
    commands = [f"alter {source} dc={vdd * high:g}" for source, high in states.items()]
    step = (points[-1] - points[0]) / (len(points) - 1)
    commands += [f"dc vforce {points[0]:.9g} {points[-1] + step / 2:.9g} {step:.9g}",
                 f"wrdata {name}.txt {' '.join(SWEEP_PROBES)}", "destroy all"]
    return commands


def transient_commands(code):
    """The presets of pumps A and C, then the detector at vmid, written to one file."""
    return [f"tran 10p {STOP:.6g} 0 {MAX_STEP:.6g}", f"wrdata cp_code{code}.txt {' '.join(PROBES)}", "destroy all"]


def run_presets(corner, code):
    """The transient of one code alone, without the levels' operating point or the sweeps."""
    with ngspice.Session(corner.folder, "cp", circuit(corner), RUN_TIMEOUT_S) as session:
        session.run([f"alter vi{index} dc={corner.vdd * bit:g}" for index, bit in enumerate(bits(code, 4))],
                    RUN_TIMEOUT_S)
        session.run(transient_commands(code), RUN_TIMEOUT_S)
    return transient_figures(ngspice.read_wrdata(corner.folder / f"cp_code{code}.txt"), corner.vdd)


def run_codes(corner, codes):
    """pump B's levels, its sweep and the figures of every code, from one ngspice session."""
    results = {}
    with ngspice.Session(corner.folder, "cp", circuit(corner), RUN_TIMEOUT_S) as session:
        levels = read_levels(session.run(["op", 'echo "levels $&v(vbotb) $&v(vmidb) $&v(vtopb)"', "destroy all"],
                                         RUN_TIMEOUT_S))
        points = sweep_points(*levels, corner.vdd)
        note("levels", f"pump B vbot {levels[0]:.4f} V, vmid {levels[1]:.4f} V, vtop {levels[2]:.4f} V, "
             f"swept from {points[0]:.4f} to {points[-1]:.4f} V at {len(points)} points")
        for code in codes:
            started = time.time()
            session.run([f"alter vi{index} dc={corner.vdd * bit:g}" for index, bit in enumerate(bits(code, 4))],
                        RUN_TIMEOUT_S)

            # sweep pump B with up on, then dn
            sweeps = {}
            for direction in ("up", "dn"):
                name = f"cp_code{code}_{direction}"
                session.run(sweep_commands(corner.vdd, points, direction, name), RUN_TIMEOUT_S)
                sweeps[direction] = ngspice.read_wrdata(corner.folder / f"{name}.txt")

            # run the presets of pumps A and C, then the detector at vmid
            table = None
            if code in TRANSIENT_CODES:
                session.run(transient_commands(code), RUN_TIMEOUT_S)
                table = ngspice.read_wrdata(corner.folder / f"cp_code{code}.txt")
            results[code] = code_figures(sweeps, table, points, corner.vdd)
            note(f"code {code}", f"ran in {time.time() - started:.0f} s")
    return levels, points, results


def write_sweep(path, points, results):
    """Every code's currents at every forced level, for the record."""
    lines = ["code vctrl_v up_ua dn_ua"]
    for code, result in results.items():
        lines += [f"{code} {volts:.4f} {up * 1e6:.4f} {dn * 1e6:.4f}"
                  for volts, up, dn in zip(points, result["up"], result["dn"])]
    Path(path).write_text("\n".join(lines) + "\n")


def print_presets(code, result):
    """Each pump's preset error and, where both land within the tolerance, the settling time.

    The pump on the bias's levels is the tile's own preset; the one on the range's ends holds the
    window's extremes.
    """
    for pump, name in (("bias levels", "preset_error_mv"), ("range ends", "preset_error_ends_mv")):
        level, error = result["preset_error"][pump]
        note(f"code {code}", f"preset error on {pump} worst at {level}, {error * 1e3:+.2f} mV")
        figure(name, error * 1e3)
    if "presets" in result:
        note(f"code {code}", "preset settling " + ", ".join(f"{pump} {level} {seconds * 1e9:.1f} ns"
                                                          for pump, level, seconds in result["presets"]))
        figure("preset_settle_ns", max(seconds for _, _, seconds in result["presets"]) * 1e9)
    else:
        note(f"code {code}", f"preset not within {PRESET_TOLERANCE_V * 1e3:.0f} mV of its level, "
             "so no settling time")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--preset", action="store_true",
                        help="run the presets alone, at the table's highest code, without the sweeps")
    options = parser.parse_args(argv)
    corner = Corner()
    try:
        if options.preset:
            note("corner", f"{corner.name}, presets at code {POWER_CODE}")
            print_presets(POWER_CODE, run_presets(corner, POWER_CODE))
            return 0
        codes = sorted({code for row in pump_table.read_table() for code in row} | {POWER_CODE, TOP_CODE})
        note("corner", f"{corner.name}, codes {' '.join(map(str, codes))}")
        _, points, results = run_codes(corner, codes)
    except (MeasureError, ngspice.NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_sweep(corner.folder / "cp_sweep.txt", points, results)

    # print every code's figures under the same names, so that a row judges each
    centre = SIDE_STEPS
    for code, result in results.items():
        note(f"code {code}", f"up {result['up'][centre] * 1e6:.3f} uA, dn {result['dn'][centre] * 1e6:.3f} uA "
             f"at vmid; mismatch worst at {points[result['mismatch_at']]:.3f} V, variation worst in "
             f"{result['side']} at {points[result['variation_at']]:.3f} V")
        figure("icp_up_ua", result["up"][centre] * 1e6)
        figure("icp_dn_ua", result["dn"][centre] * 1e6)
        figure("mismatch_pct", result["mismatch"])
        figure("window_var_pct", result["variation"])
        if "preset_error" in result:
            print_presets(code, result)
    note("power", f"detector and pump A at code {POWER_CODE}, nine aligned cycles at vmid")
    figure("power_mw", results[POWER_CODE]["power"])
    unsettled = [code for code, result in results.items() if "preset_error" in result and "presets" not in result]
    if unsettled:
        print(f"error: preset not within {PRESET_TOLERANCE_V * 1e3:.0f} mV at code(s) "
              f"{', '.join(map(str, unsettled))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
