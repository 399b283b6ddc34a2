"""Bring-up sequences of lynpll_ctrl around the time-domain loop"""

import logging

import cocotb
from cocotb.simtime import get_sim_time

from harness import (
    BIAS_CYCLES, COUNT_HIGH, COUNT_LOW, CTRL, FIRST_REF_PS, LEVEL, LOOP, POWER_UP_CYCLES, RATIO_ONE, REACH_HIGH,
    REACH_INDEX, REACH_LOW, STATUS, T_REF_PS, BenchError, ClosedLoop, best_band, calibration_counts, check_counts, chosen_band,
    example, ratio_of, read_ratio, scaled_params, scaled_target,
)
from model.params import FIRST_DIVIDE, F_REF
from model.timeloop import T_REF
from simulate import pump_table

LOG = logging.getLogger("cocotb.bringup")
US = 1e6
CYCLE_US = T_REF * US
RELOCK_LIMIT = 4e-6
BUDGET_US = {"request and preset": 0.15, "confirming count": 0.48, "acquisition": 2.3, "lock flag": 0.32}
LOCK_CYCLES = 16
MISS_CYCLES = 4
ACQUIRE_CYCLES = 511
CONFIRM_CYCLES = 24
MEASURE_CYCLES = 64
HOLD_CYCLES = 40
MHZ_PER_COUNT = 4 * F_REF / MEASURE_CYCLES / 1e6

# inwin as sampled on edge k is counted by the lock detector on edge k + 2, after its two
# synchroniser stages, and the sequencer passes the detector's lock out on edge k + 3
FLAG_LATENCY = 3

STATES = {0: "off", 1: "bias", 2: "ring", 3: "calibration", 4: "level change", 5: "recovery", 6: "release",
          7: "tracking", 8: "failed"}
BIAS, RING, CALIBRATION, CHANGE, RECOVERY, RELEASE, TRACKING = 1, 2, 3, 4, 5, 6, 7
VBOT, VMID, VTOP = 0, 1, 2


class Releases:
    """Sim times of every change of the detector reset, the divider reset and preset."""

    def __init__(self, dut):
        self.changes = []
        for name in ("pfd_rst", "rstb", "preset"):
            cocotb.start_soon(self.watch(getattr(dut, name), name))

    async def watch(self, signal, name):
        while True:
            await signal.value_change
            self.changes.append((round(get_sim_time("ps")), name, int(signal.value)))

    def edges(self, loop, after, what):
        """Edges of the releases after an edge, each checked to let go of all three on a ref edge."""
        found = []
        for time, name, value in self.changes:
            if name != "pfd_rst" or value != 0:
                continue
            together = {other: level for moment, other, level in self.changes if moment == time}
            if together != {"pfd_rst": 0, "rstb": 1, "preset": 0}:
                raise BenchError(f"{what}: detector reset let go at {time} ps with {together}")
            if (time - FIRST_REF_PS) % T_REF_PS:
                raise BenchError(f"{what}: release at {time} ps is not on a reference edge")
            edge = (time - FIRST_REF_PS) // T_REF_PS - loop.base
            if edge > after:
                found.append(edge)
        return found


def first(loop, condition, after=0, what="event"):
    """Index of the first edge after another whose outputs meet a condition."""
    for row in loop.history[after + 1:]:
        if "lock" in row and condition(row):
            return row["index"]
    raise BenchError(f"no {what} after edge {after}")


def span_us(start, end):
    return (end - start) * CYCLE_US


async def read_status(loop, stage, lock, cal_done, cal_fail, states):
    """STATUS over the register bus, checked against the stage's flags and states."""
    value = await loop.read_now(STATUS)
    fields = {"lock": value & 1, "cal_done": value >> 1 & 1, "cal_fail": value >> 2 & 1}
    state = value >> 4
    LOG.info("%s: STATUS %#04x, lock %d, cal_done %d, cal_fail %d, state %s", stage, value, fields["lock"],
             fields["cal_done"], fields["cal_fail"], STATES.get(state, state))
    expected = {"lock": lock, "cal_done": cal_done, "cal_fail": cal_fail}
    wrong = {name: fields[name] for name in expected if fields[name] != expected[name]}
    if wrong or state not in states:
        raise BenchError(f"{stage}: STATUS reads {value:#04x}, {wrong or 'flags right'}, state {state}, "
                         f"expected {expected} in states {sorted(states)}")
    return value


async def read_loop(loop, stage):
    """LOOP over the bus against the band and pump code on the outputs."""
    value = await loop.read_now(LOOP)
    out = loop.previous
    if value & 7 != out["band"] or value >> 4 != out["icp"]:
        raise BenchError(f"{stage}: LOOP reads band {value & 7} code {value >> 4}, outputs band {out['band']} "
                         f"code {out['icp']}")
    return value


async def read_reaches(loop):
    """Stored counts of every band at vbot, vmid and vtop, over the bus."""
    reaches = []
    for band in range(8):
        counts = []
        for point in (VBOT, VMID, VTOP):
            loop.write(REACH_INDEX, 4 * band + point)
            counts.append(await loop.read_now(REACH_LOW) + 256 * await loop.read_now(REACH_HIGH))
        reaches.append(counts)
    return reaches


def band_from_counts(reaches, level, ratio):
    """The logic's rule on stored counts: most margin to 16 N scaled by the ratio in use, the lower
    band on a tie."""
    target = scaled_target(level, ratio)
    margins = [min(counts[VBOT] - target, target - counts[VTOP]) for counts in reaches]
    band = max(range(8), key=lambda index: (margins[index], -index))
    return band, margins[band]


def lock_flag(loop, release, flag, what):
    """In-window cycles that the detector counted before the flag, and the first of them.

    The detector counts from the sample of the edge before the release, which reaches it on
    the first edge that it is enabled.
    """
    rows = loop.history
    last = flag - FLAG_LATENCY
    start = last + 1
    while start - 1 >= release - 1 and rows[start - 1]["inwin"]:
        start -= 1
    cycles = last - start + 1
    if cycles != LOCK_CYCLES:
        raise BenchError(f"{what}: lock flag on edge {flag} after {cycles} in-window cycles, {LOCK_CYCLES} expected")
    if any(row["lock"] for row in rows[release:flag]):
        raise BenchError(f"{what}: lock high before edge {flag}")
    return start


def misses_before(loop, fall):
    """Out-of-window cycles in a row up to the one that the lock's fall answers."""
    rows = loop.history
    count = 0
    while rows[fall - FLAG_LATENCY - count]["inwin"] == 0:
        count += 1
    return count


def check_flags(loop, start, end, what, cal_done=1):
    """cal_fail low and cal_done as given on every edge of a stretch."""
    for row in loop.history[start:end + 1]:
        if row["cal_fail"] or row["cal_done"] != cal_done:
            raise BenchError(f"{what}: cal_fail {row['cal_fail']}, cal_done {row['cal_done']} on edge {row['index']}")


async def hold_lock(loop, what):
    await loop.cycles(HOLD_CYCLES)
    if not all(row["lock"] for row in loop.history[-HOLD_CYCLES:]):
        raise BenchError(f"{what}: lock fell again within {HOLD_CYCLES} cycles")


async def power_up(loop, level):
    """Enable at a level and run to lock, reading STATUS at every stage; give the enable's edge."""
    loop.write(LEVEL, level)
    loop.write(CTRL, 1)
    enable = loop.index + 2
    stage = f"power-up at N = {FIRST_DIVIDE + level}"

    # bias
    await loop.until(lambda out: out["en_bias"], 4, "en_bias after the enable")
    await read_status(loop, f"{stage}, bias", 0, 0, 0, {BIAS})

    # ring
    await loop.until(lambda out: out["en_ring"], POWER_UP_CYCLES, "en_ring")
    await read_status(loop, f"{stage}, ring", 0, 0, 0, {RING, CALIBRATION})

    # calibration, with the last count read back
    await loop.until(lambda out: len(loop.windows) >= 3, 400, "three calibration counts")
    window = loop.windows[-1]
    count = await loop.read_now(COUNT_LOW) + 256 * await loop.read_now(COUNT_HIGH)
    if count != window["count"]:
        raise BenchError(f"{stage}: COUNT reads {count}, the count on the probe was {window['count']}")
    await read_status(loop, f"{stage}, calibration (band {window['band']} counted {count})", 0, 0, 0, {CALIBRATION})
    await read_loop(loop, f"{stage}, calibration")

    # loop close
    await loop.until(lambda out: out["cal_done"] or out["cal_fail"], POWER_UP_CYCLES, "cal_done")
    await read_status(loop, f"{stage}, loop close", 0, 1, 0, {CHANGE, RELEASE})

    # lock
    await loop.until(lambda out: out["lock"] or out["cal_fail"], ACQUIRE_CYCLES + 100, "lock after power-up")
    await read_status(loop, f"{stage}, lock", 1, 1, 0, {TRACKING})
    await read_loop(loop, f"{stage}, lock")
    await hold_lock(loop, stage)
    return enable


# ---- power-up from cold ----

@cocotb.test()
async def power_up_from_cold(dut):
    """Bias, ring, calibration, loop close and lock from reset at N = 12, in order and on time."""
    level = 4
    params = example()
    loop = ClosedLoop(dut, params, seed=201, log=LOG)

    # watch the releases from the first edge after reset
    await loop.reset()
    releases = Releases(dut)
    enable = await power_up(loop, level)
    stage = f"power-up at N = {FIRST_DIVIDE + level}"

    # order of the steps on the outputs
    bias = first(loop, lambda row: row["en_bias"], enable - 1, "en_bias")
    ring = first(loop, lambda row: row["en_ring"], enable - 1, "en_ring")
    divider = first(loop, lambda row: row["rstb"], enable - 1, "rstb")
    done = first(loop, lambda row: row["cal_done"], enable - 1, "cal_done")
    flag = first(loop, lambda row: row["lock"], enable - 1, "lock")
    released = releases.edges(loop, enable, stage)
    if len(released) != 1:
        raise BenchError(f"{stage}: {len(released)} releases, one expected")
    release = released[0]
    calibration = [window for window in loop.windows if window["cycles"] == MEASURE_CYCLES]
    confirm = [window for window in loop.windows if window["cycles"] == CONFIRM_CYCLES]
    if bias != enable + 1:
        raise BenchError(f"{stage}: en_bias on edge {bias - enable} after the enable, 1 expected")
    if ring - bias < BIAS_CYCLES:
        raise BenchError(f"{stage}: en_ring {ring - bias} cycles after en_bias, {BIAS_CYCLES} (0.25 ms) needed")
    if not ring < divider <= calibration[0]["start"]:
        raise BenchError(f"{stage}: en_ring on edge {ring}, rstb on {divider}, first count from {calibration[0]['start']}")
    if len(calibration) != 24 or calibration[-1]["end"] > done:
        raise BenchError(f"{stage}: {len(calibration)} calibration counts before cal_done, 24 expected")
    if len(confirm) != 1 or not done < confirm[0]["start"] < confirm[0]["end"] < release < flag:
        raise BenchError(f"{stage}: cal_done {done}, confirming counts {confirm}, release {release}, lock {flag}")
    for row in loop.history[enable:release]:
        if row.get("lock") or row.get("cal_fail") or not row.get("pfd_rst", 1) or not row.get("preset", 1):
            raise BenchError(f"{stage}: edge {row['index']} before the release has {row}")
    for row in loop.history[ring:]:
        if not row["en_bias"] or not row["en_ring"]:
            raise BenchError(f"{stage}: bias or ring off on edge {row['index']}")
    check_flags(loop, done, loop.index - 1, stage)
    check_counts(loop, loop.windows, stage)
    in_window = lock_flag(loop, release, flag, stage)

    # band and pump code
    out = loop.previous
    if out["band"] != best_band(params, level) or out["p"] != level or out["icp"] != pump_table()[out["band"]][level]:
        raise BenchError(f"{stage}: band {out['band']} p {out['p']} code {out['icp']}, band "
                         f"{best_band(params, level)} has the most margin")

    # stage times
    model = loop.model_lock_time(loop.edge_time(release))
    LOG.info("%s: edges from the enable: en_bias %d, en_ring %d, rstb %d, first count %d, cal_done %d, release %d, "
             "lock %d", stage, bias - enable, ring - enable, divider - enable, calibration[0]["start"] - enable,
             done - enable, release - enable, flag - enable)
    LOG.info("%s: bias %.2f us, ring to first count %.2f us, calibration %.2f us (24 counts), loop close %.2f us "
             "(one confirming count), release to lock flag %.2f us (%d in-window cycles from %.2f us), "
             "model in lock %.2f us after the release, enable to lock flag %.2f us", stage, span_us(bias, ring),
             span_us(ring, calibration[0]["start"]), span_us(calibration[0]["start"], done), span_us(done, release),
             span_us(release, flag), LOCK_CYCLES, span_us(release, in_window), (model - loop.edge_time(release)) * US,
             span_us(enable, flag))

    # every level's band from the stored counts and the ratio in use, which must hold that level on
    # the model's curves
    reaches = await read_reaches(loop)
    ratio = await read_ratio(loop)
    for band, counts in enumerate(reaches):
        LOG.info("band %d stored: %.1f, %.1f and %.1f MHz at vbot, vmid and vtop (counts %d, %d, %d)", band,
                 *(count * MHZ_PER_COUNT for count in counts), *counts)
    expected = ratio_of(reaches[confirm[0]["band"]][VMID], confirm[0]["count"], CONFIRM_CYCLES)
    LOG.info("ratio in use %.4f from the confirming count of band %d", ratio / RATIO_ONE, confirm[0]["band"])
    if ratio != expected:
        raise BenchError(f"{stage}: ratio reads {ratio}, the confirming count gives {expected}")
    chosen = []
    for target in range(8):
        band, margin = band_from_counts(reaches, target, ratio)
        low, high = params.reach(band)
        frequency = (FIRST_DIVIDE + target) * F_REF
        chosen.append(f"N = {FIRST_DIVIDE + target} band {band}")
        if margin < 0 or not low <= frequency <= high:
            raise BenchError(f"N = {FIRST_DIVIDE + target}: band {band} from the stored counts (margin {margin}) "
                             f"spans {low / 1e6:.1f} to {high / 1e6:.1f} MHz on the model")
    LOG.info("bands from the stored counts: %s", ", ".join(chosen))
    if band_from_counts(reaches, level, ratio)[0] != out["band"]:
        raise BenchError(f"{stage}: band {out['band']} in use, the stored counts give "
                         f"{band_from_counts(reaches, level, ratio)[0]}")


# ---- level changes ----

async def change_level(loop, releases, level):
    """Write a level over the bus and run to lock; check the order and status and give each part's time."""
    params = loop.params
    source = FIRST_DIVIDE + loop.previous["p"]
    what = f"N = {source} to {FIRST_DIVIDE + level}"
    await read_status(loop, f"{what}, before", 1, 1, 0, {TRACKING})
    old_band = loop.previous["band"]
    windows = len(loop.windows)

    # request, then status during the change
    loop.write(LEVEL, level)
    request = loop.index + 1
    await read_status(loop, f"{what}, request", 0, 1, 0, {CHANGE})
    await loop.until(lambda out: out["lock"] or out["cal_fail"], ACQUIRE_CYCLES + 100, f"lock at {what}")
    await read_status(loop, f"{what}, lock", 1, 1, 0, {TRACKING})
    if await loop.read_now(LEVEL) != level:
        raise BenchError(f"{what}: LEVEL does not read {level}")
    await read_loop(loop, what)
    await hold_lock(loop, what)

    # order: request, preset at vmid, confirming count, release, lock
    rows = loop.history
    held = rows[request + 1]
    if held["lock"] or not held["pfd_rst"] or not held["preset"] or held["psel"] != VMID or held["rstb"]:
        raise BenchError(f"{what}: edge after the request has {held}")
    if not rows[request]["lock"]:
        raise BenchError(f"{what}: lock was low on the request's edge")
    counts = loop.windows[windows:]
    if len(counts) != 1 or counts[0]["cycles"] != CONFIRM_CYCLES or counts[0]["psel"] != VMID:
        raise BenchError(f"{what}: counts {counts}, one {CONFIRM_CYCLES}-cycle count at vmid expected")
    check_counts(loop, counts, what)
    count = counts[0]
    released = releases.edges(loop, request, what)
    if len(released) != 1:
        raise BenchError(f"{what}: {len(released)} releases, one expected")
    release = released[0]
    flag = first(loop, lambda row: row["lock"], request, "lock flag")
    if not request + 1 < count["start"] < count["end"] < release < flag:
        raise BenchError(f"{what}: request {request}, count {count['start']} to {count['end']}, release {release}, "
                         f"lock {flag}")
    for row in rows[request + 1:release]:
        if not row["preset"] or row["psel"] != VMID or not row["pfd_rst"]:
            raise BenchError(f"{what}: preset at vmid or detector reset let go on edge {row['index']}")
    if rows[release]["p"] != level or loop.previous["band"] != best_band(params, level):
        raise BenchError(f"{what}: p {rows[release]['p']} at the release, band {loop.previous['band']}, "
                         f"band {best_band(params, level)} has the most margin")
    check_flags(loop, request, loop.index - 1, what)
    in_window = lock_flag(loop, release, flag, what)

    # times against the relock budget
    start = loop.edge_time(request)
    model = loop.model_lock_time(start)
    flag_time = loop.edge_time(flag)
    relock = max(model, flag_time) - start
    parts = {
        "request and preset": span_us(request, count["start"]),
        "confirming count": span_us(count["start"], count["end"]),
        "band choice and release": span_us(count["end"], release),
        "acquisition": span_us(release, max(in_window, release)),
        "lock flag": span_us(max(in_window, release), flag),
    }
    shares = ", ".join(f"{name} {value:.2f} us" + (f" (budget {BUDGET_US[name]:.2f})" if name in BUDGET_US else "")
                       for name, value in parts.items())
    LOG.info("%s: band %d to %d, %s", what, old_band, loop.previous["band"], shares)
    LOG.info("%s: write to lock flag %.2f us, model in lock %.2f us, relock %.2f us against %.1f us", what,
             (flag_time - start) * US, (model - start) * US, relock * US, RELOCK_LIMIT * US)
    if flag_time - start > RELOCK_LIMIT or relock > RELOCK_LIMIT:
        raise BenchError(f"{what}: relock {relock * US:.3f} us, lock flag {(flag_time - start) * US:.3f} us")
    return relock


async def level_pair(dut, seed, first, second):
    """Power up at one level, then change to the other and back over the register bus."""
    loop = ClosedLoop(dut, example(), seed=seed, log=LOG)
    await loop.reset()
    releases = Releases(dut)
    await power_up(loop, first)
    for level in (second, first):
        await change_level(loop, releases, level)


@cocotb.test()
async def farthest_level_changes(dut):
    """N = 8 to 15 and 15 to 8, each within the 4 us relock budget."""
    await level_pair(dut, 211, 0, 7)


@cocotb.test()
async def adjacent_level_changes(dut):
    """N = 11 to 12 and 12 to 11, each within the 4 us relock budget."""
    await level_pair(dut, 221, 3, 4)


# ---- loss-of-lock recovery ----

async def recover(loop, releases, disturb, what):
    """Disturb the loop in lock, then check the loss, the band's new counts, the release and relock."""
    await read_status(loop, f"{what}, before", 1, 1, 0, {TRACKING})
    old_band = loop.previous["band"]
    level = loop.previous["p"]
    windows = len(loop.windows)
    disturbed = loop.index
    start = loop.model.t
    disturb(loop.model)

    # loss, status during the recovery, relock
    await loop.until(lambda out: not out["lock"], 200, f"{what}: loss of lock")
    fall = loop.index - 1
    await read_status(loop, f"{what}, recovery", 0, 1, 0, {RECOVERY})
    await loop.until(lambda out: out["lock"] or out["cal_fail"], 2 * MEASURE_CYCLES + ACQUIRE_CYCLES, f"{what}: relock")
    await read_status(loop, f"{what}, relock", 1, 1, 0, {TRACKING})
    await read_loop(loop, what)
    await hold_lock(loop, what)

    # the band counted again at vmid, then the release
    counts = loop.windows[windows:]
    if [(window["cycles"], window["psel"], window["band"]) for window in counts] != [(MEASURE_CYCLES, VMID, old_band)]:
        raise BenchError(f"{what}: counts {counts}, band {old_band} at vmid expected")
    check_counts(loop, counts, what)
    released = releases.edges(loop, fall, what)
    if len(released) != 1:
        raise BenchError(f"{what}: {len(released)} releases, one expected")
    release = released[0]
    flag = first(loop, lambda row: row["lock"], fall, "lock flag")
    if not fall < counts[0]["start"] < counts[-1]["end"] < release < flag:
        raise BenchError(f"{what}: loss {fall}, counts {counts[0]['start']} to {counts[-1]['end']}, "
                         f"release {release}, lock {flag}")
    if flag - release > ACQUIRE_CYCLES:
        raise BenchError(f"{what}: lock {flag - release} cycles after the release")
    if loop.history[release]["p"] != level:
        raise BenchError(f"{what}: p {loop.history[release]['p']} at the release, {level} before")

    # the count's ratio becomes the one in use, and the band is chosen as a level change chooses it
    calibrated = calibration_counts(loop)
    top, middle, bottom = calibrated[old_band]
    ratio = await read_ratio(loop)
    if ratio != ratio_of(middle, counts[0]["count"], MEASURE_CYCLES):
        raise BenchError(f"{what}: ratio reads {ratio}, {middle} over the count {counts[0]['count']} gives "
                         f"{ratio_of(middle, counts[0]['count'], MEASURE_CYCLES)}")
    target = scaled_target(level, ratio)
    expected = chosen_band(calibrated, level, ratio)
    if loop.history[release]["band"] != expected:
        raise BenchError(f"{what}: band {loop.history[release]['band']} released, the guarded calibrated counts "
                         f"about the scaled target {target} give band {expected}")
    LOG.info("%s: ratio in use %.4f, scaled target %d counts, band %d (calibrated %d to %d) to band %d", what,
             ratio / RATIO_ONE, target, old_band, bottom, top, expected)
    misses = misses_before(loop, fall)
    if misses > MISS_CYCLES:
        raise BenchError(f"{what}: lock fell after {misses} missed cycles, {MISS_CYCLES} allowed")
    check_flags(loop, disturbed, loop.index - 1, what)
    lock_flag(loop, release, flag, what)

    # times
    flag_time = loop.edge_time(flag)
    model = loop.model_lock_time(loop.edge_time(release))
    LOG.info("%s: lock fell %.2f us after the disturbance (%d missed cycles%s), band %d measured again by %.2f us, "
             "band %d released at %.2f us, lock flag at %.2f us, model in lock at %.2f us", what,
             (loop.edge_time(fall) - start) * US, misses, "" if misses == MISS_CYCLES else ", through the fb count",
             old_band, (loop.edge_time(counts[-1]["end"]) - start) * US, loop.history[release]["band"],
             (loop.edge_time(release) - start) * US, (flag_time - start) * US, (model - start) * US)
    LOG.info("%s: recovery %.2f us from the disturbance to the lock flag", what, (flag_time - start) * US)
    return old_band, loop.previous["band"]


@cocotb.test()
async def recovery_in_band(dut):
    """vctrl and vc1 knocked down by 0.3 V in lock at N = 14: lock falls, the band is kept, and the loop relocks."""
    params = example()
    loop = ClosedLoop(dut, params, seed=231, log=LOG)
    await loop.reset()
    releases = Releases(dut)
    await power_up(loop, 6)

    def knock(model):
        LOG.info("vctrl %.3f V and vc1 %.3f V knocked down by 0.3 V", model.vctrl, model.vc1)
        model.vctrl = max(model.vctrl - 0.3, 0.0)
        model.vc1 = max(model.vc1 - 0.3, 0.0)

    before, after = await recover(loop, releases, knock, "vctrl knocked down at N = 14")
    if after != before:
        raise BenchError(f"band moved from {before} to {after}, though N = 14 lies inside it")


@cocotb.test()
async def recovery_with_band_step(dut):
    """The ring jumps faster in lock at N = 13 until the level lies 3% below its band: recovery
    chooses a lower band that holds the level, and the loop relocks."""
    level = 5
    params = example()
    loop = ClosedLoop(dut, params, seed=241, log=LOG)
    await loop.reset()
    releases = Releases(dut)
    await power_up(loop, level)
    band = loop.previous["band"]
    target = (FIRST_DIVIDE + level) * F_REF
    faster = scaled_params(params, target / (0.97 * params.reach(band)[0]))
    low, high = faster.reach(band - 1)
    if not low <= target <= high:
        raise BenchError(f"band {band - 1} of the faster ring spans {low / 1e6:.1f} to {high / 1e6:.1f} MHz")

    def jump(model):
        LOG.info("ring %.3f times faster, band %d now %.1f to %.1f MHz", target / (0.97 * params.reach(band)[0]), band,
                 *(value / 1e6 for value in faster.reach(band)))
        model.use_params(faster)

    before, after = await recover(loop, releases, jump, "ring jump at N = 13")
    low, high = faster.reach(after)
    if after >= before or not low <= target <= high:
        raise BenchError(f"band moved from {before} to {after} ({low / 1e6:.1f} to {high / 1e6:.1f} MHz on the "
                         f"faster ring), a lower band that holds {target / 1e6:.1f} MHz expected")
