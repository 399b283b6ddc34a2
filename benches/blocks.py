"""Block decks of the model bench and their fits"""

import os
import re
import time

import numpy as np
from scipy.interpolate import PchipInterpolator, make_smoothing_spline

from benches import measure, ngspice, ringnet
from benches.bench import TOP, bits, includes, inverter_pair, note
from benches.measure import MeasureError
from model.params import BANDS, CODES, F_REF, Params

GRID_STEP_V = 0.01
RAMP_CORNER_V = 0.1
WINDOW_STEP_V = 0.08
OUTSIDE_STEP_V = 0.3
WINDOW_MARGIN_V = 0.05
# A ramp over the window alone holds about ten cycles at WINDOW_STEP_V, too few for the
# spline; at this step it holds about 25, and still runs in a few seconds a band.
WINDOW_ONLY_STEP_V = 0.03
FIRST_BAND_SHAPE = ((0.0, 1.0), (0.75, 0.6), (1.1, 0.39), (1.8, 0.36))
FIRST_BAND_RATIO = 1.3
PROBE_V = 0.0
PROBE_S = 12e-9
PROBE_GUESS_HZ = 600e6
# At 20 steps a cycle each period carried 0.1 to 0.5% of integration noise, which put up to
# 8% into the fitted gain. At 40 the ramp takes as long, because the simulator rejects fewer
# steps, and each period is good to about 0.05%, so the ramp can spend fewer cycles.
STEPS_PER_CYCLE = 40
# The hold at the ramp's start keeps about three whole cycles after the start-up, which the
# fit skips. The drawn ring's first two cycles at 0 V ran 28% and 5% fast in band 3 at ff and
# -40 C, so the skip covers 2.5 cycles.
START_CYCLES = 6.5
END_CYCLES = 1.5
SETTLE_CYCLES = 2.5
FIT_POINTS = 8
FIT_RESIDUAL_MAX = 0.03
PUMP_STEP_V = 0.2
PUMP_STAIR_S = 250e-9
PUMP_RAMP_S = 2e-9
PUMP_AVERAGE_S = 100e-9
PUMP_STEP_S = 10e-9
PUMP_FLOOR = 0.02
FILTER_HZ = (1e5, 3e5, 1e6)
DRIVE_OHM = 300
EDGE_S = 80e-12
PRESET_HOLD_S = 300e-9
PRESET_TOLERANCE_V = 0.01
# the noise estimate takes its divider delay from this run, which is the top level's
DIVIDER_RUNS = ((15, 750e6),)
LOCKWIN_S = 85e-12

# blocks that load the ring in lynpll_top, and the ports that the ring deck drives
RING_LOAD = {"lynpll_bias", "lynpll_ring", "lynpll_obuf", "lynpll_div", "lynpll_div_clkin"}
RING_DRIVEN = {"en_bias", "en_ring", "b0", "b1", "b2", "p0", "p1", "p2", "rstb", "vctrl", "vdd", "vddr", "vss"}
RING_OUTPUTS = {f"ph{k}" for k in range(8)} | {"fb", "q4"}

DRIVER = inverter_pair("model_drv")

# the pump's reference diode, the load of the bias block's ib
IB_LOAD = "XMibload {ib} {ib} {vss} {vss} sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def step_source(name, node, vdd, changes, start=0.0):
    """A digital input through a kit inverter pair, fed from a source with real edges.

    changes lists (time, level) after the start level; two inversions keep the polarity.
    """
    points = [(0.0, vdd * start)]
    level = start
    for when, new in changes:
        points += [(when, vdd * level), (when + EDGE_S, vdd * new)]
        level = new
    return (f"V{name} {name}_src 0 {pwl(points)}\n"
            f"R{name} {name}_src {name}_in {DRIVE_OHM}\n"
            f"x{name} {name}_in {node} vdd 0 model_drv")


def held(node, vdd, level):
    """A static input through the source impedance."""
    return f"V{node} {node}_src 0 {vdd * level}\nR{node} {node}_src {node} {DRIVE_OHM}"


def simulate(corner, name, text, timeout_s):
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    started = time.time()
    log = ngspice.run(deck, corner.folder / f"{name}.log", timeout_s)
    return log, time.time() - started


def window_levels(log, name):
    """vbot, vmid and vtop as the deck echoed them from its operating point."""
    found = re.findall(r"(?m)^levels (\S+) (\S+) (\S+)\s*$", log)
    if len(found) != 1:
        raise MeasureError(f"{name}: {len(found)} lines of window levels in the log, one expected")
    try:
        levels = tuple(float(value) for value in found[0])
    except ValueError:
        raise MeasureError(f"{name}: window levels {found[0]} are not numbers") from None
    if not 0 < levels[0] < levels[1] < levels[2]:
        raise MeasureError(f"{name}: window levels {levels} do not rise")
    return levels


# ---- ring ----

def ring_top(top_text):
    """lynpll_top cut to the bias, ring, buffers, divider and wire loads, so that vctrl can be forced.

    Returns the subcircuit text, its ports and the bias instance's nodes by port name.
    """
    text = re.sub(r"\n\+", " ", top_text)
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt lynpll_top ")]
    if len(starts) != 1:
        raise MeasureError("lynpll_top not found once in the top-level netlist")
    start = starts[0]
    ends = [n for n in range(start + 1, len(lines)) if lines[n].lower().startswith(".ends")]
    if not ends:
        raise MeasureError("lynpll_top has no .ends")
    ports = lines[start].split()[2:]

    # keep the ring's loads and every wire capacitor
    kept = []
    for line in lines[start + 1:ends[0]]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind == "c" or (kind == "x" and fields[-1] in RING_LOAD):
            kept.append(line)
    cells = [line.split()[-1] for line in kept if line[0].lower() == "x"]
    for cell, least in (("lynpll_bias", 1), ("lynpll_ring", 1), ("lynpll_obuf", 8), ("lynpll_div", 1)):
        if cells.count(cell) < least:
            raise MeasureError(f"lynpll_top holds {cells.count(cell)} {cell}, {least} or more expected")

    # name the bias nodes, since its ib output leaves the cut and needs the pump's diode
    bias = next(line.split() for line in kept if line.split()[-1] == "lynpll_bias")
    bias_ports = ["en", "ib", "vband", "vbot", "vmid", "vtop", "vdd", "vddr", "vss"]
    if len(bias) - 2 != len(bias_ports):
        raise MeasureError(f"lynpll_bias takes {len(bias) - 2} nodes in lynpll_top, {len(bias_ports)} expected")
    nodes = dict(zip(bias_ports, bias[1:-1]))

    # keep only the ports that the cut still uses
    used = {node for line in kept for node in line.split()[1:]}
    ports = [port for port in ports if port in used]
    unknown = sorted(set(ports) - RING_DRIVEN - RING_OUTPUTS)
    if unknown:
        raise MeasureError(f"lynpll_top's ring loads use ports that the ring deck does not drive: {unknown}")
    body = "\n".join(kept)
    load = IB_LOAD.format(ib=nodes["ib"], vss=nodes["vss"])
    subckt = f".subckt model_ring_top {' '.join(ports)}\n{body}\n{load}\n.ends model_ring_top\n"
    return subckt, ports, nodes


def ramp_schedule(guess, high, vbot, vtop, low=0.0, window_step=WINDOW_STEP_V):
    """Control ramp from low (0 V) to high (vdd) that spends about one ring cycle on each voltage step.

    guess(v) is the expected frequency; the step is window_step inside the window and
    OUTSIDE_STEP_V elsewhere. Returns the PWL points and the expected frequency at vbot,
    which sets the time step: cycles below vbot take fewer steps, since only acquisition
    reads the curve there.
    """
    points = [(0.0, low)]
    t = START_CYCLES / guess(low)
    points.append((t, low))
    # Each corner of the ramp is a breakpoint that the simulator must land on, so the rate
    # is summed over 10 mV pieces but placed as corners every RAMP_CORNER_V only.
    grid = np.append(np.arange(low, high - GRID_STEP_V / 2, GRID_STEP_V), high)
    every = int(round(RAMP_CORNER_V / GRID_STEP_V))
    for index, (start, end) in enumerate(zip(grid[:-1], grid[1:]), start=1):
        middle = 0.5 * (start + end)
        inside = vbot - WINDOW_MARGIN_V <= middle <= vtop + WINDOW_MARGIN_V
        step = window_step if inside else OUTSIDE_STEP_V
        t += (end - start) / (step * guess(middle))
        if index % every == 0 or index == grid.size - 1:
            points.append((t, float(end)))
    t += END_CYCLES / guess(high)
    points.append((t, high))
    return points, guess(vbot)


def ring_circuit(corner, subckt, ports, nodes, levels=None):
    """The ring's cut with its loads, for a session that sets the band and the ramp of each run.

    With levels (vbot, vmid, vtop from an operating point) each run starts from the ring's
    resting state with en high, as the loop bench does, and with the bias levels held there.
    At ff and -40 C the transient's own starting point left vmid at 1.75 V, above vtop, and
    vband near 0.18 V behind its 41 pF, so bands 1 to 7 ran 1.4 to 2.2 times too fast.
    Without levels the circuit is for that operating point only.
    """
    vdd = corner.vdd
    held_levels = {"en_bias": 1, "en_ring": 1, "p0": 0, "p1": 0, "p2": 0, "rstb": 0, "b0": 0, "b1": 0, "b2": 0}
    sources = "\n".join(held(node, vdd, level) for node, level in held_levels.items() if node in ports)
    instance = " ".join("0" if port == "vss" else port for port in ports)
    loads = "\n".join(f"Cph{k} ph{k} 0 50f" for k in range(8) if f"ph{k}" in ports)
    start = ""
    if levels is not None:
        kick = [f"v(xdut.r{k})={vdd if k < 4 else 0}" for k in range(8)]
        kick += [f"v(xdut.{nodes[name]})={value:.6g}" for name, value in zip(("vbot", "vmid", "vtop"), levels)]
        kick.append(f"v(xdut.{nodes['vband']})={levels[1]:.6g}")
        start = ".ic " + " ".join(kick)
    return f"""* lynpll ring at {corner.name}
{includes(corner, [], bypass=False)}
{subckt}
xdut {instance} model_ring_top
{loads}
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vvctrl vctrl 0 pwl(0 0 1 0)
{sources}
{start}
.end
"""


def ring_run(corner, ports, nodes, band, schedule, f_step, name):
    """Session commands of one ramp: the band bits, the ramp, the run and its data file."""
    step = 1 / (STEPS_PER_CYCLE * f_step)
    stop = schedule[-1][0]
    commands = [f"alter vb{index} dc={corner.vdd * bit:g}" for index, bit in enumerate(bits(band, 3))
                if f"b{index}" in ports]
    # the levels come from an operating point of their own, which the initial conditions
    # do not hold
    commands += ["op", f'echo "levels {level_values(nodes)}"', "destroy all",
                 "alter @vvctrl[pwl] = [ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in schedule) + " ]",
                 f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                 f"wrdata {name}.txt v(xdut.r0) v(xdut.r4) v(vctrl)",
                 "destroy all"]
    return commands


def cycle_points(t, positive, negative, vctrl, settle_s):
    """Frequency of every ring cycle after settle_s, against the control voltage at its middle."""
    edges = measure.differential_edges(t, positive, negative, "rise")
    edges = edges[edges > settle_s]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} ring edge(s) after {settle_s * 1e9:.2f} ns, the ring did not run")
    middle = 0.5 * (edges[1:] + edges[:-1])
    return np.interp(middle, t, vctrl), 1.0 / np.diff(edges)


def fit_curve(volts, freq, grid):
    """Fit one band's cycle points with a smoothing spline and return the curve on the grid.

    The spline's smoothing comes from generalised cross-validation, since each cycle's
    period carries 0.1 to 0.4% of integration noise at 20 steps a cycle. Cycles at one
    voltage (the holds at 0 V and vdd) are merged. Frequency cannot rise with vctrl, so the
    fitted curve is held non-increasing; the flat end near vdd is where that acts.
    Returns the curve and the largest relative residual of a cycle.
    """
    volts = np.asarray(volts, dtype=float)
    freq = np.asarray(freq, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if volts.ndim != 1 or volts.shape != freq.shape:
        raise MeasureError("cycle voltages and frequencies do not pair up")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freq)) and np.all(freq > 0)):
        raise MeasureError("cycle points hold NaN, infinity or a frequency that is not positive")
    merged, index = np.unique(volts, return_inverse=True)
    if merged.size < FIT_POINTS:
        raise MeasureError(f"{merged.size} distinct control voltages, {FIT_POINTS} or more needed for the fit")
    if grid[0] < merged[0] - 0.03 or grid[-1] > merged[-1] + 0.03:
        raise MeasureError(f"cycles span {merged[0]:.3f} to {merged[-1]:.3f} V, "
                           f"short of the grid {grid[0]:.3f} to {grid[-1]:.3f} V")
    counts = np.bincount(index)
    mean = np.bincount(index, freq) / counts

    # fit a normalised curve, weighing a merged point by its cycles
    scale = float(np.median(mean))
    try:
        spline = make_smoothing_spline(merged, mean / scale, w=counts)
    except ValueError as error:
        raise MeasureError(f"the tuning curve's spline fit failed: {error}") from None
    residual = float(np.max(np.abs(scale * spline(volts) / freq - 1)))
    fitted = np.minimum.accumulate(scale * spline(grid))
    return fitted, residual


def ring_guess(previous, grid, ratio):
    """Expected frequency against vctrl: the band below scaled by ratio, or for band 0 the
    usual shape of its curve scaled to ratio Hz at PROBE_V."""
    if previous is None:
        volts, shape = zip(*FIRST_BAND_SHAPE)
        return lambda at: ratio * float(np.interp(at, volts, shape))
    curve = PchipInterpolator(grid, previous * ratio)
    return lambda volts: float(curve(volts))


def probe_ring(corner, session, ports, nodes):
    """Band 0's frequency at PROBE_V from a short run, to pace its ramp, and the window levels.

    Band 0 runs from about 130 MHz (ss) to 890 MHz (ff) at the ends of its ramp, so a
    ramp paced on a fixed guess would spend up to twice the cycles it needs. The probe
    sits at 0 V, where the band runs fastest, so that a short run holds several cycles.
    """
    schedule = [(0.0, PROBE_V), (PROBE_S, PROBE_V)]
    printed = session.run(ring_run(corner, ports, nodes, 0, schedule, PROBE_GUESS_HZ, "ring_probe"), 300)
    levels = window_levels(printed, "ring probe")
    data = ngspice.read_wrdata(corner.folder / "ring_probe.txt")
    _, freq = cycle_points(data["time"], data["v(xdut.r0)"], data["v(xdut.r4)"], data["v(vctrl)"], PROBE_S / 3)
    (corner.folder / "ring_probe.txt").unlink()
    return float(np.mean(freq)), levels


def window_span(levels, vdd):
    """The window with its margin, on the grid's steps and inside 0 V to vdd."""
    low = np.floor((levels[0] - WINDOW_MARGIN_V) / GRID_STEP_V) * GRID_STEP_V
    high = np.ceil((levels[2] + WINDOW_MARGIN_V) / GRID_STEP_V) * GRID_STEP_V
    return round(max(float(low), 0.0), 6), round(min(float(high), vdd), 6)


def measure_ring(corner, window_only=False):
    """Every band's tuning curve and the window levels.

    The curves run from 0 V to vdd, or with window_only over the window and its margin only,
    which is all that calibration reads.
    """
    subckt, ports, nodes = ring_top(TOP.read_text())
    started = time.time()
    with ngspice.Session(corner.folder, "ring_op", ring_circuit(corner, subckt, ports, nodes), 300) as session:
        levels = window_levels(session.run(["op", f'echo "levels {level_values(nodes)}"'], 300), "ring operating point")
    with ngspice.Session(corner.folder, "ring", ring_circuit(corner, subckt, ports, nodes, levels), 300) as session:
        levels, grid, curves = ring_ramps(corner, session, ports, nodes, window_only)
    return levels, grid, curves, time.time() - started


def level_values(nodes):
    """ngspice's text of vbot, vmid and vtop at the bias instance."""
    return " ".join(f"$&v(xdut.{nodes[level]})" for level in ("vbot", "vmid", "vtop"))


def ring_ramps(corner, session, ports, nodes, window_only):
    """The probe, then one ramp a band, each paced on the band below."""
    probe, levels = probe_ring(corner, session, ports, nodes)
    low, high = window_span(levels, corner.vdd) if window_only else (0.0, corner.vdd)
    grid = np.round(np.arange(low, high + GRID_STEP_V / 2, GRID_STEP_V), 6)
    grid[-1] = high
    note("band 0", f"{probe / 1e6:.1f} MHz at {PROBE_V} V in a {PROBE_S * 1e9:.0f} ns run, which paces its ramp")
    curves = []
    for band in range(BANDS):
        if band == 0:
            guess = ring_guess(None, grid, probe)
        else:
            ratio = FIRST_BAND_RATIO if band == 1 else float(np.median(curves[-1] / curves[-2]))
            guess = ring_guess(curves[-1], grid, ratio)
        schedule, f_step = ramp_schedule(guess, high, levels[0], levels[2], low,
                                         WINDOW_ONLY_STEP_V if window_only else WINDOW_STEP_V)
        started = time.time()
        printed = session.run(ring_run(corner, ports, nodes, band, schedule, f_step, f"ring_{band}"), 600)
        spent = time.time() - started
        band_levels = window_levels(printed, f"ring band {band}")
        data = ngspice.read_wrdata(corner.folder / f"ring_{band}.txt")
        if max(abs(a - b) for a, b in zip(levels, band_levels)) > 1e-3:
            raise MeasureError(f"window levels moved with the band: {levels} against {band_levels}")

        # The holds at either end hold the middle of a cycle for a guess up to 20% high.
        settle = SETTLE_CYCLES / guess(low)
        volts, freq = cycle_points(data["time"], data["v(xdut.r0)"], data["v(xdut.r4)"], data["v(vctrl)"], settle)
        fitted, residual = fit_curve(volts, freq, grid)
        if residual > FIT_RESIDUAL_MAX:
            raise MeasureError(f"band {band}: a ring cycle lies {100 * residual:.2f}% off the fitted curve")
        inside = volts[(volts >= levels[0]) & (volts <= levels[2])]
        note(f"band {band}", f"{volts.size} cycles, {inside.size} inside the window, "
             f"{fitted[0] / 1e6:.1f} to {fitted[-1] / 1e6:.1f} MHz, fit within {100 * residual:.2f}%, "
             f"{spent:.1f} s")
        curves.append(fitted)
        (corner.folder / f"ring_{band}.txt").unlink()
    return levels, grid, np.array(curves)


# ---- pump ----

def pump_points(vdd):
    return np.round(np.arange(PUMP_STEP_V, vdd - PUMP_STEP_V / 2, PUMP_STEP_V), 6)


def pump_schedule(points):
    """vctrl stairs up with up asserted, then down with dn asserted.

    The first stair is held twice, so that the run settles from its operating point before
    the first reading. Returns the PWL of vctrl, the time at which up hands over to dn, and
    the averaging window of every stair in the order of the stairs.
    """
    stairs = [points[0]] + list(points) + list(points[::-1])
    wave = [(0.0, stairs[0])]
    windows = []
    t = 0.0
    for index, volts in enumerate(stairs):
        if index:
            wave += [(t, stairs[index - 1]), (t + PUMP_RAMP_S, volts)]
            end = t + PUMP_STAIR_S - PUMP_RAMP_S
            windows.append((end - PUMP_AVERAGE_S, end))
        t += PUMP_STAIR_S
    wave.append((t, stairs[-1]))
    return wave, (len(points) + 1) * PUMP_STAIR_S, windows


def pump_deck(corner, points):
    """The pump on forced control voltages, one transient for each code.

    A DC sweep of this deck takes about a hundred Newton iterations a point and now and
    then lands on a wrong operating point without a warning, so the currents are read from
    stairs in a transient instead. Each stair is long against the pump mirror's gate,
    which a step of vctrl kicks through the sinks' drains, and its current is averaged.
    vc1 is forced with vctrl, so that the filter carries no current.
    """
    vdd = corner.vdd
    wave, handover, windows = pump_schedule(points)
    stop = windows[-1][1]
    up = pwl([(0.0, vdd), (handover, vdd), (handover + EDGE_S, 0.0)])
    down = pwl([(0.0, 0.0), (handover, 0.0), (handover + EDGE_S, vdd)])
    controls = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap", "op",
                'echo "levels $&v(vbot) $&v(vmid) $&v(vtop)"', "destroy all"]
    for code in range(CODES):
        controls += [f"alter vi{index} dc={vdd * bit}" for index, bit in enumerate(bits(code, 4))]
        controls += [f"tran {PUMP_STEP_S:.3g} {stop:.6g} 0 {PUMP_STEP_S:.3g}",
                     f"wrdata pump_{code}.txt i(vforce)", "destroy all"]
    statics = {"en": 1, "preset": 0, "psel0": 0, "psel1": 0}
    sources = "\n".join(held(node, vdd, level) for node, level in statics.items())
    codes = "\n".join(f"Vi{index} i{index}_src 0 0\nRi{index} i{index}_src i{index} {DRIVE_OHM}"
                      for index in range(4))
    body = "\n".join(controls)
    return f"""* lynpll pump currents at {corner.name}
{includes(corner, [], bypass=False)}
xbias en ib vband vbot vmid vtop vdd vddr 0 lynpll_bias
xcp up upb dn dnb i0 i1 i2 i3 preset psel0 psel1 vbot vmid vtop ib vctrl vc1 vdd 0 lynpll_cp
xlf vctrl vc1 vddr 0 lynpll_lf
Vforce vctrl 0 {pwl(wave)}
Vforce1 vc1 0 {pwl(wave)}
Vup up_src 0 {up}
Rup up_src up {DRIVE_OHM}
Vupb upb_src 0 {down}
Rupb upb_src upb {DRIVE_OHM}
Vdn dn_src 0 {down}
Rdn dn_src dn {DRIVE_OHM}
Vdnb dnb_src 0 {up}
Rdnb dnb_src dnb {DRIVE_OHM}
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
{sources}
{codes}

.control
{body}
.endc
.end
"""


def stair_means(t, current, windows):
    """Time-weighted mean of a current over each window."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    means = []
    for start, stop in windows:
        if start < t[0] or stop > t[-1] + 1e-12:
            raise MeasureError(f"stair {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the run")
        stop = min(stop, t[-1])
        inside = (t > start) & (t < stop)
        grid = np.concatenate(([start], t[inside], [stop]))
        values = np.interp(grid, t, current)
        means.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start)))
    return np.array(means)


def pump_span(volts, up, dn, vbot, vtop):
    """Widest run of sweep points around the window where every code's current is usable.

    A current under PUMP_FLOOR of its code's value at the window centre counts as gone:
    the pump has run out of headroom there. Returns a boolean mask of the kept points.
    """
    volts = np.asarray(volts, dtype=float)
    centre = 0.5 * (vbot + vtop)
    usable = np.ones(volts.size, dtype=bool)
    for table in (up, dn):
        table = np.asarray(table, dtype=float)
        if table.shape != (CODES, volts.size) or not np.all(np.isfinite(table)):
            raise MeasureError(f"pump table of shape {table.shape} does not match {CODES} codes by {volts.size} points")
        at_centre = np.array([np.interp(centre, volts, row) for row in table])
        if np.any(at_centre <= 0):
            raise MeasureError("a pump current at the window centre is not positive")
        usable &= np.all(table >= PUMP_FLOOR * at_centre[:, None], axis=0)
    inside = (volts >= vbot) & (volts <= vtop)
    if not np.any(inside) or not np.all(usable[inside]):
        raise MeasureError("a pump current falls under its floor inside the window")
    first = np.nonzero(inside)[0][0]
    low = first
    while low > 0 and usable[low - 1]:
        low -= 1
    high = np.nonzero(inside)[0][-1]
    while high < volts.size - 1 and usable[high + 1]:
        high += 1
    mask = np.zeros(volts.size, dtype=bool)
    mask[low:high + 1] = True
    return mask


def measure_pump(corner, levels):
    points = pump_points(corner.vdd)
    _, _, windows = pump_schedule(points)
    log, spent = simulate(corner, "pump", pump_deck(corner, points), 600)
    pump_levels = window_levels(log, "pump")
    if max(abs(a - b) for a, b in zip(levels, pump_levels)) > 2e-3:
        raise MeasureError(f"window levels differ between the ring and pump decks: {levels} against {pump_levels}")
    up, dn = [], []
    for code in range(CODES):
        path = corner.folder / f"pump_{code}.txt"
        data = ngspice.read_wrdata(path)
        if "i(vforce)" not in data:
            raise MeasureError(f"{path.name}: current column missing")
        means = stair_means(data["time"], data["i(vforce)"], windows)

        # up sinks from vctrl, so the forcing source delivers it and reads negative; dn
        # comes back down the stairs
        up.append(-means[:points.size])
        dn.append(means[points.size:][::-1])
        path.unlink()
    up = np.array(up)
    dn = np.array(dn)
    mask = pump_span(points, up, dn, levels[0], levels[2])
    return points[mask], up[:, mask], dn[:, mask], spent


# ---- filter ----

def filter_deck(corner, vmid):
    vdd = corner.vdd
    points = " ".join(f"{hz:g}" for hz in FILTER_HZ)
    return f"""* lynpll filter admittances at {corner.name}
{includes(corner, [], bypass=False)}
* vctrl driven with vc1 held, and vc1 driven with vctrl held
xlfa vctrl_a vc1_a vddr 0 lynpll_lf
Va vctrl_a 0 dc {vmid} ac 1
Vah vc1_a 0 dc {vmid}
xlfb vctrl_b vc1_b vddr 0 lynpll_lf
Vb vc1_b 0 dc {vmid} ac 1
Vbh vctrl_b 0 dc {vmid}
Vddr vddr 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach hz {points}
  ac lin 1 $hz $hz
  let ga = real(-i(va))
  let ba = imag(-i(va))
  let gb = real(-i(vb))
  let bb = imag(-i(vb))
  echo "admittance $hz $&ga $&ba $&gb $&bb"
  destroy all
end
.endc
.end
"""


def fit_filter(rows):
    """R, C1 and C2 from the admittances of the two filter nodes, each with the other held.

    rows holds (hz, real a, imag a, real b, imag b): node a is vctrl, whose admittance is
    1/R + j w C2, and node b is vc1, with 1/R + j w C1. The values at the middle frequency
    are returned with the largest spread over the frequencies, as a fraction.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 5 or rows.shape[0] < 1:
        raise MeasureError(f"filter admittances of shape {rows.shape}, rows of five expected")
    if not np.all(np.isfinite(rows)):
        raise MeasureError("filter admittances hold NaN or infinity")
    omega = 2 * np.pi * rows[:, 0]
    if np.any(omega <= 0):
        raise MeasureError("filter frequencies must be positive")
    conductance = 0.5 * (rows[:, 1] + rows[:, 3])
    if np.any(rows[:, 1] <= 0) or np.any(rows[:, 3] <= 0):
        raise MeasureError("filter conductance is not positive")
    r = 1 / conductance
    c2 = rows[:, 2] / omega
    c1 = rows[:, 4] / omega
    if np.any(c1 <= 0) or np.any(c2 <= 0):
        raise MeasureError("a filter capacitance is not positive")
    mismatch = np.abs(rows[:, 1] / rows[:, 3] - 1)
    if np.any(mismatch > 0.02):
        raise MeasureError(f"the resistor reads {100 * mismatch.max():.1f}% apart from its two ends")
    middle = rows.shape[0] // 2
    spread = max(float(np.ptp(values) / values[middle]) for values in (r, c1, c2))
    return float(r[middle]), float(c1[middle]), float(c2[middle]), spread


def measure_filter(corner, vmid):
    log, spent = simulate(corner, "filter", filter_deck(corner, vmid), 120)
    rows = [[float(value) for value in found] for found in
            re.findall(r"(?m)^admittance (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log)]
    if len(rows) != len(FILTER_HZ):
        raise MeasureError(f"filter: {len(rows)} admittance lines in the log, {len(FILTER_HZ)} expected")
    r, c1, c2, spread = fit_filter(rows)
    return r, c1, c2, spread, spent


# ---- detector ----

def pfd_deck(corner, vmid, edges):
    """Detector with ref and fb edges together, loaded by the pump on a held vctrl."""
    vdd = corner.vdd
    period = 1 / F_REF
    stop = edges * period
    clock = f"pulse(0 {vdd} {0.25 * period:.6g} {EDGE_S:.3g} {EDGE_S:.3g} {0.5 * period - EDGE_S:.6g} {period:.6g})"
    statics = {"en": 1, "rst": 0, "preset": 0, "psel0": 0, "psel1": 0, "i0": 0, "i1": 1, "i2": 1, "i3": 0}
    sources = "\n".join(held(node, vdd, level) for node, level in statics.items())
    return f"""* lynpll detector overlap at {corner.name}
{includes(corner, [], bypass=False)}
{DRIVER}
Vref ref_src 0 {clock}
Rref ref_src ref_in {DRIVE_OHM}
xdref ref_in ref vdd 0 model_drv
Vfb fb_src 0 {clock}
Rfb fb_src fb_in {DRIVE_OHM}
xdfb fb_in fb vdd 0 model_drv
xpfd ref fb rst up upb dn dnb vdd 0 lynpll_pfd
xbias en ib vband vbot vmid vtop vdd vddr 0 lynpll_bias
xcp up upb dn dnb i0 i1 i2 i3 preset psel0 psel1 vbot vmid vtop ib vctrl vc1 vdd 0 lynpll_cp
xlf vctrl vc1 vddr 0 lynpll_lf
Vhold vctrl 0 {vmid}
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
{sources}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 5p {stop:.6g} 0 50p
wrdata pfd.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
"""


def overlap_s(t, up, dn, level, after):
    """Time that up and dn are both high in the first pulse pair that starts after a time."""
    t = np.asarray(t, dtype=float)
    both = np.minimum(np.asarray(up, dtype=float), np.asarray(dn, dtype=float))
    rises = measure.crossings(t, both, level, "rise")
    falls = measure.crossings(t, both, level, "fall")
    rises = rises[rises > after]
    if rises.size == 0:
        raise MeasureError(f"up and dn are never high together after {after * 1e9:.3f} ns")
    later = falls[falls > rises[0]]
    if later.size == 0:
        raise MeasureError("up and dn never fall after they overlap")
    return float(later[0] - rises[0])


def measure_pfd(corner, vmid):
    edges = 2
    _, spent = simulate(corner, "pfd", pfd_deck(corner, vmid, edges), 300)
    data = ngspice.read_wrdata(corner.folder / "pfd.txt")
    half = corner.vdd / 2
    ref = measure.crossings(data["time"], data["v(ref)"], half, "rise")
    if ref.size != edges:
        raise MeasureError(f"detector: {ref.size} ref edges, {edges} expected")

    # The first edge pair starts the detector from rest, so the last one is taken.
    overlap = overlap_s(data["time"], data["v(up)"], data["v(dn)"], half, ref[-1] - 1e-9)
    (corner.folder / "pfd.txt").unlink()
    return overlap, spent


# ---- divider ----

def divider_deck(corner, divide, f_clock, release):
    vdd = corner.vdd
    period = 1 / f_clock
    stop = release + (divide + 3) * period
    half = 0.5 * period - 60e-12
    p = bits(divide - 8, 3)
    statics = {"p0": p[0], "p1": p[1], "p2": p[2], "rst": 1, "ref": 0}
    sources = "\n".join(held(node, vdd, level) for node, level in statics.items())
    return f"""* lynpll divider latency, N = {divide}, at {corner.name}
{includes(corner, [], bypass=False)}
{DRIVER}
* differential clock with 60 ps edges through the source impedance, into the phase buffer
Vclkp clkp_src 0 pulse(0 {vdd} 0 60p 60p {half:.6g} {period:.6g})
Vclkn clkn_src 0 pulse({vdd} 0 0 60p 60p {half:.6g} {period:.6g})
Rclkp clkp_src inp {DRIVE_OHM}
Rclkn clkn_src inn {DRIVE_OHM}
Cinp inp 0 3f
Cinn inn 0 3f
xbuf inp inn ph0 vdd 0 lynpll_obuf
Cph0 ph0 0 50f
{step_source("rstb", "rstb", vdd, [(release, 1)])}
xdiv ph0 p0 p1 p2 rstb fb q4 vdd 0 lynpll_div
xpfd ref fb rst up upb dn dnb vdd 0 lynpll_pfd
Cq4 q4 0 5f
Vdd vdd 0 {vdd}
{sources}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran {period / 40:.4g} {stop:.6g} 0 {period / 40:.4g}
wrdata divider_{divide}.txt v(ph0) v(rstb) v(fb)
.endc
.end
"""


def latency_cycles(t, ph0, rstb, fb, vdd):
    """Output cycles from a release midway between two falling ph0 edges to the first fb edge.

    The divider's chain is clocked on ph0's falling edges, so the release is referred to
    the middle of the cycle of those edges in which rstb rose. Returns the latency and the
    rstb crossing's place in that cycle (0 to 1), which must stay clear of either edge.
    """
    half = vdd / 2
    falls = measure.crossings(t, ph0, half, "fall")
    opened = measure.crossings(t, rstb, half, "rise")
    firsts = measure.crossings(t, fb, half, "rise")
    if opened.size != 1:
        raise MeasureError(f"rstb rose {opened.size} times, once expected")
    before = falls[falls < opened[0]]
    after = falls[falls > opened[0]]
    if before.size < 2 or after.size == 0:
        raise MeasureError("rstb did not rise between two falling ph0 edges")
    period = float(np.median(np.diff(falls)))
    start = 0.5 * (before[-1] + after[0])
    place = float((opened[0] - before[-1]) / (after[0] - before[-1]))
    firsts = firsts[firsts > opened[0]]
    if firsts.size == 0:
        raise MeasureError("no fb edge after rstb rose")
    return float((firsts[0] - start) / period), place


def launch_delay(t, ph0, fb, vdd):
    """Delay from the falling ph0 edge that launches the last fb edge to that edge."""
    half = vdd / 2
    falls = measure.crossings(t, ph0, half, "fall")
    rises = measure.crossings(t, fb, half, "rise")
    if rises.size == 0:
        raise MeasureError("the divider gave no fb edge")
    before = falls[falls < rises[-1]]
    if before.size < 2:
        raise MeasureError("fewer than two falling ph0 edges before the last fb edge")
    delay = float(rises[-1] - before[-1])
    period = float(before[-1] - before[-2])
    if not 0 < delay < period:
        raise MeasureError(f"the divider's delay reads {delay * 1e12:.1f} ps, outside its {period * 1e12:.1f} ps cycle")
    return delay


def measure_divider(corner):
    """Latency in output cycles and the launch delay of each divider run, by N."""
    latencies, delays = {}, {}
    seconds = 0.0
    for divide, f_clock in DIVIDER_RUNS:
        period = 1 / f_clock
        # ph0 falls about a buffer delay after the clock source, and the chain's cycle runs
        # between those falls, so a release near a whole period lands mid-cycle
        release = 5 * period
        for attempt in range(2):
            _, spent = simulate(corner, f"divider_{divide}", divider_deck(corner, divide, f_clock, release), 300)
            seconds += spent
            data = ngspice.read_wrdata(corner.folder / f"divider_{divide}.txt")
            latency, place = latency_cycles(data["time"], data["v(ph0)"], data["v(rstb)"], data["v(fb)"],
                                            corner.vdd)
            if 0.25 <= place <= 0.75:
                break

            # move the release to the middle of the cycle and run again
            release += (0.5 - place) * period
        else:
            raise MeasureError(f"N = {divide}: rstb stays near a falling ph0 edge")
        delays[divide] = launch_delay(data["time"], data["v(ph0)"], data["v(fb)"], corner.vdd)
        (corner.folder / f"divider_{divide}.txt").unlink()
        latencies[divide] = latency
    return latencies, delays, seconds


# ---- preset ----

def preset_deck(corner, hold):
    vdd = corner.vdd
    first = 20e-9
    second = first + hold
    stop = second + hold
    statics = {"en": 1, "up": 0, "upb": 1, "dn": 0, "dnb": 1, "i0": 0, "i1": 1, "i2": 1, "i3": 0}
    sources = "\n".join(held(node, vdd, level) for node, level in statics.items())
    return f"""* lynpll preset steps at {corner.name}
{includes(corner, [], bypass=False)}
{DRIVER}
xbias en ib vband vbot vmid vtop vdd vddr 0 lynpll_bias
xcp up upb dn dnb i0 i1 i2 i3 preset psel0 psel1 vbot vmid vtop ib vctrl vc1 vdd 0 lynpll_cp
xlf vctrl vc1 vddr 0 lynpll_lf
* preset held, vbot to vtop at {first * 1e9:g} ns and back at {second * 1e9:g} ns
{step_source("preset", "preset", vdd, [], start=1)}
{step_source("psel0", "psel0", vdd, [])}
{step_source("psel1", "psel1", vdd, [(first, 1), (second, 0)])}
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
{sources}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 0.1n {stop:.6g} 0 0.5n
wrdata preset.txt v(vctrl) v(vc1) v(vbot) v(vtop) v(psel1)
.endc
.end
"""


def settle_s(t, values, target, start, stop, tolerance):
    """Time from start until every trace stays within tolerance of target, up to stop."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    last = start
    for trace in values:
        error = np.abs(np.asarray(trace, dtype=float)[inside] - np.asarray(target, dtype=float)[inside])
        if error[-1] > tolerance:
            raise MeasureError(f"a preset node ends {error[-1] * 1e3:.1f} mV off, not within "
                               f"{tolerance * 1e3:.0f} mV by {stop * 1e9:.0f} ns")
        outside = np.nonzero(error > tolerance)[0]
        if outside.size:
            index = outside[-1]
            times = t[inside]

            # interpolate the last exit
            e0, e1 = error[index], error[index + 1]
            exit_time = times[index] + (e0 - tolerance) / (e0 - e1) * (times[index + 1] - times[index])
            last = max(last, exit_time)
    return float(last - start)


def measure_preset(corner):
    _, spent = simulate(corner, "preset", preset_deck(corner, PRESET_HOLD_S), 300)
    data = ngspice.read_wrdata(corner.folder / "preset.txt")
    t = data["time"]
    steps = measure.crossings(t, data["v(psel1)"], corner.vdd / 2, "rise").tolist()
    steps += measure.crossings(t, data["v(psel1)"], corner.vdd / 2, "fall").tolist()
    if len(steps) != 2:
        raise MeasureError(f"preset: {len(steps)} select edges, two expected")
    rise, fall = sorted(steps)
    nodes = [data["v(vctrl)"], data["v(vc1)"]]
    up = settle_s(t, nodes, data["v(vtop)"], rise, fall, PRESET_TOLERANCE_V)
    down = settle_s(t, nodes, data["v(vbot)"], fall, t[-1], PRESET_TOLERANCE_V)
    (corner.folder / "preset.txt").unlink()
    return up, down, spent


# ---- all blocks ----

def characterise(corner):
    """Run every block deck at the corner and fit the loop's parameters."""
    temperature = os.environ.get("SIGNOFF_TEMP", "")
    try:
        temperature = float(temperature)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP {temperature!r} is not a temperature") from None

    seconds = {}
    source = ringnet.ring_source(corner.netlist.read_text())
    note("ring", f"every band from 0 V to vdd, one ramp a band, ring netlist {source}")
    levels, grid, curves, seconds["ring"] = measure_ring(corner)
    vbot, vmid, vtop = levels

    note("pump", f"up and dn for every code on vctrl stairs of {PUMP_STEP_V} V")
    pump_volts, up, dn, seconds["pump"] = measure_pump(corner, levels)

    note("filter", "admittances of both nodes at " + ", ".join(f"{hz / 1e6:g}" for hz in FILTER_HZ) + " MHz")
    r, c1, c2, spread, seconds["filter"] = measure_filter(corner, vmid)

    note("detector", "ref and fb edges together, loaded by the pump")
    overlap, seconds["detector"] = measure_pfd(corner, vmid)

    note("divider", "first fb edge after rstb, " + " and ".join(f"N = {n} at {f / 1e6:g} MHz"
                                                               for n, f in DIVIDER_RUNS))
    latency, delay, seconds["divider"] = measure_divider(corner)

    note("preset", "vbot to vtop and back onto the filter")
    settle_up, settle_down, seconds["preset"] = measure_preset(corner)

    # The lock-window block is not in the cell list yet, so its width is the architecture's.
    note("lock window", f"{LOCKWIN_S * 1e12:.0f} ps taken from the architecture, not simulated")

    last_divide = DIVIDER_RUNS[-1][0]
    extra = {"div_latency_by_n": {str(n): value for n, value in latency.items()},
             "div_delay_s_by_n": {str(n): value for n, value in delay.items()},
             "preset_up_s": settle_up, "preset_down_s": settle_down, "filter_spread": spread,
             "lockwin_source": "architecture", "seconds": seconds}
    params = Params(corner=corner.name, source=source, vdd=corner.vdd, temp=temperature,
                    vbot=vbot, vmid=vmid, vtop=vtop, ring_vctrl=grid, ring_freq=curves,
                    pump_vctrl=pump_volts, pump_up=up, pump_dn=dn, r_ohm=r, c1_f=c1, c2_f=c2,
                    pfd_overlap_s=overlap, div_latency_cycles=latency[last_divide],
                    preset_settle_s=max(settle_up, settle_down), lockwin_s=LOCKWIN_S, extra=extra)
    return params
