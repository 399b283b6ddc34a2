"""The closed loop at one corner"""

import time

import numpy as np

from benches import blocks, measure, ngspice, ringnet
from benches.bench import TOP, bits, figure, includes, note, simulate
from benches.measure import MeasureError
from model import loop, pump_table, timeloop

F_REF = 50e6
T_REF = 1 / F_REF
LEVEL = 7
F_TARGET = 750e6
DIVIDE = 15
STEP_S = 2e-9
IN_LOCK_STEP_S = 40e-12
DETECTOR_LEAD_S = 2e-9
RELEASE_S = 25e-9
RELEASE_AFTER_REF_S = 0.5e-9
LOCK_UI = 0.1
LOCK_PPM = 100
WINDOW_CYCLES = 20
TRANSISTOR_CYCLES = WINDOW_CYCLES + 2
RUN_MARGIN = 1.25
RUN_MAX_S = 3.0e-6
MODEL_CYCLES = 150
RING_SETTLE_S = 4e-9
HELD_WINDOW_S = 12e-9
CORRECTION_FLOOR_S = 20e-12
VCO_SHARPNESS = 20
VCTRL_LOAD_F = 70e-15
SETTLING_STEP_S = 100e-12
SECONDS_PER_POINT = 0.06
SEARCH_PPM = 100
SEARCH_AIM_PPM = 40
SEARCH_RUNS = 5
SEARCH_CYCLES = 24
SEARCH_STEP_V = 0.1
INWIN_READ_S = 0.75 * T_REF


def loads():
    return "\n".join(f"Cph{k} ph{k} 0 50f" for k in range(8))


def kick(prefix, vdd):
    """Start the ring from its resting state with en already high.

    Raising en in the run would switch the band legs' gates onto vband and kick it, so the ring
    is enabled from the operating point instead.
    """
    return ".ic " + " ".join(f"v({prefix}r{k})={vdd if k < 4 else 0}" for k in range(8))


def release_sources(vdd, release, detector=None):
    """Detector reset and divider reset through the logic's drive, together unless the detector
    is given its own time."""
    detector = release if detector is None else detector
    held = f"pwl(0 {vdd} {detector:.6g} {vdd} {detector + 50e-12:.6g} 0)"
    released = f"pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {vdd})"
    return f"""Vrst rstsource 0 {held}
Rrst rstsource rst 300
Vrstb rstbsource 0 {released}
Rrstb rstbsource rstb 300"""


def reference(vdd, ref_delay):
    return (f"Vref refsource 0 pulse(0 {vdd} {ref_delay:.6g} 100p 100p {0.5 / F_REF - 100e-12:.6g} {1 / F_REF:.6g})\n"
            "Rref refsource ref 300")


def statics(vdd, point, nodes):
    band = bits(point["band"], 3)
    divide = bits(point.get("divide", DIVIDE) - 8, 3)
    pump = bits(point["code"], 4)
    levels = {"b0": band[0], "b1": band[1], "b2": band[2], "p0": divide[0], "p1": divide[1],
              "p2": divide[2], "i0": pump[0], "i1": pump[1], "i2": pump[2], "i3": pump[3],
              "en_bias": 1, "preset": 0, "psel0": 0, "psel1": 0}
    return "\n".join(f"V{node} {node} 0 {vdd * level}" for node, level in levels.items() if node in nodes)


def control(saves, step, stop, name):
    return "\n".join(["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "save " + " ".join(saves),
                      f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                      f"wrdata {name}.txt " + " ".join(saves),
                      "rusage time totiter traniter tranpoints"])


# ---- the transistor ring's own lock point ----

def settled_frequency(edges, settle_s, cycles):
    """Mean frequency over the last whole cycles after settle_s, and how far its two halves
    differ in ppm, which shows whether the ring had settled from its start."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > settle_s]
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} ring edges after {settle_s * 1e9:.1f} ns, {cycles + 1} needed")
    edges = edges[-cycles - 1:]
    middle = cycles // 2
    first = measure.mean_frequency(edges[:middle + 1])
    second = measure.mean_frequency(edges[middle:])
    return measure.mean_frequency(edges), (second / first - 1) * 1e6


def search_slope(points, kvco):
    """Slope of the search's first two points, or the fitted gain where that is of the wrong
    sign or more than twice off it.

    Later points lie too close together for their own slope, because the cut's frequency
    wanders by up to 150 ppm between readings of 16 ns at ff.
    """
    if len(points) < 2 or points[1][0] == points[0][0]:
        return kvco
    (v0, f0), (v1, f1) = points[:2]
    measured = (f1 - f0) / (v1 - v0)
    return measured if 0.5 <= measured / kvco <= 2 else kvco


def next_vctrl(points, slope, target=F_TARGET, largest_step=SEARCH_STEP_V):
    """The next control voltage to try: the mean of the Newton steps from every point after
    the first, or from the first alone, each no longer than largest_step.

    Averaging keeps the cut's wander from sending the search back and forth. The first point
    is left out once others exist, since it lies farthest off, where an error of the slope
    weighs most.
    """
    used = points[1:] or points
    steps = [volts + float(np.clip((target - frequency) / slope, -largest_step, largest_step))
             for volts, frequency in used]
    return float(np.mean(steps))


def search_vctrl(frequency_at, start, kvco, target=F_TARGET, aim_ppm=SEARCH_AIM_PPM, limit_ppm=SEARCH_PPM,
                 runs=SEARCH_RUNS):
    """Control voltage at which frequency_at(vctrl) meets the target, and every point tried.

    The search stops once a point lies within aim_ppm, and fails unless the best point of its
    runs lies within limit_ppm.
    """
    points = [(start, frequency_at(start))]
    while len(points) < runs and abs(points[-1][1] / target - 1) * 1e6 > aim_ppm:
        volts = next_vctrl(points, search_slope(points, kvco), target)
        points.append((volts, frequency_at(volts)))
    best_v, best_f = min(points, key=lambda p: abs(p[1] - target))
    error = (best_f / target - 1) * 1e6
    if abs(error) > limit_ppm:
        raise MeasureError(f"the ring came no nearer {target / 1e6:.0f} MHz than {error:+.0f} ppm "
                           f"in {len(points)} runs, at vctrl {best_v:.5f} V")
    return best_v, best_f, points


def ring_cut_circuit(corner, point):
    """lynpll_top cut to the ring and its loads, vctrl on a source, started as the loop decks start.

    The cut keeps the bias, ring, buffers, divider and wire loads as the model's ring fit does.
    The divider is held in reset, as it is before release, and the ring starts from the same .ic
    as the whole top, so that vband takes the same operating point.
    """
    subckt, ports, _ = blocks.ring_top(TOP.read_text())
    vdd = corner.vdd
    instance = " ".join("0" if port == "vss" else port for port in ports)
    return f"""* lynpll ring cut at {corner.name}
{includes(corner, [], bypass=False)}
{subckt}
xdut {instance} model_ring_top
{loads()}

Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vvctrl vctrl 0 {point["vlock"]:.6g}
Ven_ring en_ring 0 {vdd}
Vrstb rstb 0 0
{statics(vdd, point, set(ports))}

{kick("xdut.", vdd)}
.end
"""


def ring_lock_point(corner, point):
    """vctrl at which the transistor ring runs at 750 MHz, searched on the ring cut from the fit's point.

    Each run reads the cut from 4 ns, over the span in which the whole top runs before and just
    after its release. The cut still settles from its start there. At tt it held 62 ppm slower
    from 55 ns on, and its frequency then moved with vctrl at a third of the fitted gain, so
    settled readings made the search three times longer for no better start.
    """
    started = time.time()
    step = 1 / F_TARGET / 50
    with ngspice.Session(corner.folder, "ring_search", ring_cut_circuit(corner, point), 300) as session:
        session.run(["save v(ph0)"], 60)

        def frequency_at(volts):
            name = "ring_search_run"
            stop = RING_SETTLE_S + (SEARCH_CYCLES + 1.5) / F_TARGET
            session.run([f"alter vvctrl dc={volts:.7g}", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                         f"wrdata {name}.txt v(ph0)", "destroy all"], 300)
            data = ngspice.read_wrdata(corner.folder / f"{name}.txt")
            (corner.folder / f"{name}.txt").unlink()
            edges = measure.crossings(data["time"], data["v(ph0)"], corner.vdd / 2, "rise")
            frequency, drift = settled_frequency(edges, RING_SETTLE_S, SEARCH_CYCLES)
            note("ring search", f"vctrl {volts:.5f} V, {frequency / 1e6:.4f} MHz "
                 f"({(frequency / F_TARGET - 1) * 1e6:+.0f} ppm), halves {drift:+.0f} ppm apart")
            return frequency

        vctrl, frequency, points = search_vctrl(frequency_at, point["vlock"], point["kvco"])
    figure("vctrl_750_v", vctrl)
    figure("ring_search_ppm", (frequency / F_TARGET - 1) * 1e6)
    note("ring search", f"{len(points)} runs of the ring cut, {1e3 * (vctrl - point['vlock']):+.2f} mV from the fit, "
         f"{time.time() - started:.0f} s")
    return vctrl


# ---- the whole transistor loop ----

def transistor_deck(corner, point, vlock, release, ref_delay, stop, saves, name, step, detector=None, bypass=True):
    vdd = corner.vdd
    nodes = {"b0", "b1", "b2", "p0", "p1", "p2", "i0", "i1", "i2", "i3", "en_bias", "preset", "psel0", "psel1"}
    return f"""* lynpll loop on transistors at {corner.name}
{includes(corner, [], bypass=bypass)}

xdut ref en_bias en_ring b0 b1 b2 p0 p1 p2 rstb rst i0 i1 i2 i3 preset psel0 psel1
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb q4 up dn inwin vctrl vdd vddr 0 lynpll_top
{loads()}
Cinwin inwin 0 5f

Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
{reference(vdd, ref_delay)}
{release_sources(vdd, release, detector)}
Ven_ring en_ring 0 {vdd}
{statics(vdd, point, nodes)}

* The filter starts from .ic, so preset stays low.
.ic v(vctrl)={vlock:.6g} v(xdut.vc1)={vlock:.6g}
{kick("xdut.", vdd)}

.control
{control(saves, step, stop, name)}
.endc
.end
"""


def leg_names(corner, band):
    """Enabled control legs as (name, device current vector, output node), from the corner's ring netlist."""
    legs = ringnet.enabled_legs(ringnet.ring_legs(corner.netlist.read_text()), bits(band, 3))
    return [(leg.label, leg.vector("xdut.xring"), f"xdut.{leg.output}") for leg in legs]


def transistor_saves(legs):
    saves = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "v(xdut.vc1)", "v(ph0)", "v(rstb)",
             "i(vdd)", "i(vddr)"]
    return saves + sorted({f"v({output})" for _, _, output in legs}) + [vector for _, vector, _ in legs]


def edges_of(corner, data, names=("ref", "fb", "ph0", "rstb")):
    half = corner.vdd / 2
    t = data["time"]
    return {name: measure.crossings(t, data[f"v({name})"], half, "rise") for name in names}


def first_pulse(corner, data, opened, edges):
    """Width of the first detector pulse after release and vctrl's largest move in that cycle."""
    t = data["time"]
    half = corner.vdd / 2
    widths = []
    for output in ("up", "dn"):
        rises = measure.crossings(t, data[f"v({output})"], half, "rise")
        falls = measure.crossings(t, data[f"v({output})"], half, "fall")
        rises = rises[rises > opened]
        if rises.size and np.any(falls > rises[0]):
            widths.append((rises[0], falls[falls > rises[0]][0] - rises[0], output))
    if not widths:
        raise MeasureError("no detector pulse after release")
    _, width, which = min(widths)
    cycle_end = edges["ref"][edges["ref"] > opened][0] + T_REF
    start = np.interp(opened, t, data["v(vctrl)"])
    inside = (t >= opened) & (t <= cycle_end)
    return width, which, float(np.max(np.abs(data["v(vctrl)"][inside] - start)))


def release_run(corner, point, saves, step, vctrl):
    """The logic's release just after a ref edge, on transistors: R5's first pulse and kick,
    the divider's first fb edge, and the ring's own frequency at vctrl before release.

    The release is kept a quarter period or more from a ph0 edge, so that later runs, which
    release at the same time, see the same first fb edge.
    """
    release = RELEASE_S
    name = "loop_release"
    for _ in range(3):
        ref_delay = (release - RELEASE_AFTER_REF_S) % T_REF
        stop = release + 2 * T_REF + 5e-9
        simulate(corner, name, transistor_deck(corner, point, vctrl, release, ref_delay, stop,
                                               saves, name, step, bypass=False), 900)
        data = ngspice.read_wrdata(corner.folder / f"{name}.txt")
        edges = edges_of(corner, data)
        if edges["rstb"].size != 1 or not np.any(edges["fb"] > edges["rstb"][0]):
            raise MeasureError("rstb or the first fb edge not found in the release run")
        ph0 = edges["ph0"][edges["ph0"] > RING_SETTLE_S]
        period = float(np.median(np.diff(ph0)))
        if np.min(np.abs(ph0 - edges["rstb"][0])) >= period / 4:
            break
        release += period / 2
    else:
        raise MeasureError("the release stays too near a ph0 edge")
    opened = edges["rstb"][0]
    first_fb = float(edges["fb"][edges["fb"] > opened][0])
    cycles = int(np.sum((ph0 > opened) & (ph0 < first_fb)))
    # the ring's own frequency over the last cycles before release, past its start from .ic
    held = ph0[(ph0 < opened) & (ph0 > opened - HELD_WINDOW_S)]
    if held.size < 4:
        raise MeasureError(f"{held.size} ph0 edges before release, four or more needed for the ring's frequency")
    f_held = measure.mean_frequency(held)
    note("divider", f"first fb edge {cycles} ph0 edges after release, {(first_fb - opened) * 1e9:.3f} ns")

    width, which, excursion = first_pulse(corner, data, opened, edges)
    figure("release_pulse_ns", width * 1e9)
    before = edges["ref"][edges["ref"] < first_fb + T_REF / 2][-1]
    note("release", f"first pulse on {which}, fb {(first_fb - before) * 1e9:.3f} ns from its ref edge")
    figure("release_excursion_mv", excursion * 1e3)
    figure("ring_held_mhz", f_held / 1e6)
    (corner.folder / f"{name}.txt").unlink()
    return {"release": release, "first_fb": first_fb, "period": period, "f_held": f_held}


def transistor_run(corner, params, point, opened, vlock):
    """Transistors alone, started in lock: the count, a correction of the right sign, and the
    phase error against the lock window.

    vctrl starts at the transistor ring's own 750 MHz point, as the release run did, and ref is
    placed so that the first fb edge comes IN_LOCK_STEP_S after its ref edge, inside the lock
    window. The divider is released as in the release run, but the detector only a little
    before that ref edge, since the divider's first edge can come more than a reference period
    after its release and the detector would then see a ref edge with no fb.
    """
    legs = leg_names(corner, point["band"])
    saves = transistor_saves(legs) + ["v(inwin)"]
    step = opened["period"] / 50
    note("transistors", f"vctrl {vlock:.5f} V, where the ring held {opened['f_held'] / 1e6:.3f} MHz before release")

    # the release run held the same vctrl, so its first fb edge comes as late here
    first_fb = opened["first_fb"]
    ref_delay = (first_fb - IN_LOCK_STEP_S - 50e-12) % T_REF
    detector = first_fb - IN_LOCK_STEP_S - DETECTOR_LEAD_S
    stop = first_fb + (TRANSISTOR_CYCLES - 0.5) * T_REF
    simulate(corner, "loop_transistors", transistor_deck(corner, point, vlock, opened["release"], ref_delay, stop,
                                                          saves, "loop_transistors", step, detector, False), 1800)
    data = ngspice.read_wrdata(corner.folder / "loop_transistors.txt")
    t = data["time"]
    edges = edges_of(corner, data)
    ref, fb, ph0 = edges["ref"], edges["fb"], edges["ph0"]

    # the last 20 reference cycles, and the errors from the first fb edge's ref edge
    released = first_fb - T_REF / 2
    last = ref[(ref > released) & (ref < stop - 2e-9)]
    if last.size < WINDOW_CYCLES + 1:
        raise MeasureError(f"{last.size} reference edges after release, {WINDOW_CYCLES + 1} needed")
    t_from, t_to = last[-WINDOW_CYCLES - 1] - 1e-12, last[-1] + 1e-12
    f_out = measure.mean_frequency(ph0, t_from, t_to)
    ref_edges, errors = measure.phase_errors_s(ref, fb, released, t_to)

    # the count: ring cycles between successive fb edges
    counts = [int(np.sum((ph0 >= a) & (ph0 < b))) for a, b in zip(fb[fb > released][:-1], fb[fb > released][1:])]
    count_ok = bool(counts) and all(count == DIVIDE for count in counts)
    note("count", f"ph0 edges between fb edges: {sorted(set(counts))}")

    # The correction: in every cycle whose error lies beyond the static offset, fb late must
    # give the longer pulse on up (which sinks from vctrl) and fb early the longer one on dn.
    net = np.array([high_time(corner, data, "up", edge) - high_time(corner, data, "dn", edge) for edge in ref_edges])
    judged = np.abs(errors) > CORRECTION_FLOOR_S
    right_sign = bool(np.any(judged)) and bool(np.all(np.sign(net[judged]) == np.sign(errors[judged])))
    drift = np.interp(t_to, t, data["v(vctrl)"]) - np.interp(released, t, data["v(vctrl)"])
    note("correction", f"error {errors[0] * 1e12:.1f} to {errors[-1] * 1e12:.1f} ps, {int(np.sum(judged))} cycles "
         f"beyond {CORRECTION_FLOOR_S * 1e12:.0f} ps judged, vctrl moved {drift * 1e3:.2f} mV")

    records = [measure.Leg(name, True, data[vector.lower()], data[f"v({output})"], corner.vdd)
               for name, vector, output in legs]
    leg_worst, per_leg = measure.leg_falling_pct(t, records, t_from, t_to)
    worst_leg = max(per_leg, key=per_leg.get)
    power = measure.power_mw(t, [(corner.vdd, data["i(vdd)"]), (corner.vdd, data["i(vddr)"])], t_from, t_to)

    figure("count_ok", int(count_ok))
    figure("correction_ok", int(right_sign))
    # the phase error over every cycle from the first fb edge, and the lock window's own reading
    inside = inwin_readings(corner, data, ref_edges)
    figure("transistor_phase_error_ui", float(np.max(np.abs(errors))) * f_out)
    figure("lock_window_ui", params.lockwin_s * f_out)
    figure("transistor_inwin_ok", int(inside.size > 0 and bool(np.all(inside))))
    note("lock window", f"inwin high after {int(np.sum(inside))} of {inside.size} ref edges, "
         f"errors {np.min(errors) * 1e12:.1f} to {np.max(errors) * 1e12:.1f} ps against "
         f"{params.lockwin_s * 1e12:.0f} ps")
    figure("leg_falling_pct", leg_worst)
    note("worst leg", f"{worst_leg} at {per_leg[worst_leg]:.2f} %")
    figure("power_mw", power)
    note("transistor run", f"the whole top on transistors for {TRANSISTOR_CYCLES} reference cycles after release; "
         "leg_falling_pct and power_mw are over its last 20")

    period = 1 / f_out
    name, vector, output = next(leg for leg in legs if leg[0] == worst_leg)
    span = (t >= t_to - 2.5 * period) & (t <= t_to)
    (corner.folder / "loop_transistors.txt").unlink()
    return {"leg_name": name, "leg_time_s": t[span], "leg_current_a": data[vector.lower()][span],
            "leg_output_v": data[f"v({output})"][span], "leg_output_name": output,
            "transistor_edge_s": ref_edges, "transistor_error_s": errors}


def inwin_readings(corner, data, edges):
    """inwin's level INWIN_READ_S after each ref edge, once the lock window's register has
    taken that cycle on falling ref; edges too near the end of the run are left out."""
    t = data["time"]
    instants = np.asarray(edges, dtype=float) + INWIN_READ_S
    instants = instants[instants <= t[-1]]
    return (np.interp(instants, t, data["v(inwin)"]) > corner.vdd / 2).astype(int)


def high_time(corner, data, name, edge):
    """Time for which a detector output is high within half a reference period of a ref edge."""
    t = data["time"]
    inside = (t >= edge - T_REF / 2) & (t <= edge + T_REF / 2)
    high = data[f"v({name})"][inside] > corner.vdd / 2
    return float(np.sum(np.diff(t[inside])[high[:-1]]))


# ---- the settling run: behavioural oscillator and divider ----

def vco_standin(params, band, divide, release):
    """The band's fitted curve as a phase integrator, and the divider's fb from that phase.

    Only the departure from N x f_ref is integrated, so that the phase node stays small and the
    solver's relative tolerance does not blur it. fb rises each N ring cycles, the first one
    Params.first_edge_cycles after rstb rises, and is held high while rstb is low, as the
    transistor divider holds it.
    """
    nominal = divide * F_REF
    table = ", ".join(f"{volts:.4f}, {freq / 1e6:.6f}" for volts, freq in zip(params.ring_vctrl, params.ring_freq[band]))
    latency = params.first_edge_cycles(divide)
    return f"""* ring and divider stand-in, band {band} fitted at {params.corner}
.subckt settling_vco vctrl rstb fb vdd vddr vss
Bfreq freq vss v = pwl(v(vctrl, vss), {table})
Rfreq freq vss 1meg
Brun run vss v = v(rstb, vss) > v(vdd, vss) / 2 ? 1 : 0
Rrun run vss 1meg
Bphase vss phi i = 1e-3 * v(run, vss) * (v(freq, vss) - {nominal / 1e6:.6f})
Cphase phi vss 1n
Rphase phi vss 1e12
Bfb fbout vss v = v(run, vss) > 0.5 ? v(vdd, vss) * 0.5 * (1 + tanh({VCO_SHARPNESS} * sin(2 * pi *
+ ({F_REF:.6g} * (time - {release:.6g}) + (v(phi, vss) - {latency:.6f}) / {divide})))) : v(vdd, vss)
Rfb fbout fb 300
Cvctrl vctrl vddr {VCTRL_LOAD_F:.3g}
.ends settling_vco
"""


def settling_deck(corner, params, point, release, ref_delay, stop, name):
    vdd = corner.vdd
    saves = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "v(vc1)", "v(rstb)"]
    nodes = {"i0", "i1", "i2", "i3", "en_bias", "preset", "psel0", "psel1"}
    vlock = point["vlock"]
    # Device bypass stays on here. Turning it off moved no row of this run beyond the spread that
    # a 3 mV change of the fitted lock point gives, and cost a third more time.
    return f"""* lynpll settling run at {corner.name}
{includes(corner, [])}
{vco_standin(params, point["band"], DIVIDE, release)}
xbias en_bias ib vband vbot vmid vtop vdd vddr 0 lynpll_bias
xpfd ref fbin rst up upb dn dnb vdd 0 lynpll_pfd
xcp up upb dn dnb i0 i1 i2 i3 preset psel0 psel1 vbot vmid vtop ib vctrl vc1 vdd 0 lynpll_cp
xlf vctrl vc1 vddr 0 lynpll_lf
xlw ref fbin inwin vdd 0 lynpll_lockwin
xvco vctrl rstb fbraw vdd vddr 0 settling_vco
Cinwin inwin 0 5f

* the divider's output inverters onto fb
XMn1 fbmid fbraw 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 fbmid fbraw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 fbin fbmid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 fbin fbmid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vfbprobe fbin fb 0

Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
{reference(vdd, ref_delay)}
{release_sources(vdd, release)}
{statics(vdd, point, nodes)}

.ic v(vctrl)={vlock:.6g} v(vc1)={vlock:.6g}

.control
{control(saves, SETTLING_STEP_S, stop, name)}
.endc
.end
"""


def settling_run(corner, params, point):
    """The 2 ns phase step with the ring and divider as stand-ins fitted at this corner."""
    stop = RELEASE_S + predicted_run(params, point)

    # place a ref edge STEP_S ahead of the first fb edge
    first_fb = RELEASE_S + params.first_edge_cycles(DIVIDE) / F_TARGET
    ref_delay = (first_fb - STEP_S - 50e-12) % T_REF
    note("settling run", f"running {stop * 1e6:.2f} us with the ring and divider as stand-ins fitted at this corner")
    simulate(corner, "loop_settling", settling_deck(corner, params, point, RELEASE_S, ref_delay, stop,
                                                     "loop_settling"), 1200)
    data = ngspice.read_wrdata(corner.folder / "loop_settling.txt")
    (corner.folder / "loop_settling.txt").unlink()
    data["v(xdut.vc1)"] = data["v(vc1)"]
    return lock_figures(corner, params, point, data, RELEASE_S, stop, data["time"])


def settled_from(errors, divide=DIVIDE):
    """Index of the edge from which phase and frequency stay within the lock bounds.

    The frequency error at an edge is the mean over the 20 cycles before it, from the drift of
    the phase error: |e[k] - e[k - 20]| / (20 T_ref). Returns len(errors) when it never settles.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size <= WINDOW_CYCLES or not np.all(np.isfinite(errors)):
        raise MeasureError(f"{errors.size} phase errors, more than {WINDOW_CYCLES} finite ones needed")
    unit = T_REF / divide
    good = np.abs(errors) < LOCK_UI * unit
    drift = np.full(errors.size, np.inf)
    drift[WINDOW_CYCLES:] = np.abs(errors[WINDOW_CYCLES:] - errors[:-WINDOW_CYCLES]) / (WINDOW_CYCLES * T_REF)
    good &= drift * 1e6 < LOCK_PPM
    bad = np.nonzero(~good)[0]
    return int(bad[-1] + 1) if bad.size else 0


def predicted_run(params, point, step=STEP_S):
    """Length of a run from a phase step: the model's settling with margin, then the lock window.

    The rows read the last WINDOW_CYCLES cycles, which must follow the settling point.
    """
    model = timeloop.run_from(params, point["band"], DIVIDE, point["code"], point["vlock"],
                              phase_error=step, cycles=MODEL_CYCLES)
    index = settled_from(model["phase_error"])
    if index >= MODEL_CYCLES - WINDOW_CYCLES:
        raise MeasureError(f"the model does not settle within {MODEL_CYCLES} cycles")
    figure("model_settle_us", index * T_REF * 1e6)
    return float(min((RUN_MARGIN * index + WINDOW_CYCLES + 2) * T_REF, RUN_MAX_S))


def model_error_pct(params, point, data, release, edges, errors):
    """The model's phase-error trajectory from the run's start, against the run's."""
    t = data["time"]
    vctrl = float(np.interp(release, t, data["v(vctrl)"]))
    vc1 = float(np.interp(release, t, data["v(xdut.vc1)"]))
    model = timeloop.run_from(params, point["band"], DIVIDE, point["code"], vctrl, vc1,
                              phase_error=float(errors[0]), cycles=edges.size)
    predicted = model["phase_error"]
    return measure.normalised_error_pct(predicted, errors), predicted


def lock_figures(corner, params, point, data, release, stop, t):
    """Phase and frequency over the last 20 cycles, settling, and the model against the run."""
    edges_all = edges_of(corner, data, ("ref", "fb"))
    ref, fb = edges_all["ref"], edges_all["fb"]
    last = ref[ref < stop - 5e-9]
    if last.size < WINDOW_CYCLES + 1:
        raise MeasureError("fewer reference edges than the window needs")
    t_to = last[-1] + 1e-12
    t_from = last[-WINDOW_CYCLES - 1] - 1e-12

    # fb over the window gives the output frequency, N times its own
    fb_window = fb[(fb >= t_from) & (fb <= t_to)]
    f_out = DIVIDE * measure.mean_frequency(fb_window)
    phase = measure.phase_error_ui(ref, fb, f_out, t_from, t_to)
    frequency = abs(f_out / (DIVIDE * F_REF) - 1) * 1e6

    first = fb[fb > release]
    if first.size == 0:
        raise MeasureError("no fb edge after release")
    edges, errors = measure.phase_errors_s(ref, fb, first[0] - T_REF / 2, t_to)
    index = settled_from(errors)
    settled = index <= edges.size - WINDOW_CYCLES
    figure("phase_error_ui", phase)
    figure("freq_error_ppm", frequency)
    figure("phase_step_ns", errors[0] * 1e9)
    if settled:
        figure("settle_us", (edges[index] - release) * 1e6)
    agreement, predicted = model_error_pct(params, point, data, release, edges, errors)
    figure("model_error_pct", agreement)
    note("model", "time-domain loop with the parameters fitted at this corner, from the run's phase error, "
         "vctrl and vc1 at release")

    if not settled or phase >= LOCK_UI or frequency >= LOCK_PPM:
        raise MeasureError(f"the loop had not settled by {stop * 1e6:.2f} us: "
                           f"{phase:.3f} UI and {frequency:.1f} ppm over the last {WINDOW_CYCLES} cycles")
    grid = np.linspace(t[0], t[-1], 3000)
    return {"release_s": release, "edge_s": edges, "phase_error_s": errors, "model_error_s": predicted,
            "f_out_hz": f_out, "time_s": grid, "vctrl_v": np.interp(grid, t, data["v(vctrl)"]),
            "vc1_v": np.interp(grid, t, data["v(xdut.vc1)"])}


# ---- the bench ----

def lock_point(params, table):
    """Band, lock voltage, gain and pump code of the 750 MHz level, as the logic sets them."""
    band = loop.calibration_band(params, F_TARGET)
    vlock = params.lock_voltage(band, F_TARGET)
    if vlock is None:
        raise MeasureError(f"band {band} does not reach {F_TARGET / 1e6:.0f} MHz")
    code = int(table[band][LEVEL])
    return {"band": band, "vlock": vlock, "kvco": params.kvco(band, vlock), "code": code}


def prepare(corner):
    params = blocks.characterise(corner)
    table = pump_table.read_table()
    point = lock_point(params, table)
    figure("band_750", point["band"])
    figure("vctrl_lock_v", point["vlock"])
    figure("kvco_mhz_per_v", point["kvco"] / 1e6)
    figure("pump_code", point["code"])
    note("pump", f"code {point['code']} from the default table, {params.icp(point['code'], point['vlock']) * 1e6:.1f} uA")
    return params, point


def run_loop(corner):
    """The two runs that stand in for a whole transistor settle: a settling run with the ring and
    divider as stand-ins fitted at this corner, and the whole top on transistors, started in lock.
    """
    started = time.time()
    params, point = prepare(corner)
    record = {"corner": corner.name, "band": point["band"], "vlock_v": point["vlock"],
              "kvco_hz_per_v": point["kvco"], "code": point["code"],
              "run": "settling run, ring and divider as stand-ins fitted at the corner"}
    record |= settling_run(corner, params, point)

    vlock = ring_lock_point(corner, point)
    legs = leg_names(corner, point["band"])
    opened = release_run(corner, point, transistor_saves(legs), 1 / F_TARGET / 50, vlock)
    record["vctrl_750_v"] = vlock
    record |= transistor_run(corner, params, point, opened, vlock)
    np.savez_compressed(corner.folder / "loop.npz", **record)
    note("wall time", f"{(time.time() - started) / 60:.1f} min")


def run_full(corner):
    """The whole top on transistors from the 2 ns step until it has settled (outside CI)."""
    started = time.time()
    params, point = prepare(corner)
    legs = leg_names(corner, point["band"])
    saves = transistor_saves(legs)
    vlock = ring_lock_point(corner, point)
    opened = release_run(corner, point, saves, 1 / F_TARGET / 50, vlock)
    ref_delay = (opened["first_fb"] - STEP_S - 50e-12) % T_REF
    stop = opened["release"] + predicted_run(params, point)
    note("full run", f"running {stop * 1e6:.2f} us on transistors")
    simulate(corner, "loop_full", transistor_deck(corner, point, vlock, opened["release"], ref_delay, stop, saves,
                                                  "loop_full", opened["period"] / 50, bypass=False),
             int(stop / 1e-9 * 37.5 * SECONDS_PER_POINT) + 600)
    data = ngspice.read_wrdata(corner.folder / "loop_full.txt")
    record = {"corner": corner.name, "band": point["band"], "vlock_v": vlock, "kvco_hz_per_v": point["kvco"],
              "code": point["code"], "run": "whole top on transistors"}
    record |= lock_figures(corner, params, point, data, opened["release"], stop, data["time"])
    np.savez_compressed(corner.folder / "loop_full.npz", **record)
    (corner.folder / "loop_full.txt").unlink()
    note("wall time", f"{(time.time() - started) / 60:.1f} min")
