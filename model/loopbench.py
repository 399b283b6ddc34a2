"""The closed transistor loop at one corner"""

import time

import numpy as np

from model import blocks, loop, measure, ngspice, pump_table, timeloop
from model.bench import bits, figure, includes, note, simulate
from model.measure import MeasureError

F_REF = 50e6
T_REF = 1 / F_REF
LEVEL = 7
F_TARGET = 750e6
DIVIDE = 15
STEP_S = 2e-9
RELEASE_AFTER_REF_S = 0.5e-9
LOCK_UI = 0.1
LOCK_PPM = 100
WINDOW_CYCLES = 20
RUN_MARGIN = 1.5
RUN_MIN_S = 1.0e-6
RUN_MAX_S = 2.0e-6
MODEL_CYCLES = 150
LEGS = ["f", "1", "2", "4"]


def loads():
    return "\n".join(f"Cph{k} ph{k} 0 50f" for k in range(8))


def kick(prefix, vdd):
    """Start the ring from its resting state with en already high.

    Raising en in the run would switch the band legs' gates onto vband and kick it, so the ring
    is enabled from the operating point instead.
    """
    return ".ic " + " ".join(f"v({prefix}r{k})={vdd if k < 4 else 0}" for k in range(8))


def loop_deck(corner, point, release, ref_delay, stop, saves, name, step):
    vdd = corner.vdd
    band = bits(point["band"], 3)
    divide = bits(DIVIDE - 8, 3)
    pump = bits(point["code"], 4)
    controls = "\n".join(["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                          "save " + " ".join(saves),
                          f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                          f"wrdata {name}.txt " + " ".join(saves),
                          "rusage time totiter traniter tranpoints"])
    held = f"pwl(0 {vdd} {release:.6g} {vdd} {release + 50e-12:.6g} 0)"
    released = f"pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {vdd})"
    statics = {"b0": band[0], "b1": band[1], "b2": band[2], "p0": divide[0], "p1": divide[1],
               "p2": divide[2], "i0": pump[0], "i1": pump[1], "i2": pump[2], "i3": pump[3],
               "en_bias": 1, "preset": 0, "psel0": 0, "psel1": 0}
    sources = "\n".join(f"V{node} {node} 0 {vdd * level}" for node, level in statics.items())
    vlock = point["vlock"]
    return f"""* lynpll loop at {corner.name}
{includes(corner, [])}

xdut ref en_bias en_ring b0 b1 b2 p0 p1 p2 rstb rst i0 i1 i2 i3 preset psel0 psel1
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb q4 up dn inwin vctrl vdd vddr 0 lynpll_top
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

* The filter starts at the fitted lock voltage, so preset stays low.
.ic v(vctrl)={vlock:.6g} v(xdut.vc1)={vlock:.6g}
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


def lock_point(params, table):
    """Band, lock voltage, gain and pump code of the 750 MHz level, as the logic sets them."""
    band = loop.calibration_band(params, F_TARGET)
    vlock = params.lock_voltage(band, F_TARGET)
    if vlock is None:
        raise MeasureError(f"band {band} does not reach {F_TARGET / 1e6:.0f} MHz")
    code = int(table[band][LEVEL])
    return {"band": band, "vlock": vlock, "kvco": params.kvco(band, vlock), "code": code}


def edges_of(corner, data):
    half = corner.vdd / 2
    t = data["time"]
    return {name: measure.crossings(t, data[f"v({name})"], half, "rise") for name in ("ref", "fb", "ph0", "rstb")}


def release_run(corner, point, saves, step):
    """The logic's release just after a ref edge: the first pulse, the vctrl kick and the divider.

    The release is kept a quarter period or more from a ph0 edge, so that the main run, which
    releases at the same time, sees the same first fb edge.
    """
    release = 15e-9
    for _ in range(3):
        ref_delay = (release - RELEASE_AFTER_REF_S) % T_REF
        stop = release + 2 * T_REF + 5e-9
        name = "loop_release"
        simulate(corner, name, loop_deck(corner, point, release, ref_delay, stop, saves, name, step), 900)
        data = ngspice.read_wrdata(corner.folder / f"{name}.txt")
        edges = edges_of(corner, data)
        if edges["rstb"].size != 1 or not np.any(edges["fb"] > edges["rstb"][0]):
            raise MeasureError("rstb or the first fb edge not found in the release run")
        ph0 = edges["ph0"][edges["ph0"] > 5e-9]
        period = float(np.median(np.diff(ph0)))
        if np.min(np.abs(ph0 - edges["rstb"][0])) >= period / 4:
            break
        release += period / 2
    else:
        raise MeasureError("the release stays too near a ph0 edge")
    opened = edges["rstb"][0]
    first_fb = float(edges["fb"][edges["fb"] > opened][0])
    cycles = int(np.sum((ph0 > opened) & (ph0 < first_fb)))
    note("divider", f"first fb edge {cycles} ph0 edges after release, {(first_fb - opened) * 1e9:.3f} ns")

    # first pulse and vctrl excursion in the first reference cycle after release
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
    excursion = float(np.max(np.abs(data["v(vctrl)"][inside] - start)))
    figure("release_pulse_ns", width * 1e9)
    note("release", f"first pulse on {which}, fb {(first_fb - edges['ref'][edges['ref'] < first_fb + T_REF / 2][-1]) * 1e9:.3f} ns "
         "from its ref edge")
    figure("release_excursion_mv", excursion * 1e3)
    (corner.folder / f"{name}.txt").unlink()
    return release, first_fb, period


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


def predicted_run(params, point):
    """Length of the main run: the model's settling from the 2 ns step, with margin."""
    model = timeloop.run_from(params, point["band"], DIVIDE, point["code"], point["vlock"],
                              phase_error=STEP_S, cycles=MODEL_CYCLES)
    index = settled_from(model["phase_error"])
    if index >= MODEL_CYCLES - WINDOW_CYCLES:
        raise MeasureError(f"the model does not settle within {MODEL_CYCLES} cycles")
    settle = index * T_REF
    figure("model_settle_us", settle * 1e6)
    return float(np.clip(RUN_MARGIN * settle + (WINDOW_CYCLES + 2) * T_REF, RUN_MIN_S, RUN_MAX_S))


def run_loop(corner):
    started = time.time()
    params = blocks.characterise(corner)
    table = pump_table.read_table()
    point = lock_point(params, table)
    figure("band_750", point["band"])
    figure("vctrl_lock_v", point["vlock"])
    figure("kvco_mhz_per_v", point["kvco"] / 1e6)
    figure("pump_code", point["code"])
    note("pump", f"code {point['code']} from the default table, {params.icp(point['code'], point['vlock']) * 1e6:.1f} uA")

    legs = leg_names(point["band"])
    saves = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "v(xdut.vc1)", "v(ph0)", "v(rstb)",
             "i(vdd)", "i(vddr)"]
    saves += sorted({f"v({output})" for _, _, output in legs}) + [vector for _, vector, _ in legs]
    period = 1 / F_TARGET
    step = period / 50
    release, first_fb, period = release_run(corner, point, saves, step)
    step = period / 50

    # put a ref edge STEP_S ahead of the first fb edge
    ref_delay = (first_fb - STEP_S - 50e-12) % T_REF
    stop = release + predicted_run(params, point)
    note("loop", f"running {stop * 1e6:.2f} us")
    simulate(corner, "loop", loop_deck(corner, point, release, ref_delay, stop, saves, "loop", step), 1500)
    data = ngspice.read_wrdata(corner.folder / "loop.txt")
    figures(corner, data, params, point, release, stop, legs)
    (corner.folder / "loop.txt").unlink()
    note("wall time", f"{(time.time() - started) / 60:.1f} min")


def model_error_pct(params, point, data, release, edges, errors):
    """The model's phase-error trajectory from the transistors' start, against theirs."""
    t = data["time"]
    vctrl = float(np.interp(release, t, data["v(vctrl)"]))
    vc1 = float(np.interp(release, t, data["v(xdut.vc1)"]))
    model = timeloop.run_from(params, point["band"], DIVIDE, point["code"], vctrl, vc1,
                              phase_error=float(errors[0]), cycles=edges.size)
    predicted = model["phase_error"]
    scale = np.sqrt(np.mean(errors ** 2))
    if not scale > 0:
        raise MeasureError("the transistors' phase error is zero throughout")
    return 100 * float(np.sqrt(np.mean((predicted - errors) ** 2)) / scale), predicted


def figures(corner, data, params, point, release, stop, legs):
    t = data["time"]
    edges_all = edges_of(corner, data)
    ref, fb, ph0 = edges_all["ref"], edges_all["fb"], edges_all["ph0"]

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
    index = settled_from(errors)
    settled = index <= edges.size - WINDOW_CYCLES

    figure("phase_error_ui", phase)
    figure("freq_error_ppm", frequency)
    records = [measure.Leg(name, True, data[vector.lower()], data[f"v({output})"], corner.vdd)
               for name, vector, output in legs]
    leg_worst, per_leg = measure.leg_falling_pct(t, records, t_from, t_to)
    figure("leg_falling_pct", leg_worst)
    worst_leg = max(per_leg, key=per_leg.get)
    note("worst leg", f"{worst_leg} at {per_leg[worst_leg]:.2f} %")
    figure("power_mw", power)
    figure("f_out_mhz", f_out / 1e6)
    figure("phase_step_ns", errors[0] * 1e9)
    if settled:
        figure("settle_us", (edges[index] - release) * 1e6)

    agreement, predicted = model_error_pct(params, point, data, release, edges, errors)
    figure("model_error_pct", agreement)
    note("model", "time-domain loop with the parameters fitted at this corner, from the transistors' "
         "phase error, vctrl and vc1 at release")

    save_plots(corner, data, point, release, edges, errors, predicted, f_out, legs, worst_leg, t_to)

    # An error that is still outside 0.1 UI, or a frequency still off, within the window is
    # not a lock: the run was too short for this corner.
    if not settled or phase >= LOCK_UI or frequency >= LOCK_PPM:
        raise MeasureError(f"the loop had not settled by {stop * 1e6:.2f} us: "
                           f"{phase:.3f} UI and {frequency:.1f} ppm over the last {WINDOW_CYCLES} cycles")


def save_plots(corner, data, point, release, edges, errors, predicted, f_out, legs, worst_leg, t_to):
    """Keep a compact record: vctrl on a coarse grid, errors per edge, one leg over two cycles."""
    t = data["time"]
    grid = np.linspace(t[0], t[-1], 3000)
    period = 1 / f_out
    record = {"corner": corner.name, "release_s": release, "band": point["band"],
              "vlock_v": point["vlock"], "kvco_hz_per_v": point["kvco"], "code": point["code"],
              "time_s": grid, "vctrl_v": np.interp(grid, t, data["v(vctrl)"]),
              "vc1_v": np.interp(grid, t, data["v(xdut.vc1)"]),
              "edge_s": edges, "phase_error_s": errors, "model_error_s": predicted, "f_out_hz": f_out}
    name, vector, output = next(leg for leg in legs if leg[0] == worst_leg)
    span = (t >= t_to - 2.5 * period) & (t <= t_to)
    record |= {"leg_name": name, "leg_time_s": t[span], "leg_current_a": data[vector.lower()][span],
               "leg_output_v": data[f"v({output})"][span], "leg_output_name": output}
    np.savez_compressed(corner.folder / "loop.npz", **record)
