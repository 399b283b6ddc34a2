#!/usr/bin/env python3
"""Lock-point bench of detector and pump"""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngspice  # noqa: E402
from benches.bench import Corner, figure, inverter_pair, note  # noqa: E402
from model import pump_table  # noqa: E402
from model.errors import MeasureError  # noqa: E402
from model.params import CODES  # noqa: E402

LEVELS = ("vbot", "vmid", "vtop")
PERIOD = 20e-9
FIRST_EDGE = 2e-9
EDGE = 80e-12

# The filter is read ten cycles apart from 127 ns, 5 ns after a ref edge where nothing switches
# and five of the filter's internal time constants (24 to 28 ns) after the start.
READ_FROM = 127e-9
READ_CYCLES = 10

# One fb edge and then one ref edge come 3 ns late. The charge of each of those cycles less that
# of the cycle before them, over 3 ns, is the sink or the source current. A whole cycle takes in
# the replica's own response to the long pulse, which a reading inside the pulse would count as
# pump current through the replica pair's gate capacitance.
LATE = 3e-9
UP_EDGE = 342e-9
DN_EDGE = 362e-9
CYCLE_START = -1e-9
STOP = 382e-9

# The net charge is a small difference of two pulses. It moves by 0.04 fC between reltol 1e-4
# and 1e-5, and by under 0.004 fC between 3e-5 and 1e-5.
RELTOL = 3e-5
MAX_STEP = 1e-9
RUN_TIMEOUT_S = 900
PROBES = ["v(vc1)", "v(vcal1)", "i(vsense)", "v(vctrl)", "v(xcp.idle)", "v(up)", "v(upb)", "v(dn)", "v(dnb)"]
GATES = ("up", "upb", "dn", "dnb")

BENCH_CELLS = inverter_pair("bench_drv")


def moved_edge(edge, vdd):
    """PWL text of a series source that holds one rising edge of a clock LATE later."""
    return (f"pwl(0 0 {edge:.6e} 0 {edge + EDGE:.6e} {-vdd} {edge + LATE:.6e} {-vdd} "
            f"{edge + LATE + EDGE:.6e} 0)")


def circuit(corner, netlist=None, drive=None):
    """The lock-point circuit: bias, detector, pump and filter as in lynpll_top.

    With drive, a map of the pump's four switch inputs to PWL text, those sources drive the pump
    in place of the detector, which stays in the circuit, unloaded, so that under mismatch every
    device keeps its draw.
    """
    vdd = corner.vdd
    pump_inputs = " ".join(f"{gate}x" if drive else gate for gate in GATES)
    sources = "\n".join(f"V{gate}x {gate}x 0 {drive[gate]}" for gate in GATES) if drive else ""
    clock = f"pulse(0 {vdd} {FIRST_EDGE:.6e} {EDGE:.6e} {EDGE:.6e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})"
    return f"""* detector and pump in lock at {corner.name}
.include "{corner.header}"
.include "{netlist or corner.netlist}"
.option klu bypass=0
{BENCH_CELLS}
.param vstart = 0.9
Vdd vdd 0 {vdd}
Vd vd 0 {vdd}

* code and preset inputs, static
Vi0 i0s 0 0
Vi1 i1s 0 0
Vi2 i2s 0 0
Vi3 i3s 0 0
Vlow lows 0 0
xdi0 i0s i0 vd 0 bench_drv
xdi1 i1s i1 vd 0 bench_drv
xdi2 i2s i2 vd 0 bench_drv
xdi3 i3s i3 vd 0 bench_drv
xdpre lows preset vd 0 bench_drv
xdps0 lows psel0 vd 0 bench_drv
xdps1 lows psel1 vd 0 bench_drv

* Hold the detector in reset for the first nanosecond. Its operating point can come out with up
* and dn both high, and the first reset then kicks vctrl by several mV that take cycles to leave.
Vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.08n 0)
xdrst rsts rst vd 0 bench_drv

* ref and fb from 200 Ohm sources with real edges and no driver devices, which under mismatch
* would add a skew of their own; the series sources move one edge of each late
Vref refa 0 {clock}
Vrefm refs refa {moved_edge(DN_EDGE, vdd)}
Vfb fba 0 {clock}
Vfbm fbs fba {moved_edge(UP_EDGE, vdd)}
Rref refs ref 200
Rfb fbs fb 200

* bias, detector, pump and filter, with an ammeter at the pump's output
xbias vd ib vband vbot vmid vtop vdd vdd 0 lynpll_bias
xpfd ref fb rst up upb dn dnb vdd 0 lynpll_pfd
xcp {pump_inputs} i0 i1 i2 i3 preset psel0 psel1 vbot vmid vtop ib vcp vc1 vdd 0 lynpll_cp
Vsense vcp vctrl 0
xlf vctrl vc1 vdd 0 lynpll_lf
{sources}

* A copy of the filter on a known current gives its capacitance at this corner. The leak only
* defines its node at dc, and takes under a millionth of the current.
Ical 0 vcal 1u
Rleak vcal 0 1e12
xlfcal vcal vcal1 vdd 0 lynpll_lf

.ic v(vctrl)={{vstart}} v(vc1)={{vstart}} v(vcal)={{vstart}} v(vcal1)={{vstart}}
.end
"""


def combo_name(code, level):
    return f"code{code}_{level}"


def combo_commands(code, level, start_v, vdd, name):
    """ngspice commands that run one code from one level and write its waveforms."""
    commands = [f"alterparam vstart = {start_v:.6f}", "reset",
                f"option method=trap reltol={RELTOL:g}"]
    for bit in range(4):
        commands.append(f"alter vi{bit} dc={vdd * ((code >> bit) & 1):g}")
    commands += [f"tran 10p {STOP:.6e} 0 {MAX_STEP:.3g}",
                 f"wrdata {name}.txt {' '.join(PROBES)}",
                 "destroy all"]
    return commands


def read_levels(text):
    """Return vbot, vmid and vtop from the lines that print them after the operating point."""
    levels = {}
    for line in text.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0].lower() in {f"v({name})" for name in LEVELS}:
            levels[parts[0].lower()[2:-1]] = float(parts[1])
    missing = [name for name in LEVELS if name not in levels]
    if missing:
        raise MeasureError(f"window level(s) {', '.join(missing)} not printed")
    if not levels["vbot"] < levels["vmid"] < levels["vtop"]:
        raise MeasureError(f"window levels out of order: {levels}")
    return levels


def value_at(t, v, instant):
    t = np.asarray(t, float)
    if not t[0] <= instant <= t[-1]:
        raise MeasureError(f"{instant * 1e9:.1f} ns lies outside the run")
    return float(np.interp(instant, t, np.asarray(v, float)))


def mean_between(t, v, t_from, t_to):
    """Time-weighted mean of v over the window."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"window {t_from * 1e9:.2f} to {t_to * 1e9:.2f} ns lies outside the run")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate([[t_from], t[inside], [t_to]])
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times) / (t_to - t_from))


def net_charge(table):
    """Net charge a cycle into the filter, positive when it raises vctrl, and the filter's capacitance.

    The drift of vc1 over READ_CYCLES cycles times the capacitance that the copy of the filter
    shows on its known current.
    """
    t = table["time"]
    t_to = READ_FROM + READ_CYCLES * PERIOD
    rise = value_at(t, table["v(vcal1)"], t_to) - value_at(t, table["v(vcal1)"], READ_FROM)
    if rise <= 0:
        raise MeasureError("the calibration filter did not charge")
    capacitance = 1e-6 * (t_to - READ_FROM) / rise
    drift = value_at(t, table["v(vc1)"], t_to) - value_at(t, table["v(vc1)"], READ_FROM)
    return capacitance * drift / READ_CYCLES, capacitance


def cycle_charge(t, current, edge):
    """Charge into the filter over the reference cycle that starts just before edge."""
    start = edge + CYCLE_START
    return mean_between(t, current, start, start + PERIOD) * PERIOD


def pump_currents(table):
    """Sink (up) and source (dn) currents from the charge of the long pulses, both as magnitudes."""
    t = table["time"]
    current = table["i(vsense)"]
    normal = cycle_charge(t, current, UP_EDGE - PERIOD)
    up = -(cycle_charge(t, current, UP_EDGE) - normal) / LATE
    dn = (cycle_charge(t, current, DN_EDGE) - normal) / LATE
    if up <= 0 or dn <= 0:
        raise MeasureError(f"pump currents of the wrong sign: up {up:.3g} A, dn {dn:.3g} A")
    return up, dn


def static_offset(charge, up, dn):
    """Static phase offset in s, positive when ref leads fb in lock.

    The loop cancels a charge that raises vctrl by lengthening up, so it settles with ref
    leading by the charge over the sink current; a charge that lowers vctrl is cancelled by dn.
    """
    if up <= 0 or dn <= 0:
        raise MeasureError("pump currents must be positive magnitudes")
    return charge / up if charge > 0 else charge / dn


def pulse_widths(table, vdd, t_from, t_to):
    """Mean widths of up (high) and of dn at the source switch's gate (dnb low) in the window."""
    from benches.measure import crossings

    t = table["time"]
    widths = []
    for name, start, end in (("v(up)", "rise", "fall"), ("v(dnb)", "fall", "rise")):
        starts = crossings(t, table[name], vdd / 2, start)
        ends = crossings(t, table[name], vdd / 2, end)
        starts = starts[(starts >= t_from) & (starts < t_to)]
        if starts.size == 0:
            raise MeasureError(f"no {name} pulse in the window")
        after = np.searchsorted(ends, starts)
        if np.any(after >= ends.size):
            raise MeasureError(f"a {name} pulse does not end")
        widths.append(float(np.mean(ends[after] - starts)))
    return widths


def combo_figures(table, vdd):
    """The figures of one code at one level, from its waveforms."""
    for name in ["time"] + PROBES:
        if name not in table:
            raise MeasureError(f"waveform {name} missing")
    charge, capacitance = net_charge(table)
    up, dn = pump_currents(table)
    offset = static_offset(charge, up, dn)
    t = table["time"]
    t_to = READ_FROM + READ_CYCLES * PERIOD
    width_up, width_dn = pulse_widths(table, vdd, READ_FROM, t_to)
    replica = mean_between(t, table["v(xcp.idle)"] - table["v(vctrl)"], READ_FROM, t_to)
    return {"charge": charge, "capacitance": capacitance, "up": up, "dn": dn, "offset": offset,
            "width_up": width_up, "width_dn": width_dn, "replica": replica}


def table_codes():
    """The codes of the default pump table, in order."""
    return sorted({code for row in pump_table.read_table() for code in row})


def parse_list(text, allowed, what):
    values = [value.strip() for value in text.split(",") if value.strip()]
    wrong = [value for value in values if value not in allowed]
    if not values or wrong:
        raise SystemExit(f"error: {what} must be among {', '.join(allowed)}, not {text!r}")
    return values


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", help="codes to run, with commas (default: every code of the pump table)")
    parser.add_argument("--ends", action="store_true", help="run the pump table's lowest and highest codes alone")
    parser.add_argument("--levels", default=",".join(LEVELS), help="window levels to start from")
    options = parser.parse_args(argv)
    options.levels = parse_list(options.levels, LEVELS, "levels")
    if options.codes:
        options.codes = [int(code) for code in parse_list(options.codes, [str(c) for c in range(CODES)], "codes")]
    return options


def run(corner, codes, levels, netlist=None, drive=None, name="cp_lock"):
    """Run each code from each level in one ngspice session; return the levels and the figures."""
    results = {}
    with ngspice.Session(corner.folder, name, circuit(corner, netlist, drive), RUN_TIMEOUT_S) as session:
        window = read_levels(session.run(["op", "print v(vbot) v(vmid) v(vtop)"], RUN_TIMEOUT_S))
        note("levels", ", ".join(f"{level} {window[level]:.4f} V" for level in LEVELS))
        for code in codes:
            for level in levels:
                started = time.time()
                label = combo_name(code, level)
                session.run(combo_commands(code, level, window[level], corner.vdd, f"{name}_{label}"),
                            RUN_TIMEOUT_S)
                table = ngspice.read_wrdata(corner.folder / f"{name}_{label}.txt")
                results[(code, level)] = combo_figures(table, corner.vdd)
                note(label, f"ran in {time.time() - started:.0f} s")
    return window, results


def tile_offset(results):
    """The signed offset of largest magnitude over every code and level of one run."""
    if not results:
        raise MeasureError("no offsets to take the worst of")
    return max((result["offset"] for result in results.values()), key=abs)


def record(path, corner, window, results):
    """Write the run's levels and each code's figures, in the printed units, for the split."""
    combos = [{"code": code, "level": level, "charge_fc": result["charge"] * 1e15,
               "up_ua": result["up"] * 1e6, "dn_ua": result["dn"] * 1e6, "offset_ps": result["offset"] * 1e12,
               "width_up_ps": result["width_up"] * 1e12, "width_dn_ps": result["width_dn"] * 1e12,
               "replica_mv": result["replica"] * 1e3, "filter_pf": result["capacitance"] * 1e12}
              for (code, level), result in results.items()]
    Path(path).write_text(json.dumps({"corner": corner.name, "levels_v": window, "combos": combos}, indent=1) + "\n")


def main(argv=None):
    options = arguments(argv)
    corner = Corner()
    try:
        codes = options.codes or table_codes()
        if options.ends:
            codes = sorted({min(codes), max(codes)})
        note("corner", f"{corner.name}, codes {' '.join(map(str, codes))}, levels {' '.join(options.levels)}")
        window, results = run(corner, codes, options.levels)
        tile = tile_offset(results)
        record(corner.folder / "cp_lock.json", corner, window, results)
    except (MeasureError, ngspice.NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # print each code at each level, then the worst
    for (code, level), result in results.items():
        note(combo_name(code, level),
             f"charge {result['charge'] * 1e15:+.4f} fC a cycle, up {result['up'] * 1e6:.3f} uA, "
             f"dn {result['dn'] * 1e6:.3f} uA, offset {result['offset'] * 1e12:+.2f} ps, "
             f"up width {result['width_up'] * 1e12:.1f} ps, dn width {result['width_dn'] * 1e12:.1f} ps, "
             f"idle - vctrl {result['replica'] * 1e3:+.3f} mV, filter {result['capacitance'] * 1e12:.3f} pF")
    for result in results.values():
        figure("icp_up_ua", result["up"] * 1e6)
        figure("icp_dn_ua", result["dn"] * 1e6)
        figure("net_charge_fc", result["charge"] * 1e15)
        figure("static_offset_ps", result["offset"] * 1e12)
        figure("offset_ps", abs(result["offset"]) * 1e12)
    figure("tile_offset_ps", tile * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
