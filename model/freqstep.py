"""The frequency step on transistors against the model"""

import os
import re
import time
from datetime import datetime, timezone

import numpy as np

from model import blocks, loop, measure, ngspice, pump_table, ringnet, timeloop
from model.bench import figure, note, simulate
from model.loopbench import (
    HELD_WINDOW_S, RELEASE_AFTER_REF_S, RELEASE_S, RUN_MARGIN, SECONDS_PER_POINT, T_REF, WINDOW_CYCLES,
    edges_of, settled_from, transistor_deck,
)
from model.measure import MeasureError
from model.params import LEVELS, level_divide, level_hz

LIMIT_PCT = 20.0
STEPS_PER_CYCLE = 50
MODEL_CYCLES = 400
TAIL_CYCLES = WINDOW_CYCLES + 2
SMOKE_VARIABLE = "FREQSTEP_SMOKE_US"
SAVES = ["v(ref)", "v(fb)", "v(vctrl)", "v(xdut.vc1)", "v(xdut.vband)", "v(ph0)", "v(rstb)"]
RECORD = "loop_freqstep.npz"


def band_edge_level(params, table):
    """The level whose lock voltage, in the band that calibration gives it, lies farthest from vmid."""
    points = []
    for level in range(LEVELS):
        target = level_hz(level)
        band = loop.calibration_band(params, target)
        vlock = params.lock_voltage(band, target)
        if vlock is None:
            raise MeasureError(f"band {band} does not reach {target / 1e6:.0f} MHz")
        points.append({"level": level, "divide": level_divide(level), "target": target, "band": band,
                       "code": int(table[band][level]), "vlock": vlock, "kvco": params.kvco(band, vlock)})
    return max(points, key=lambda point: abs(point["vlock"] - params.vmid))


def cycle_trajectories(ref, fb, divide, t_from, count):
    """Phase error at count reference edges from t_from, cycle slips kept, and the output's
    frequency error over each of those cycles that starts after the first fb edge."""
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    chosen = ref[ref >= t_from][:count]
    if count < 1 or chosen.size < count:
        raise MeasureError(f"{chosen.size} reference edges from {t_from:.6g} s, {count} needed")
    edges, phase = measure.phase_errors_s(ref, fb, chosen[0], chosen[-1], slips=True)
    if fb.size == 0 or fb[0] > edges[-1]:
        raise MeasureError("no fb edge before the last reference edge")
    covered = edges[edges >= fb[0]]
    _, frequency = measure.frequency_errors_hz(ref, fb, divide, covered[0], edges[-1])
    return {"edge_s": edges, "phase_s": phase, "skipped": edges.size - frequency.size, "frequency_hz": frequency}


def settle_index(phase, divide):
    """Edge from which the loop stays settled, or None when it does not hold for the lock window."""
    index = settled_from(phase, divide)
    return index if index <= phase.size - WINDOW_CYCLES else None


def predicted_run(params, point):
    """Run length after release and the fastest ring cycle, from the model released at vmid."""
    model = timeloop.run_from(params, point["band"], point["divide"], point["code"], params.vmid,
                              release=RELEASE_AFTER_REF_S, cycles=MODEL_CYCLES)
    found = cycle_trajectories(model["t_ref"], model["fb"], point["divide"], model["t_ref"][0] - T_REF / 2,
                               MODEL_CYCLES - 2)
    index = settle_index(found["phase_s"], point["divide"])
    if index is None:
        raise MeasureError(f"the model does not settle within {MODEL_CYCLES} cycles")
    settle = found["edge_s"][index] - RELEASE_AFTER_REF_S
    figure("predicted_settle_us", settle * 1e6)

    # step at the ring's fastest, where vctrl is lowest in the model
    fastest = float(params.freq(point["band"], min(float(np.min(model["vctrl"])), params.vmid)))
    return RUN_MARGIN * settle + TAIL_CYCLES * T_REF, max(fastest, point["target"])


def held_frequency(data, edges, opened):
    """The ring's own frequency over the last cycles before release."""
    ph0 = edges["ph0"]
    held = ph0[(ph0 < opened) & (ph0 > opened - HELD_WINDOW_S)]
    if held.size < 4:
        raise MeasureError(f"{held.size} ph0 edges before release, four or more needed for the ring's frequency")
    return measure.mean_frequency(held)


def transistor_points(log):
    """Time points that ngspice took, from its rusage lines, or None when it printed none."""
    found = re.findall(r"Transient timepoints\s*=\s*(\d+)", log)
    return int(found[-1]) if found else None


def run_freqstep(corner):
    """Release from vmid at the band-edge level, whole top on transistors, against the model."""
    started = time.time()
    smoke = os.environ.get(SMOKE_VARIABLE)
    params = blocks.characterise(corner)
    table = pump_table.read_table()
    point = band_edge_level(params, table)
    source = ringnet.ring_source(corner.netlist.read_text())
    figure("level_mhz", point["target"] / 1e6)
    figure("divide", point["divide"])
    figure("band", point["band"])
    figure("pump_code", point["code"])
    figure("vmid_v", params.vmid)
    figure("vctrl_lock_v", point["vlock"])
    figure("model_start_error_pct", 100 * (float(params.freq(point["band"], params.vmid)) / point["target"] - 1))
    note("step", f"release from vmid {params.vmid:.4f} V in band {point['band']} at N = {point['divide']}, "
         f"lock voltage {point['vlock']:.4f} V, {1e3 * (point['vlock'] - params.vmid):+.0f} mV from vmid")

    # size the run from the model
    after, fastest = predicted_run(params, point)
    if smoke:
        try:
            after = float(smoke) * 1e-6
        except ValueError:
            raise MeasureError(f"{SMOKE_VARIABLE} = {smoke!r} is not a time in us") from None
        if not (np.isfinite(after) and after > 4 * T_REF):
            raise MeasureError(f"{SMOKE_VARIABLE} = {smoke!r}: a smoke run needs more than four reference cycles")
        note("smoke run", f"{after * 1e6:.3g} us after release, set by {SMOKE_VARIABLE}; no record is written")
    stop = RELEASE_S + after
    step = 1 / (STEPS_PER_CYCLE * fastest)
    points = stop / step
    limit = int(points * SECONDS_PER_POINT) + 600
    note("estimate", f"{stop * 1e6:.2f} us at a step of {step * 1e12:.1f} ps ({fastest / 1e6:.0f} MHz ring), "
         f"{points / 1e3:.0f} k points; the run stops after {limit / 60:.0f} min, at {SECONDS_PER_POINT} s a point")

    # run the whole top, released just after a ref edge
    ref_delay = (RELEASE_S - RELEASE_AFTER_REF_S) % T_REF
    ran = time.time()
    log = simulate(corner, "loop_freqstep",
                   transistor_deck(corner, point, params.vmid, RELEASE_S, ref_delay, stop, SAVES, "loop_freqstep",
                                   step),
                   limit)
    ngspice_s = time.time() - ran
    taken = transistor_points(log)
    if taken:
        note("rate", f"{taken} points in {ngspice_s:.0f} s, {ngspice_s / taken:.4f} s a point")
    else:
        note("rate", "ngspice printed no point count")
    data = ngspice.read_wrdata(corner.folder / "loop_freqstep.txt")
    (corner.folder / "loop_freqstep.txt").unlink()
    t = data["time"]

    # find release, the held ring and the first fb edge
    edges = edges_of(corner, data)
    if edges["rstb"].size != 1:
        raise MeasureError(f"{edges['rstb'].size} rstb rises, one expected")
    opened = float(edges["rstb"][0])
    fb = edges["fb"][edges["fb"] > opened]
    if fb.size == 0:
        raise MeasureError("no fb edge after release")
    f_held = held_frequency(data, edges, opened)
    figure("start_error_pct", 100 * (f_held / point["target"] - 1))
    vctrl = float(np.interp(opened, t, data["v(vctrl)"]))
    vc1 = float(np.interp(opened, t, data["v(xdut.vc1)"]))
    note("release", f"vctrl {vctrl:.4f} V and vc1 {vc1:.4f} V, ring at {f_held / 1e6:.2f} MHz, first fb edge "
         f"{(fb[0] - opened) * 1e9:.2f} ns after rstb")

    # measure every reference cycle that fb spans
    ref = edges["ref"]
    first = fb[0] - T_REF / 2
    count = int(np.sum((ref >= first) & (ref <= fb[-1]))) - 1
    measured = cycle_trajectories(ref, fb, point["divide"], first, count)
    figure("phase_step_ns", measured["phase_s"][0] * 1e9)
    if smoke:
        note("smoke run", f"{count} reference edges, frequency error "
             + ", ".join(f"{value / 1e6:.1f}" for value in measured["frequency_hz"][:12]) + " MHz")
        if count < WINDOW_CYCLES:
            note("wall time", f"{(time.time() - started) / 60:.1f} min")
            return

    # run the model from the run's state at release
    model = timeloop.run_from(params, point["band"], point["divide"], point["code"], vctrl, vc1,
                              phase_error=float(measured["phase_s"][0]), cycles=count + 3)
    predicted = cycle_trajectories(model["t_ref"], model["fb"], point["divide"], -T_REF / 2, count)
    if predicted["skipped"] != measured["skipped"]:
        raise MeasureError("the model's first fb edge falls on the other side of its reference edge")
    vctrl_measured = np.interp(measured["edge_s"], t, data["v(vctrl)"]) - vctrl
    vctrl_model = model["vctrl"][:count] - vctrl

    # compare the trajectories
    errors = {"frequency": measure.normalised_error_pct(predicted["frequency_hz"], measured["frequency_hz"],
                                                        WINDOW_CYCLES),
              "phase": measure.normalised_error_pct(predicted["phase_s"], measured["phase_s"], WINDOW_CYCLES),
              "vctrl": measure.normalised_error_pct(vctrl_model, vctrl_measured, WINDOW_CYCLES)}
    figure("model_freq_error_pct", errors["frequency"])
    figure("model_phase_error_pct", errors["phase"])
    figure("model_vctrl_error_pct", errors["vctrl"])

    # measure the last 20 cycles and the band gate's move
    tail = measured["phase_s"][-WINDOW_CYCLES - 1:]
    tail_phase = float(np.max(np.abs(tail[1:])))
    tail_ppm = abs(float(tail[-1] - tail[0])) / (WINDOW_CYCLES * T_REF) * 1e6
    figure("tail_phase_error_ps", tail_phase * 1e12)
    figure("tail_freq_error_ppm", tail_ppm)
    vband = (float(np.interp(opened, t, data["v(xdut.vband)"])), float(data["v(xdut.vband)"][-1]))
    figure("vband_release_v", vband[0])
    figure("vband_move_mv", 1e3 * (vband[1] - vband[0]))

    settled = settle_index(measured["phase_s"], point["divide"])
    settled_model = settle_index(predicted["phase_s"], point["divide"])
    offset = measured["edge_s"][0] - opened
    settle_s = np.nan if settled is None else measured["edge_s"][settled] - opened
    settle_model_s = np.nan if settled_model is None else predicted["edge_s"][settled_model] + offset
    for name, value in (("settle_us", settle_s), ("model_settle_us", settle_model_s)):
        if np.isfinite(value):
            figure(name, value * 1e6)
        else:
            note(name, "not settled within the run")
    note("model", "time-domain loop with the parameters fitted at this corner, from the run's vctrl, vc1 "
         "and first phase error")

    if smoke:
        note("wall time", f"{(time.time() - started) / 60:.1f} min")
        return

    # save the record, also when the loop did not settle
    skipped = measured["skipped"]
    wall_s = time.time() - started
    grid = np.linspace(t[0], t[-1], 4000)
    record = {"corner": corner.name, "source": source, "date": datetime.now(timezone.utc).strftime("%Y-%m-%d"),
              "level": point["level"], "divide": point["divide"], "target_hz": point["target"],
              "band": point["band"], "code": point["code"], "vmid_v": params.vmid, "vlock_v": point["vlock"],
              "vbot_v": params.vbot, "vtop_v": params.vtop, "f_held_hz": f_held,
              "f_model_start_hz": float(params.freq(point["band"], params.vmid)),
              "vctrl_release_v": vctrl, "vc1_release_v": vc1, "release_s": opened, "stop_s": stop,
              "step_s": step, "points": points, "points_taken": taken or 0,
              "edge_s": measured["edge_s"], "phase_s": measured["phase_s"], "model_phase_s": predicted["phase_s"],
              "cycle_s": measured["edge_s"][skipped:], "frequency_hz": measured["frequency_hz"],
              "model_frequency_hz": predicted["frequency_hz"],
              "vctrl_v": vctrl_measured + vctrl, "model_vctrl_v": vctrl_model + vctrl,
              "time_s": grid, "vctrl_wave_v": np.interp(grid, t, data["v(vctrl)"]),
              "freq_error_pct": errors["frequency"], "phase_error_pct": errors["phase"],
              "vctrl_error_pct": errors["vctrl"], "settle_s": settle_s, "model_settle_s": settle_model_s,
              "tail_phase_s": tail_phase, "tail_ppm": tail_ppm, "vband_release_v": vband[0], "vband_end_v": vband[1],
              "wall_s": wall_s, "ngspice_s": ngspice_s}
    np.savez_compressed(corner.folder / RECORD, **record)
    note("wall time", f"{wall_s / 60:.1f} min, ngspice {ngspice_s / 60:.1f} min")
    if settled is None:
        raise MeasureError(f"the transistor loop had not settled by {stop * 1e6:.2f} us")
