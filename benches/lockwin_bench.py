#!/usr/bin/env python3
"""Lock-window bench"""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import ngspice  # noqa: E402
from benches.bench import Corner, figure, inverter_pair, note  # noqa: E402
from benches.measure import MeasureError, crossings  # noqa: E402

F_REF = 50e6
PERIOD = 1 / F_REF
FIRST_EDGE = 5e-9
FB_HIGH = 1.333e-9
WARM_CYCLES = 1
FAR_PS = 300
RUN_TIMEOUT_S = 300
MAX_STEP = 1e-9

# Coarse passes only place the brackets. The decision of a sampler moves by 2 to 4 ps between
# reltol 1e-4 and 1e-5, and by under 1 ps between 3e-5 and 1e-5, so the last pass runs at 3e-5.
COARSE_RELTOL = 1e-4
FINE_RELTOL = 3e-5
COARSE_PS = [20 * step for step in range(2, 10)]
FINER_PASSES = [(5, 5, COARSE_RELTOL), (1, 2, FINE_RELTOL)]
EXTEND_PS = 6
EXTENSIONS = 2

BENCH_CELLS = inverter_pair("bench_drv") + """
* steering gates of the pump
.subckt bench_load up upb dn dnb vdd vss
XMU1 vn up vm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2 vn upb vm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1 vp dnb vm vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.35 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMD2 vp dn vm vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.35 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMD3 vn dn vn vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vm vm vss 0.78
Vn vn vss 0.7
Vp vp vss 1.2
Cwup up vss 3f
Cwupb upb vss 3f
Cwdn dn vss 3f
Cwdnb dnb vss 3f
.ends bench_load

* flip-flop input of the logic and its route
.subckt bench_logic in vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwin in vss 5f
.ends bench_logic
"""


def nominal_errors(offsets_ps):
    """Each cycle's nominal error in seconds, the warm-up and the closing cycle at zero."""
    return np.concatenate([np.zeros(WARM_CYCLES), np.asarray(offsets_ps, float) * 1e-12, [0.0]])


def pwl_clock(rises, vdd, width, edge=80e-12):
    """Return PWL text for a clock that rises at the given times and stays high for width."""
    points = ["0 0"]
    for rise in rises:
        fall = rise + width
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + edge:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def deck(corner, offsets_ps, name, reltol):
    """Detector and lock window with fb moved from ref by each offset in turn (ref leads: positive)."""
    errors = nominal_errors(offsets_ps)
    ref = FIRST_EDGE + PERIOD * np.arange(errors.size)
    stop = ref[-1] + 2e-9
    vdd = corner.vdd
    return f"""* lock window at {corner.name}
.include "{corner.header}"
.include "{corner.netlist}"
{BENCH_CELLS}
Vdd vdd 0 {vdd}
Vlw vlw 0 {vdd}

* ref and fb through matched drivers, fb high for one cycle at 750 MHz as from the divider
Vref refs 0 {pwl_clock(ref, vdd, PERIOD / 2)}
Vfb fbs 0 {pwl_clock(ref + errors, vdd, FB_HIGH)}
Vrst rsts 0 0
Rref refs refr 200
Rfb fbs fbr 200
Rrst rsts rst 200
xdref refr ref vdd 0 bench_drv
xdfb fbr fb vdd 0 bench_drv

* detector with the pump's switches, and the lock window on its own supply
xpfd ref fb rst up upb dn dnb vdd 0 lynpll_pfd
xload up upb dn dnb vdd 0 bench_load
xdut ref fb inwin vlw 0 lynpll_lockwin
xlogic inwin vdd 0 bench_logic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap reltol={reltol:g}
tran 1p {stop:.6e} 0 {MAX_STEP:.3g}
wrdata {name}.txt v(ref) v(fb) v(up) v(dn) v(inwin) i(vlw)
.endc
.end
"""


def levels_at(t, v, instants, vdd):
    """Return the logic level (0 or 1) of v at each instant; a level between 20 and 80% fails."""
    t = np.asarray(t, float)
    instants = np.asarray(instants, float)
    if instants.size == 0:
        raise MeasureError("no instants to read")
    if np.any(instants < t[0]) or np.any(instants > t[-1]):
        raise MeasureError("an instant lies outside the waveform")
    values = np.interp(instants, t, np.asarray(v, float))
    undecided = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    if np.any(undecided):
        raise MeasureError(f"level undecided at {instants[undecided][0] * 1e9:.3f} ns")
    return (values >= 0.5 * vdd).astype(int)


def pin_offset(nominal, ref_rises, fb_rises, tolerance=3e-12):
    """Return the mean difference between the errors at the detector's pins and the nominal ones.

    Each ref rising edge is paired with the nearest fb rising edge. A missing edge, or a cycle
    that strays from the mean by more than the tolerance, fails.
    """
    nominal = np.asarray(nominal, float)
    ref_rises = np.asarray(ref_rises, float)
    fb_rises = np.asarray(fb_rises, float)
    if ref_rises.size != nominal.size or fb_rises.size == 0:
        raise MeasureError(f"{ref_rises.size} ref edges for {nominal.size} cycles, {fb_rises.size} fb edges")
    nearest = np.abs(fb_rises[None, :] - ref_rises[:, None]).argmin(axis=1)
    measured = fb_rises[nearest] - ref_rises
    if np.any(np.abs(measured) > PERIOD / 4):
        raise MeasureError("a ref edge has no fb edge within a quarter period")
    offset = float(np.mean(measured - nominal))
    stray = np.abs(measured - nominal - offset)
    if np.any(stray > tolerance):
        raise MeasureError(f"a cycle's error strays {stray.max() * 1e12:.1f} ps from its nominal value")
    return offset


def window_edge(errors, inside, spread=6e-12):
    """Return the boundary of the window on one side of zero error, and the gap it was read across.

    errors share one sign. The boundary lies midway between the largest error read in the window
    (1) and the smallest read out of it (0). Near the boundary the samplers' decision is marginal,
    so the two may cross by up to spread. The innermost error must read 1 and the outermost 0.
    """
    errors = np.asarray(errors, float)
    inside = np.asarray(inside, int)
    if errors.size != inside.size or errors.size < 2:
        raise MeasureError("need two or more errors with a reading each")
    if not (np.all(errors > 0) or np.all(errors < 0)):
        raise MeasureError("errors of both signs, or zero, in one side's search")
    if not np.all(np.isin(inside, (0, 1))):
        raise MeasureError("readings must be 0 or 1")
    magnitude = np.abs(errors)
    if inside[magnitude.argmin()] != 1 or inside[magnitude.argmax()] != 0:
        raise MeasureError("the side's search does not bracket the window")
    last_in = magnitude[inside == 1].max()
    first_out = magnitude[inside == 0].min()
    if last_in - first_out > spread:
        raise MeasureError(f"readings cross over {(last_in - first_out) * 1e12:.1f} ps")
    return (last_in + first_out) / 2, abs(first_out - last_in)


def settle_time(t, v, vdd, ref_falls):
    """Return the longest time from a falling ref edge to the next crossing of v at half supply."""
    ref_falls = np.asarray(ref_falls, float)
    edges = np.sort(np.concatenate([crossings(t, v, vdd / 2, "rise"), crossings(t, v, vdd / 2, "fall")]))
    if edges.size == 0:
        raise MeasureError("inwin never changes")
    if ref_falls.size == 0 or edges[0] < ref_falls[0]:
        raise MeasureError("inwin changes before the first falling ref edge")
    preceding = ref_falls[np.searchsorted(ref_falls, edges) - 1]
    return float(np.max(edges - preceding))


def run_cycles(corner, offsets_ps, name, reltol):
    """Simulate the offsets in turn; return each cycle's error at the pins, its reading and the run."""
    path = corner.folder / f"{name}.sp"
    path.write_text(deck(corner, offsets_ps, name, reltol))
    started = time.time()
    ngspice.run(path, corner.folder / f"{name}.log", RUN_TIMEOUT_S)
    data = ngspice.read_wrdata(corner.folder / f"{name}.txt")
    note(name, f"{len(offsets_ps)} cycles in {time.time() - started:.0f} s")

    # refer the nominal errors to the detector's pins
    half = corner.vdd / 2
    t = data["time"]
    ref = crossings(t, data["v(ref)"], half, "rise")
    fb = crossings(t, data["v(fb)"], half, "rise")
    nominal = nominal_errors(offsets_ps)
    errors = nominal + pin_offset(nominal, ref, fb)

    # read each cycle's result on the next rising ref, as the logic does
    readings = levels_at(t, data["v(inwin)"], ref[WARM_CYCLES + 1:], corner.vdd)
    return errors[WARM_CYCLES:-1], readings, data


def bracket(offsets_ps, readings, sign):
    """Return the nominal offsets on one side that enclose the change of inwin."""
    side = [(abs(offset), reading) for offset, reading in zip(offsets_ps, readings)
            if offset * sign > 0 and abs(offset) < FAR_PS]
    inside = [offset for offset, reading in side if reading == 1]
    outside = [offset for offset, reading in side if reading == 0]
    if not inside or not outside:
        raise MeasureError("the side's search does not bracket the window")
    return min(max(inside), min(outside)), max(max(inside), min(outside))


def extension(offsets_ps, readings, sign):
    """Return the offsets that carry one side past an end whose reading has not changed yet."""
    side = sorted((abs(offset), reading) for offset, reading in zip(offsets_ps, readings) if offset * sign > 0)
    if not side:
        raise MeasureError("a side has no readings")
    if side[0][1] == 0:
        return [sign * value for value in range(max(side[0][0] - EXTEND_PS, 1), side[0][0])]
    if side[-1][1] == 1:
        return [sign * value for value in range(side[-1][0] + 1, side[-1][0] + EXTEND_PS + 1)]
    return []


def search(corner):
    """Return the window on each side, the level check and the coarse run."""

    # sweep both sides coarsely, with zero and 300 ps as checks
    offsets = [0] + COARSE_PS + [-step for step in COARSE_PS] + [FAR_PS, -FAR_PS, 0]
    errors, readings, coarse = run_cycles(corner, offsets, "pass1", COARSE_RELTOL)
    zero = (readings[0], readings[-1])
    far = (readings[offsets.index(FAR_PS)], readings[offsets.index(-FAR_PS)])
    levels_ok = int(zero == (1, 1) and far == (0, 0))
    note("levels", f"inwin {zero[0]} and {zero[1]} at zero, {far[0]} at +300 ps and {far[1]} at -300 ps")

    # step across each side's bracket in finer passes
    for number, (step, widen, reltol) in enumerate(FINER_PASSES, start=2):
        finer = []
        for sign in (1, -1):
            low, high = bracket(offsets, readings, sign)
            start = max(low - widen, step)
            finer += [sign * value for value in range(start, high + widen + 1, step)]
        offsets = finer
        errors, readings, _ = run_cycles(corner, offsets, f"pass{number}", reltol)

    # extend the last pass where a looser pass misplaced the bracket
    for number in range(len(FINER_PASSES) + 2, len(FINER_PASSES) + 2 + EXTENSIONS):
        more = extension(offsets, readings, 1) + extension(offsets, readings, -1)
        if not more:
            break
        more_errors, more_readings, _ = run_cycles(corner, more, f"pass{number}", FINE_RELTOL)
        offsets = offsets + more
        errors = np.concatenate([errors, more_errors])
        readings = np.concatenate([readings, more_readings])

    # read one window a side
    windows = []
    for sign in (1, -1):
        side = np.sign(offsets) == sign
        windows.append(window_edge(errors[side], readings[side]))
    return windows, levels_ok, coarse


def power_uw(t, current, vdd, t_from, t_to):
    """Mean power drawn from a supply source between two instants (the source's current is negative)."""
    t = np.asarray(t, float)
    inside = (t >= t_from) & (t <= t_to)
    if t_to <= t_from or np.count_nonzero(inside) < 2:
        raise MeasureError("no samples to average the power over")
    mean = np.trapezoid(np.asarray(current, float)[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return -mean * vdd * 1e6


def main():
    corner = Corner()
    note("corner", corner.name)
    try:
        windows, levels_ok, coarse = search(corner)
        t = coarse["time"]
        ref_rises = crossings(t, coarse["v(ref)"], corner.vdd / 2, "rise")
        ref_falls = crossings(t, coarse["v(ref)"], corner.vdd / 2, "fall")
        settle = settle_time(t, coarse["v(inwin)"], corner.vdd, ref_falls)
        power = power_uw(t, coarse["i(vlw)"], corner.vdd, ref_rises[0], ref_rises[-1])
    except (MeasureError, ngspice.NgspiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # print both sides under one name, so that the row judges each
    for label, (edge, gap) in zip(("ref leads", "fb leads"), windows):
        note("window", f"{label}: {edge * 1e12:.1f} ps, read across {gap * 1e12:.1f} ps")
        figure("window_ps", edge * 1e12)
    figure("levels_ok", levels_ok)
    figure("inwin_settle_ns", settle * 1e9)
    figure("power_uw", power)
    return 0


if __name__ == "__main__":
    sys.exit(main())
