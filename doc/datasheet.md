# lynpll datasheet

lynpll is a clock PLL for one tile of a many-core accelerator on SKY130. From a 50 MHz reference
it gives eight phases, 45 degrees apart, at 400 to 750 MHz in 50 MHz levels (N = 8 to 15), from
1.8 V (5% either way) over -40 to 105 C. The loop is a type II charge-pump PLL of third order.
Its oscillator is a four-stage ring of negative-skewed dual-input cells with a 3-bit bank of
switched control legs that sets the band. The control logic calibrates the bands at power-up,
holds the loop bandwidth with a pump table, and relocks after a level change within 4 us.

The IP is two macros. `lynpll_top` holds the analog blocks as hand-written SPICE on SKY130
transistors, with the ring drawn (`layout/lynpll_ring.py`) and the other blocks as schematics.
`lynpll_ctrl` holds the logic as synthesisable SystemVerilog, placed and routed on sky130hd by
`flow/`.

```
ref ─► PFD ─ up,dn ─► pump with replica ─┬─ vctrl ─► ring, 4 cells ─ r0…r7 ─► 8 × obuf ─► ph0…ph7
 ▲      ▲               and preset       LF         fixed leg on vctrl          │ ph0
 │      │ fb                 ▲ ib, window           3 band legs on vband        ▼
 │      └────────────────────┼──────────────────────────────────────────── divider ÷8…15 ─► q4
 │   lockwin ─ inwin         │                          ▲ vband                 │
 │      │             constant-gm bias ─────────────────┘                       │
 │      ▼                    ▲                                                  │
 └── lynpll_ctrl: sequencer, band calibration, pump table, lock detector, registers ◄── fb, q4
```

## Pins
`lynpll_top` (analog, one supply pair and the ring's own supply):

| pin | direction | domain | function |
|---|---|---|---|
| ref | in | vdd | 50 MHz reference |
| ph0 to ph7 | out | vdd | eight phases, rail to rail, each for up to 50 fF |
| vdd | supply | vdd | 1.8 V for every block but the ring, the filter's reference and the bias's replica |
| vddr | supply | vddr | 1.8 V for the ring; the filter's capacitors, the band gate and the window levels are referred to it |
| vss | supply | | ground |
| en_bias, en_ring | in | vdd | bias and ring enables, from lynpll_ctrl |
| b0 to b2 | in | vdd | ring band, from `band[2:0]` |
| p0 to p2 | in | vdd | divider setting, N = 8 + p |
| i0 to i3 | in | vdd | pump code, Icp = 10 uA + 5 uA × code |
| preset, psel0, psel1 | in | vdd | filter preset and its level (0 vbot, 1 vmid, 2 vtop) |
| rst, rstb | in | vdd | detector reset (high holds), divider reset (low holds) |
| fb, q4 | out | vdd | divider output and fvco/4 for the band counts, to lynpll_ctrl |
| inwin | out | vdd | lock window flag, to lynpll_ctrl |
| up, dn, vctrl | out | vdd, vddr | detector outputs and control voltage, for test only |

`lynpll_ctrl` (sky130hd cells on vdd):

| pin | direction | function |
|---|---|---|
| ref_clk | in | 50 MHz reference, the logic's clock |
| rst_n | in | asynchronous reset, active low |
| addr[3:0], wdata[7:0], we | in | register bus, written on the rising edge of ref_clk |
| rdata[7:0] | out | register read data, combinational from addr |
| lock, cal_done, cal_fail | out | status, also in STATUS |
| fb, q4, inwin | in | from lynpll_top |
| en_bias, en_ring, band[2:0], p[2:0], icp[3:0], preset, psel[1:0], pfd_rst, rstb | out | to lynpll_top |

## Modes
The sequencer's state reads in STATUS[7:4].

| state | mode | what runs |
|---|---|---|
| 0 | off | everything off, the ring held in its rest state |
| 1 | bias | the bias starts and the band gate's filter settles, 250 us |
| 2 | ring | the ring is enabled |
| 3 | calibration | each band counted at vbot, vtop and vmid (24 counts of 64 reference cycles) |
| 4 | level change | preset at vmid, one confirming count of 24 cycles, its ratio to the calibrated count, the band with the most margin for the scaled target |
| 5 | recovery | after a loss of lock, the band in use is counted again at vmid, its ratio taken into use, and the band stepped by one if the scaled target lies outside it |
| 6 | release | detector reset, divider reset and preset let go together, just after a ref edge |
| 7 | tracking | the loop runs; lock is flagged after 16 in-window cycles |
| 8 | failed | cal_fail: no band reaches the level, or a second failure in a row at one level |

## Sequences
You power the PLL up by writing the level to LEVEL and then setting CTRL.enable. You change the
level by writing LEVEL at any time. The times below come from the bring-up sequences of the
logic bench in the clean-clone CI run of c39c4cb (`python3 benches/logic/run.py`), the RTL on Icarus closed around the time-domain
loop model at the tt fit of the extracted ring.

| power-up at N = 12, from the enable | time |
|---|---|
| en_bias rises | 1 reference cycle |
| en_ring rises | 250.0 us |
| calibration, 24 counts | 36.7 us |
| cal_done to release | 0.90 us |
| release to lock flag | 1.48 us |
| enable to lock flag | 289.5 us |

| level change, from the write to LEVEL | 8 to 15 | 15 to 8 | 11 to 12 | 12 to 11 |
|---|---|---|---|---|
| lock flag | 2.48 us | 2.44 us | 2.40 us | 2.92 us |

A level change releases the loop 0.92 us after the write (request, preset, the confirming
count, the ratio's division and the band guards) and leaves acquisition and the lock flag to the
rest. The calibrated counts are never rewritten after power-up, so the choice of band does not
drift over level changes, and each band's ends carry a guard that follows the ratio, so the
choice keeps its margin when the ring has moved since calibration. In the logic bench's walks,
calibrated at one temperature end of a corner and run while the ring moves to the other, the
chosen band held its level with at least 26.07 MHz of margin (row band_choice_margin), and
5,000 random changes at each of the tt, ss and ff fits with the ring held still left no band
that cannot hold its level. The relock row takes the worst of
all 56 ordered pairs of levels on the model at each corner, with the logic calibrated at that
corner and at the opposite supply and temperature. A loss of lock (4 missed in-window cycles,
or the fb count off by more than one over 64 cycles) starts recovery; in the bench a 0.3 V
drop of vctrl was relocked in the same band 3.5 us after the disturbance.

## Registers
Reads are combinational from addr, and writes take effect on the rising edge of ref_clk on which
we is high. Every register reads 0 after reset apart from LOOP and TABLE_CODE, which show the
default table's code for band 0 and level 0.

| address | name | access | bits |
|---|---|---|---|
| 0x0 | CTRL | read, write | [0] enable: power-up when set, everything off when cleared |
| 0x1 | LEVEL | read, write | [2:0] level, 0 for 400 MHz to 7 for 750 MHz; a write starts a level change |
| 0x2 | STATUS | read | [0] lock, [1] cal_done, [2] cal_fail, [7:4] sequencer state |
| 0x3 | LOOP | read | [2:0] band in use, [7:4] pump code in use |
| 0x4 | TABLE_INDEX | read, write | [5:0] pump table entry, 8 × band + level |
| 0x5 | TABLE_CODE | read, write | [3:0] pump code of the entry at TABLE_INDEX |
| 0x6 | COUNT_LOW | read | last q4 count [7:0] |
| 0x7 | COUNT_HIGH | read | [1:0] last q4 count [9:8] |
| 0x8 | REACH_INDEX | read, write | [4:0] 4 × band + point (0 vbot, 1 vmid, 2 vtop) |
| 0x9 | REACH_LOW | read | stored 64-cycle count at that band and point [7:0] |
| 0xA | REACH_HIGH | read | [1:0] stored count [9:8] |

## Performance
Every row of the specification and of the project's own configuration, with its worst value over
the corners (tt_025C_1v80; ss_105C_1v71 with high R and C; ff_n40C_1v89 with low R and C), the
range over every run, and where the figure comes from. "Extracted ring" means the drawn ring's
extraction (Magic, capacitance only) with the other blocks as schematics carrying junction areas
and estimated wire loads. Jitter and the figure of merit are estimates from the ring's impulse
sensitivity function and the devices' noise from .noise; no run shows random jitter, because
ngspice's devices are silent in transient. The bandwidth is the closed-loop -3 dB frequency of
the output phase, the highest frequency at which the phase transfer falls to 1/sqrt(2) of its
low-frequency value, and not the open loop's unity-gain crossover.

<!-- rows: begin -->
Generated by doc/datasheet_rows.py from the report of signoff run signoff/lynpll.toml in .ci/run of a clean clone of commit f6adcbe on 2026-12-25 (SIGNOFF OPEN, 41 of 42 rows met, static_offset_mismatch missed and on the open items, faults 4 of 4).

| row | figure | limit | worst, where | range over runs | source | status |
|---|---|---|---|---|---|---|
| range_low | ring.f_min_mhz | at most 400 | 293.713 MHz, ff_n40C_1v89 temp=-40 | 152.91 to 293.71 | ring bench, extracted ring | pass |
| range_high | ring.f_max_mhz | at least 750 | 961.58 MHz, ss_105C_1v71 temp=105 | 961.58 to 1245.2 | ring bench, extracted ring | pass |
| band_overlap | ring.overlap_pct | at least 15 | 22.2524 %, ss_105C_1v71 temp=-40 | 22.252 to 46.634 | ring bench, extracted ring | pass |
| bandwidth | model.bw_mhz | at least 1.5, at most 3 | 2.70754 MHz, tt_025C_1v80 | 1.8154 to 2.7075 | model bench, model fitted to the extracted ring and the schematic blocks | pass |
| phase_margin | model.pm_deg | at least 50 | 53.8902 deg, ff_n40C_1v89 | 53.89 to 58.212 | model bench, model fitted to the extracted ring and the schematic blocks | pass |
| jitter | model.jitter_ps | at most 12 | 4.2627 ps, tt_025C_1v80 | one run | model bench, model fitted to the extracted ring and the schematic blocks | pass |
| jitter_stretch | model.jitter_ps | at most 9 | 4.2627 ps, tt_025C_1v80 | one run | model bench, model fitted to the extracted ring and the schematic blocks | stretch |
| fom | model.fom_db | at most -140 | -156.739 dB, ss_105C_1v71 | -158.71 to -156.74 | model bench, model fitted to the extracted ring and the schematic blocks | pass |
| ref_spur | model.spur_dbc | at most -35 | -65.5208 dBc, ff_n40C_1v89 | -97.474 to -65.521 | model bench, model fitted to the extracted ring and the schematic blocks | pass |
| relock | model.relock_us | at most 4 | 3.58 us, ss_105C_1v71 | 3.06 to 3.58 | model bench, model fitted to the extracted ring and the schematic blocks | pass |
| lock_tt_phase | loop.phase_error_ui | at most 0.1 | 0.00578854 UI, tt_025C_1v80 | one run | loop bench, extracted ring with the other blocks as schematics | pass |
| lock_tt_freq | loop.freq_error_ppm | at most 100 | 3.81935 ppm, tt_025C_1v80 | one run | loop bench, extracted ring with the other blocks as schematics | pass |
| lock_phase | loop.phase_error_ui | at most 0.1 | 0.012128 UI, ss_105C_1v71 | 0.0057885 to 0.012128 | loop bench, extracted ring with the other blocks as schematics | pass |
| lock_freq | loop.freq_error_ppm | at most 100 | 20.035 ppm, ff_n40C_1v89 | 3.0968 to 20.035 | loop bench, extracted ring with the other blocks as schematics | pass |
| leg_off_falling | loop.leg_falling_pct | at most 5 | 3.06977 %, tt_025C_1v80 | 2.015 to 3.0698 | loop bench, extracted ring with the other blocks as schematics | pass |
| model_agreement | loop.model_error_pct | at most 20 | 7.958 %, tt_025C_1v80 | 5.3978 to 7.958 | loop bench, extracted ring with the other blocks as schematics | pass |
| power | loop.power_mw | at most 14 | 4.63515 mW, tt_025C_1v80 | one run | loop bench, extracted ring with the other blocks as schematics | pass |
| duty | buffer.duty_pct | at least 45, at most 55 | 50.9316 %, ss_105C_1v71 | 49.753 to 50.932 | buffer bench, extracted ring into schematic buffers | pass |
| duty_mismatch | buffer.duty_pct | at least 45, at most 55 | 48.5109 %, tt_025C_1v80 sample 4 | 48.511 to 51.342 | buffer bench, extracted ring into schematic buffers | pass |
| logic_bench | logic.failures | at most 0 | 0 tests, tt_025C_1v80 | one run | logic bench, RTL on Icarus closed around the model | pass |
| logic_cases | logic.tests | at least 5 | 42 tests, tt_025C_1v80 | one run | logic bench, RTL on Icarus closed around the model | pass |
| flow_setup | flow.setup_slack_ns | at least 0 | 0.196 ns, tt_025C_1v80 | one run | flow bench, the logic placed and routed on sky130hd | pass |
| flow_hold | flow.hold_slack_ns | at least 0 | 0.089 ns, tt_025C_1v80 | one run | flow bench, the logic placed and routed on sky130hd | pass |
| flow_routed | flow.violations | at most 0 | 0 violations, tt_025C_1v80 | one run | flow bench, the logic placed and routed on sky130hd | pass |
| preset_settle | cp.preset_settle_ns | at most 100 | 82.4255 ns, ss_105C_1v71 | 60.401 to 82.425 | cp bench, schematic | pass |
| preset_error_mismatch | cp_preset_mismatch.preset_error_mv | at least -10, at most 10 | 9.949428 mV, ss_105C_1v71, 3sigma of 20 samples | -7.7886 to 9.9494 | cp bench's presets alone over 20 mismatch samples, schematic | pass |
| preset_settle_mismatch | cp_preset_mismatch.preset_settle_ns | at most 100 | 89.5286 ns, ss_105C_1v71 sample 20 | 58.823 to 89.529 | cp bench's presets alone over 20 mismatch samples, schematic | pass |
| cp_mismatch | cp.mismatch_pct | at most 10 | 5.13215 %, ss_105C_1v71 | 0.53158 to 5.1322 | cp bench, schematic | pass |
| cp_window_var | cp.window_var_pct | at most 10 | 4.10771 %, ss_105C_1v71 | 0.16036 to 4.1077 | cp bench, schematic | pass |
| static_offset | cp_lock.offset_ps | at most 36 | 21.9423 ps, ss_105C_1v71 | 0.61048 to 21.942 | cp_lock bench, schematic | pass |
| static_offset_mismatch | cp_lock_mismatch.tile_offset_ps | at least -36, at most 36 | -77.39498 ps (at least -36, at most 36) at ff_n40C_1v89, 3sigma of 20 samples; 6 values from -77.395 to 67.689, 5 outside |  | cp_lock bench over 20 mismatch samples, schematic | fail |
| ring_start | ring_start.started | at least 1 | 1 flag, tt_025C_1v80 sample 1 | 1 to 1 | ring_start bench, extracted ring | pass |
| ring_leg_falling | ring.leg_falling_750_pct | at most 5 | 2.84738 %, ss_105C_1v71 temp=105 | 1.6006 to 2.8474 | ring bench, extracted ring | pass |
| band_kick | bias.band_kick_150ns_mv | at most 1 | 0.1384 mV, ss_105C_1v71 | 0.1156 to 0.1384 | bias bench, schematic bias with the extracted ring | pass |
| window_bottom | bias.vbot_min_v | at least 0.45 | 0.500219 V, ss_105C_1v71 | 0.50022 to 0.75102 | bias bench, schematic bias with the extracted ring | pass |
| lock_window | lockwin.window_ps | at least 60, at most 133 | 71.4664 ps, ff_n40C_1v89 | 71.466 to 112.51 | lockwin bench, schematic | pass |
| lock_window_levels | lockwin.levels_ok | at least 1 | 1 flag, tt_025C_1v80 | 1 to 1 | lockwin bench, schematic | pass |
| div_release_latency | div.latency_ok | at least 1 | 1 flag, tt_025C_1v80 | 1 to 1 | div bench, schematic | pass |
| duty_spread | buffer.duty_pct | at least 45, at most 55 | 52.57184 %, tt_025C_1v80 temp=105, 3sigma of 20 samples | 47.537 to 52.572 | buffer bench, extracted ring into schematic buffers | pass |
| duty_mismatch_corners | buffer.duty_pct | at least 45, at most 55 | 46.1228 %, ss_105C_1v71 temp=-40 sample 4 | 46.123 to 52.666 | buffer bench, extracted ring into schematic buffers | pass |
| duty_temperature_ends | buffer.duty_pct | at least 45, at most 55 | 48.3585 %, ss_105C_1v71 temp=-40 | 48.358 to 51.062 | buffer bench, extracted ring into schematic buffers | pass |
| flow_power | flow.power_mw | at most 0.5 | 0.2613 mW, tt_025C_1v80 | one run | flow bench, the logic placed and routed on sky130hd | pass |
| band_choice_margin | logic.walk_margin_mhz | at least 15 | 26.069 MHz, tt_025C_1v80 | one run | logic bench, RTL on Icarus walked on the extracted ring's band tables at -40 and 105 C | pass |
<!-- rows: end -->

## Power by block
At 750 MHz and tt, all eight phases into 50 fF. The ring's (model bench), the buffers', the
detector and pump's and the whole loop's figures come from the clean-clone CI run named under
Rows, and the divider's, bias's and lock window's from the block benches of `signoff run
signoff/lynpll.toml --release` at commit 2460a6a (those blocks are unchanged since). The logic's
comes from the flow bench of the same CI run.

| block | power | bench |
|---|---|---|
| ring (vddr) | 0.96 mW | model bench, extracted ring |
| 8 × obuf into 50 fF | 2.82 mW at 750 MHz | buffer bench, extracted ring into schematic buffers |
| divider | 0.19 mW | div bench, schematic |
| detector and pump | 0.48 mW at code 3 | cp bench, schematic |
| bias | 0.12 mW | bias bench, schematic |
| lock window | 0.03 mW | lockwin bench, schematic |
| whole loop, every supply | 4.64 mW | loop bench, extracted ring, row power |
| logic | 0.26 mW | flow bench, routed logic with its simulated activity, row flow_power |
| IP, loop and logic | 4.90 mW | the two rows above |

The loop meets the specification's 14 mW, which its row holds on the loop's transistors, and the
logic its 0.5 mW line in the architecture's budget. The logic's figure is OpenSTA's at tt on the
routed parasitics, the larger of two windows of 8,000 reference cycles of a simulation of the
routed netlist: lock at 750 MHz with q4 running as the divider drives it (0.21 mW), and a level
change every 20 us over every level (0.26 mW). Every group of registers that holds still in lock
sits behind one of the kit's integrated clock gates, and of the 0.26 mW the clock network draws
0.13 mW and the registers 0.11 mW.

## Layout
The ring is the one drawn block: 66.0 um by 31.0 um, 2047.6 um2 (`lynpll_ring.area_um2` of
`signoff run signoff/ring.toml`). It passes DRC, LVS against its schematic and the sign-off
command's extraction. It runs at 0.71 to 0.73 of its bare schematic.

![The ring's layout](img/ring_layout.png)

## Plots
![Tuning curves of the extracted ring, model fits at the three corners](img/tuning_curves.png)

![Lock from a 2 ns phase step at tt, settling run fitted to the extracted ring](img/loop_lock.png)

![Phase noise by source at tt, model estimate](img/phase_noise_tt.png)

## Not measured
- Random jitter and phase noise in a run: they are estimates from the ISF and .noise, because
  ngspice has no periodic noise analysis and its devices are silent in transient.
- Resistance in the ring's extraction: the extraction carries capacitance only, so the poly
  resistance of the skewed inputs' gate runs is in no figure.
- Layout of every block but the ring: the detector, pump, filter (about 13,500 um2 of MIM for
  C1), bias, divider, buffers and lock window are schematics with estimated wire loads, and
  their area is not measured.
- Power-up and calibration on transistors: they run on the logic closed around the model. The
  transistor loop starts from the preset codes at 750 MHz.
- Mismatch beyond the buffer's duty cycle and the ring's start: no mismatch run of the loop,
  pump, divider or lock window.
- Supply noise: the ring's pushing is printed, and no jitter from supply noise is estimated.
- The routed logic's function: its bench runs the RTL on Icarus. The routed netlist is simulated
  only for its power's activity (power-up, lock at 750 MHz and one level change), and its outputs
  there are not compared with the RTL's.
- The crossings (ss cold, ff hot at 1.71 V, passives against transistors) run outside CI. Their
  misses, recorded in `doc/crossings_drawn.md`, stand in the open items of `signoff/pending`.
- ngspice's device bypass: it draws a false current from the band gate's high-impedance node
  (`doc/freqstep.md`). The block decks of the fits and the loop bench's ring search, release,
  transistor and full-loop decks run with it off, and so do the noise and spur decks and the
  plain ngspice benches. The loop bench's settling run and the frequency-step run keep it on;
  turning it off in the settling run moved none of its rows beyond the fits' own shift.
