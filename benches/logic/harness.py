"""lynpll_ctrl closed around the time-domain loop"""

import dataclasses
import os
import random
import sys
import time
from pathlib import Path

from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import band_guard  # noqa: E402
from model.params import FIRST_DIVIDE, F_REF, Params  # noqa: E402
from model.timeloop import T_REF, VBOT, VMID, VTOP, Controls, TimeLoop, lock_time  # noqa: E402

PARAMS = Path(os.environ.get("LYNPLL_PARAMS", Path(__file__).resolve().parents[2] / "model/fits/tt_025C_1v80.json"))
PS = 1e-12
T_REF_PS = 20000
FIRST_REF_PS = 10000

# The loop takes the logic's outputs 200 ps after each ref edge, a register's clock to
# output, so the detector never sees the ref edge on which its reset lets go.
DELAY_PS = 200
PLAN_SIZES = {"fb": 40, "q4": 40, "inwin": 4}
BIAS_CYCLES = 12500
POWER_UP_CYCLES = BIAS_CYCLES + 4000
BIAS_STATE = 1

# Stepping goes back to one cycle at a time this many cycles before en_ring is due, so that
# a ring enabled early or late is seen on its own edge.
RESUME_CYCLES = 8

# A skip must be long against the preset's settling, so that the filter ends on its level.
SKIP_CYCLES = 1000
SETTLED_PRESETS = 50
PRESET_SELECT = {0: VBOT, 1: VMID, 2: VTOP, 3: VMID}
PROBE = (("en_bias", 1), ("en_ring", 1), ("band", 3), ("p", 3), ("icp", 4), ("preset", 1), ("psel", 2),
         ("pfd_rst", 1), ("rstb", 1), ("lock", 1), ("cal_done", 1), ("cal_fail", 1), ("rdata", 8),
         ("count_state", 2), ("last_count", 10), ("seq_state", 4))

CTRL, LEVEL, STATUS, LOOP, TABLE_INDEX, TABLE_CODE = 0, 1, 2, 3, 4, 5
COUNT_LOW, COUNT_HIGH, REACH_INDEX, REACH_LOW, REACH_HIGH, RATIO_LOW, RATIO_HIGH = 6, 7, 8, 9, 10, 11, 12
GUARD_INDEX, GUARD_ENTRY = 13, 14
COUNT_STATE = 2

# The ratio in use has ten bits after the point. A 24-cycle count stands for 8/3 of itself over
# the 64 cycles of a calibration count, so its ratio is 1024 x 3/8 = 384 x the calibrated vmid
# count over it.
RATIO_ONE = 1024
CONFIRM_SCALE = 384


class BenchError(AssertionError):
    """A rule of the logic that the bench saw broken."""


def example():
    return Params.load(PARAMS)


def best_band(params, level):
    """The band whose window holds the level with the most margin, from the true curves."""
    target = (FIRST_DIVIDE + level) * F_REF
    margins = [min(params.reach(band)[1] - target, target - params.reach(band)[0]) for band in range(8)]
    return max(range(8), key=lambda band: margins[band])


def chosen_band(counts, level, ratio, entries=None):
    """The logic's band for a level at a ratio: the most margin of the scaled target against every
    band's calibrated ends moved by their guards, the lower band on a tie, or None when no band
    has a margin of 0 or more. counts are [vbot, vmid, vtop] a band, entries the guard table."""
    entries = entries or band_guard.read_header()
    target = scaled_target(level, ratio)
    margins = []
    for band, (top, _, bottom) in enumerate(counts):
        high = top + band_guard.guard_counts(entries[band][0], ratio)
        low = bottom + band_guard.guard_counts(entries[band][1], ratio)
        margins.append(min(high - target, target - low))
    best = max(range(8), key=lambda band: (margins[band], -band))
    return best if margins[best] >= 0 else None


def check_counts(loop, windows, what):
    """Every count must read fvco/4 of the model within one count, taken as S1 requires."""
    if not windows:
        raise BenchError(f"{what}: no count was taken")
    for window in windows:
        if not window["held"]:
            raise BenchError(f"{what}: count {window} taken without preset, detector reset, rstb high and p = 0")
        if abs(window["count"] - window["expected"]) > 1.0:
            raise BenchError(f"{what}: count {window['count']} against fvco/4 of {window['expected']:.2f}")
    loop.log.info("%s: %d counts, worst %.2f from fvco/4", what, len(windows),
                  max(abs(window["count"] - window["expected"]) for window in windows))


def calibration_counts(loop):
    """The 64-cycle calibration counts of every band at vbot, vmid and vtop, from the probe."""
    counts = {}
    for window in loop.windows:
        if window["cycles"] == 64 and (window["band"], window["psel"]) not in counts:
            counts[window["band"], window["psel"]] = window["count"]
    if len(counts) != 24:
        raise BenchError(f"{len(counts)} calibration counts seen, 24 expected")
    return [[counts[band, point] for point in range(3)] for band in range(8)]


def ratio_of(calibrated, count, cycles):
    """The logic's ratio from a calibrated vmid count and a later count over 24 or 64 cycles."""
    scale = CONFIRM_SCALE if cycles == 24 else RATIO_ONE
    if not count:
        return 4095
    quotient, remainder = divmod(scale * calibrated, count)
    if quotient >= 4095:
        return 4095
    return quotient + 1 if 2 * remainder >= count else quotient


def scaled_target(level, ratio):
    """The level's 16 N scaled by the ratio in use, rounded as the logic does."""
    return ((FIRST_DIVIDE + level) * ratio + 32) >> 6


async def read_ratio(loop):
    return await loop.read_now(RATIO_LOW) + 256 * await loop.read_now(RATIO_HIGH)


def scaled_params(params, scale):
    """The same blocks with every band's frequency scaled."""
    return dataclasses.replace(params, ring_freq=params.ring_freq * scale)


def held_loop(model, t):
    """The loop at a later time t, held all the while with the ring stopped and the filter preset.

    Held so, the loop keeps its phase and its filter settles on the preset level, so it is
    built again at t instead of being stepped through every reference cycle. The hold must
    last many preset settling times, so that the filter sits on its level exactly.
    """
    controls = model.controls
    if controls.en_ring or controls.rstb or not controls.pfd_rst or not controls.preset:
        raise BenchError(f"the loop is not held at {model.t * 1e6:.3f} us: {controls}")
    if t - model.t < SETTLED_PRESETS * model.params.preset_settle_s:
        raise BenchError(f"a hold of {(t - model.t) * 1e9:.1f} ns is too short for the preset to settle")
    level = model.levels[controls.psel]
    loop = TimeLoop(model.params, controls, vctrl=level, vc1=level, t=t, t_ref0=model.t_ref0,
                    q4_phase=model.q4_phase)
    loop.phase = model.phase
    return loop


class SyntheticFb:
    """fb at a ratio of the reference, offset from its edges, with Gaussian jitter.

    It starts with a fall half a period before its first rise, so that it takes over
    from the loop's own fb without losing an edge.
    """

    def __init__(self, start, offset=0.0, jitter=0.0, ratio=1.0, seed=1):
        self.random = random.Random(seed)
        self.start = start + offset
        self.jitter = jitter
        self.ratio = ratio
        self.period = T_REF / ratio
        self.index = 0
        self.queue = [(self.start - 0.5 * self.period, 0)]

    def edges(self, t_from, t_to):
        """Edges in [t_from, t_to); the rises in that span are the second list."""
        found = []
        while True:
            if not self.queue:
                rise = self.start + self.index * self.period
                rise += self.random.gauss(0.0, self.jitter) if self.jitter else 0.0
                self.index += 1
                self.queue = [(rise, 1), (rise + 0.5 * self.period, 0)]
            if self.queue[0][0] >= t_to:
                return found, [time for time, level in found if level]
            edge = self.queue.pop(0)
            if edge[0] >= t_from:
                found.append(edge)


class ClosedLoop:
    """One reference cycle at a time: read the logic, step the loop, play its edges."""

    def __init__(self, dut, params, seed=1, q4_phase=None, log=None):
        self.dut = dut
        self.params = params
        self.random = random.Random(seed)
        phase = self.random.random() if q4_phase is None else q4_phase
        held = Controls(en_ring=False, rstb=False, pfd_rst=True, preset=True)
        self.model = TimeLoop(params, held, vctrl=params.vmid, t=get_sim_time("ps") * PS,
                              t_ref0=FIRST_REF_PS * PS, q4_phase=phase)
        self.base = None
        self.log = log or dut._log
        self.probe = dut.probe
        self.plans = {name: (getattr(dut, f"{name}_plan"), getattr(dut, f"{name}_size")) for name in PLAN_SIZES}
        self.index = 0
        self.history = []
        self.edges = []
        self.windows = []
        self.bus = []
        self.reads = []
        self.carry = {"fb": [], "q4": [], "inwin": []}
        self.go = 0
        self.force_inwin = {}
        self.fb_source = None
        self.previous = None
        self.count_start = None
        self.bias_since = None
        self.skipped = []

    # ---- set-up ----

    async def reset(self, cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        for _ in range(cycles):
            await self.cycle()
        dut.rst_n.value = 1

    # ---- bus ----

    def write(self, address, value):
        self.bus.append(("write", address, value))

    def read(self, address):
        self.bus.append(("read", address, None))

    async def read_now(self, address):
        self.read(address)
        while self.bus:
            await self.cycle()
        await self.cycle()
        return self.reads[-1][1]

    # ---- one cycle ----

    def outputs(self):
        """The logic's outputs, each of which must be 0 or 1 in every bit."""
        probe = self.probe.value
        if not probe.is_resolvable:
            raise BenchError(f"an output is unknown or floating at cycle {self.index}: {probe}")
        word = int(probe)
        values = {}
        for name, width in PROBE:
            values[name] = word & ((1 << width) - 1)
            word >>= width
        return values

    def controls(self, out):
        return Controls(
            en_ring=bool(out["en_ring"]), band=out["band"], p=out["p"], code=out["icp"],
            preset=bool(out["preset"] and out["en_bias"]), psel=PRESET_SELECT[out["psel"]],
            pfd_rst=bool(out["pfd_rst"]), rstb=bool(out["rstb"]),
        )

    def check(self, out):
        """Rules of the releases and of the divider, each reference edge."""
        before = self.previous
        if before is None:
            return
        if before["pfd_rst"] and not out["pfd_rst"]:
            if before["rstb"] or not out["rstb"] or not before["preset"] or out["preset"]:
                raise BenchError(f"cycle {self.index}: detector reset let go without rstb and preset on the same edge")
        if out["p"] != before["p"] and (before["rstb"] or out["rstb"]):
            raise BenchError(f"cycle {self.index}: p moved from {before['p']} to {out['p']} with rstb high")
        if out["en_ring"] and not out["en_bias"]:
            raise BenchError(f"cycle {self.index}: ring enabled without the bias")

    def watch_counts(self, out):
        """Take each q4 count window of the band calibration with the model's own fvco/4."""
        state = out["count_state"]
        if state == COUNT_STATE and self.count_start is None:
            self.count_start = self.index
        if state != COUNT_STATE and self.count_start is not None:
            start, end = self.count_start, self.index
            self.count_start = None

            # the synchroniser makes a window hold the q4 edges of three cycles before its ends
            first, last = start - 3, end - 3
            phases = {record["index"]: record["ring_cycles"] for record in self.history[first:last + 1]}
            if first not in phases or last not in phases:
                raise BenchError(f"count window {start}..{end} has no model phase")
            rows = self.history[first:last + 1]
            held = all(row["rstb"] and row["p"] == 0 and row["preset"] and row["pfd_rst"] for row in rows[:-1])
            self.windows.append({
                "start": start, "end": end, "cycles": end - start,
                "count": out["last_count"],
                "expected": (phases[last] - phases[first]) / 4,
                "band": rows[0]["band"], "psel": rows[0]["psel"], "held": held,
            })

    async def cycle(self):
        await RisingEdge(self.dut.ref_clk)
        await ReadOnly()
        now = get_sim_time("ps")
        if self.base is None:
            self.base = round((now - FIRST_REF_PS) / T_REF_PS)
        out = self.outputs() if self.dut.rst_n.value == 1 else {}
        self.record(out, now)
        await Timer(DELAY_PS, "ps")
        self.step(out, now)

    def record(self, out, now):
        """Check and keep the outputs read on this cycle's reference edge."""
        if out:
            self.check(out)
            if out["en_bias"] and not (self.previous or {}).get("en_bias"):
                self.bias_since = self.index
        inwin = self.dut.inwin.value
        record = dict(out, index=self.index, t=now * PS, ring_cycles=None, phase_error=None,
                      inwin=int(inwin) if inwin.is_resolvable else None)
        if self.reads and self.reads[-1][1] is None:
            self.reads[-1] = (self.reads[-1][0], out.get("rdata"))
        self.history.append(record)
        if out:
            self.watch_counts(out)
            self.previous = out

    def step(self, out, now):
        """Drive the bus, run the loop over this cycle and load its edges."""
        dut = self.dut

        # drive the bus for the edge to come
        dut.we.value = 0
        if self.bus:
            kind, address, value = self.bus.pop(0)
            dut.addr.value = address
            if kind == "write":
                dut.wdata.value = value
                dut.we.value = 1
            else:
                self.reads.append((address, None))

        # step the loop over this cycle
        t_start = (now + DELAY_PS) * PS
        if self.index == 0:
            self.model.advance(t_start)
            for name in self.carry:
                self.carry[name] = []
        if out:
            self.model.set_controls(self.controls(out))
        span = self.model.advance(t_start + T_REF)
        self.edges += span.edges
        for edge in span.edges:
            for row in reversed(self.history):
                if abs(row["t"] - edge.t_ref) < 1e-12:
                    row["ring_cycles"] = edge.ring_cycles
                    row["phase_error"] = edge.phase_error
                    break

        fb = span.fb
        inwin = span.inwin
        if self.fb_source is not None:
            fb, inwin = self.synthetic(t_start)
        if self.index in self.force_inwin:
            inwin = [(time, self.force_inwin[self.index]) for time, _ in inwin]
        self.load({"fb": fb, "q4": span.q4, "inwin": inwin}, t_start)
        self.index += 1

    # ---- the bias wait ----

    def idle_cycles(self):
        """Cycles from now that lie in the bias wait and can pass without the model."""
        out = self.previous
        if self.dut.rst_n.value != 1 or not out or out["seq_state"] != BIAS_STATE or self.bias_since is None:
            return 0
        if self.bus or self.fb_source is not None or any(index >= self.index for index in self.force_inwin):
            return 0
        if any(self.carry.values()):
            return 0
        return max(0, self.bias_since + BIAS_CYCLES - RESUME_CYCLES - self.index)

    async def skip(self, count):
        """Let count cycles of the bias wait run in Icarus alone, then bring the loop up to date.

        The ring is stopped and the filter held by preset, so the loop has no edge to play.
        The outputs can only move with the sequencer's state, so they are read at the end
        of the skip, where they must equal those before it.
        """
        dut = self.dut
        before = self.previous
        first = self.index
        last = first + count - 1
        began = time.perf_counter()
        await ClockCycles(dut.ref_clk, count)
        await ReadOnly()
        now = get_sim_time("ps")
        if abs(now * PS - self.edge_time(last)) > 0.5 * PS:
            raise BenchError(f"skip of cycles {first} to {last} ended at {now} ps, not on edge {last}")
        out = self.outputs()
        if out != before:
            moved = {name: (before[name], out[name]) for name in out if out[name] != before[name]}
            raise BenchError(f"outputs moved during the bias wait, cycles {first} to {last}: {moved}")

        # keep a row for each cycle passed over
        if len(self.history) != first:
            raise BenchError(f"history holds {len(self.history)} rows at cycle {first}")
        for index in range(first, last):
            self.history.append(dict(out, index=index, t=self.edge_time(index), ring_cycles=None,
                                     phase_error=None, skipped=True))
        self.index = last
        self.record(out, now)
        await Timer(DELAY_PS, "ps")

        # bring the loop up to this cycle in one step
        self.model = held_loop(self.model, (now + DELAY_PS) * PS)
        self.skipped.append((first, count))
        self.log.info("bias wait: cycles %d to %d passed in Icarus alone in %.2f s", first, last,
                      time.perf_counter() - began)
        self.step(out, now)

    def synthetic(self, t_start):
        """fb edges of the synthetic source in this cycle, and the window flag they give."""
        t_end = t_start + T_REF
        edges, rises = self.fb_source.edges(t_start, t_end)
        t_ref = t_start - DELAY_PS * PS + T_REF
        near = [abs(rise - t_ref) for rise in rises]
        inwin = int(bool(near) and min(near) < self.params.lockwin_s)
        return edges, [(t_ref + 0.5 * T_REF, inwin)]

    def load(self, spans, t_start):
        """Write each signal's edges as offsets from now and start the players."""
        dut = self.dut
        for name, edges in spans.items():
            plan = list(self.carry[name])
            self.carry[name] = []
            for time, level in edges:
                offset = round((time - t_start) / PS)
                if offset >= T_REF_PS:
                    self.carry[name].append((offset - T_REF_PS, level))
                else:
                    plan.append((max(offset, 0), level))
            plan.sort()
            if len(plan) > PLAN_SIZES[name]:
                raise BenchError(f"{len(plan)} {name} edges in one cycle, room for {PLAN_SIZES[name]}")
            word = 0
            for slot, (offset, level) in enumerate(plan):
                word |= (offset | (level << 31)) << (32 * slot)
            plan_signal, size_signal = self.plans[name]
            plan_signal.value = word
            size_signal.value = len(plan)
        self.go ^= 1
        dut.go.value = self.go

    # ---- runs ----

    async def pass_cycles(self, most):
        """Run one cycle, or up to most cycles of the bias wait at once; give the count."""
        count = min(self.idle_cycles(), most)
        if count >= SKIP_CYCLES:
            await self.skip(count)
            return count
        await self.cycle()
        return 1

    async def cycles(self, count):
        done = 0
        while done < count:
            done += await self.pass_cycles(count - done)

    async def until(self, condition, limit, what):
        """Run until condition(outputs) holds; fail after limit cycles."""
        done = 0
        while done < limit:
            done += await self.pass_cycles(limit - done)
            if self.previous and condition(self.previous):
                return self.index
        raise BenchError(f"{what} not reached within {limit} cycles")

    async def power_up(self, level, limit=POWER_UP_CYCLES):
        self.write(LEVEL, level)
        self.write(CTRL, 1)
        await self.until(lambda out: out["lock"] or out["cal_fail"], limit, "lock or cal_fail after power-up")
        return self.previous

    def model_lock_time(self, since):
        """When the model entered lock for good among the edges after a time."""
        return lock_time([edge for edge in self.edges if edge.t_ref >= since])

    def edge_time(self, index):
        """Time of a reference edge by its index, past or to come."""
        return (FIRST_REF_PS + (self.base + index) * T_REF_PS) * PS
