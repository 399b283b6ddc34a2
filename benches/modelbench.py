"""The model bench at one corner"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

from benches import blocks, noisebench
from benches.bench import ROOT, emit, figure, held_call, note
from benches.measure import MeasureError
from model import loop, noiseplot, pump_table
from model.params import BANDS, CODES, LEVELS, Params, level_hz

sys.path.insert(0, str(ROOT / "benches" / "logic"))
import relock  # noqa: E402

PARAMS_FILE = "params.json"
VDD_NOMINAL = 1.8
VDD_LOW = 1.71
VDD_HIGH = 1.89
TEMP_NOMINAL = 25.0
TEMP_COLD = -40.0
TEMP_HOT = 105.0


def fitted_figures(params):
    """Print what the block decks gave, in the units of the architecture's tables."""
    figure("vbot_v", params.vbot)
    figure("vmid_v", params.vmid)
    figure("vtop_v", params.vtop)
    for band in range(BANDS):
        low, high = params.reach(band)
        figure(f"f_b{band}_vbot_mhz", high / 1e6)
        figure(f"f_b{band}_vtop_mhz", low / 1e6)
        figure(f"f_b{band}_0v_mhz", params.ring_freq[band][0] / 1e6)
        figure(f"f_b{band}_vdd_mhz", params.ring_freq[band][-1] / 1e6)
    for code in (0, CODES - 1):
        figure(f"icp_up_c{code}_ua", params.up_current(code, params.vmid) * 1e6)
        figure(f"icp_dn_c{code}_ua", params.dn_current(code, params.vmid) * 1e6)
    note("pump span", f"{params.pump_vctrl[0]:.3f} to {params.pump_vctrl[-1]:.3f} V, "
         f"where every code keeps {100 * blocks.PUMP_FLOOR:.0f}% or more of its window-centre current")
    figure("r_kohm", params.r_ohm / 1e3)
    figure("c1_pf", params.c1_f * 1e12)
    figure("c2_pf", params.c2_f * 1e12)
    note("filter", f"values at 0.3 MHz, {100 * params.extra['filter_spread']:.2f}% the most any moves "
         "from 0.1 to 1 MHz")
    figure("pfd_overlap_ps", params.pfd_overlap_s * 1e12)
    for divide, latency in params.extra["div_latency_by_n"].items():
        figure(f"div_latency_n{divide}_cycles", latency)
    figure("preset_up_ns", params.extra["preset_up_s"] * 1e9)
    figure("preset_down_ns", params.extra["preset_down_s"] * 1e9)
    figure("preset_settle_ns", params.preset_settle_s * 1e9)
    figure("lockwin_ps", params.lockwin_s * 1e12)


def level_figures(params, table):
    """Bandwidth and phase margin of every level with the logic's default table."""
    results = [loop.level_figures(params, level, table) for level in range(LEVELS)]
    for result in results:
        name = f"{result['level_mhz']:.0f}"
        figure(f"band_{name}", result["band"])
        figure(f"code_{name}", result["code"])
        figure(f"vlock_{name}_v", result["vlock"])
        figure(f"kvco_{name}_mhz_per_v", result["kvco"] / 1e6)
        figure(f"icp_{name}_ua", result["icp"] * 1e6)
        figure(f"gain_{name}_ua_mhz_per_v", result["gain"])
        figure(f"bw_{name}_mhz", result["bandwidth"] / 1e6)
        figure(f"pm_{name}_deg", result["margin"])

    # the judged figures, one of each for every level
    for result in results:
        figure("bw_mhz", result["bandwidth"] / 1e6)
    for result in results:
        figure("pm_deg", result["margin"])
    return results


def gain_spread(params):
    """Loop-gain range that the pump codes span at each level, to show what a table can reach."""
    for level in range(LEVELS):
        band = loop.calibration_band(params, level_hz(level))
        lowest, _ = loop.lock_loop(params, band, level, 0)
        highest, _ = loop.lock_loop(params, band, level, CODES - 1)
        note(f"level {level_hz(level) / 1e6:.0f} MHz",
             f"band {band}, {loop.bandwidth_hz(lowest) / 1e6:.2f} MHz at code 0 to "
             f"{loop.bandwidth_hz(highest) / 1e6:.2f} MHz at code {CODES - 1}")


def opposite_end(vdd, temp):
    """Supply and temperature at the other ends of the specification's ranges.

    A corner at the middle of a range takes the end at which the ring runs slowest (R2).
    """
    other_vdd = VDD_HIGH if vdd < VDD_NOMINAL else VDD_LOW
    other_temp = TEMP_HOT if temp < TEMP_NOMINAL else TEMP_COLD
    return other_vdd, other_temp


def stale_params(corner, params):
    """The corner's parameters with the ring and its window measured at the opposite end (S3)."""
    vdd, temp = opposite_end(corner.vdd, params.temp)
    other = corner.moved(vdd, temp, corner.folder / "opposite")
    note("calibration end", f"ring measured at {vdd:g} V, {temp:g} C for the stale-calibration relock, "
         "inside the window only, where calibration counts")
    levels, grid, curves, _ = blocks.measure_ring(other, window_only=True)
    data = params.to_dict()
    data.update(vdd=vdd, temp=temp, vbot=levels[0], vmid=levels[1], vtop=levels[2], ring_vctrl=grid,
                ring_freq=curves, extra={"calibration_end": f"{vdd:g} V, {temp:g} C"})
    return Params(**data)


def relock_figures(corner, params, path):
    """Worst relock over the 56 level pairs, calibrated at the corner and at the opposite end."""
    stale = stale_params(corner, params)
    stale_path = corner.folder / "params_opposite.json"
    stale.save(stale_path, generated_by=f"model bench at {corner.name}, ring at the opposite end")
    try:
        fresh = relock.relock(path, corner.folder / "relock")
        old = relock.relock(path, corner.folder / "relock_opposite", calibrate=stale_path)
    except relock.SimulationError as error:
        raise MeasureError(f"relock: {error}") from None
    for name, result in (("calibrated here", fresh), ("calibrated at the opposite end", old)):
        source, target = result["worst_pair"]
        note("relock", f"{name}: worst {result['worst_us']:.3f} us, level {level_hz(source) / 1e6:.0f} to "
             f"{level_hz(target) / 1e6:.0f} MHz")
    figure("relock_here_us", fresh["worst_us"])
    figure("relock_stale_us", old["worst_us"])
    figure("relock_us", fresh["worst_us"])
    figure("relock_us", old["worst_us"])


def run(corner):
    started = time.time()
    table = pump_table.read_table()
    note("pump table", f"{pump_table.TABLE.relative_to(pump_table.ROOT)}, one default for every corner")

    params = blocks.characterise(corner)
    path = corner.folder / PARAMS_FILE
    ring = "the drawn ring's extraction" if params.source == "extracted" else "the ring's schematic"
    params.save(path, generated_by=f"model bench at {corner.name}, block decks on {ring} and the other blocks' schematics")
    note("parameters", str(path))
    fitted_figures(params)

    gain_spread(params)
    level_figures(params, table)

    # the relocks (the ring at the opposite end, then the logic on Icarus) share no file with the
    # noise decks, so they run beside them and print after them
    relock_lines = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        relocks = pool.submit(held_call, relock_lines, relock_figures, corner, params, path)
        result = noisebench.noise_figures(corner, params, table)
        noisebench.report(result)
        plot = corner.folder / "phase_noise.png"
        noiseplot.write(plot, result.plot)
        note("phase noise plot", str(plot))
        try:
            relocks.result()
        finally:
            emit(relock_lines)

    seconds = params.extra["seconds"]
    note("deck time", ", ".join(f"{name} {value:.0f} s" for name, value in seconds.items()))
    note("run time", f"{time.time() - started:.0f} s")
    return params


def run_schedules(corner):
    """The ring's noise lines under each kick schedule, on the block fits of this corner."""
    started = time.time()
    params = blocks.characterise(corner)
    noisebench.schedule_figures(corner, params, pump_table.read_table())
    note("run time", f"{time.time() - started:.0f} s")
