# lynpll

lynpll is a clock PLL for one tile of a many-core accelerator, designed at transistor level on
SKY130. It multiplies a 50 MHz reference by N = 8 to 15 and gives eight phases, 45 degrees apart,
at 400 to 750 MHz in 50 MHz levels, from a 1.8 V supply (5% either way) over -40 to 105 C. The
oscillator is a four-stage differential ring of negative-skewed dual-input cells, after "A
Low-Noise Four-Stage Voltage-Controlled Ring Oscillator in Deep-Submicrometer CMOS Technology"
(Kim et al., IEEE Transactions on Circuits and Systems II, 2013, Section III). Its control
transistors are off through every falling output edge, so their channel noise reaches the output
only on rising edges. A 3-bit bank of switched control legs sets the band.

```
ref ──►┌─────────┐ up,dn ┌──────────────┐ vctrl ┌──────────────────┐ r0…r7 ┌──────────┐
       │ PFD     │──────►│ charge pump  │──┬───►│ ring, 4 cells,   │──────►│ 8 × obuf │─► ph0…ph7
fb ───►│ (rst)   │       │ with replica │ ┌┴─┐  │ drawn; fixed leg │       └────┬─────┘
 │     └─────────┘       │ and preset   │ │LF│  │ on vctrl, 3 band │            │ ph0
 │                       └──────▲───────┘ └──┘  │ legs on vband    │       ┌────▼──────────┐
 │                              │ ib, window    └────────▲─────────┘       │ divider ÷8…15 │─► q4
 │                       ┌──────┴───────┐               │ vband           │ 3 TSPC 2/3    │
 │                       │ constant-gm  │───────────────┘                 └──────┬────────┘
 │                       │ bias         │                                        │
 └───────────────────────┴──────────────┴──────────────────── fb ────────────────┘
```

The blocks are hand-written SPICE subcircuits in `circuits/`, one a file, each size with its
reason beside the device. `circuits/lynpll_top.sp` wires them. The control logic is synthesisable
SystemVerilog in `rtl/` (`lynpll_ctrl` with its sequencer, band calibration, default pump table,
lock detector and registers; its rules are in `doc/logic.md`). Calibration alone writes the 24
stored band counts; a level change scales its target by one ratio from a serial divider rather
than rescaling them, and clock gates hold every register that does not change in lock. The phase-domain model in `model/`
(`loop.py`, `timeloop.py`, `isf.py`, `noise.py`) holds the loop's equations and their fitted
parameters. The decks that measure the blocks, and the code that runs them and reads their logs,
sit beside the benches in `benches/`.
The ring is the one drawn block (`layout/lynpll_ring.py`), and every bench runs its extraction
in place of its schematic; the other blocks run as schematics. The logic is placed and routed
on sky130hd by the stock OpenROAD flow (`flow/run_flow.py`, `make flow`). The datasheet,
`doc/datasheet.md`, gives the pins, modes, sequences, registers and every row with its source.

## Results
Every bench that holds the ring runs the drawn ring's extraction (Magic, capacitance only); the
other blocks are schematics with junction areas and estimated wire loads. "Extracted ring" in
the source column means that mix. Rows whose figure is `model.*` come from the phase-domain model
fitted at that corner to block decks run on the same netlists; all other rows come from
transistor-level runs. The figures are from `signoff run signoff/lynpll.toml` in the clean-clone
run of `.ci/run` at commit c39c4cb (SIGNOFF OPEN: 41 of 42 rows met, with the missed row
static_offset_mismatch on the open items); the datasheet's rows table was written from the same
report.

| row of the specification | figure | limit | worst value, where | source |
|---|---|---|---|---|
| range_low | ring.f_min_mhz | at most 400 MHz | 293.7 MHz, ff_n40C_1v89 at -40 C | ring bench, extracted ring |
| range_high | ring.f_max_mhz | at least 750 MHz | 961.6 MHz, ss_105C_1v71 at 105 C | ring bench, extracted ring |
| band_overlap | ring.overlap_pct | at least 15% | 22.3%, ss_105C_1v71 at -40 C | ring bench, extracted ring |
| bandwidth | model.bw_mhz, closed-loop -3 dB of the output phase, eight levels | 1.5 to 3 MHz | 1.82 to 2.71 over every level and corner | model bench, model of the extracted ring |
| phase_margin | model.pm_deg, eight levels | at least 50 deg | 53.9 at ff (worst level), 56.7 tt, 56.9 ss | model bench, model of the extracted ring |
| jitter | model.jitter_ps, 10 kHz to 25 MHz at 750 MHz | at most 12 ps at tt | 4.26 ps tt (5.35 ss, 3.83 ff); 5.11 ps at a 1.5 MHz bandwidth | model bench, model of the extracted ring (estimate) |
| fom | model.fom_db at 1 MHz | at most -140 dB | -157.5 tt, -156.7 ss, -158.7 ff | model bench, model of the extracted ring (estimate) |
| ref_spur | model.spur_dbc, eight levels | at most -35 dBc | -65.5 dBc at ff (worst level) | model bench, model of the extracted ring |
| relock | model.relock_us, worst of 56 level pairs | at most 4 us | 3.08 tt, 3.58 ss, 3.06 ff (worst of calibration at the corner and at the opposite end) | model bench, model of the extracted ring with the logic on Icarus |
| lock_tt_phase, lock_phase | loop.phase_error_ui | at most 0.1 UI | 0.0058 tt, 0.0121 ss, 0.0072 ff | loop bench, extracted ring |
| lock_tt_freq, lock_freq | loop.freq_error_ppm | at most 100 ppm | 3.8 tt, 3.1 ss, 20.0 ff | loop bench, extracted ring |
| leg_off_falling | loop.leg_falling_pct | at most 5% | 3.07 tt, 2.86 ss, 2.02 ff | loop bench, extracted ring |
| model_agreement | loop.model_error_pct | at most 20% | 7.96 tt, 7.44 ss, 5.40 ff | loop bench, extracted ring against its model |
| power | loop.power_mw | at most 14 mW at tt | 4.64 mW tt (4.09 ss, 5.28 ff) | loop bench, extracted ring |
| duty | buffer.duty_pct, worst of eight phases | 45 to 55% | 49.75 to 50.93% over the corners | buffer bench, extracted ring |
| duty_mismatch | buffer.duty_pct | 45 to 55% in each sample | 48.51 to 51.34% over 20 samples at tt | buffer bench, extracted ring |
| logic_bench, logic_cases | logic.failures, logic.tests | 0 failures, at least 5 tests | 0 of 42: bring-up sequences, the recovery cases, the 21 walks (ring held still at each fit, blended and drifting between each corner's temperature ends, blended between the fits) and the whole reset read included | logic bench, RTL on Icarus with the model at the tt fit (the walks on the fits' and the ring bench's band tables) |
| flow_setup | flow.setup_slack_ns | at least 0 ns | 0.196 ns at the slow Liberty corner (1.933 fast) | flow bench, routed logic with OpenRCX parasitics, 5% derate |
| flow_hold | flow.hold_slack_ns | at least 0 ns | 0.089 ns at the fast Liberty corner (0.386 slow) | flow bench, routed logic with OpenRCX parasitics, 5% derate |
| flow_routed | flow.violations | none | 0 routing and 0 antenna violations | flow bench, detailed routing and check_antennas |

Rows of the project's own configuration, from the same run:

| row | figure | limit | worst value, where | source |
|---|---|---|---|---|
| preset_settle | cp.preset_settle_ns | at most 100 ns | 82.4 ns, ss | cp bench, schematic |
| preset_error_mismatch | cp_preset_mismatch.preset_error_mv, 3 sigma of 20 samples at tt and ss | -10 to 10 mV | -7.8 to +9.81 mV tt, -5.0 to +9.95 mV ss | presets alone, schematic |
| preset_settle_mismatch | cp_preset_mismatch.preset_settle_ns, every one of 20 samples at tt and ss | at most 100 ns | 89.5 ns, ss sample 20 | presets alone, schematic |
| cp_mismatch | cp.mismatch_pct, codes 0 to 3 and 15, vbot - 0.1 V to vtop + 0.1 V | at most 10% | 5.13%, ss at code 15 (at most 1.36% at codes 0 to 3) | cp bench, schematic |
| cp_window_var | cp.window_var_pct, the same sweep | at most 10% | 4.11%, ss at code 15 (at most 1.19% at codes 0 to 3) | cp bench, schematic |
| static_offset | cp_lock.offset_ps, codes 0 to 3 at vbot, vmid and vtop | at most 36 ps | 21.9 ps, ss | cp_lock bench, schematic |
| static_offset_mismatch | cp_lock_mismatch.tile_offset_ps, 3 sigma of 20 samples at every corner, codes 0 and 3 | -36 to 36 ps | missed: -36.7 to +54.0 tt, -21.4 to +67.7 ss, -77.4 to +53.5 ff (open item, three attempts) | cp_lock bench over 20 samples, schematic |
| ring_start | ring_start.started | 1 in each of 20 samples at tt | 1 in all 20 | ring_start bench, extracted ring |
| ring_leg_falling | ring.leg_falling_750_pct | at most 5% at both temperature ends | 2.85%, ss at 105 C | ring bench, extracted ring |
| band_kick | bias.band_kick_150ns_mv | at most 1 mV | 0.14 mV, ss | bias bench, extracted ring |
| window_bottom | bias.vbot_min_v | at least 0.45 V | 0.500 V, ss | bias bench, schematic bias |
| lock_window, lock_window_levels | lockwin.window_ps | 60 to 133 ps | 71.5 ps ff to 112.5 ps ss | lockwin bench, schematic |
| div_release_latency | div.latency_ok | 1 | 1 at every corner | div bench, schematic |
| duty_spread | buffer.duty_pct, 3 sigma of 20 samples at tt, -40 and 105 C | 45 to 55% | 47.54 to 52.57% | buffer bench, extracted ring |
| duty_mismatch_corners | buffer.duty_pct, 20 samples at ss and ff, -40 and 105 C | 45 to 55% | 46.12 (ss at -40 C) to 52.67% | buffer bench, extracted ring |
| duty_temperature_ends | buffer.duty_pct, nominal at -40 and 105 C | 45 to 55% | 48.36 (ss at -40 C) to 51.06% | buffer bench, extracted ring |
| flow_power | flow.power_mw | at most 0.5 mW at tt | 0.2613 mW with a level change every 20 us (clock network 0.1326, registers 0.1060, combinational 0.0227), 0.2125 mW in lock | flow bench, routed logic at tt with OpenRCX parasitics and the activity of its own simulation of the routed netlist |
| band_choice_margin | logic.walk_margin_mhz | at least 15 MHz | 26.07 MHz (best band's worst 29.37 MHz, no band that cannot hold its level, 54 recoveries) | logic bench, RTL on Icarus, walks on the band tables that the ring bench measured on the extracted ring at -40 and 105 C of every corner (clean-clone CI run of 4ceea9d) |

**Power of the IP at tt.** The loop draws 4.64 mW from every supply at 750 MHz (row power, loop
bench, extracted ring) and the routed logic 0.26 mW (row flow_power), so the IP draws 4.90 mW at
tt with the logic in it, against the specification's 14 mW. The logic's figure is the larger of
two simulated windows of its routed netlist, 8,000 reference cycles each, in lock at 750 MHz and
with a level change every 20 us, not a default activity; `doc/datasheet.md` splits the power by
block. The logic has 12,530 standard cells, 1,025 registers and 11 of the kit's integrated clock
gates, each with its gating check (44 checks).

The drawn ring's own configuration, `signoff/ring.toml` (kind analog), passes DRC in the kit's
KLayout deck and Magic's full rules, LVS (Magic and netgen, 127 devices and 16 ports), the
extraction, its bench row `drawn_top` at the three corners and its planted fault (SIGNOFF PASS).

Wall times on 8 cores, from the clean-clone run of `.ci/run` at commit c39c4cb with an empty
HOME (exit 0, pytest 483 passed, `signoff/lynpll.toml` SIGNOFF OPEN with 41 of 42 rows met and
4 of 4 faults caught, `signoff/ring.toml` SIGNOFF PASS), alone on the machine. A second
clean-clone run, of f6adcbe (the same design, the flow script's band table taken from the walk's
writer), gave the same row figures and verdicts in 3959 s (66.0 min: spec check 3247 s, faults
636 s; flow 33.1 min, loop bench 14.3, 12.7 and 20.7 min at tt, ss and ff, model bench 5.9, 5.8
and 8.4 min), every bench slower by a quarter to a half on the same machine.

| part | wall time |
|---|---|
| `.ci/run`, whole | 3035 s (50.6 min) |
| `signoff/lynpll.toml`, spec check | 2403 s |
| `signoff/lynpll.toml`, faults (four planted faults, run beside each other) | 549 s |
| `signoff/ring.toml`, spec check (DRC, LVS and extraction take a few seconds) | 58 s |
| pytest | 15 s |
| flow bench, inside the spec check beside the other benches | ORFS 23.1 min on four threads by the script's own timing (placement 1.05, global routing 4.73, detailed routing 16.33) |
| logic bench | 5.8 min |
| buffer bench, 149 runs | spans 1737 s |
| cp_lock_mismatch, 60 runs | spans 819 s |
| cp_preset_mismatch, 40 runs | spans 357 s |
| model bench at tt, ss, ff, inside the spec check | 5.8, 5.6, 5.9 min |
| loop bench at tt, ss, ff, inside the spec check | 10.6, 8.4, 12.1 min |

Alone on the machine, the flow takes 5.5 to 6.2 minutes (`signoff sim signoff/lynpll.toml flow`,
doc/flow.md). Before the rework of the band calibration the flow took 38.6 to 47.3 minutes and
`.ci/run` 52 to 75 minutes. The clean-clone run of a9e8b3e took 1752 s (29.2 minutes, spec 1272
s, faults 418 s) and that of 50c11e8 1822 s (30.4 minutes). The pump's sampled offset and its
sweeps at every corner (3131144) took the spec check to 2512 s, and there the flow ran out of its
20 minutes beside the other benches (its global placement alone took 13 minutes), so it now has
40. With the presets over mismatch CI reached 61.8 minutes (6df723e), and the project's CI of
4ceea9d failed after 4448 s. ORFS's OpenMP threads spun while they waited beside the
simulations, and with passive waits placement went from 15.2 to 1.1 minutes beside the other
benches. CI still stands over its 30-minute aim, and the open items say so. On a slower machine,
where the flow took 16.8 minutes alone, the ring bench, the loop bench at ff and the flow ran past
their time-outs beside the other benches, so every time-out is tripled (patience = 3 in
`signoff/lynpll.toml`). There the clean-clone run of 7f9229f passed in 6919 s (115.3 min: spec
check 5700 s, faults 1085 s) with the same figures and verdicts.

### Layout
`layout/lynpll_ring.py` draws the ring with gdstk into `build/gds/lynpll_ring.gds` (`make
layout`), taking every device's size from `circuits/lynpll_ring.sp`, so a re-size needs only a
new run. The four cells sit side by side, each mirrored between its halves, with every control
leg drawn as one strip of control and input device; vctrl and the band lines g1, g2 and g4 run
as shared met2 lines between the legs, and r0 to r7 on a met2 bus between the input pairs and
the legs. The three band lines sit to the right, and their dummy MIM capacitors in a column
beyond them. The block measures 66.0 um by 31.0 um (2048 um2, `lynpll_ring.area_um2` of
`signoff run signoff/ring.toml`). In its extraction each of r0 to r7 carries 9.3 to 10.8 fF of
wiring, a third to two fifths of it to the other ring nets.

The drawn ring runs at 0.71 to 0.73 of its bare schematic (no wire loads). The table gives band
7 at the window's bottom and band 0 at its top, loaded by the eight buffers, from `signoff sim
signoff/ring.toml ring_drawn --corner C` with and without `--schematic` at each corner's own
temperature.

| corner | band 7 at vbot, extracted / bare | band 0 at vtop, extracted / bare |
|---|---|---|
| tt_025C_1v80 | 1060.1 / 1466.8 MHz (0.723) | 212.7 / 296.9 MHz (0.716) |
| ss_105C_1v71 | 929.1 / 1289.3 MHz (0.721) | 153.0 / 210.5 MHz (0.727) |
| ff_n40C_1v89 | 1240.5 / 1707.2 MHz (0.727) | 293.6 / 412.3 MHz (0.712) |

The first drawing, with the control devices at 0.7 um, reached only 764.7 MHz at ss -40 C. The
control devices are now 0.5 um long, which puts 10% of guard or more on both ends of the range
at every corner and temperature end (`doc/failures.md`). The extraction carries capacitance
only, so the poly resistance of the skewed inputs' gate runs (about 15 um, fed from one end) is
not in any figure; one trial with resistance extracted ran faster, not slower, and was not
pursued.

![The ring's layout](doc/img/ring_layout.png)

The model bench fits every band from 0 V to vdd at each corner; the plot below is drawn from
those fits of the extracted ring (`model/tuningplot.py`, from `model/fits/`).

![Tuning curves of the extracted ring, model fits at the three corners](doc/img/tuning_curves.png)

### Loop
The loop bench takes the pump code from the logic's default table (code 3 at tt and ss, 1 at ff)
and picks band 5 at tt, band 6 at ss and band 3 at ff for 750 MHz, with gains of -338, -272 and
-543 MHz/V on the extracted ring. It makes two runs. The settling run closes the loop from a
2 ns phase step with the ring and divider as stand-ins fitted at the corner and the detector,
pump, filter and bias on transistors; it gives the lock rows and model_agreement (the
time-domain model from the run's state at release against the run's phase error), and settled
in 1.34, 1.90 and 1.28 us. The transistor run puts the whole top on transistors, the extracted
ring included, for 22 reference cycles after release. It starts at the vctrl where the ring cut
of the same netlist runs at 750 MHz, found in two or three short runs to within 19 ppm, with ref
placed 40 ps from its fb edge. It gives the leg and power rows, checks that the divider counts 15
and that every pump pulse corrects in the right direction (`correction_ok = 1`), and reads the
lock flag after every reference edge (`transistor_inwin_ok = 1` at every corner). Its phase error
stayed within 6 to 39 ps at tt, 8 to 38 ps at ss and -5 to 35 ps at ff, 0.029 UI at most
against a lock window of 0.064 UI (runs `build/signoff/final_loop_<corner>`, `signoff sim signoff/lynpll.toml loop`
on the tree of commit 0e77c5a; the CI run of a9e8b3e gives the same row figures).
After release the first up pulse lasted 1.04 to 1.59 ns and vctrl moved 9.5 to 15.0 mV in the
first reference cycle. `make fullloop` runs the whole top on transistors from the step until
settled, outside CI (not run on the extracted ring).

ngspice's device bypass is off in the block decks of the fits and in the loop bench's ring cut,
release, transistor and full-loop decks; the settling run keeps it. One run at tt of each bench
with bypass on and off, on the 4 um steering pair and the earlier table, extracted ring with the
other blocks as schematics (loop bench runs `build/signoff/lockrun_loop_tt_search1` and
`lockrun_loop_tt_off2`, and `lockrun_loop_tt_alloff` in a copy of the tree; ring bench runs
`lockrun_ring_tt_default` and `lockrun_ring_tt_bypass_on` in that copy):

| figure | loop bench, bypass on | loop bench, bypass off in the transistor decks | loop bench, off in the fits too |
|---|---|---|---|
| transistor_phase_error_ui (start searched on the cut) | 0.840 | 0.0292 | 0.0289 |
| leg_falling_pct | 3.556 | 3.107 | 3.107 |
| ring_held_mhz | 750.016 | 750.211 | 750.214 |
| vctrl_lock_v, kvco_mhz_per_v | 0.9543, -345.8 | 0.9543, -345.8 | 0.9509, -337.7 |
| phase_error_ui, freq_error_ppm | 0.00928, 0.51 | 0.00962, 0.78 | 0.00914, 15.1 |

With bypass on, vband fell 4.9 mV in 0.44 us of the transistor run while vmid held still, so the
ring ran fast and the loop chased it. The ring bench already runs without bypass (ngspice's
default); with bypass turned on it moved f_min_mhz, f_max_mhz, overlap_pct and
leg_falling_750_pct by at most 0.1%, 0.1%, 0.4% and 1.8% at tt, and band frequencies by up to
0.23%.

`make freqstep` releases the whole top on transistors from vmid at the level whose lock voltage
lies farthest from it, at ss and ff, and compares the output frequency over each reference cycle
with the model's. In its run of 2026-12-23 on the extracted ring the model was 10.9% (ss, 650 MHz)
and 7.7% (ff, 450 MHz) off in normalised rms, within the 20% of R7. At ss the transistor loop had
not settled when its 3.74 us run ended, because the running ring pulls vband while the model
holds it still (Frequency step, Results).

![Lock from a 2 ns phase step at tt, settling run with the stand-ins fitted to the extracted ring](doc/img/loop_lock.png)

![A control leg's current through its output edges at tt, transistor run with the extracted ring](doc/img/loop_leg.png)

Both plots were drawn by `model/plots.py` in `make loop` (the loop bench at tt_025C_1v80) in a clean
clone of f6adcbe with an empty HOME.

### Noise
The jitter and figure of merit are estimates from the ring's impulse sensitivity function and
the devices' noise currents from .noise at 40 points of the cycle, thermal and flicker;
ngspice's devices are silent in transient, so no run shows random jitter. Each of four nodes of
the ring's first cell takes 36 charge kicks in a deck of its own beside an unkicked twin, and
each node's ISF is a Fourier series fitted to its kicks; `doc/noise.md` gives the method, the
known-answer tests and the run of four kick schedules that agree within 3.1%.

In the model bench at tt (`signoff sim signoff/lynpll.toml model --corner tt_025C_1v80`, run
`build/signoff/final_model_tt_025C_1v80` on the tree of commit 0e77c5a, model of the extracted
ring; the CI run of a9e8b3e gives the same figures), the sources give, 10 kHz to
25 MHz at 750 MHz at the level's 2.28 MHz bandwidth (pump code 3): ring thermal 3.52 ps, ring
flicker 1.50 ps, pump 1.32 ps, filter resistor 1.30 ps, band gate and bias 0.48 ps, reference
0.25 ps, divider and detector 0.11 ps (total 4.29 ps; 5.15 ps at a 1.5 MHz bandwidth, where the
ring's thermal line reads 4.16 ps against the budget's 6 ps). The same bench gives 5.39 ps at ss
and 3.83 ps at ff, and a figure of merit of -157.5 dB (tt), -156.7 dB (ss) and -158.7 dB (ff).
The earlier estimate (clean-clone CI run of 98fbe42), nine kicks a node in one transient, gave 6.51, 6.13 and 3.46 ps and
-154.2, -155.4 and -160.1 dB; its tail samples carried the output's kicks. The ring draws
0.96 mW from vddr at 750 MHz at tt, and it would reach the 6 ps thermal line at about 0.46 mW,
so no power is added. The plot is generated by the model bench (`model/noiseplot.py`) in that
run and copied here.

![Phase noise by source at tt (model estimate)](doc/img/phase_noise_tt.png)

### Supply pushing
The ring bench of the run above (extracted ring) prints the pushing at the 750 MHz lock point
with the filter and band gate referred to vddr: 49 to 194 MHz/V over the corners and
temperature ends (143 MHz/V at tt -40 C, 49 at tt 105 C), and 325 to 682 MHz/V from vss.

### Blocks
The figures below have no row of their own. Except for the detector's overlap, they come from
`signoff sim signoff/lynpll.toml div pfd cp bias` at the three corners, run by hand on the
schematic before the model was built. The pump's matching and the static phase offset of
detector and pump have their own rows (cp_mismatch, cp_window_var, static_offset and
static_offset_mismatch), and `doc/pump.md` describes both.

| block | figure | value over tt, ss, ff |
|---|---|---|
| lynpll_div | division at 1.3 GHz and 250 MHz, N = 8 and 15 | exact at every corner; 0.16 to 0.19 mW at 750 MHz |
| lynpll_pfd | up and dn overlap | 244 ps tt, 311 ps ss, 191 ps ff (the pfd bench in the run `build/signoff/new_lockwin`, schematic detector at four times its first widths on the pump's present switches) |
| lynpll_bias | ib | 4.49 to 5.67 uA; 1.5 to 2.8% over -40 to 105 C at each corner |

### Crossings
`make crossings` ran each block's bench once, outside CI, at ss 1.71 V -40 C, ff 1.71 V 105 C,
ss devices with low R and C and ff devices with high R and C (27 minutes on 8 cores, schematic).
It uses the sign-off configuration with those four corners added, so each row's verdict there
is the sign-off command's; `doc/crossings.md` (generated) records every run. Every row of the
ring, start, divider, detector, pump and lock-window benches held. Three misses stand in the
open items: the window bottom at 0.379 V and the band-gate kick at 2.05 mV with ss devices and
low R and C, the kick at 2.58 mV with ff devices and high R and C, and the buffer bench's settle
check in 9 of 20 mismatch samples at ff 1.71 V 105 C. The ring bench's start check failed there
too at first, on a ring that starts but comes up to speed over about 10 ns; the bench now allows
12 periods and prints the start time.

`make crossings JOBS=3` ran again on the finished design, with the drawn ring's extraction, and
`doc/crossings_drawn.md` (generated) records it beside the first run (45 minutes with three runs at
a time). The divider, detector, pump offset and lock-window benches held at every crossing, and
the ring bench at every crossing but the two hot ff ones. These misses stand in the open items:

| bench | crossing | miss |
|---|---|---|
| bias | ss devices, low R and C, 1.71 V, 105 C | window bottom 0.423 V (0.45 V), band-gate kick 1.78 mV (1 mV) |
| bias | ff devices, high R and C, 1.89 V | band-gate kick 1.86 mV (1 mV) |
| ring | ff 1.71 V and ff high R and C, at 105 C | no start from en in band 7 with vctrl at vdd, so the range rows are not measured there |
| ring_start | ss 1.71 V -40 C, ss low R and C | band 0 with vctrl at vddr stops in 4 and 9 of 20 samples (restarts when vctrl falls) |
| cp | ff 1.71 V 105 C | run again on the present pump (run `build/signoff/xing_cp`, schematic): the preset to the range end 0.4 V stops 26 mV high, and code 15 reads 22.3% mismatch at vtop + 0.1 V, so the bench gives no figure; codes 0 to 3 hold 3.7% |

The kick comes from the band lines' MIM dummies, whose charge follows the capacitor corner and
vband while the lines' gate charge follows the transistor corner and vddr - vband. The two ring
misses come from the drawn ring's extra load at the control window's rails, outside the window
that the loop uses in lock.

Since that run the buffer bench measures from a settled ring, and the cp_lock bench runs every
code of the default pump table. Run alone at the crossings (`signoff sim benches/crossings.toml
BENCH --corner CORNER`, runs `build/signoff/duty_v3_xff` and `offset_final_<crossing>`), the
buffer bench (extracted ring into schematic buffers) reads 51.05% nominal and 51.14 to 52.24% over 20
samples at ff 1.71 V 105 C, and the static offset of the 3 um steering pair (schematic) is at most 27.8 ps
over the four crossings (ff devices with high R and C, code 0 at vtop). `make crossings` was not
run again, so `doc/crossings_drawn.md` still holds the earlier figures of those two benches. The
detector and pump have since been redesigned for the offset under mismatch (`doc/pump.md`). Of
their benches only the cp bench and the presets alone ran at one crossing, ff 1.71 V 105 C, on
the new circuits (the table's cp row); the detector, lock-point and lock-window benches have not
been run at the crossings on them.

## Set-up and use
The project needs these tools on the machine: `signoff` (the sign-off command, whose last line is
the verdict), ngspice 45, the SKY130 kit in `$PDK_ROOT` (sky130A), Icarus Verilog, GNU make and
Python 3.11. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss
stands on the list of open items in `signoff/pending`.

On a fresh machine, two commands do everything:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, runs the loop bench at tt_025C_1v80 (about 6.5 minutes on 8 cores) and writes its plots to `doc/img/` |
| `make test` | installs the Python packages, runs the unit tests, draws the ring, then `signoff run` on every configuration in `signoff/` and prints the open items |

CI runs `.ci/run`, which installs Icarus Verilog where it is missing and calls `make test`. While
you work on a block, run its bench alone at one corner, for example `make bench BENCH=ring
CORNER=ss_105C_1v71`. `make fullloop` runs the whole top on transistors from the phase step until
settled (outside CI). `make freqstep` releases the whole top on transistors from vmid at the
band-edge level at ss_105C_1v71 and ff_n40C_1v89 at once, compares it with the model and writes
`doc/freqstep.md` (outside CI). `make isf` runs the ring's kicks under four schedules at one
corner (outside CI). `make offset` runs the lock-point bench over 20 mismatch samples and the
lock-window bench at the three corners, splits the worst samples' static offsets by their sources
and holds each corner's worst offset at the lock window (outside CI, `doc/pump.md`). `make
ring-tables` runs the ring bench at both temperature ends of every corner, writes the logic
walks' band tables into `model/fits/ring_ends` and fits the band choice's guard table
(`rtl/lynpll_band_guard.svh`) again (outside CI, `doc/logic.md`). `make
crossings` runs each block's bench once at the crossing corners and
writes `doc/crossings_drawn.md`. `make layout` draws the ring into `build/gds/`, and `make
layout-plot` redraws `doc/img/ring_layout.png` from it. `make bringup` closes the loop on the behavioural stand-ins in
`benches/behavioural/`.

## Benches
Each bench is listed in `signoff/lynpll.toml` and runs at the three corners (tt_025C_1v80,
ss_105C_1v71 with high R and C, ff_n40C_1v89 with low R and C). The ring bench runs each corner at
both -40 and 105 C.

| bench | what it prints |
|---|---|
| ring | tuning curves of the eight bands from 0 V to vdd with the window from lynpll_bias, range, overlap, q4 counts, lock band, voltage and gain of each level, control-leg current through falling edges, supply pushing |
| ring_start | start from en in band 0 at vtop and band 7 at vbot, band switches and vctrl at each rail while running (`started = 1`), with the smallest swing and band 3's frequency; 20 mismatch samples at tt |
| buffer | duty cycle of the worst of the eight phases at about 400 and 750 MHz from a settled ring, also in 20 mismatch samples at each corner and at both temperature ends |
| div | division ratios at 400 MHz and 1.3 GHz, q4 ratio, latency from release, power |
| pfd | up and dn overlap, pulse widths, reset |
| cp | `benches/cp_bench.py`: the pump's up and dn currents in a dc sweep of vctrl from vbot - 0.1 V to vtop + 0.1 V at codes 0 to 3 and 15, their mismatch and variation over the sweep, preset error and settling at codes 3 and 15, and the detector and pump's power |
| cp_lock | `benches/cp_lock.py`: net charge of detector and pump at zero phase error, the up and dn currents of the same run, and the static phase offset, at every code of the default pump table and at vbot, vmid and vtop (`doc/pump.md`) |
| cp_lock_mismatch | the same bench at the table's lowest and highest codes over 20 mismatch samples at every corner, with the signed offset of largest magnitude in each sample |
| cp_preset_mismatch | `benches/cp_bench.py --preset`: the presets alone at code 3 over 20 mismatch samples at tt and ss, with each pump's signed error of largest magnitude at the steps' ends and the settling time |
| bias | ib, window levels, start-up, spread of ib over temperature, band-gate kick |
| lockwin | the lock window of lynpll_lockwin on ref and fb at every level |
| model | `benches/characterise.py --model`: fits every band, the pump's codes, the filter, the detector and the divider, and prints bandwidth and margin at every level with the default pump table, spur, relock over the 56 level pairs (with the logic on Icarus, also calibrated at the opposite supply and temperature; run beside the noise decks), and the ISF noise estimate by source |
| loop | `benches/characterise.py --loop`: the settling run and the transistor run described under "Loop" |
| loop_full | `benches/characterise.py --full-loop`, the whole top on transistors until settled (`make fullloop`, not in CI) |
| isf_schedules | `benches/characterise.py --isf-schedules`, the ring's kicks under the model bench's schedule and three others (`make isf`, not in CI; Noise estimate in `doc/noise.md`) |
| loop_freqstep | `benches/characterise.py --freq-step`, the whole top on transistors released from vmid at the level whose lock voltage lies farthest from it, against the model (`make freqstep`, not in CI) |
| ring_drawn | in `signoff/ring.toml`: band 7 at vbot and band 0 at vtop on the ring alone with its buffers (row `drawn_top`, extracted) |
| logic | `benches/logic/run.py`: the cocotb cases of `lynpll_ctrl` and its bring-up sequences (power-up, level changes, loss-of-lock recovery, recovery then bands not counted since calibration) closed around the time-domain loop at the tt fit, a random walk of 5,000 level changes with the ring held still at each of the tt, ss and ff fits (every chosen band checked against the ring's reach, the stored counts read back unchanged), and a reset test in plain Icarus that reads every register and every REACH and TABLE index (`doc/logic.md`) |
| flow | `flow/run_flow.py`: `lynpll_ctrl` through the stock OpenROAD flow on sky130hd with the slow and fast Liberty corners and a 5% derate, printing the worst setup and hold slack, the routing and antenna violations, the cell count, its own wall time and the logic's power at tt from a simulation of the routed netlist (`doc/flow.md`) |

The fitted parameters of the model bench at each corner are kept in `model/fits/` (generated by
the model bench); `model/pump_table.py` generated the logic's default pump table from them.

## Repository
| folder | contents |
|---|---|
| `circuits/` | block subcircuits and the top-level wiring |
| `rtl/` | the control logic in SystemVerilog |
| `benches/` | ngspice benches and the Python that runs and reads them (block fits, model, noise, spur and loop benches, post-processing), the logic bench, the crossing corners, and the behavioural stand-ins for bring-up |
| `model/` | the phase-domain model: loop, time-domain loop, ISF series and noise equations, the pump table's choice, the band choice's guard fit, the fitted parameters, the ring's band tables at the temperature ends and the plots |
| `sizing/` | gm/ID, delay and toggle sweeps in ngspice, the tables they wrote, and the drawn ring's width and dummy-charge sweeps |
| `layout/` | the ring's gdstk drawing and its plot |
| `flow/` | the logic's OpenROAD flow script, its configuration and constraints |
| `tests/` | pytest cases of the model and the measurement code, and known answers of the noise estimate |
| `signoff/` | the sign-off configurations (the whole design, and the drawn ring alone), the locked limits and the open items |
| `doc/` | the datasheet, design review, design failures, the logic's rules and flow, the crossings, the frequency step, plots |

## Planted faults
Each planted fault is a patch in `tests/faults/` that the sign-off command applies to a copy of
the project; the run must turn a passing row into a failing one.

| fault | patch | caught by |
|---|---|---|
| the zero resistor drawn at the kit's next narrower width (twice its resistance) | `filter_resistor_width.patch` | row bandwidth of the model bench (3.24 to 4.83 MHz over the corners, against 3 MHz) |
| the lock window's timing inverter left at the plain inverter's sizes | `lockwin_timing_stage.patch` | row lock_window of the lockwin bench (170.5 ps at ss, against 133 ps) |
| the lock detector's count compared with 16 where 15 is meant | `lock_count_slip.patch` | row logic_bench (five bring-up cases fail on the lock flag's 17 cycles) |
| a via of the ring's control legs outside the loop over the two halves | `ring_layout_slip.patch` | LVS of `signoff/ring.toml` |
| the band guard's drift limit at 0, so that every guard reads 0 counts | `band_guard_held.patch` | row band_choice_margin of the logic bench (0.37 MHz in the blend walk at ss, against 15 MHz) |

The figures in the last column come from `signoff run signoff/lynpll.toml --only faults` on
this design, apart from the band guard's, which comes from the walks alone on a patched copy
(`python3 benches/logic/walk.py`, run /tmp/faultwalk).

## Open items
`signoff/pending` lists every row and check that is not met, with its best figure and the
attempts made. `doc/design_review.rst` maps each finding of the design review to its test or
run, and `doc/failures.md` keeps each design failure with its cause and fix.
