"""The reference spur's decks: the detector and pump in lock at each pump code"""

import re
import time
from dataclasses import dataclass, field

import numpy as np

from benches import blocks, measure, ngspice
from benches.bench import bits, includes, note, simulate
from benches.measure import MeasureError
from model import loop
from model.noise import spur_dbc
from model.params import F_REF, LEVELS, level_hz


T_REF = 1.0 / F_REF
EDGE_S = 80e-12
SEARCH_CYCLES = 4
# Two cycles settle the pump's nodes from the operating point: eight ripple cycles after four
# of settling moved the spur by 0.1 dB at most against these.
RIPPLE_CYCLES = 4
SETTLE_CYCLES = 2
STEP_S = 10e-12
MAX_STEP_S = 100e-12
OFFSET_TOLERANCE_S = 10e-12


def ripple_amplitude(t, v, f_ref, t_from, cycles):
    """Amplitude of v's component at f_ref over whole cycles from t_from, a linear drift removed."""
    return abs(ripple_phasor(t, v, f_ref, t_from, cycles))


def ripple_phasor(t, v, f_ref, t_from, cycles):
    """Complex amplitude of v's component at f_ref over whole cycles from t_from, a linear drift removed.

    The drift is the line through the window's two ends, which are a whole number of cycles
    apart, so that a periodic wave on a ramp gives its own harmonic exactly.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise MeasureError("ripple needs a waveform of four or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError("ripple waveform holds NaN or infinity, or its time does not rise")
    if not (np.isfinite(f_ref) and f_ref > 0) or int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"reference {f_ref} Hz or {cycles} cycles cannot be used")
    t_to = t_from + cycles / f_ref
    if t_from < t[0] or t_to > t[-1] * (1 + 1e-12):
        raise MeasureError(f"window {t_from:.4g} to {t_to:.4g} s runs outside the waveform")

    # resample whole cycles evenly, then take out the line through the ends
    points = 512 * int(cycles)
    grid = t_from + np.arange(points + 1) * (t_to - t_from) / points
    values = np.interp(grid, t, v)
    values = values - (values[0] + (values[-1] - values[0]) * (grid - t_from) / (t_to - t_from))
    samples = values[:-1]
    phase = np.exp(-2j * np.pi * f_ref * (grid[:-1] - t_from))
    return complex(2 * np.mean(samples * phase))


def charge_lines(t_from, t_to, c1, c2, cycles, name):
    """Control lines that put the filter's net charge a cycle between two times into a variable."""
    lines = []
    for vector, node, when in (("c1a", "vc1", t_from), ("c1b", "vc1", t_to),
                               ("c2a", "vctrl", t_from), ("c2b", "vctrl", t_to)):
        lines += [f"let {vector} = -1", f"meas tran {vector} find v({node}) at={when:.6g}"]
    lines += ["if c1a < 0 or c1b < 0 or c2a < 0 or c2b < 0",
              '  echo "error: the filter voltages were not measured"', "  quit 1", "end",
              f"let {name} = ({c1:.6g}*(c1b - c1a) + {c2:.6g}*(c2b - c2a))/{cycles}",
              f'set {name}_text = "$&{name}"']
    return "\n".join(lines)


def spur_deck(corner, code, vlock, icp, c1, c2):
    """Detector, pump, filter and bias near lock, in three runs that close in on the static offset.

    The first run has ref and fb together and gives the net charge a cycle. The second moves
    fb by the offset that the pump current predicts, and the third follows the slope that the
    first two measured. The last two are written out, for the ripple at zero net charge to be
    read between them.
    """
    vdd = corner.vdd
    width = T_REF / 2 - EDGE_S
    ref_delay = T_REF / 4
    statics = {"en": 1, "rst": 0, "preset": 0, "psel0": 0, "psel1": 0}
    statics.update({f"i{index}": bit for index, bit in enumerate(bits(code, 4))})
    sources = "\n".join(blocks.held(node, vdd, level) for node, level in statics.items())
    search_stop = SEARCH_CYCLES * T_REF
    stop = (SETTLE_CYCLES + RIPPLE_CYCLES) * T_REF
    window = (SETTLE_CYCLES - 0.25) * T_REF, (SETTLE_CYCLES + RIPPLE_CYCLES - 0.25) * T_REF
    pulse = f"{EDGE_S:.3g} {EDGE_S:.3g} {width:.6g} {T_REF:.6g}"
    run = f"tran {STEP_S:.3g} {stop:.6g} 0 {MAX_STEP_S:.3g}"
    return f"""* lynpll spur, pump code {code} at vctrl {vlock:.4f} V, {corner.name}
{includes(corner, [], bypass=False)}
{blocks.DRIVER}
Vref ref_src 0 pulse(0 {vdd} {ref_delay:.6g} {pulse})
Rref ref_src ref_in {blocks.DRIVE_OHM}
xdref ref_in ref vdd 0 model_drv
Vfb fb_src 0 pulse(0 {vdd} {ref_delay:.6g} {pulse})
Rfb fb_src fb_in {blocks.DRIVE_OHM}
xdfb fb_in fb vdd 0 model_drv
xbias en ib vband vbot vmid vtop vdd vddr 0 lynpll_bias
xpfd ref fb rst up upb dn dnb vdd 0 lynpll_pfd
xcp up upb dn dnb i0 i1 i2 i3 preset psel0 psel1 vbot vmid vtop ib vctrl vc1 vdd 0 lynpll_cp
xlf vctrl vc1 vddr 0 lynpll_lf
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
{sources}
.ic v(vctrl)={vlock:.6f} v(vc1)={vlock:.6f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The net charge is a small difference of two pulses and needs a tight tolerance.
option method=trap reltol=1e-4

* net charge a cycle with the edges together
tran {STEP_S:.3g} {search_stop:.6g} 0 {MAX_STEP_S:.3g}
{charge_lines(1.75 * T_REF, (SEARCH_CYCLES - 0.25) * T_REF, c1, c2, SEARCH_CYCLES - 2, "charge0")}

* fb leads ref by the offset that cancels it, since dn raises vctrl
let lead = -charge0/{icp:.6g}
set lead_text = "$&lead"
let delay = {ref_delay:.6g} - lead
alter @vfb[pulse] = [ 0 {vdd} $&delay {pulse} ]
{run}
{charge_lines(window[0], window[1], c1, c2, RIPPLE_CYCLES, "charge1")}
echo "offset $&charge1 $lead_text"
wrdata spur_{code}_a.txt v(vctrl) v(vc1) v(ref) v(fb) v(up) v(dn)

* again along the measured slope, since the pump is far from linear in the dead zone
let lead = ($lead_text) - charge1*($lead_text)/(charge1 - ($charge0_text))
set lead_text = "$&lead"
let delay = {ref_delay:.6g} - lead
alter @vfb[pulse] = [ 0 {vdd} $&delay {pulse} ]
{run}
{charge_lines(window[0], window[1], c1, c2, RIPPLE_CYCLES, "charge2")}
echo "offset $&charge2 $lead_text"
wrdata spur_{code}_b.txt v(vctrl) v(vc1) v(ref) v(fb) v(up) v(dn)
.endc
.end
"""


@dataclass
class SpurResult:
    figures: list = field(default_factory=list)
    ripples: dict = field(default_factory=dict)
    ref_delay_s: float = float("nan")
    fb_delay_s: float = float("nan")
    seconds: float = 0.0


def levels_by_code(params, table):
    """For each pump code, its levels with their band, lock voltage and gain."""
    groups = {}
    for level in range(LEVELS):
        band = loop.calibration_band(params, level_hz(level))
        code = int(table[band][level])
        vlock = params.lock_voltage(band, level_hz(level))
        if vlock is None:
            raise MeasureError(f"band {band} does not reach {level_hz(level) / 1e6:.0f} MHz")
        groups.setdefault(code, []).append((level, band, vlock, params.kvco(band, vlock)))
    return groups


def locked_ripple(offsets, charges, phasors, icp):
    """Offset at zero net charge and the ripple there, from the search's last two runs.

    Each run's offset is moved to zero charge along the pump current, the slope that the
    charge keeps against fb's offset, and the two are averaged. Near lock the charge wanders by
    about 0.05 fC over a few ps of offset, so a slope read between two close runs can point tens
    of ps away. The ripple is interpolated in offset between the two runs.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    phasors = np.asarray(phasors, dtype=complex)
    if offsets.shape != (2,) or charges.shape != (2,) or phasors.shape != (2,):
        raise MeasureError("locked ripple needs two runs")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges)) and np.all(np.isfinite(phasors))):
        raise MeasureError("a run's offset, charge or ripple is not a number")
    if not (np.isfinite(icp) and icp > 0):
        raise MeasureError(f"pump current {icp} A is not positive")
    if offsets[0] == offsets[1]:
        raise MeasureError("two runs at one offset")
    offset = float(np.mean(offsets - charges / icp))
    weight = (offset - offsets[0]) / (offsets[1] - offsets[0])
    return offset, float(abs(phasors[0] + weight * (phasors[1] - phasors[0])))


def edge_delay(t, start, end, level):
    """Median delay from each rise of start to the next rise of end."""
    starts = measure.crossings(t, start, level, "rise")
    ends = measure.crossings(t, end, level, "rise")
    index = np.searchsorted(ends, starts)
    keep = index < ends.size
    if not np.any(keep):
        raise MeasureError("no detector output edge follows its input")
    return float(np.median(ends[index[keep]] - starts[keep]))


def spur_figures(corner, params, table):
    """Ripple and spur of every level, one deck a distinct pump code."""
    result = SpurResult()
    started = time.time()
    groups = levels_by_code(params, table)
    spurs = {}
    ref_delays, fb_delays = [], []
    for code, members in sorted(groups.items()):
        # run the deck at the lock point of the level with the steepest gain, the worst spur
        _, band, vlock, _ = max(members, key=lambda member: abs(member[3]))
        icp = params.icp(code, vlock)
        text = spur_deck(corner, code, vlock, icp, params.c1_f, params.c2_f)
        log = simulate(corner, f"spur_{code}", text, 900)
        found = re.findall(r"(?m)^offset (\S+) (\S+)\s*$", log)
        if len(found) != 2:
            raise MeasureError(f"spur deck of code {code} printed {len(found)} offsets, two expected")
        offsets = [float(offset) for _, offset in found]

        # net charge and ripple of the last two runs over the same whole cycles
        window = SETTLE_CYCLES * T_REF
        charges, phasors = [], []
        for name in "ab":
            path = corner.folder / f"spur_{code}_{name}.txt"
            data = ngspice.read_wrdata(path)
            t = data["time"]
            ends = [window - 0.25 * T_REF, window + (RIPPLE_CYCLES - 0.25) * T_REF]
            c1 = np.interp(ends, t, data["v(vc1)"])
            c2 = np.interp(ends, t, data["v(vctrl)"])
            charges.append((params.c1_f * (c1[1] - c1[0]) + params.c2_f * (c2[1] - c2[0])) / RIPPLE_CYCLES)
            phasors.append(ripple_phasor(t, data["v(vctrl)"], F_REF, window, RIPPLE_CYCLES))
            path.unlink()
        half = corner.vdd / 2
        ref_delays.append(edge_delay(t, data["v(ref)"], data["v(up)"], half))
        fb_delays.append(edge_delay(t, data["v(fb)"], data["v(dn)"], half))

        # read the ripple where the net charge is zero, near the last two runs
        offset, ripple = locked_ripple(offsets, charges, phasors, icp)
        nearest = min(abs(offset - offsets[0]), abs(offset - offsets[1]))
        if nearest > OFFSET_TOLERANCE_S:
            raise MeasureError(f"code {code}: the offset that holds the filter's charge, {offset * 1e12:.1f} ps, "
                               f"lies {nearest * 1e12:.1f} ps from the nearer of the last two runs")
        result.ripples[code] = ripple
        note(f"spur code {code}", f"vctrl {vlock:.4f} V, fb {offset * 1e12:+.1f} ps ahead of ref at zero net charge "
                                  f"(runs at {offsets[0] * 1e12:+.1f} and {offsets[1] * 1e12:+.1f} ps), "
                                  f"ripple {ripple * 1e6:.2f} uV at 50 MHz")
        for level, _, _, kvco in members:
            spurs[level] = spur_dbc(kvco, ripple)

    for level in range(LEVELS):
        result.figures.append((f"spur_{level_hz(level) / 1e6:.0f}_dbc", spurs[level]))
    for level in range(LEVELS):
        result.figures.append(("spur_dbc", spurs[level]))
    result.ref_delay_s = float(np.median(ref_delays))
    result.fb_delay_s = float(np.median(fb_delays))
    result.seconds = time.time() - started
    return result
