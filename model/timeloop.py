"""Phase-domain loop in the time domain"""

import bisect
import copy
import math
from dataclasses import dataclass, field

import numpy as np

from model.errors import MeasureError
from model.params import BANDS, CODES, F_REF, FIRST_DIVIDE, LEVELS

T_REF = 1.0 / F_REF
VBOT, VMID, VTOP = 0, 1, 2
PUMP_STEP = 1e-9
IDLE_STEP = 2e-9
PRESET_RESIDUE = 0.01
LOCK_UI = 0.1
LOCK_PPM = 100.0
FREQ_CYCLES = 20


@dataclass
class Controls:
    """Inputs that the logic drives into the analog blocks."""

    en_ring: bool = True
    band: int = 0
    p: int = 0
    code: int = 0
    preset: bool = False
    psel: int = VMID
    pfd_rst: bool = False
    rstb: bool = True

    def check(self):
        if not 0 <= self.band < BANDS:
            raise MeasureError(f"band {self.band} is not one of the {BANDS}")
        if not 0 <= self.p < LEVELS:
            raise MeasureError(f"divider setting p = {self.p} is outside 0..{LEVELS - 1}")
        if not 0 <= self.code < CODES:
            raise MeasureError(f"pump code {self.code} is outside 0..{CODES - 1}")
        if self.psel not in (VBOT, VMID, VTOP):
            raise MeasureError(f"preset select {self.psel} is not vbot, vmid or vtop")

    @property
    def divide(self):
        return FIRST_DIVIDE + self.p

    @property
    def q4_cycles(self):
        """Ring cycles in one q4 period, averaged over a division cycle."""
        return self.divide / (2 + (self.p >> 2))


@dataclass
class Edge:
    """The loop at one reference edge."""

    t_ref: float
    phase_error: float
    pulse_s: float
    inwin: bool
    vctrl: float
    vc1: float
    ring_cycles: float
    divide: int


@dataclass
class Span:
    """What the loop gave over one call of advance."""

    fb: list = field(default_factory=list)
    q4: list = field(default_factory=list)
    inwin: list = field(default_factory=list)
    edges: list = field(default_factory=list)


class TimeLoop:
    """Ring, divider, detector, pump, filter and preset, stepped by events in time.

    Time is in seconds and the ring's phase in cycles. Reference edges fall at
    t_ref0 + k T_REF. Controls take effect at the time of set_controls.
    """

    def __init__(self, params, controls=None, vctrl=None, vc1=None, t=0.0, t_ref0=0.0,
                 q4_phase=0.5):
        self.params = params
        self.controls = controls or Controls()
        self.controls.check()
        self.t = float(t)
        self.t_ref0 = float(t_ref0)
        self.vctrl = params.vmid if vctrl is None else float(vctrl)
        self.vc1 = self.vctrl if vc1 is None else float(vc1)
        for name, value in (("vctrl", self.vctrl), ("vc1", self.vc1)):
            if not (math.isfinite(value) and 0.0 <= value <= params.vdd):
                raise MeasureError(f"{name} = {value} V lies outside 0..{params.vdd} V")
        if not 0.0 <= q4_phase < 1.0:
            raise MeasureError(f"q4 phase {q4_phase} is outside 0..1")
        self.q4_phase = float(q4_phase)
        self.use_params(params)

        # set up the ring and divider
        self._span = Span()
        self.unit_grids = {}
        self.phase = 0.0
        self.fb_high = False
        self.q4_high = False
        self.next_fb = math.inf
        self.next_q4 = math.inf
        if self.controls.rstb:
            self._start_divider()

        # set up the detector and its window
        self.up = False
        self.dn = False
        self.reset_at = math.inf
        self.pulse = 0.0
        self.fb_times = []
        self.ref_state = None
        self.ref_index = math.ceil((self.t - self.t_ref0) / T_REF - 1e-9)
        self.mid_index = math.floor((self.t - self.t_ref0) / T_REF + 0.5 + 1e-9) + 1

    def use_params(self, params):
        """Take another corner's blocks from now on, keeping the loop's state."""
        self.params = params
        self.c_total = params.c1_f + params.c2_f
        self.tau = params.r_ohm * params.c1_f * params.c2_f / self.c_total
        self.tau_preset = params.preset_settle_s / math.log((params.vtop - params.vbot) / PRESET_RESIDUE)
        self.levels = (params.vbot, params.vmid, params.vtop)
        self.grid = params.ring_vctrl.tolist()
        self.curves = params.ring_freq.tolist()

    # ---- controls ----

    def set_controls(self, controls):
        """Apply the logic's outputs from the present time on."""
        controls.check()
        old = self.controls
        if controls.p != old.p and (old.rstb or controls.rstb):
            raise MeasureError(f"p changed from {old.p} to {controls.p} at {self.t * 1e9:.3f} ns with rstb high")
        self.controls = controls
        if controls.pfd_rst:
            self.up = self.dn = False
            self.reset_at = math.inf
        if controls.rstb and not old.rstb:
            self._start_divider()
        elif old.rstb and not controls.rstb:
            self._stop_divider()

    def _start_divider(self):
        self.next_fb = self.phase + self.params.first_edge_cycles(self.controls.divide)
        self.next_q4 = self.phase + self.q4_phase * self.controls.q4_cycles

    def _stop_divider(self):
        self.next_fb = self.next_q4 = math.inf
        if self.fb_high:
            self.fb_high = False
            self._span.fb.append((self.t, 0))
        if self.q4_high:
            self.q4_high = False
            self._span.q4.append((self.t, 0))

    # ---- analog state ----

    def frequency(self, vctrl):
        """Ring frequency in Hz at control voltages, zero with the ring stopped."""
        if not self.controls.en_ring:
            return np.zeros_like(np.asarray(vctrl, dtype=float))
        return self.params.freq(self.controls.band, vctrl)

    def pump_current(self):
        """Current into vctrl in A: up sinks, dn sources, nothing past the rails."""
        code = self.controls.code
        current = 0.0
        if self.up:
            current -= self.params.up_current(code, self.vctrl)
        if self.dn:
            current += self.params.dn_current(code, self.vctrl)
        if (current < 0 and self.vctrl <= 0.0) or (current > 0 and self.vctrl >= self.params.vdd):
            current = 0.0
        return current

    def _trajectory(self, current, times):
        """vctrl and vc1 at times after now, for a constant pump current or the preset."""
        times = np.asarray(times, dtype=float)
        if self.controls.preset:
            level = self.levels[self.controls.psel]
            decay = np.exp(-times / self.tau_preset)
            return level + (self.vctrl - level) * decay, level + (self.vc1 - level) * decay
        p = self.params
        charge = p.c1_f * self.vc1 + p.c2_f * self.vctrl + current * times
        settled = current * p.r_ohm * p.c1_f / self.c_total
        across = settled + (self.vctrl - self.vc1 - settled) * np.exp(-times / self.tau)
        vctrl = (charge + p.c1_f * across) / self.c_total
        vc1 = (charge - p.c2_f * across) / self.c_total
        return np.minimum(np.maximum(vctrl, 0.0), p.vdd), np.minimum(np.maximum(vc1, 0.0), p.vdd)

    def _point(self, current, elapsed):
        """vctrl and vc1 a time after now, as _trajectory for one time."""
        if self.controls.preset:
            level = self.levels[self.controls.psel]
            decay = math.exp(-elapsed / self.tau_preset)
            return level + (self.vctrl - level) * decay, level + (self.vc1 - level) * decay
        p = self.params
        charge = p.c1_f * self.vc1 + p.c2_f * self.vctrl + current * elapsed
        settled = current * p.r_ohm * p.c1_f / self.c_total
        across = settled + (self.vctrl - self.vc1 - settled) * math.exp(-elapsed / self.tau)
        vctrl = (charge + p.c1_f * across) / self.c_total
        vc1 = (charge - p.c2_f * across) / self.c_total
        return min(max(vctrl, 0.0), p.vdd), min(max(vc1, 0.0), p.vdd)

    def _rate(self, vctrl):
        """Ring frequency at one control voltage, as frequency()."""
        if not self.controls.en_ring:
            return 0.0
        grid = self.grid
        curve = self.curves[self.controls.band]
        index = min(max(bisect.bisect_right(grid, vctrl), 1), len(grid) - 1)
        low, high = grid[index - 1], grid[index]
        share = min(max((vctrl - low) / (high - low), 0.0), 1.0)
        return curve[index - 1] + share * (curve[index] - curve[index - 1])

    def _phases(self, current, duration, step):
        """Node times and ring phase over a stretch, by Simpson's rule on each piece."""
        pieces = max(1, math.ceil(duration / step))
        if pieces not in self.unit_grids:
            self.unit_grids[pieces] = np.linspace(0.0, 1.0, 2 * pieces + 1)
        times = duration * self.unit_grids[pieces]
        freq = self.frequency(self._trajectory(current, times)[0])
        width = duration / pieces
        gains = width / 6.0 * (freq[0:-1:2] + 4.0 * freq[1::2] + freq[2::2])
        phases = self.phase + np.concatenate(([0.0], np.cumsum(gains)))
        return times[::2], phases

    def _phase_between(self, current, t_from, phase_from, t_to):
        """Ring phase at t_to after now, by Simpson's rule from a known node."""
        rates = [self._rate(self._point(current, time)[0]) for time in (t_from, 0.5 * (t_from + t_to), t_to)]
        return phase_from + (t_to - t_from) / 6.0 * (rates[0] + 4.0 * rates[1] + rates[2])

    def _crossing(self, current, times, phases, target):
        """Time after now at which the phase reaches target, refined by Newton steps."""
        index = int(np.searchsorted(phases, target))
        index = min(max(index, 1), len(phases) - 1)
        t_from, phase_from = float(times[index - 1]), float(phases[index - 1])
        t_to = float(times[index])
        span = float(phases[index]) - phase_from
        fraction = 0.0 if span <= 0 else (target - phase_from) / span
        guess = t_from + fraction * (t_to - t_from)
        for _ in range(3):
            rate = self._rate(self._point(current, guess)[0])
            if rate <= 0.0:
                break
            guess += (target - self._phase_between(current, t_from, phase_from, guess)) / rate
            guess = min(max(guess, t_from), t_to)
        return guess

    def _move(self, current, t_to, phase):
        elapsed = t_to - self.t
        if elapsed > 0.0:
            self.vctrl, self.vc1 = self._point(current, elapsed)
            self.phase = phase
            if self.up != self.dn:
                self.pulse += elapsed
        self.t = t_to

    # ---- divider outputs ----

    def _divider_edges(self, times, phases, limit):
        """Record fb falls and q4 toggles up to a phase limit; return True at an fb rise."""
        controls = self.controls
        events = []
        rising = False
        while True:
            q4_next = self.next_q4
            fb_next = self.next_fb
            if min(q4_next, fb_next) > limit:
                break
            if fb_next <= q4_next:
                if not self.fb_high:
                    rising = True
                    break
                self.fb_high = False
                events.append((fb_next, self._span.fb, 0))
                self.next_fb += 0.5 * controls.divide
            else:
                self.q4_high = not self.q4_high
                events.append((q4_next, self._span.q4, int(self.q4_high)))
                self.next_q4 += 0.5 * controls.q4_cycles
        if events:
            found = np.interp([event[0] for event in events], phases, times)
            for (_, edges, level), time in zip(events, found.tolist()):
                edges.append((self.t_stretch + time, level))
        return rising

    # ---- events ----

    def _ref_edge(self):
        p = self.params
        self.ref_state = (self.t, self.vctrl, self.vc1, self.phase, self.controls.divide)
        if not self.controls.pfd_rst and not self.up and self.reset_at == math.inf:
            self.up = True
            if self.dn:
                self.reset_at = self.t + p.pfd_overlap_s

    def _fb_rise(self):
        p = self.params
        self.fb_high = True
        self._span.fb.append((self.t, 1))
        self.fb_times.append(self.t)
        self.next_fb += 0.5 * self.controls.divide
        if not self.controls.pfd_rst and not self.dn and self.reset_at == math.inf:
            self.dn = True
            if self.up:
                self.reset_at = self.t + p.pfd_overlap_s

    def _window_end(self):
        """Close the window of the last reference edge and give its figures."""
        middle = self.t - 0.5 * T_REF
        near = [t for t in self.fb_times if middle - 0.5 * T_REF <= t < self.t]
        self.fb_times = [t for t in self.fb_times if t >= self.t]
        inwin = self.pulse < self.params.lockwin_s
        self._span.inwin.append((self.t, int(inwin)))
        if self.ref_state is not None:
            t_ref, vctrl, vc1, phase, divide = self.ref_state
            error = min(near, key=lambda t: abs(t - t_ref)) - t_ref if near else math.nan
            self._span.edges.append(Edge(t_ref, error, self.pulse, inwin, vctrl, vc1, phase, divide))
        self.pulse = 0.0

    def advance(self, t_end):
        """Run the loop up to t_end; return its divider edges, window flags and edges since the last call."""
        if not t_end >= self.t:
            raise MeasureError(f"cannot run back from {self.t} s to {t_end} s")
        while self.t < t_end:
            next_ref = self.t_ref0 + self.ref_index * T_REF
            next_mid = self.t_ref0 + (self.mid_index - 0.5) * T_REF
            stop = min(t_end, next_ref, next_mid, self.reset_at)

            # integrate up to the next known event or the next fb rise
            current = 0.0 if self.controls.preset else self.pump_current()
            if current != 0.0:
                duration = min(stop - self.t, PUMP_STEP)
                step = PUMP_STEP
            else:
                duration = stop - self.t
                step = IDLE_STEP
            times, phases = self._phases(current, duration, step)
            self.t_stretch = self.t
            if self._divider_edges(times, phases, phases[-1]):
                elapsed = self._crossing(current, times, phases, self.next_fb)
                self._move(current, self.t + elapsed, self.next_fb)
                self._fb_rise()
                continue
            self._move(current, stop if duration == stop - self.t else self.t + duration, float(phases[-1]))

            # handle the events due now
            if self.t == self.reset_at:
                self.up = self.dn = False
                self.reset_at = math.inf
            if self.t == next_mid:
                self.mid_index += 1
                self._window_end()
            if self.t == next_ref:
                self.ref_index += 1
                self._ref_edge()
        span = self._span
        self._span = Span()
        return span


def start_locked(params, band, divide, code, vctrl, vc1=None, phase_error=0.0, t_ref0=0.0):
    """A closed loop half a period before a reference edge, its first fb edge phase_error after it."""
    if not FIRST_DIVIDE <= divide < FIRST_DIVIDE + LEVELS:
        raise MeasureError(f"division ratio {divide} is outside {FIRST_DIVIDE}..{FIRST_DIVIDE + LEVELS - 1}")
    if not (math.isfinite(phase_error) and abs(phase_error) < 0.4 * T_REF):
        raise MeasureError(f"initial phase error {phase_error} s is not within 0.4 of a reference period")
    controls = Controls(band=band, p=divide - FIRST_DIVIDE, code=code)
    loop = TimeLoop(params, controls, vctrl=vctrl, vc1=vc1, t=t_ref0 - 0.5 * T_REF, t_ref0=t_ref0)
    rate = float(loop.frequency(loop.vctrl))
    if rate <= 0.0:
        raise MeasureError("the ring does not run at the start")

    # place the divider by trial runs of the first cycle, since up may flow before fb comes
    offset = rate * (0.5 * T_REF + phase_error)
    for _ in range(8):
        loop.next_fb = loop.phase + offset
        trial = copy.deepcopy(loop)
        first = trial.advance(t_ref0 + 0.5 * T_REF).edges
        if not first or not math.isfinite(first[0].phase_error):
            raise MeasureError("no fb edge near the first reference edge")
        miss = phase_error - first[0].phase_error
        if abs(miss) < 1e-16:
            break
        offset += miss * rate
    else:
        raise MeasureError(f"first edge placed {miss} s from its aim")
    loop.next_fb = loop.phase + offset
    return loop


def run_from(params, band, divide, code, vctrl, vc1=None, phase_error=None, release=None, cycles=100):
    """Per-edge phase error, vctrl and vc1 of the loop from a measured start, and its fb rises.

    Give either phase_error (s, the first edge's t_fb - t_ref with the loop closed) or
    release (s, the time after a reference edge at which detector reset, divider reset
    and preset let go together, the divider then giving its first edge after its latency).
    """
    if (phase_error is None) == (release is None):
        raise MeasureError("give exactly one of an initial phase error and a release time")
    if cycles < 1:
        raise MeasureError(f"run of {cycles} cycles")
    if phase_error is not None:
        loop = start_locked(params, band, divide, code, vctrl, vc1, phase_error)
        first = loop.t_ref0
    else:
        if not 0.0 <= release < T_REF:
            raise MeasureError(f"release {release} s does not lie within one reference period")
        held = Controls(band=band, p=divide - FIRST_DIVIDE, code=code, rstb=False, pfd_rst=True)
        loop = TimeLoop(params, held, vctrl=vctrl, vc1=vc1, t=0.0, t_ref0=0.0)
        loop.advance(release)
        loop.set_controls(Controls(band=band, p=divide - FIRST_DIVIDE, code=code))
        first = T_REF
    edges = []
    rises = []
    while len(edges) < cycles:
        span = loop.advance(loop.t + T_REF)
        edges += [edge for edge in span.edges if edge.t_ref >= first]
        rises += [time for time, level in span.fb if level == 1]
    edges = edges[:cycles]
    return {
        "t_ref": np.array([edge.t_ref for edge in edges]),
        "phase_error": np.array([edge.phase_error for edge in edges]),
        "vctrl": np.array([edge.vctrl for edge in edges]),
        "vc1": np.array([edge.vc1 for edge in edges]),
        "fb": np.array(rises),
    }


# ---- lock and relock figures ----

def in_lock(edges):
    """For each edge, whether the loop is within 0.1 UI of phase and 100 ppm of frequency.

    The frequency is the mean over the last 20 reference cycles, as in the loop bench.
    """
    edges = list(edges)
    if not edges:
        raise MeasureError("no reference edges to judge lock on")
    flags = []
    for index, edge in enumerate(edges):
        values = (edge.t_ref, edge.ring_cycles)
        if not all(math.isfinite(value) for value in values) or edge.divide < FIRST_DIVIDE:
            raise MeasureError(f"edge {index} is garbled: {edge}")
        unit = 1.0 / (edge.divide * F_REF)
        phase_ok = math.isfinite(edge.phase_error) and abs(edge.phase_error) <= LOCK_UI * unit
        freq_ok = False
        if index >= FREQ_CYCLES:
            before = edges[index - FREQ_CYCLES]
            if before.divide == edge.divide:
                cycles = edge.ring_cycles - before.ring_cycles
                span = edge.t_ref - before.t_ref
                if span <= 0:
                    raise MeasureError(f"reference edges {index - FREQ_CYCLES} and {index} are not in order")
                error = abs(cycles / span / (edge.divide * F_REF) - 1.0) * 1e6
                freq_ok = error <= LOCK_PPM
        flags.append(phase_ok and freq_ok)
    return flags


def lock_time(edges, hold_cycles=FREQ_CYCLES):
    """Time of the edge from which the loop stays in lock to the end of the edges.

    The loop must be in lock for at least hold_cycles edges at the end, or the time cannot
    be given.
    """
    edges = list(edges)
    flags = in_lock(edges)
    start = len(flags)
    while start > 0 and flags[start - 1]:
        start -= 1
    if len(flags) - start < hold_cycles:
        raise MeasureError(f"in lock for only the last {len(flags) - start} edges, {hold_cycles} needed")
    return edges[start].t_ref


def relock_time(request, model_lock, flag_rise):
    """Relock time in s: from the request to the later of the model's lock and the flag."""
    values = (request, model_lock, flag_rise)
    if not all(value is not None and math.isfinite(value) for value in values):
        raise MeasureError(f"relock needs a request, a model lock and a flag rise, got {values}")
    if model_lock < request or flag_rise < request:
        raise MeasureError(f"lock at {model_lock} s or flag at {flag_rise} s comes before the request at {request} s")
    return max(model_lock, flag_rise) - request


def worst_pair(times):
    """The pair with the longest relock and its time, from a mapping of pairs to times."""
    if not times:
        raise MeasureError("no level pairs to take the worst of")
    for pair, value in times.items():
        if value is None or not math.isfinite(value) or value < 0:
            raise MeasureError(f"relock of pair {pair} is {value}")
    pair = max(times, key=lambda key: times[key])
    return pair, times[pair]
