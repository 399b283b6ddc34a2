"""lynpll_ctrl against the time-domain loop"""

import cocotb

from harness import (
    BIAS_CYCLES, CTRL, LEVEL, LOOP, POWER_UP_CYCLES, RATIO_HIGH, RATIO_LOW, RATIO_ONE, REACH_HIGH, REACH_INDEX,
    GUARD_ENTRY, GUARD_INDEX, REACH_LOW, STATUS, TABLE_CODE, TABLE_INDEX, BenchError, ClosedLoop, SyntheticFb, best_band, check_counts,
    calibration_counts, example, ratio_of, read_ratio, scaled_params,
)
from model import band_guard
from model.params import FIRST_DIVIDE, F_REF
from model.timeloop import T_REF, in_lock
from simulate import pump_table

RELOCK_LIMIT = 4e-6
FAIL_STATE = 8


async def lock_at(loop, level, limit=600):
    """Ask for a level, run to lock, and give the relock time with its two parts."""
    loop.write(LEVEL, level)
    request_index = loop.index + 1
    request = loop.edge_time(request_index)
    await loop.until(lambda out: not out["lock"], 3, f"lock low after the request for level {level}")
    await loop.until(lambda out: out["lock"], limit, f"lock at level {level}")
    flag = loop.history[-1]["t"]
    await loop.cycles(40)
    if not loop.previous["lock"]:
        raise BenchError(f"lock at level {level} fell again")
    model = loop.model_lock_time(request)
    relock = max(model, flag) - request
    loop.log.info("level %d: band %d, relock %.3f us (model %.3f us, flag %.3f us)", level,
                  loop.previous["band"], relock * 1e6, (model - request) * 1e6, (flag - request) * 1e6)
    return relock, request_index


async def power_up(loop, level):
    await loop.reset()
    out = await loop.power_up(level)
    if out["cal_fail"] or not out["cal_done"]:
        raise BenchError(f"power-up at level {level}: cal_done {out['cal_done']}, cal_fail {out['cal_fail']}")
    await loop.cycles(40)
    return out


# ---- power-up ----

@cocotb.test()
async def power_up_at_n8(dut):
    """Power-up calibration to lock at 400 MHz: sequence, counts and band."""
    await power_up_case(dut, level=0)


@cocotb.test()
async def power_up_at_n15(dut):
    """Power-up calibration to lock at 750 MHz: sequence, counts and band."""
    await power_up_case(dut, level=7)


async def power_up_case(dut, level):
    params = example()
    loop = ClosedLoop(dut, params, seed=11 + level)
    await power_up(loop, level)
    rows = loop.history

    # bias first, then the ring, then the counts
    bias = next(row["index"] for row in rows if row.get("en_bias"))
    ring = next(row["index"] for row in rows if row.get("en_ring"))
    if ring - bias < BIAS_CYCLES:
        raise BenchError(f"en_ring {ring - bias} cycles after en_bias, {BIAS_CYCLES} (0.25 ms) needed")
    if rows[ring].get("skipped") or not loop.skipped:
        raise BenchError("the bias wait was not passed over, or en_ring rose on a cycle passed over")

    # edges of the sequence, counted from the one that takes the enable
    enable = bias - 1
    counting = next(row["index"] for row in rows[ring:] if row.get("rstb"))
    done = next(row["index"] for row in rows[ring:] if row.get("cal_done"))
    release = next(row["index"] for row in rows[done:] if not row.get("pfd_rst"))
    loop.log.info("power-up edges: en_bias %d, en_ring %d, rstb %d, counts from %d every %d, cal_done %d, release %d",
                  bias - enable, ring - enable, counting - enable, loop.windows[0]["start"] - enable,
                  loop.windows[1]["start"] - loop.windows[0]["start"], done - enable, release - enable)
    calibration = [window for window in loop.windows if window["cycles"] == 64]
    if len(calibration) != 24 or {(w["band"], w["psel"]) for w in calibration} != {(b, s) for b in range(8) for s in range(3)}:
        raise BenchError(f"power-up took {len(calibration)} counts, not every band at vbot, vmid and vtop")
    check_counts(loop, loop.windows, f"power-up at N = {FIRST_DIVIDE + level}")
    confirm = [window for window in loop.windows if window["cycles"] == 24]
    if len(confirm) != 1 or confirm[0]["psel"] != 1:
        raise BenchError(f"{len(confirm)} confirming counts at vmid, one expected")

    # the band with the most margin, and the loop in lock
    band = loop.previous["band"]
    if band != best_band(params, level):
        raise BenchError(f"band {band} chosen, {best_band(params, level)} has the most margin")
    if loop.previous["p"] != level or loop.previous["icp"] != pump_table()[band][level]:
        raise BenchError(f"p {loop.previous['p']} and code {loop.previous['icp']} do not match level {level}")
    start = loop.edge_time(confirm[0]["end"])
    loop.log.info("lock for good %.3f us after the confirming count", (loop.model_lock_time(start) - start) * 1e6)


# ---- level changes ----

@cocotb.test()
async def level_change(dut):
    """Farthest and adjacent level changes relock within 4 us, with counts at N = 8 and 15."""
    params = example()
    loop = ClosedLoop(dut, params, seed=21)
    await power_up(loop, 3)
    for level in (7, 0, 7, 4, 3):
        before = len(loop.windows)
        relock, request_index = await lock_at(loop, level)
        windows = loop.windows[before:]
        check_counts(loop, windows, f"level change to N = {FIRST_DIVIDE + level}")
        if len(windows) != 1 or windows[0]["cycles"] != 24:
            raise BenchError(f"level change to {level} took {len(windows)} counts, one 24-cycle count expected")
        if relock > RELOCK_LIMIT:
            raise BenchError(f"relock to level {level} took {relock * 1e6:.3f} us")
        releases = [row for before_row, row in zip(loop.history[request_index:-1], loop.history[request_index + 1:])
                    if before_row.get("pfd_rst") and not row.get("pfd_rst")]
        if len(releases) != 1:
            raise BenchError(f"{len(releases)} releases after the request, one expected")
        if loop.previous["band"] != best_band(params, level):
            raise BenchError(f"level {level} in band {loop.previous['band']}")


# ---- loss of lock ----

@cocotb.test()
async def short_disturbance_twice(dut):
    """Two 4-cycle losses in mid-band relock in the same band, without cal_fail."""
    params = example()
    loop = ClosedLoop(dut, params, seed=31)
    await power_up(loop, 6)
    band = loop.previous["band"]
    for attempt in range(2):
        start = loop.index + 1
        for index in range(start, start + 4):
            loop.force_inwin[index] = 0
        await loop.until(lambda out: not out["lock"], 20, "loss of lock after 4 missed cycles")
        measured = len(loop.windows)
        await loop.until(lambda out: out["lock"] or out["cal_fail"], 1200, "relock after the disturbance")
        await loop.cycles(40)
        out = loop.previous
        if out["cal_fail"] or not out["lock"] or out["band"] != band:
            raise BenchError(f"disturbance {attempt + 1}: lock {out['lock']}, cal_fail {out['cal_fail']}, band {out['band']} (was {band})")
        check_counts(loop, loop.windows[measured:], f"band measured again after disturbance {attempt + 1}")


@cocotb.test()
async def loss_steps_towards_level(dut):
    """A ring that slows in lock until the level lies 3% above its band: the band is measured
    again and stepped up by one."""
    params = example()
    loop = ClosedLoop(dut, params, seed=41)
    await power_up(loop, 7)
    band = loop.previous["band"]
    scale = 0.97 * (FIRST_DIVIDE + 7) * F_REF / params.reach(band)[1]
    loop.log.info("band %d: the ring slows to %.3f of its speed", band, scale)
    slower = scaled_params(params, scale)
    loop.model.use_params(slower)
    await loop.until(lambda out: not out["lock"], 200, "loss of lock after the ring slowed")
    await loop.until(lambda out: out["lock"] or out["cal_fail"], 1500, "relock in the next band")
    await loop.cycles(40)
    out = loop.previous
    if out["cal_fail"] or not out["lock"] or out["band"] != band + 1:
        raise BenchError(f"after the slow-down: band {out['band']} (was {band}), lock {out['lock']}, cal_fail {out['cal_fail']}")
    if not all(in_lock(loop.edges[-40:])[-20:]):
        raise BenchError("the model is not in lock after the band step")


@cocotb.test()
async def second_failure_raises_cal_fail(dut):
    """A ring that slows by 40% in lock: one step, a failed acquisition, then cal_fail and no loop."""
    params = example()
    loop = ClosedLoop(dut, params, seed=43)
    await power_up(loop, 7)
    loop.model.use_params(scaled_params(params, 0.6))
    await loop.until(lambda out: out["cal_fail"], 3000, "cal_fail after two failures")
    await expect_no_loop(loop)


async def expect_no_loop(loop):
    """After cal_fail the logic must hold still: no counts, no release, no lock."""
    counts = len(loop.windows)
    await loop.cycles(1000)
    rows = loop.history[-1000:]
    if len(loop.windows) != counts or any(row["lock"] or not row["pfd_rst"] or not row["cal_fail"] for row in rows):
        raise BenchError("the logic moved after cal_fail")
    status = await loop.read_now(STATUS)
    if status & 0x4 == 0 or status >> 4 != FAIL_STATE:
        raise BenchError(f"status reads {status:#04x} after cal_fail")


# ---- calibration that cannot succeed ----

@cocotb.test()
async def no_band_reaches_the_level(dut):
    """Rings too slow for 750 MHz and too fast for 400 MHz end in cal_fail, never a loop."""
    params = example()
    for scale, level in ((0.45, 7), (2.2, 0)):
        loop = ClosedLoop(dut, scaled_params(params, scale), seed=51)
        await loop.reset()
        out = await loop.power_up(level)
        if not out["cal_fail"] or out["lock"]:
            raise BenchError(f"ring at {scale} of the example, level {level}: cal_fail {out['cal_fail']}")
        check_counts(loop, loop.windows, f"calibration of a ring at {scale}")
        await expect_no_loop(loop)


# ---- band choice against the count's resolution ----

async def band_search(dut, band, middle, offsets):
    """Targets about a frequency of the example's bands, each with its own q4 phase."""
    params = example()
    for number, offset in enumerate(offsets):
        target = middle + offset
        level = min(range(8), key=lambda level: abs((FIRST_DIVIDE + level) * F_REF - target))
        frequency = (FIRST_DIVIDE + level) * F_REF
        ring = scaled_params(params, frequency / target)
        loop = ClosedLoop(dut, ring, seed=100 * band + 10 * len(offsets) + number)
        await loop.reset()
        loop.write(LEVEL, level)
        loop.write(CTRL, 1)
        await loop.until(lambda out: not out["pfd_rst"] or out["cal_fail"], POWER_UP_CYCLES, "release after calibration")
        chosen = loop.previous["band"]
        bottom, top = ring.reach(chosen)
        loop.log.info("band %d %+5.1f MHz: band %d holds %.1f MHz in %.1f..%.1f", band, offset / 1e6, chosen,
                      frequency / 1e6, bottom / 1e6, top / 1e6)
        if loop.previous["cal_fail"] or not bottom <= frequency <= top:
            raise BenchError(f"target {offset / 1e6:+.1f} MHz about band {band}'s midpoint: band {chosen} spans "
                             f"{bottom / 1e6:.1f}..{top / 1e6:.1f} MHz, target {frequency / 1e6:.1f} MHz")


MIDPOINT_OFFSETS = (-17e6, -8.5e6, 0.0, 8.5e6, 17e6)


@cocotb.test()
async def band_search_low(dut):
    """Targets 0 to 17 MHz either side of the midpoints of bands 0 to 3."""
    for band in range(4):
        await band_search(dut, band, sum(example().reach(band)) / 2, MIDPOINT_OFFSETS)


@cocotb.test()
async def band_search_high(dut):
    """Targets 0 to 17 MHz either side of the midpoints of bands 4 to 7."""
    for band in range(4, 8):
        await band_search(dut, band, sum(example().reach(band)) / 2, MIDPOINT_OFFSETS)


@cocotb.test()
async def band_search_crossovers(dut):
    """Targets where two adjacent bands have equal margin, and 8.5 MHz either side."""
    params = example()
    for band in range(7):
        crossing = 0.5 * (params.reach(band)[1] + params.reach(band + 1)[0])
        await band_search(dut, band, crossing, (-8.5e6, 0.0, 8.5e6))


# ---- calibration made stale by supply and temperature ----

async def check_stored(loop, calibrated, what):
    """Every stored count reads back as calibration wrote it."""
    for band in range(8):
        stored = await read_reach(loop, band)
        if stored != calibrated[band]:
            raise BenchError(f"{what}: band {band} reads {stored}, calibrated {calibrated[band]}")


async def check_ratio(loop, calibrated, window, what):
    """The ratio in use against the calibrated vmid count of the counted band over the count."""
    ratio = await read_ratio(loop)
    expected = ratio_of(calibrated[window["band"]][1], window["count"], window["cycles"])
    if ratio != expected:
        raise BenchError(f"{what}: ratio reads {ratio}, {calibrated[window['band']][1]} over the {window['cycles']}-cycle "
                         f"count {window['count']} gives {expected}")
    return ratio


@cocotb.test()
async def stale_calibration_ratio(dut):
    """Calibrated on a ring 15% slow: each change's one confirming count gives the ratio, the band holds
    and relock holds, and the stored counts stay as calibrated."""
    params = example()
    stale_ring = scaled_params(params, 0.85)
    loop = ClosedLoop(dut, stale_ring, seed=91)
    await loop.reset()
    loop.write(LEVEL, 0)
    loop.write(CTRL, 1)
    await loop.until(lambda out: out["cal_done"], POWER_UP_CYCLES, "power-up calibration")
    calibrated = calibration_counts(loop)
    loop.model.use_params(params)
    await loop.until(lambda out: out["lock"], 600, "first lock")
    await loop.cycles(40)
    for level in (6, 0, 7):
        window, band, _ = await checked_change(loop, level, params, "on a stale calibration")
        ratio = await check_ratio(loop, calibrated, window, f"level {level}")
        loop.log.info("level %d: band %d counted, band %d chosen, ratio %.4f (calibration ring 0.85 of the true one)",
                      level, window["band"], band, ratio / RATIO_ONE)
        if abs(ratio / RATIO_ONE - 0.85) > 0.03:
            raise BenchError(f"level {level}: ratio {ratio / RATIO_ONE:.4f}, the rings differ by 0.85")
    await check_stored(loop, calibrated, "after three changes")


# ---- recovery, then bands not counted since calibration ----

@cocotb.test()
async def recovery_then_uncounted_bands(dut):
    """The ring slows in lock until recovery steps the band; level changes then count bands not
    counted since calibration, each relocking within 4 us on the recovery's ratio."""
    params = example()
    loop = ClosedLoop(dut, params, seed=45)
    await power_up(loop, 7)
    calibrated = calibration_counts(loop)
    band = loop.previous["band"]
    scale = 0.97 * (FIRST_DIVIDE + 7) * F_REF / params.reach(band)[1]
    slower = scaled_params(params, scale)
    loop.model.use_params(slower)
    before = len(loop.windows)
    await loop.until(lambda out: not out["lock"], 200, "loss of lock after the ring slowed")
    await loop.until(lambda out: out["lock"] or out["cal_fail"], 1500, "relock in the next band")
    await loop.cycles(40)
    counts = loop.windows[before:]
    if loop.previous["band"] != band + 1 or len(counts) != 1 or counts[0]["psel"] != 1:
        raise BenchError(f"recovery: band {loop.previous['band']} (was {band}), counts {counts}")
    ratio = await check_ratio(loop, calibrated, counts[0], "recovery")
    loop.log.info("ring at %.3f: band %d counted again at vmid, ratio %.4f, band %d released", scale, band,
                  ratio / RATIO_ONE, band + 1)

    counted = {band}
    fresh = 0
    for level in (0, 3, 5, 7):
        window, chosen, relock = await checked_change(loop, level, slower, "after the recovery")
        fresh += window["band"] not in counted
        loop.log.info("level %d: band %d counted%s, band %d chosen, relock %.3f us", level, window["band"],
                      "" if window["band"] in counted else " (not counted since calibration)", chosen, relock * 1e6)
        counted.add(window["band"])
        await check_ratio(loop, calibrated, window, f"level {level}")
    if fresh < 2:
        raise BenchError(f"only {fresh} changes counted a band not counted since calibration")
    await check_stored(loop, calibrated, "after the recovery and four changes")


async def checked_change(loop, level, params, what):
    """A level change that makes one confirming count, picks a band that holds the level on the
    ring of params and relocks within the limit; returns the count, the band and the relock."""
    before = len(loop.windows)
    relock, _ = await lock_at(loop, level)
    windows = loop.windows[before:]
    check_counts(loop, windows, f"confirming count at level {level} {what}")
    band = loop.previous["band"]
    low, high = params.reach(band)
    if len(windows) != 1 or not low <= (FIRST_DIVIDE + level) * F_REF <= high:
        raise BenchError(f"level {level} {what}: {len(windows)} confirming counts (one expected), "
                         f"band {band} spans {low / 1e6:.1f}..{high / 1e6:.1f} MHz")
    if relock > RELOCK_LIMIT:
        raise BenchError(f"relock to level {level} {what} took {relock * 1e6:.3f} us")
    return windows[0], band, relock


async def read_reach(loop, band):
    """Stored counts of a band at vbot, vmid and vtop."""
    counts = []
    for point in range(3):
        loop.write(REACH_INDEX, 4 * band + point)
        counts.append(await loop.read_now(REACH_LOW) + 256 * await loop.read_now(REACH_HIGH))
    return counts


# ---- fb counted in its own domain ----

@cocotb.test()
async def lock_holds_with_fb_on_ref(dut):
    """fb at 0 and +/-50 ps from ref with 10 ps rms jitter holds lock for 10^4 cycles each."""
    params = example()
    loop = ClosedLoop(dut, params, seed=61)
    await power_up(loop, 7)
    for number, offset in enumerate((0.0, 50e-12, -50e-12)):
        next_ref = loop.edge_time(loop.index + 1)
        loop.fb_source = SyntheticFb(next_ref, offset=offset, jitter=10e-12, seed=number + 1)
        await loop.cycles(10000)
        rows = loop.history[-10000:]
        dropped = sum(1 for row in rows if not row["lock"])
        loop.log.info("fb %+.0f ps from ref: lock held for %d of 10000 cycles", offset * 1e12, 10000 - dropped)
        if dropped:
            raise BenchError(f"fb {offset * 1e12:+.0f} ps from ref: lock low for {dropped} cycles")


@cocotb.test()
async def fb_step_loses_lock(dut):
    """A 2% fb step loses lock within 128 cycles; a 5% step with inwin held high, through the count."""
    params = example()
    loop = ClosedLoop(dut, params, seed=71)
    await power_up(loop, 7)
    for ratio, held in ((1.02, False), (1.05, True)):
        if not loop.previous["lock"]:
            loop.fb_source = None
            await loop.until(lambda out: out["lock"], 2000, "lock before the step")
            await loop.cycles(40)
        start = loop.index + 1
        loop.fb_source = SyntheticFb(loop.edge_time(start), ratio=ratio, seed=3)
        if held:
            for index in range(start, start + 200):
                loop.force_inwin[index] = 1
        await loop.until(lambda out: not out["lock"], 128, f"loss of lock after a {ratio - 1:.0%} fb step")
        loop.log.info("%.0f%% step%s: lock lost after %d cycles", (ratio - 1) * 100,
                      " with inwin held" if held else "", loop.index - start)
        loop.fb_source = None


# ---- registers ----

@cocotb.test()
async def registers_and_table(dut):
    """Reset values, the default pump and guard tables read back, and a table override reaching icp."""
    params = example()
    loop = ClosedLoop(dut, params, seed=81)
    await loop.reset()
    for address, expected in ((CTRL, 0), (LEVEL, 0), (STATUS, 0), (LOOP, pump_table()[0][0] << 4),
                              (RATIO_LOW, RATIO_ONE & 0xFF), (RATIO_HIGH, RATIO_ONE >> 8)):
        value = await loop.read_now(address)
        if value != expected:
            raise BenchError(f"register {address} reads {value:#04x} after reset, {expected:#04x} expected")
    table = pump_table()
    for band in range(8):
        for level in range(8):
            loop.write(TABLE_INDEX, 8 * band + level)
            code = await loop.read_now(TABLE_CODE)
            if code != table[band][level]:
                raise BenchError(f"table entry band {band} level {level} reads {code}, {table[band][level]} in the default")

    # the default guard table read back, and one entry written and restored
    guards = band_guard.read_header()
    for index in range(16):
        loop.write(GUARD_INDEX, index)
        entry = await loop.read_now(GUARD_ENTRY)
        if entry != guards[index // 2][index % 2]:
            raise BenchError(f"guard entry {index} reads {entry:#04x}, {guards[index // 2][index % 2]:#04x} in the default")
    loop.write(GUARD_INDEX, 5)
    loop.write(GUARD_ENTRY, 0xEE)
    if await loop.read_now(GUARD_ENTRY) != 0xEE:
        raise BenchError("guard entry 5 does not read back 0xee after the write")
    loop.write(GUARD_ENTRY, guards[2][1])

    # override the entry of the band and level in use
    await power_up(loop, 7)
    band = loop.previous["band"]
    loop.write(TABLE_INDEX, 8 * band + 7)
    loop.write(TABLE_CODE, 9)
    await loop.cycles(4)
    if loop.previous["icp"] != 9:
        raise BenchError(f"icp reads {loop.previous['icp']} after the override, 9 expected")

    # the stored counts read back as calibrated, and the ratio of the confirming count
    calibrated = calibration_counts(loop)
    await check_stored(loop, calibrated, "after power-up")
    confirms = [window for window in loop.windows if window["cycles"] == 24]
    if not confirms:
        raise BenchError("no confirming count after power-up")
    ratio = await check_ratio(loop, calibrated, confirms[-1], "after power-up")
    for point, volts in enumerate((params.vbot, params.vmid, params.vtop)):
        true = params.freq(band, volts) / 4 * 64 * T_REF
        if abs(calibrated[band][point] - true) > 1.0:
            raise BenchError(f"band {band} counted {calibrated[band][point]} at point {point}, fvco/4 gives {true:.1f}")
    loop.log.info("band %d stored %s, ratio %.4f from its confirming count %d", band, calibrated[band],
                  ratio / RATIO_ONE, confirms[-1]["count"])

    # disable: everything off
    loop.write(CTRL, 0)
    await loop.cycles(3)
    out = loop.previous
    if out["en_bias"] or out["en_ring"] or out["lock"] or not out["pfd_rst"] or out["rstb"]:
        raise BenchError(f"outputs after disable: {out}")
