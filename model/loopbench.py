"""The closed transistor loop at one corner"""

import re
import time

import numpy as np

from model import measure, ngspice, tuning
from model.bench import bits, figure, includes, note, simulate, xspice
from model.measure import MeasureError

F_REF = 50e6
F_TARGET = 750e6
DIVIDE = 15
GAIN_PRODUCT = 510e-6 * 1e6  # Icp x |Kvco| / N in A Hz/V
STEP_S = 2e-9
RUN_S = 2.0e-6
LOCK_UI = 0.1
WINDOW_CYCLES = 20
RING_RUN_S = 10e-9
LEGS = ["f", "1", "2", "4"]


# ---- ring at the corner ----

def ring_deck(corner, behavioural, points):
    """One ngspice session: window levels at the operating point, then a short run per point."""
    vdd = corner.vdd
    controls = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", *xspice(behavioural), "op",
                "let level_bot = v(vbot)", "let level_mid = v(vmid)", "let level_top = v(vtop)",
                'echo "levels $&level_bot $&level_mid $&level_top"',
                'set vbot_text = "$&level_bot"', 'set vtop_text = "$&level_top"']
    step = 1 / (50 * 1.4e9)
    for number, (band, fraction) in enumerate(points):
        for index, bit in enumerate(bits(band, 3)):
            controls.append(f"alter vb{index} dc = {vdd * bit}")
        controls += [f"let point = $vbot_text + {fraction}*($vtop_text - $vbot_text)",
                     "alter vvctrl dc = $&point",
                     'echo "point $&point"',
                     f"tran {step:.4g} {RING_RUN_S:.4g} 0 {step:.4g}",
                     f"wrdata ring_{number}.txt v(ph0)",
                     "destroy all"]
    controls_text = "\n".join(controls)
    return f"""* lynpll ring at {corner.name}
{includes(corner, behavioural)}

xbias en_bias ib vband vbot vmid vtop vdd vddr 0 lynpll_bias
xring en_ring vctrl vband b0 b1 b2 r0 r1 r2 r3 r4 r5 r6 r7 vddr 0 lynpll_ring

* route from the ring to the phase buffers, as in lynpll_top
Cwr0 r0 0 3f
Cwr1 r1 0 3f
Cwr2 r2 0 3f
Cwr3 r3 0 3f
Cwr4 r4 0 3f
Cwr5 r5 0 3f
Cwr6 r6 0 3f
Cwr7 r7 0 3f
xob0 r0 r4 ph0 vdd 0 lynpll_obuf
xob1 r1 r5 ph1 vdd 0 lynpll_obuf
xob2 r2 r6 ph2 vdd 0 lynpll_obuf
xob3 r3 r7 ph3 vdd 0 lynpll_obuf
xob4 r4 r0 ph4 vdd 0 lynpll_obuf
xob5 r5 r1 ph5 vdd 0 lynpll_obuf
xob6 r6 r2 ph6 vdd 0 lynpll_obuf
xob7 r7 r3 ph7 vdd 0 lynpll_obuf
xdiv ph0 p0 p1 p2 rstb fb q4 vdd 0 lynpll_div
xld1 ph1 nc1 vdd 0 lynpll_div_clkin
xld2 ph2 nc2 vdd 0 lynpll_div_clkin
xld3 ph3 nc3 vdd 0 lynpll_div_clkin
xld4 ph4 nc4 vdd 0 lynpll_div_clkin
xld5 ph5 nc5 vdd 0 lynpll_div_clkin
xld6 ph6 nc6 vdd 0 lynpll_div_clkin
xld7 ph7 nc7 vdd 0 lynpll_div_clkin
{loads()}
* the pump's reference input, near its diode's level
Rib ib 0 130k

Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Ven_bias en_bias 0 {vdd}
Ven_ring en_ring 0 {vdd}
Vvctrl vctrl 0 {0.5 * vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vp0 p0 0 {vdd}
Vp1 p1 0 {vdd}
Vp2 p2 0 {vdd}
Vrstb rstb 0 0

{kick("", vdd)}

.control
{controls_text}
.endc
.end
"""


def kick(prefix, vdd):
    """Start the ring from its resting state with en already high.

    Raising en in the run would switch the band legs' gates onto vband, whose kick takes about
    200 ns to recover, so the ring is enabled from the operating point instead.
    """
    return ".ic " + " ".join(f"v({prefix}r{k})={vdd if k < 4 else 0}" for k in range(8))


def loads():
    return "\n".join(f"Cph{k} ph{k} 0 50f" for k in range(8))


def measure_ring(corner, behavioural, points, name):
    log = simulate(corner, name, ring_deck(corner, behavioural, points), 900)
    levels = re.search(r"(?m)^levels (\S+) (\S+) (\S+)", log)
    volts = re.findall(r"(?m)^point (\S+)", log)
    if not levels or len(volts) != len(points):
        raise MeasureError(f"{name}: window levels or control points missing from the log")
    vbot, vmid, vtop = map(float, levels.groups())
    results = []
    for number, (band, _) in enumerate(points):
        data = ngspice.read_wrdata(corner.folder / f"ring_{number}.txt")
        rises = measure.crossings(data["time"], data["v(ph0)"], corner.vdd / 2, "rise")
        settled = rises[rises > RING_RUN_S / 3]
        if settled.size < 2:
            note(f"band {band}", f"fewer than two settled ph0 edges at {float(volts[number]):.3f} V in the short run")
            results.append((band, float(volts[number]), None))
        else:
            results.append((band, float(volts[number]), measure.mean_frequency(settled)))
        (corner.folder / f"ring_{number}.txt").unlink()
    return (vbot, vmid, vtop), results


def curves_from(levels, results):
    """Tuning curves of the bands that ran at every point."""
    vbot, _, vtop = levels
    curves = []
    for band in sorted({band for band, _, _ in results}):
        pairs = sorted((volts, freq) for which, volts, freq in results if which == band)
        if any(freq is None for _, freq in pairs):
            continue
        curves.append(tuning.Curve(band, [v for v, _ in pairs], [f for _, f in pairs], vbot, vtop))
    return curves


def characterise_ring(corner, behavioural):
    """Pick the band for 750 MHz and find its lock voltage and gain."""
    note("ring", "sweeping every band at both window ends")
    levels, results = measure_ring(corner, behavioural, [(band, fraction) for band in range(8)
                                                         for fraction in (0.0, 1.0)], "ring_bands")
    vbot, vmid, vtop = levels
    note("window", f"vbot {vbot:.4f} V, vmid {vmid:.4f} V, vtop {vtop:.4f} V")
    for curve in curves_from(levels, results):
        note(f"band {curve.band}", f"{curve.high / 1e6:.1f} to {curve.low / 1e6:.1f} MHz")
    band, vlock, _ = tuning.lock_point(curves_from(levels, results), F_TARGET)

    # Refine the chosen band with two points 40 mV either side of its lock voltage. Coarse points
    # between them are dropped, so that the slope at lock comes from that segment alone.
    points = [min(max(vlock + offset, vbot + 0.005), vtop - 0.005) for offset in (-0.04, 0.04)]
    note("ring", f"band {band}: refining around {vlock:.3f} V")
    _, refined = measure_ring(corner, behavioural, [(band, (volts - vbot) / (vtop - vbot)) for volts in points],
                              "ring_lock")
    chosen = [entry for entry in results if entry[0] == band and not points[0] - 0.005 < entry[1] < points[1] + 0.005]
    band, vlock, slope = tuning.lock_point(curves_from(levels, chosen + refined), F_TARGET)
    period = 1 / F_TARGET
    return {"band": band, "vlock": vlock, "kvco": slope, "period": period, "levels": levels}


# ---- whole loop ----

def pump_code(kvco):
    current = GAIN_PRODUCT * DIVIDE / abs(kvco)
    return int(np.clip(round((current - 10e-6) / 5e-6), 0, 15))


def loop_deck(corner, behavioural, ring, code, release, ref_delay, stop, saves, name, detector=True):
    vdd = corner.vdd
    band = bits(ring["band"], 3)
    divide = bits(DIVIDE - 8, 3)
    pump = bits(code, 4)
    step = ring["period"] / 50
    controls = "\n".join(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", *xspice(behavioural),
                          "save " + " ".join(saves),
                          f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                          f"wrdata {name}.txt " + " ".join(saves),
                          "rusage time totiter traniter tranpoints"])
    held = f"pwl(0 {vdd} {release:.6g} {vdd} {release + 50e-12:.6g} 0)" if detector else str(vdd)
    released = f"pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {vdd})"
    statics = {"b0": band[0], "b1": band[1], "b2": band[2], "p0": divide[0], "p1": divide[1],
               "p2": divide[2], "i0": pump[0], "i1": pump[1], "i2": pump[2], "i3": pump[3],
               "en_bias": 1, "preset": 0, "psel0": 0, "psel1": 0}
    sources = "\n".join(f"V{node} {node} 0 {vdd * level}" for node, level in statics.items())
    return f"""* lynpll loop at {corner.name}
{includes(corner, behavioural)}

xdut ref en_bias en_ring b0 b1 b2 p0 p1 p2 rstb rst i0 i1 i2 i3 preset psel0 psel1
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb q4 up dn vctrl vdd vddr 0 lynpll_top
{loads()}

Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vref refsource 0 pulse(0 {vdd} {ref_delay:.6g} 100p 100p {0.5 / F_REF - 100e-12:.6g} {1 / F_REF:.6g})
Rref refsource ref 300
Vrst rstsource 0 {held}
Rrst rstsource rst 300
Vrstb rstbsource 0 {released}
Rrstb rstbsource rstb 300
Ven_ring en_ring 0 {vdd}
{sources}

.ic v(vctrl)={ring["vlock"]:.6g} v(xdut.vc1)={ring["vlock"]:.6g}
{kick("xdut.", vdd)}

.control
{controls}
.endc
.end
"""


def leg_names(band):
    """Enabled control legs as (name, device current vector, output node)."""
    enabled = ["f"] + [leg for leg, bit in zip(LEGS[1:], bits(band, 3)) if bit]
    names = []
    for cell in range(1, 5):
        for leg in enabled:
            for half, output in (("p", f"xdut.r{(cell - 1) % 8}"), ("n", f"xdut.r{(cell + 3) % 8}")):
                vector = f"@m.xdut.xring.x{cell}.xmc{leg}{half}.msky130_fd_pr__pfet_01v8_lvt[id]"
                names.append((f"x{cell}.mc{leg}{half}", vector, output))
    return names


def place_release(corner, behavioural, ring, code, saves):
    """Find the divider's latency with the detector held, then place ref for the phase step.

    The short run saves every vector of the long one, so that a wrong name fails here.
    """
    release = 15e-9
    for attempt in range(2):
        stop = release + 45e-9
        name = "loop_release"
        text = loop_deck(corner, behavioural, ring, code, release, 1e-9, stop,
                             saves, name, detector=False)
        simulate(corner, name, text, 900)
        data = ngspice.read_wrdata(corner.folder / f"{name}.txt")
        half = corner.vdd / 2
        ph0 = measure.crossings(data["time"], data["v(ph0)"], half, "rise")
        fb = measure.crossings(data["time"], data["v(fb)"], half, "rise")
        opened = measure.crossings(data["time"], data["v(rstb)"], half, "rise")
        if opened.size != 1 or fb.size == 0:
            raise MeasureError("rstb or the first fb edge not found in the release run")
        period = float(np.median(np.diff(ph0[ph0 > 5e-9])))

        # keep the release a quarter period or more away from any ph0 edge
        nearest = np.min(np.abs(ph0 - opened[0]))
        if nearest >= period / 4:
            break
        release += period / 2
    else:
        raise MeasureError("release stays too near a ph0 edge")
    first_fb = float(fb[fb > opened[0]][0])
    cycles = int(np.sum((ph0 > opened[0]) & (ph0 < first_fb)))
    note("divider", f"first fb edge {cycles} ph0 edges after release, "
         f"{(first_fb - opened[0]) * 1e9:.3f} ns")

    # put a ref edge STEP_S ahead of the first fb edge and keep the edge period
    target = first_fb - STEP_S
    ref_delay = (target - 50e-12) % (1 / F_REF)
    before = target - np.ceil((target - opened[0]) / (1 / F_REF)) * (1 / F_REF)
    note("release", f"{(opened[0] - before) * 1e9:.2f} ns after a ref edge")
    (corner.folder / f"{name}.txt").unlink()
    return release, ref_delay, period


def run_loop(corner, behavioural):
    started = time.time()
    ring = characterise_ring(corner, behavioural)
    code = pump_code(ring["kvco"])
    figure("band_750", ring["band"])
    figure("vctrl_lock_v", ring["vlock"])
    figure("kvco_mhz_per_v", ring["kvco"] / 1e6)
    note("pump", f"code {code}, {10 + 5 * code} uA")

    transistor_ring = "lynpll_ring" not in behavioural
    legs = leg_names(ring["band"]) if transistor_ring else []
    saves = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "v(xdut.vc1)", "v(ph0)", "v(rstb)",
             "i(vdd)", "i(vddr)"]
    saves += sorted({f"v({output})" for _, _, output in legs}) + [vector for _, vector, _ in legs]
    release, ref_delay, period = place_release(corner, behavioural, ring, code, saves)
    ring["period"] = period
    stop = release + RUN_S
    note("loop", f"running {stop * 1e6:.2f} us")
    simulate(corner, "loop", loop_deck(corner, behavioural, ring, code, release, ref_delay, stop,
                                       saves, "loop"), 1650)
    data = ngspice.read_wrdata(corner.folder / "loop.txt")
    figures(corner, data, ring, code, release, stop, legs)
    (corner.folder / "loop.txt").unlink()
    note("wall time", f"{(time.time() - started) / 60:.1f} min")


def figures(corner, data, ring, code, release, stop, legs):
    t = data["time"]
    half = corner.vdd / 2
    ref = measure.crossings(t, data["v(ref)"], half, "rise")
    fb = measure.crossings(t, data["v(fb)"], half, "rise")
    ph0 = measure.crossings(t, data["v(ph0)"], half, "rise")

    # window of the last reference cycles
    last = ref[ref < stop - 5e-9]
    if last.size < WINDOW_CYCLES + 1:
        raise MeasureError("fewer reference edges than the window needs")
    t_to = last[-1] + 1e-12
    t_from = last[-WINDOW_CYCLES] - 1e-12
    f_out = measure.mean_frequency(ph0, t_from, t_to)
    phase = measure.phase_error_ui(ref, fb, f_out, t_from, t_to)
    frequency = measure.freq_error_ppm(ph0, DIVIDE, F_REF, t_from, t_to)
    power = measure.power_mw(t, [(corner.vdd, data["i(vdd)"]), (corner.vdd, data["i(vddr)"])],
                             t_from, t_to)

    # whole trajectory after release
    edges, errors = measure.phase_errors_s(ref, fb, release, t_to)
    error_ui = errors * f_out
    outside = np.nonzero(np.abs(error_ui) >= LOCK_UI)[0]
    settled = outside.size == 0 or outside[-1] + 1 < edges.size
    settle = edges[outside[-1] + 1] - release if outside.size and settled else None

    # first up pulse and the vctrl excursion in the first reference cycle
    rises = measure.crossings(t, data["v(up)"], half, "rise")
    falls = measure.crossings(t, data["v(up)"], half, "fall")
    rises = rises[rises > release]
    if rises.size == 0 or not np.any(falls > rises[0]):
        raise MeasureError("no up pulse after release")
    first_up = falls[falls > rises[0]][0] - rises[0]
    cycle_end = ref[ref > release][0] + 1 / F_REF
    start = np.interp(release, t, data["v(vctrl)"])
    inside = (t >= release) & (t <= cycle_end)
    excursion = np.max(np.abs(data["v(vctrl)"][inside] - start))

    figure("phase_error_ui", phase)
    figure("freq_error_ppm", frequency)
    if legs:
        records = [measure.Leg(name, True, data[vector.lower()], data[f"v({output})"], corner.vdd)
                   for name, vector, output in legs]
        leg_worst, per_leg = measure.leg_falling_pct(t, records, t_from, t_to)
        figure("leg_falling_pct", leg_worst)
        worst_leg = max(per_leg, key=per_leg.get)
        note("worst leg", f"{worst_leg} at {per_leg[worst_leg]:.2f} %")
    else:
        note("leg_falling_pct", "not measured, the ring is a stand-in")
        worst_leg = None
    figure("power_mw", power)
    figure("f_out_mhz", f_out / 1e6)
    figure("first_up_ns", first_up * 1e9)
    figure("vctrl_excursion_mv", excursion * 1e3)
    figure("phase_step_ns", errors[0] * 1e9)
    if settle is None:
        note("settle_us", "the phase error had not settled within the run")
    else:
        figure("settle_us", settle * 1e6)

    save_plots(corner, data, ring, release, edges, errors, f_out, legs, worst_leg, t_to)


def save_plots(corner, data, ring, release, edges, errors, f_out, legs, worst_leg, t_to):
    """Keep a compact record: vctrl on a coarse grid, errors per edge, one leg over two cycles."""
    t = data["time"]
    grid = np.linspace(t[0], t[-1], 3000)
    record = {"corner": corner.name, "release_s": release, "band": ring["band"],
              "vlock_v": ring["vlock"], "kvco_hz_per_v": ring["kvco"],
              "time_s": grid, "vctrl_v": np.interp(grid, t, data["v(vctrl)"]),
              "vc1_v": np.interp(grid, t, data["v(xdut.vc1)"]),
              "edge_s": edges, "phase_error_s": errors, "f_out_hz": f_out}
    if worst_leg:
        name, vector, output = next(leg for leg in legs if leg[0] == worst_leg)
        span = (t >= t_to - 2.5 * ring["period"]) & (t <= t_to)
        record |= {"leg_name": name, "leg_time_s": t[span], "leg_current_a": data[vector.lower()][span],
                   "leg_output_v": data[f"v({output})"][span], "leg_output_name": output}
    np.savez_compressed(corner.folder / "loop.npz", **record)
