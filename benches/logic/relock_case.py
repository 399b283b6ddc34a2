"""Relock over every ordered pair of levels"""

import json
import os
import time

import cocotb

from harness import CTRL, LEVEL, POWER_UP_CYCLES, BenchError, ClosedLoop
from model.params import LEVELS, Params
from model.timeloop import in_lock, lock_time, relock_time

HOLD_CYCLES = 40
PAIR_LIMIT = 1000


def pair_order(levels=LEVELS, start=0):
    """Every ordered pair of levels once, as one walk from start (an Euler circuit)."""
    unused = {level: [other for other in range(levels) if other != level] for level in range(levels)}
    stack, walk = [start], []
    while stack:
        level = stack[-1]
        if unused[level]:
            stack.append(unused[level].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return list(zip(walk[:-1], walk[1:]))


async def relock(loop, level, request_index):
    """Run to lock at a level; return the request, model lock and flag times."""
    request = loop.edge_time(request_index)
    first_edge = len(loop.edges)
    first_row = len(loop.history)
    flag = None
    for _ in range(PAIR_LIMIT):
        await loop.cycle()
        out = loop.previous
        if out["cal_fail"]:
            raise BenchError(f"cal_fail at level {level}")
        row = loop.history[-1]
        if row["index"] <= request_index:
            continue
        if row["lock"] and flag is None:
            flag = row["t"]
        elif not row["lock"]:
            flag = None
        edges = [edge for edge in loop.edges[first_edge:] if edge.t_ref > request]
        if flag is None or len(loop.history) - first_row < HOLD_CYCLES or len(edges) < HOLD_CYCLES:
            continue
        held = all(row["lock"] for row in loop.history[-HOLD_CYCLES:])
        if held and all(in_lock(edges[-HOLD_CYCLES - 20:])[-HOLD_CYCLES:]):
            return request, lock_time(edges, HOLD_CYCLES), flag
    raise BenchError(f"no lock at level {level} within {PAIR_LIMIT} cycles of the request")


@cocotb.test()
async def relock_pairs(dut):
    """Power up once, then step through all 56 ordered pairs of levels."""
    params = Params.load(os.environ["LYNPLL_PARAMS"])
    calibrate = os.environ.get("LYNPLL_CAL_PARAMS")
    loop = ClosedLoop(dut, Params.load(calibrate) if calibrate else params, seed=7)
    began = time.time()
    await loop.reset()
    loop.write(LEVEL, 0)
    loop.write(CTRL, 1)
    await loop.until(lambda out: out["cal_done"], POWER_UP_CYCLES, "power-up calibration")
    loop.model.use_params(params)
    await loop.until(lambda out: out["lock"], 1000, "first lock")
    await loop.cycles(HOLD_CYCLES)
    dut._log.info("locked at level 0 after %.2f us", loop.history[-1]["t"] * 1e6)

    times = {}
    for source, target in pair_order():
        loop.write(LEVEL, target)
        request_index = loop.index + 1
        before = len(loop.windows)
        request, model, flag = await relock(loop, target, request_index)
        times[f"{source}-{target}"] = relock_time(request, model, flag) * 1e6
        dut._log.info("%d to %d: %.3f us (model %.3f us, flag %.3f us), band %d, %d confirming counts", source,
                      target, times[f"{source}-{target}"], (model - request) * 1e6, (flag - request) * 1e6,
                      loop.previous["band"], len(loop.windows) - before)
    dut._log.info("56 pairs in %.1f s", time.time() - began)
    with open(os.environ["LYNPLL_RESULT"], "w") as handle:
        json.dump({"pairs_us": times}, handle, indent=1)
