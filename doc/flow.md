# The logic through the stock OpenROAD flow

`flow/run_flow.py` takes lynpll_ctrl (`rtl/*.sv`, top `rtl/lynpll_ctrl.sv`) through the kit's
stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) from synthesis to detailed
routing, times the routed design at the slow and the fast Liberty corner, reads the routing and
antenna violations from the flow's own reports, and estimates the logic's power at tt.

## Running it

```
make flow                                   # the script alone, into build/flow
python3 flow/run_flow.py [--out FOLDER] [--cores 3] [--analyse-only]
signoff sim signoff/lynpll.toml flow        # as sign-off runs it, into $SIGNOFF_DIR/orfs
```

It needs OpenROAD-flow-scripts in `$FLOW_HOME` (its Makefile), the sky130 kit in `$PDK_ROOT`,
and `openroad` and `yosys` on the path; the machine provides them and nothing in the project
installs them (`.ci/run` stops with a message when `$FLOW_HOME` holds no Makefile). The flow writes
nothing into `$FLOW_HOME`: `WORK_HOME` puts its logs, reports and results under the work folder,
which is `--out`, else `$SIGNOFF_DIR/orfs`, else `build/flow`. Each run empties that folder's
`logs`, `objects`, `reports` and `results` first. `--analyse-only` reads the reports and times the
routed design of an earlier run in the same folder without running the flow again.

The script exits non-zero when the flow fails, when a report that a figure comes from is missing
or disagrees with the tool's own count, or when OpenROAD prints no figure; it never prints a
figure that it did not read. It prints:

| figure | what |
|---|---|
| setup_slack_ns, hold_slack_ns | worst over the slow and the fast corner, rounded down to the picosecond (rows flow_setup, flow_hold) |
| setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns | each corner's own |
| violations | drc_violations plus antenna_violations (row flow_routed) |
| drc_violations | entries of detailed routing's last DRC report (`5_route_drc.rpt`), checked against the router's last `Number of violations` |
| antenna_violations | nets of `check_antennas` after routing (`drt_antennas.log`), checked against its log line ANT-0002; the pin count ANT-0001 is a note |
| power_mw | OpenSTA at tt on the routed design (below); no row holds it |
| flow_minutes | wall time of the flow, timing and power |

and notes with the clocks' check against the model's fit, the corners, the power's activities and
its floor, the cell count, the core and die areas and the wall time.

## What it runs
`flow/config.mk` is the ORFS design configuration. Its settings and why:

- `SYNTH_HDL_FRONTEND = slang`: the slang frontend built into Yosys reads the SystemVerilog, with
  `rtl/` as the include folder for `lynpll_pump_table.svh`.
- `CORNERS = slow fast`, with `SLOW_LIB_FILES` = `sky130_fd_sc_hd__ss_100C_1v60.lib` and
  `FAST_LIB_FILES` = `sky130_fd_sc_hd__ff_n40C_1v95.lib` from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`,
  so that every repair in the flow sees both corners. `HOLD_SLACK_MARGIN` and `SETUP_SLACK_MARGIN`
  are 0.05 ns.
- `ABC_AREA = 1` and no adder map (`ADDER_MAP_FILE :=`): with the kit's full-adder cells the carry
  chains of the band calibration's arithmetic missed the slow corner by up to 14 ns, and ABC's
  speed script did worse than its area script (doc/failures.md). `ABC_CLOCK_PERIOD_IN_PS = 20000`
  is the reference period.
- `CORE_UTILIZATION = 40`, `PLACE_DENSITY = 0.50`, and `flow/pre_grt.tcl` derates met1 and met2
  by a further 0.5 and 0.4 before global routing, so that the detailed router converges in fewer
  passes.
- `flow/pad_conb.tcl` pads each `conb_1` tie cell by a site either side before global placement,
  detailed placement, clock tree synthesis and global routing, since conb_1 beside some cells
  breaks npc.2 in the kit's deck.
- `SKIP_REPORT_METRICS = 1`: the script times the routed design itself.

The script checks the SDC's q4 and fb periods against the model's fit, runs
`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=... NUM_CORES=3 route` (synthesis,
floorplan, placement, clock tree, global and detailed routing with the flow's antenna repair,
fill cells), reads the routing and antenna reports, and runs `flow/sta.tcl` twice in OpenROAD on
`5_route.odb`: once with both Liberty corners, once with the typical one. Each session extracts
the routed wires with OpenRCX (the platform's `rcx_patterns.rules`), reads the SDC, and
propagates the clocks. Timing, power and path reports (`setup_*.rpt`, `hold_*.rpt`,
`power_tt*.rpt`, `electrical.rpt`) are left in the work folder. The flow's `make lvs` fails as
installed and is not used; no GDS is written.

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
- **Derate.** `set_timing_derate` -early 0.95 and -late 1.05 on cell and net delays, at both
  corners.

## Changes to the logic for the flow
Three changes to the RTL keep the logic's behaviour cycle for cycle: the logic bench
(`python3 benches/logic/run.py --out build/logic`) still passes all 20 cases, bring-up sequences included, and Yosys's SAT
solver proved the new band choice equal to the old chain for all margins, and the new counter
equal to the old from reset by induction:

- `lynpll_bandcal`: the scaling after a confirming count used one multiplier for each of the 24
  stored counts, 30,306 cells through the flow. Each band's multiplier is now fed the lows, mids
  or highs by the step, eight in all.
- `lynpll_bandcal`: the band with the most margin is chosen by a tree of comparisons three deep
  instead of a chain of seven, which missed the slow corner by 5.2 ns (a tie still keeps the lower
  band).
- `lynpll_edgecount`: the carry into the upper half of the count is registered a count ahead, so
  that no carry runs the whole 10 bits within one period of q4 (2.8 ns), which missed by 0.6 ns.

## Results
Run with `signoff sim signoff/lynpll.toml flow --out build/signoff/flowsim` on 3 cores (rows
flow_setup, flow_hold and flow_routed met); a run of `python3 flow/run_flow.py` before it gave the
same figures. That run printed the slacks rounded to the nearest picosecond (0.182 and 0.092 ns);
the table gives them as the script now prints them, rounded down (`--analyse-only` on that run):

| figure | value |
|---|---|
| setup_slack_ns (slow; fast) | 0.181 (0.181; 1.945) |
| hold_slack_ns (fast; slow) | 0.091 (0.091; 0.443) |
| violations (DRC; antenna nets) | 0 (0; 0) |
| power_mw at tt | 14.8 (3.74 with no data switching) |
| standard cells | 28,256 (fill, tap and decap cells not counted) |
| core area | 366,096 um² (die 370,607 um²) |
| wall time | 38.6 min |

The worst setup path at the slow corner is the q4 counter (binary[0] to gray[3] at 2.8 ns); the
reference domain's worst, the scaling of the stored counts in lynpll_bandcal, holds 1.62 ns, and
the Gray buses hold 1.61 ns against their bound. The worst
hold path at the fast corner is fb's synchroniser (meta to sync on ref_clk).

**Power.** OpenSTA at `sky130_fd_sc_hd__tt_025C_1v80` on the routed parasitics, with the clocks as
they run in lock at 750 MHz: ref 50 MHz, fb = 750/15 = 50 MHz, q4 = 750/4 = 187.5 MHz; every data
net (inputs, register outputs and the logic between) toggles on 0.1 of the reference cycles
(`set_power_activity -global` and `-input`, `-activity 0.1 -clock ref_clk`). In lock most
registers hold, so that is an upper reckoning; with no data switching at all, the clock tree
(2.04 mW) and the registers' clock pins (1.70 mW) alone draw 3.74 mW. Both lie far above the
logic's 0.5 mW line in the architecture's budget: about 800 registers clocked at 50 MHz on every
cycle set the floor.

**Time.** Of the 38.6 minutes, synthesis takes 1.6, placement 2, the clock tree 0.3, global
routing 6.1 (pin access 2, timing repair 3.4) and detailed routing 27.8: about 2.5 minutes a pass
over 28,000 cells, seven passes to no violation, then three more routing rounds after the antenna
repair adds diodes (41 in all), each with its own 2 minutes of pin access. That is far above the
6 minutes that CI can spare. The size comes from the band calibration's eight multipliers of 11
by 30 bits (about 13,000 of the 16,000 cells that lynpll_bandcal takes on its own in a plain
Yosys mapping). One multiplier used over 24 cycles gave 12,400 cells and 17.7 minutes in a trial
that was not kept, since it lengthens each level change by 21 reference cycles (0.42 µs).
