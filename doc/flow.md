# The logic through the stock OpenROAD flow

`flow/run_flow.py` takes lynpll_ctrl (`rtl/*.sv`, top `rtl/lynpll_ctrl.sv`) through the kit's
stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) from synthesis to detailed
routing, times the routed design at the slow and the fast Liberty corner, and reads the routing
and antenna violations from the flow's own reports. It then simulates the routed netlist in
Icarus in two windows, one in lock at 750 MHz and one with a level change every 20 µs, and
measures the logic's power at tt from each window's switching activity.

## Running it

```
make flow                                   # the script alone, into build/flow
python3 flow/run_flow.py [--out FOLDER] [--cores N] [--analyse-only]
signoff sim signoff/lynpll.toml flow        # as sign-off runs it, into $SIGNOFF_DIR/orfs
```

It needs OpenROAD-flow-scripts in `$FLOW_HOME` (its Makefile), the sky130 kit in `$PDK_ROOT`,
and `openroad`, `yosys`, `iverilog` and `vvp` on the path. The machine provides OpenROAD, Yosys
and the flow, and `.ci/run` stops with a message when `$FLOW_HOME` holds no Makefile; it installs
Icarus where it is missing. The flow writes nothing into `$FLOW_HOME`: `WORK_HOME` puts its logs, reports and
results under the work folder, which is `--out`, else `$SIGNOFF_DIR/orfs`, else `build/flow`.
Each run empties that folder's `logs`, `objects`, `reports` and `results` first. `--analyse-only`
reads the reports, times the routed design of an earlier run in the same folder, simulates it and
measures its power without running the flow again (about 25 s).

ORFS runs on 4 threads unless you give `--cores`, with `OMP_WAIT_POLICY=PASSIVE` in its
environment. By default OpenMP threads spin while they wait, and beside the sign-off's eight
single-threaded ngspice runs they took global placement, which needs 0.5 minutes alone, to 14.6
minutes (the local clean-clone run of 4ceea9d, with 8 threads).

The script exits non-zero when the flow fails, when a tool it needs is missing, when a report
that a figure comes from is missing or disagrees with the tool's own count, when the simulation
stops or writes no VCD, when fewer than 99% of the pins take their activity from the simulation,
when a clock gate of the routed netlist lacks its setup or hold check at either corner, or
when OpenROAD prints no figure. It never prints a figure that it did not read. It prints:

| figure | what |
|---|---|
| setup_slack_ns, hold_slack_ns | worst over the slow and the fast corner, rounded down to the picosecond (rows flow_setup, flow_hold) |
| setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns | each corner's own |
| violations | drc_violations plus antenna_violations (row flow_routed) |
| drc_violations | entries of detailed routing's last DRC report (`5_route_drc.rpt`), checked against the router's last `Number of violations` |
| antenna_violations | nets of `check_antennas` after routing (`drt_antennas.log`), checked against its log line ANT-0002; the pin count ANT-0001 is a note |
| std_cells | standard cells of the routed design, fill, tap and decap cells not counted |
| clock_gates | instances of `sky130_fd_sc_hd__dlclkp` in the routed netlist, checked against the routed database |
| gating_checks | setup and hold checks found on the gates' GATE pins over both corners, which must be four a gate |
| gating_setup_slow_ns, gating_setup_fast_ns, gating_hold_slow_ns, gating_hold_fast_ns | worst slack of those checks at each corner, rounded down to the picosecond |
| power_lock_mw, power_changes_mw | the routed logic at tt in each activity window (below) |
| power_mw | the larger of the two windows' figures (row flow_power) |
| flow_minutes | wall time of the flow, timing, simulation and power |

The notes give the clocks' check against the model's fit, the corners, the clock gates and their
checks, the clock trees that CTS built, and, for each window, what was simulated, the power split
of `report_power` (clock network, registers, combinational, leakage) and the share of pins, nets
and registers whose activity came from the simulation. They end with the cell count and areas and
the wall time of each ORFS stage.

## What it runs
`flow/config.mk` is the ORFS design configuration. Its settings and why:

- `SYNTH_HDL_FRONTEND = slang`: the slang frontend built into Yosys reads the SystemVerilog, with
  `rtl/` as the include folder for `lynpll_pump_table.svh`.
- `CORNERS = slow fast`, with `SLOW_LIB_FILES` = `sky130_fd_sc_hd__ss_100C_1v60.lib` and
  `FAST_LIB_FILES` = `sky130_fd_sc_hd__ff_n40C_1v95.lib` from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`,
  so that every repair in the flow sees both corners. `HOLD_SLACK_MARGIN` and `SETUP_SLACK_MARGIN`
  are 0.05 ns.
- `ABC_AREA = 1` and no adder map (`ADDER_MAP_FILE :=`): with the kit's full-adder cells the carry
  chains of the band calibration's arithmetic missed the slow corner, and ABC's speed script did
  worse than its area script (doc/failures.md). `ABC_CLOCK_PERIOD_IN_PS = 20000` is the
  reference period.
- `CORE_UTILIZATION = 40`, `PLACE_DENSITY = 0.55`, two sites of padding either side of every cell
  in global placement and one in detailed placement, so that met1 keeps room for the pins and
  detailed routing converges in few passes. `flow/pre_grt.tcl` derates met1 and met2 by a further
  0.5 and 0.4 before global routing, and repairs antennas there with a ratio margin of 30, so that
  detailed routing meets no antenna violation and routes once.
- `CTS_ARGS`: clock trees of clkbuf_2 to clkbuf_8 without insertion-delay balancing and without
  dummy loads. With balancing, CTS padded the gates' latches and the ungated sinks to the delay of
  the trees behind the gates, which put u_q4_gate's latch 1.2 ns late on q4 and failed its
  clock-gating check, and its delay buffers and dummy loads ran on every cycle of ref_clk.
- `flow/pad_conb.tcl` pads each `conb_1` tie cell by a site either side before global placement,
  detailed placement, clock tree synthesis and global routing, since conb_1 beside some cells
  breaks npc.2 in the kit's deck.
- `SKIP_REPORT_METRICS = 1`: the script times the routed design itself.

The script checks the SDC's q4 and fb periods against the model's fit, runs
`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=... NUM_CORES=N route` (synthesis,
floorplan, placement, clock tree, global and detailed routing with the flow's antenna repair,
fill cells), reads the routing and antenna reports, and runs `flow/sta.tcl` in OpenROAD on
`5_route.odb` four times. The timing session reads both Liberty corners, extracts the routed
wires with OpenRCX (the platform's `rcx_patterns.rules`), reads the SDC, propagates the clocks and
reports the slacks. It then takes every `sky130_fd_sc_hd__dlclkp` instance of the routed database
and asks OpenSTA, at each corner, for the setup and the hold check that ends on its GATE pin with
its own CLK pin as the reference. The netlist session writes the routed netlist. The two power
sessions are described below. Timing, power and path reports (`setup_*.rpt`, `hold_*.rpt`,
`gating_*.rpt`, `power_lock_tt.rpt`, `power_changes_tt.rpt`, `electrical.rpt`) are left in the
work folder. The flow's `make lvs` fails as installed and is not
used; no GDS is written.

## Power
The logic's power comes from its own switching in a simulation, never from a default activity.
The routed netlist is compiled in Icarus with the kit's functional cell models
(`libs.ref/sky130_fd_sc_hd/verilog`, `-DFUNCTIONAL`, a unit delay of 0.1 ns), which contain the
clock gate, and `flow/activity_tb.sv`, which drives it as a tile would. Its ring runs at the tt
fit's frequency (`model/fits/tt_025C_1v80.json`) for the band and preset level. Its divider acts
as `circuits/lynpll_div.sp` does. While rstb is low, q4 is low and fb high. A count runs q4 at
fvco/4 and fb at fvco/8 from a random phase. After the release the loop is taken as locked at
once, with fb rising 20 ps after each reference edge, inwin high, and q4, the clock of the last
2/3 cell, making 2 + p[2] cycles a reference period (100 MHz at levels 0 to 3 and 150 MHz at
levels 4 to 7).

Each window is a run of its own, and the two runs go at once. Each writes LEVEL = 7 and
CTRL.enable, waits for lock at 750 MHz and 200 cycles more, then dumps a VCD of lynpll_ctrl over
8,000 reference cycles (160 µs).

| window | inside it |
|---|---|
| lock | lock at 750 MHz throughout |
| changes | LEVEL written in the middle of every 1,000 cycles (20 µs), to 3, 0, 5, 1, 6, 2, 4 and 7 in turn |

Every change must run the logic's whole sequence, or the run stops: lock falls, preset holds for
exactly one count, the loop is released once with the level's p, and lock rises again within
500 cycles. The changes window holds a whole number of intervals, so its power is that of one
change every 20 µs, and 8,000 cycles visit every level once, both settings of p[2] included. The
lock window has the same length.

OpenSTA reads each VCD (`read_vcd -scope activity_tb/u_ctrl`) at `sky130_fd_sc_hd__tt_025C_1v80`
on the routed parasitics. It prices the pins of each clock's ungated tree from the clock's
definition rather than the VCD, so each clock is first defined again at the mean period that the
window gave it. The script stops when q4's mean period in the lock window is more than 1% off
the divider's rate. power_mw, the figure of row flow_power, is the larger of the two windows'
figures.

## Constraints (`flow/lynpll_ctrl.sdc`)
- **ref_clk** is a 20 ns clock (the 50 MHz reference), with 0.1 ns of uncertainty like the others.
- **q4** is counted while a count runs, with rstb released and p = 0, so q4 = fvco/4. The fastest
  the band search sees is band 7 preset to vbot at the fast corner: `model/fits/ff_n40C_1v89.json`
  gives 1268.8 MHz there (`Params.freq(7, vbot)`), so q4 reaches 317.2 MHz (3.15 ns). It is timed at
  2.8 ns (357 MHz, 12% above). **fb** is fvco/8 during the search, 158.6 MHz at most, and is timed at
  5.6 ns (179 MHz). The script reads both periods from the SDC and stops when either is less than
  5% faster than the fit.
- **Crossings.** fb and q4 come from the ring and bear no phase relation to ref_clk. The only paths
  from them into ref_clk are the Gray buses of `lynpll_edgecount` (gray to meta). A Gray count
  stays coherent as long as its bits' delays differ by less than one period of the counted clock,
  so each bus has `set_max_delay` of one source period with `-ignore_clock_latency`, and
  `set_false_path -hold`, since the two flip-flops take any arrival. These take the place of
  `set_clock_groups -asynchronous` between ref_clk and fb or q4: OpenSTA lets clock groups
  override the bound, and on the routed design the buses then came out unconstrained. fb and q4,
  between which no path runs, are grouped apart.
- **rst_n** into the fb and q4 domains is a false path: its release lands on any edge of those
  clocks, each counter counts on from wherever it starts, and the reference domain only takes
  differences of its counts. Into ref_clk it is timed like the bus.
- **Inputs.** The register bus (addr, wdata, we) and rst_n come from a host on ref_clk: -max 4 ns
  (a fifth of the period) and -min 0.5 ns. inwin, the lock window's flag, is settled half a
  reference period after the edge that made it (-max 10 ns, -min 0.5 ns), and lynpll_lockdet
  takes it through two flip-flops anyway. Inputs are driven by a `buf_2`.
- **Outputs.** Every output but rdata is registered on ref_clk. The analog controls (enables, band,
  psel, p, icp, preset, pfd_rst, rstb) and the status flags must settle within a fifth of the
  period (-max 4 ns, -min 0 ns), so that the releases stay next to the reference edge; rdata is
  read combinationally from addr within the same budget. Each output drives 10 fF.
- **Clock gates.** Each gate is the kit's integrated clock gate `sky130_fd_sc_hd__dlclkp_1`,
  whose Liberty setup and hold arcs on GATE against CLK are the clock-gating checks. u_q4_gate
  takes count_open from a register on ref_clk, which bears no phase relation to q4. count_open
  moves only while rstb holds the divider and q4 low, a reference cycle or more from rstb's own
  edges, so that path has `set_max_delay` of one reference period and `set_min_delay` of 0, both
  with `-ignore_clock_latency`, in place of a check between unrelated edges. The gate's setup and
  hold times still apply against those bounds. The SDC finds that register and that GATE pin by
  name and stops with an error when either is missing.
- **Derate.** `set_timing_derate` -early 0.95 and -late 1.05 on cell and net delays, at both
  corners.

## Changes to the logic for the flow
Two changes to the RTL kept the logic's behaviour cycle for cycle when the flow was first set up:
the band with the most margin is chosen by a tree of comparisons three deep instead of a chain of
seven, which missed the slow corner by 5.2 ns (a tie still keeps the lower band), and the carry
into the upper half of each edge counter is registered a count ahead, so that no carry runs the
whole 10 bits within one period of q4 (2.8 ns), which missed by 0.6 ns. Yosys's SAT solver proved
both equal to the old forms. The band calibration's multipliers are gone with the change to a
ratio of the confirming count (Control logic, Band calibration). Each clock gate of Control logic
(section Clock gates) is one cell of the kit, the integrated clock gate, where a latch and an AND
before were mapped to two cells with a timed path between them.

## Results
The figures below come from the routed logic in the stock flow, run as `python3 flow/run_flow.py
--out /tmp/flow_guard2/orfs` (four threads) on the logic with the band guard and the kit's clock
gates, on a machine shared with other simulations.

| figure | value |
|---|---|
| setup_slack_ns (slow; fast) | 0.196 (0.196; 1.933) |
| hold_slack_ns (fast; slow) | 0.089 (0.089; 0.386) |
| clock_gates; gating_checks | 11; 44 |
| gating checks, worst setup (slow; fast) and hold (fast; slow) | 8.717; 14.545 and 0.467; 0.912 ns |
| violations (DRC; antenna nets) | 0 (0; 0) |
| power_lock_mw; power_changes_mw; power_mw | 0.2125; 0.2613; 0.2613 |
| standard cells | 12,530 (fill, tap and decap cells not counted), 1,025 registers, core area 183,670 um2 |
| wall time | ORFS 10.28 min on 4 cores, 10.9 min with timing, simulation and power |

The worst setup path at the slow corner is the q4 counter's carry ahead (2.8 ns clock), and the
worst hold path at the fast corner is a Gray bus flop pair of the q4 count on ref_clk. The
power-up locked at level 7, and each change of the changes window relocked within 66 cycles of
its write. Every one of the 40,066 pins took its activity from the simulation in both windows, 42
of them through the clocks. CTS built trees on 13 clock nets: ref_clk, the gated clocks on
ref_clk, q4_gated and fb. q4 itself has a single sink, the gate's CLK pin, and no tree.

The band guard's table and held guards (256 registers, two guard units and the guarded margins)
took the logic from 8,559 cells and 135,467 um2 of core (the same flow on the logic of 4ceea9d
with the kit's clock gates, run /tmp/lyngate/orfs) to 12,530 cells and 183,670 um2.

**Power.** In the changes window the clock network draws 0.1326 mW, the registers 0.1060 mW and
the combinational cells 0.0227 mW, and in the lock window 0.1188, 0.0850 and 0.0088 mW, against
the logic's 0.5 mW line in the architecture's budget. Without the guard (run /tmp/lyngate/orfs)
the two windows drew 0.1973 and 0.2318 mW. The same logic before the clock gates and the band
calibration of today drew 14.8 mW on a default activity of 0.1 and 3.74 mW with no data
switching at all.

**Time.** In the run above, ORFS took 0.22 minutes in synthesis, 0.10 in the floorplan, 0.87 in
placement, 0.31 in the clock tree, 1.74 in global routing and 6.79 in detailed routing, and
timing, the netlist, both simulations and both power sessions took 34 s. An earlier run on 3 cores (`build/signoff/flowsim2`, before the q4 counter's change)
took 8.2 minutes: synthesis 0.15, the floorplan 0.10, placement 0.47, the clock tree 0.24, global
routing 1.53 (with its antenna repair) and detailed routing 5.17; timing, the netlist, the
simulation and power take about 20 s together. The logic before the change took
38.6 minutes, 27.8 of them in detailed routing over 28,256 cells.
