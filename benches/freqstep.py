"""The frequency step on transistors against the model"""

import os
import re
import time
from datetime import datetime, timezone

import numpy as np

from benches import blocks, measure, ngspice, ringnet
from benches.bench import TOP, bits, figure, includes, note, simulate
from benches.loopbench import (
    HELD_WINDOW_S, RELEASE_AFTER_REF_S, RELEASE_S, RUN_MARGIN, SECONDS_PER_POINT, T_REF, WINDOW_CYCLES, edges_of, settled_from, transistor_deck,
)
from benches.measure import MeasureError
from model import loop, pump_table, timeloop
from model.params import LEVELS, level_divide, level_hz

LIMIT_PCT = 20.0
STEPS_PER_CYCLE = 50
MODEL_CYCLES = 400
TAIL_CYCLES = WINDOW_CYCLES + 2
SMOKE_VARIABLE = "FREQSTEP_SMOKE_US"
VBAND_VARIABLE = "FREQSTEP_VBAND"
VBAND_CHOICES = ("rest", "running")
LINE_PROBE_S = 150e-9
LINE_PROBE_FROM_S = 50e-9
LINE_PROBE_STEPS = 50
FILTER_PROBE_A = 100e-9
BYPASS_VARIABLE = "FREQSTEP_BYPASS"
BYPASS_LINE = ".option klu bypass=1"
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


def mean_over_cycles(t, value, edges):
    """Mean of a waveform over the whole cycles between the first and the last edge."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.ndim != 1 or value.shape != t.shape or t.size < 2:
        raise MeasureError(f"time has {t.shape} points, values have {value.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(value)) and np.all(np.isfinite(edges))):
        raise MeasureError("NaN or infinity in the waveform or its edges")
    if np.any(np.diff(t) <= 0) or np.any(np.diff(edges) <= 0):
        raise MeasureError("time or edges not strictly increasing")
    if edges.size < 2 or edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError(f"{edges.size} edges inside the waveform, two or more needed")

    # integrate over the cycles, the end points interpolated
    inside = (t > edges[0]) & (t < edges[-1])
    times = np.concatenate(([edges[0]], t[inside], [edges[-1]]))
    values = np.interp(times, t, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (edges[-1] - edges[0]))


def running_level(fitted, drawn, resistance):
    """The band gate's level with the ring running: the drawn current (out of vband) across the filter."""
    try:
        values = np.array([fitted, drawn, resistance], dtype=float)
    except (TypeError, ValueError):
        values = np.array([np.nan])
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"vband {fitted}, current {drawn} or resistance {resistance} is not a number")
    if resistance <= 0:
        raise MeasureError(f"filter resistance {resistance} ohm is not positive")
    return float(fitted - drawn * resistance)


def line_probe_deck(corner, band, vctrl, vband, divide, frequency, name):
    """The ring with its buffers and divider at a fixed vctrl, its band lines held by an ideal source.

    The bias's own vband is left on its filter, where two operating points read the filter's
    resistance as the ring would see it.
    """
    vdd = corner.vdd

    # bring the ring's band lines out apart from the filter
    subckt, ports, nodes = blocks.ring_top(TOP.read_text())
    lines = subckt.splitlines()
    rings = [n for n, line in enumerate(lines) if line.split() and line.split()[-1] == "lynpll_ring"]
    if len(rings) != 1:
        raise MeasureError(f"{len(rings)} lynpll_ring in the ring cut, one expected")
    fields = lines[rings[0]].split()
    ring_ports = ringnet.subckt_of(ringnet.read_subckts(corner.netlist.read_text()), "lynpll_ring").ports
    if len(fields) - 2 != len(ring_ports):
        raise MeasureError(f"lynpll_ring takes {len(ring_ports)} nets, the cut gives {len(fields) - 2}")
    nets = fields[1:-1]
    nets[ring_ports.index("vband")] = "band_lines"
    lines[rings[0]] = " ".join([fields[0], *nets, fields[-1]])
    filtered = nodes["vband"]
    extra = [net for net in ("band_lines", filtered) if net not in ports]
    lines[0] = lines[0] + " " + " ".join(extra)
    ports = ports + extra
    instance = " ".join("0" if port == "vss" else port for port in ports)

    # static inputs, the divider running as after release
    levels = {"en_bias": 1, "en_ring": 1, "rstb": 1}
    levels.update({f"b{index}": bit for index, bit in enumerate(bits(band, 3))})
    levels.update({f"p{index}": bit for index, bit in enumerate(bits(divide - 8, 3))})
    sources = "\n".join(blocks.held(node, vdd, level) for node, level in levels.items() if node in ports)
    loads = "\n".join(f"Cph{k} ph{k} 0 50f" for k in range(8) if f"ph{k}" in ports)
    step = 1 / (LINE_PROBE_STEPS * frequency)
    return f"""* lynpll band lines of the running ring, band {band}, {corner.name}
{includes(corner, [])}
{chr(10).join(lines)}
xdut {instance} model_ring_top
{loads}
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vvctrl vctrl 0 {vctrl:.6g}
Vlines band_lines 0 {vband:.6g}
Ifilter {filtered} 0 dc 0
{sources}
.ic {" ".join(f"v(xdut.r{k})={vdd if k < 4 else 0}" for k in range(8))}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "filter at rest $&v({filtered})"
alter ifilter dc={FILTER_PROBE_A:g}
op
echo "filter loaded $&v({filtered})"
alter ifilter dc=0
save v(ph0) i(vlines)
tran {step:.4g} {LINE_PROBE_S:g} 0 {step:.4g}
wrdata {name}.txt v(ph0) i(vlines)
rusage time tranpoints
.endc
.end
"""


def without_bypass(deck):
    """The deck with device bypass off.

    Bypass skips a device's update while its terminals move little, and the charge so lost on
    the band gate's high-impedance node reads as a current of tens of nA out of vband.
    """
    if deck.count(BYPASS_LINE) != 1:
        raise MeasureError(f"the deck holds {deck.count(BYPASS_LINE)} lines of {BYPASS_LINE!r}, one expected")
    return deck.replace(BYPASS_LINE, ".option klu bypass=0")


def echoed(log, label):
    found = re.findall(rf"(?m)^{label} (\S+)\s*$", log)
    if len(found) != 1:
        raise MeasureError(f"the probe printed {len(found)} lines of {label!r}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"the probe printed {label!r} as {found[0]!r}, not a number") from None


def band_line_probe(corner, band, vctrl, vband, divide, frequency, bypass=True):
    """Current that the running ring's band lines draw from vband, and the level it settles vband at."""
    name = f"band_lines_b{band}"
    deck = line_probe_deck(corner, band, vctrl, vband, divide, frequency, name)
    log = simulate(corner, name, deck if bypass else without_bypass(deck), 1800)
    rest = echoed(log, "filter at rest")
    loaded = echoed(log, "filter loaded")
    resistance = (rest - loaded) / FILTER_PROBE_A
    data = ngspice.read_wrdata(corner.folder / f"{name}.txt")
    (corner.folder / f"{name}.txt").unlink()
    ph0 = measure.crossings(data["time"], data["v(ph0)"], corner.vdd / 2, "rise")
    ph0 = ph0[ph0 >= LINE_PROBE_FROM_S]

    # a source's current is positive into its positive node, so the lines draw its negative
    drawn = -mean_over_cycles(data["time"], data["i(vlines)"], ph0)
    level = running_level(vband, drawn, resistance)
    middle = ph0.size // 2
    halves = [-mean_over_cycles(data["time"], data["i(vlines)"], part) for part in (ph0[:middle + 1], ph0[middle:])]
    note(f"band lines, band {band}",
         f"{drawn * 1e9:+.2f} nA drawn at vband {vband:.4f} V and vctrl {vctrl:.4f} V over "
         f"{ph0.size - 1} cycles at {measure.mean_frequency(ph0) / 1e6:.1f} MHz ({halves[0] * 1e9:+.2f} and "
         f"{halves[1] * 1e9:+.2f} nA over each half); the filter reads "
         f"{resistance / 1e6:.3f} MOhm, vband at rest {rest:.4f} V, so vband settles at {level:.4f} V with the ring running")
    return {"band": band, "drawn_a": drawn, "resistance_ohm": resistance, "rest_v": rest, "level_v": level}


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

    # start vband at rest, or where the running ring's band lines hold it
    start = os.environ.get(VBAND_VARIABLE, "rest")
    if start not in VBAND_CHOICES:
        raise MeasureError(f"{VBAND_VARIABLE} = {start!r}: expected one of {', '.join(VBAND_CHOICES)}")
    bypass = os.environ.get(BYPASS_VARIABLE, "1")
    if bypass not in ("0", "1"):
        raise MeasureError(f"{BYPASS_VARIABLE} = {bypass!r}: expected 0 or 1")
    bypass = bypass == "1"
    note("device bypass", "on" if bypass else f"off ({BYPASS_VARIABLE} = 0)")
    lines = None
    if start == "running":
        lines = band_line_probe(corner, point["band"], point["vlock"], params.vmid, point["divide"], point["target"],
                                bypass)
        figure("band_lines_na", lines["drawn_a"] * 1e9)
        figure("band_filter_mohm", lines["resistance_ohm"] / 1e6)
        figure("vband_running_v", lines["level_v"])
    note("vband start", "the bias's own level" if lines is None else
         f"{lines['level_v']:.4f} V, where the running ring holds it ({VBAND_VARIABLE} = running)")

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
    deck = transistor_deck(corner, point, params.vmid, RELEASE_S, ref_delay, stop, SAVES, "loop_freqstep", step)
    if lines is not None:
        filtered = blocks.ring_top(TOP.read_text())[2]["vband"]
        deck = deck.replace("\n.control\n", f"\n.ic v(xdut.{filtered})={lines['level_v']:.6g}\n\n.control\n", 1)
    if not bypass:
        deck = without_bypass(deck)
    log = simulate(corner, "loop_freqstep", deck, limit)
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
              "wall_s": wall_s, "ngspice_s": ngspice_s, "vband_start": start,
              "bypass": int(bypass)}
    if lines is not None:
        record.update({"band_lines_a": lines["drawn_a"], "band_filter_ohm": lines["resistance_ohm"],
                       "vband_running_v": lines["level_v"]})
    np.savez_compressed(corner.folder / RECORD, **record)
    note("wall time", f"{wall_s / 60:.1f} min, ngspice {ngspice_s / 60:.1f} min")
    if settled is None:
        raise MeasureError(f"the transistor loop had not settled by {stop * 1e6:.2f} us")
