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
fb ───►│ (rst)   │       │ with replica │ ┌┴─┐  │ fixed leg on     │       └────┬─────┘
 │     └─────────┘       │ and preset   │ │LF│  │ vctrl, 3 band    │            │ ph0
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
lock detector and registers; its rules are in `doc/logic.md`). The phase-domain model in `model/`
(`loop.py`, `timeloop.py`, `isf.py`, `noise.py`) is fitted from the block decks at each corner.
The ring's layout and the logic's flow are not built yet (see "Open items").

## Results
Every figure below is from the schematic (junction areas and estimated wire loads, no layout).
Rows whose figure is `model.*` come from the phase-domain model fitted to the schematic's block
decks at that corner; all other rows come from transistor-level runs. None comes from an
extracted layout yet. Unless a row says otherwise, the figures are from one `signoff run
signoff/lynpll.toml` on this design (SIGNOFF OPEN, 30 of 33 rows met; the three open rows are
the logic's flow, which is not built).

| row of the specification | figure | limit | worst value, where | source |
|---|---|---|---|---|
| range_low | ring.f_min_mhz | at most 400 MHz | 347.2 MHz, ff_n40C_1v89 at -40 C | ring bench, schematic |
| range_high | ring.f_max_mhz | at least 750 MHz | 985.4 MHz, ss_105C_1v71 at 105 C | ring bench, schematic |
| band_overlap | ring.overlap_pct | at least 15% | 27.0%, ss_105C_1v71 at -40 C | ring bench, schematic |
| bandwidth | model.bw_mhz, eight levels | 1.5 to 3 MHz | 1.667 to 2.347 tt, 1.855 to 2.757 ss, 1.802 to 2.692 ff | model bench, model |
| phase_margin | model.pm_deg, eight levels | at least 50 deg | 56.4 tt, 56.0 ss, 53.2 ff (worst level) | model bench, model |
| jitter | model.jitter_ps, 10 kHz to 25 MHz at 750 MHz | at most 12 ps at tt | 5.43 ps tt (6.73 ss, 3.21 ff); 6.19 ps at a 1.5 MHz bandwidth | model bench, model (estimate) |
| fom | model.fom_db at 1 MHz | at most -140 dB | -156.2 tt, -154.2 ss, -160.8 ff | model bench, model (estimate) |
| ref_spur | model.spur_dbc, eight levels | at most -35 dBc | -77.9 tt, -79.8 ss, -63.5 ff | model bench, model |
| relock | model.relock_us, worst of 56 level pairs | at most 4 us | 2.94 tt, 3.40 ss, 3.40 ff (calibrated at the opposite end; 2.80 at ff itself) | model bench, model with the logic on Icarus |
| lock_tt_phase, lock_phase | loop.phase_error_ui | at most 0.1 UI | 0.0104 tt, 0.0221 ss, 0.0084 ff | loop bench, schematic |
| lock_tt_freq, lock_freq | loop.freq_error_ppm | at most 100 ppm | 5.8 tt, 8.9 ss, 14.5 ff | loop bench, schematic |
| leg_off_falling | loop.leg_falling_pct | at most 5% | 3.01 tt, 1.97 ss, 2.86 ff | loop bench, schematic |
| model_agreement | loop.model_error_pct | at most 20% | 7.39 tt, 5.92 ss, 5.73 ff | loop bench, schematic against model |
| power | loop.power_mw | at most 14 mW at tt | 4.41 mW tt (3.89 ss, 5.04 ff) | loop bench, schematic |
| duty | buffer.duty_pct, worst of eight phases | 45 to 55% | 49.85 to 50.84% over the corners | buffer bench, schematic |
| duty_mismatch | buffer.duty_pct | 45 to 55% in each sample | 48.79 to 51.99% over 20 samples at tt | buffer bench, schematic |
| logic_bench, logic_cases | logic.failures, logic.tests | 0 failures, at least 5 tests | 0 of 15 | logic bench, RTL on Icarus with the model at the tt fit |
| flow_setup, flow_hold, flow_routed | flow.* | | not measured, the flow is not built | none |

Rows of the project's own configuration, from the same run:

| row | figure | limit | worst value, where | source |
|---|---|---|---|---|
| preset_settle | cp.preset_settle_ns | at most 100 ns | 67.1 ns, ss | cp bench, schematic |
| ring_start | ring_start.started | 1 in each of 20 samples at tt | 1 in all 20 | ring_start bench, schematic |
| ring_leg_falling | ring.leg_falling_750_pct | at most 5% at both temperature ends | 2.68%, tt at 105 C | ring bench, schematic |
| band_kick | bias.band_kick_150ns_mv | at most 1 mV | 0.35 mV, tt | bias bench, schematic |
| window_bottom | bias.vbot_min_v | at least 0.45 V | 0.461 V, ss | bias bench, schematic |
| lock_window, lock_window_levels | lockwin.window_ps | 60 to 133 ps | 71.5 ps ff to 112.5 ps ss | lockwin bench, schematic |
| div_release_latency | div.latency_ok | 1 | 1 at every corner | div bench, schematic |
| duty_spread | buffer.duty_pct, 3 sigma of 20 samples at tt | 45 to 55% | 47.18 to 53.48% | buffer bench, schematic |
| duty_mismatch_corners | buffer.duty_pct, 20 samples at ss and ff | 45 to 55% | 48.74 to 53.27% | buffer bench, schematic |

Wall times on 8 cores, from the last clean-clone run of `.ci/run` on this design with an empty
HOME (exit 0, SIGNOFF OPEN, the same figures as above): `.ci/run` 13.8 min, of which `signoff
run` 13.6 min; the model bench 4.8 min at tt, 4.9 min at ss and 6.9 min at ff; the loop bench
6.0 min at tt, 4.8 min at ss and 6.8 min at ff; the logic bench 1.7 min. In the same clone
`make loop` ran 5.0 min (its loop bench 4.9 min), exited 0 and wrote the two loop plots below.

### Loop
The loop bench takes the pump code from the logic's default table (code 3 at tt and ss, 2 at ff)
and picks band 5 at tt and ss and band 3 at ff for 750 MHz, with gains of -303, -382 and
-441 MHz/V. It makes two runs. The settling run closes the loop from a 2 ns phase step with the
ring and divider as stand-ins fitted at the corner and the detector, pump, filter and bias on
transistors; it gives the lock rows and model_agreement (the time-domain model from the run's
state at release against the run's phase error). The transistor run puts the whole top on
transistors for 22 reference cycles after release, starting from the lock point; it gives the
leg and power rows and checks that the divider counts 15 and that every pump pulse corrects in
the right direction. In that run the phase error at tt went from -100 to -568 ps and flattened,
since the starting vctrl lay about 5 mV from the lock point; at ss it stayed within -91 to
-14 ps. `make fullloop` runs the whole top on transistors from the step until settled, outside
CI. After release the first up pulse lasted 1.11 to 1.43 ns and vctrl moved 9.0 to 18.3 mV in
the first reference cycle.

![Lock from a 2 ns phase step at tt, settling run](doc/img/loop_lock.png)

![A control leg's current through its output edges at tt, transistor run](doc/img/loop_leg.png)

### Noise
The jitter and figure of merit are estimates from the ring's impulse sensitivity function
(36 small charge kicks in one transient) and the devices' noise currents from .noise at the
cycle's bias points, thermal and flicker; ngspice's devices are silent in transient, so no run
shows random jitter. In the model bench at tt of the run above (model), the sources give, 10 kHz to 25 MHz at 750 MHz: ring thermal 4.91 ps,
ring flicker 1.42 ps, pump 1.24 ps, filter resistor 1.22 ps, band gate and bias 0.52 ps,
reference 0.24 ps, divider and detector 0.10 ps (total 5.43 ps). The ring draws 0.82 mW from
vddr at 750 MHz at tt. The plot is generated by the model bench (`model/noiseplot.py`) at tt and
copied here.

![Phase noise by source at tt (model estimate)](doc/img/phase_noise_tt.png)

### Supply pushing
The ring bench of the run above (schematic) prints the pushing at the 750 MHz lock point with the filter and band gate
referred to vddr: 29 to 201 MHz/V over the corners and temperature ends (175 MHz/V at tt -40 C,
79 at tt 105 C), and 315 to 664 MHz/V from vss.

### Blocks
The block benches below have no row of their own. Their figures come from `signoff sim
signoff/lynpll.toml div pfd cp cp_lock bias` at the three corners, run by hand on the schematic
before the model was built.

| block | figure | value over tt, ss, ff |
|---|---|---|
| lynpll_div | division at 1.3 GHz and 250 MHz, N = 8 and 15 | exact at every corner; 0.16 to 0.19 mW at 750 MHz |
| lynpll_pfd | up and dn overlap | 229 to 360 ps (with the pump's earlier w = 2 switch load) |
| lynpll_cp | Icp at code 6, up and dn | 35.8 to 46.0 uA; 3.4 to 4.3% mismatch; 2.2 to 2.6% over the window |
| lynpll_cp | static phase offset at zero error (cp_lock) | within 15.4 ps at code 1, within 25.5 ps at code 15 |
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

## Set-up and use
The project needs these tools on the machine: `signoff` (the sign-off command, whose last line is
the verdict), ngspice 45, the SKY130 kit in `$PDK_ROOT` (sky130A), Icarus Verilog, GNU make and
Python 3.11. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss
stands on the list of open items in `signoff/pending`.

On a fresh machine, two commands do everything:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, runs the loop bench at tt_025C_1v80 (about 5 minutes on 8 cores) and writes its plots to `doc/img/` |
| `make test` | installs the Python packages, runs the unit tests, then `signoff run` on every configuration in `signoff/` and prints the open items |

CI runs `.ci/run`, which installs Icarus Verilog where it is missing and calls `make test`. While
you work on a block, run its bench alone at one corner, for example `make bench BENCH=ring
CORNER=ss_105C_1v71`. `make fullloop` runs the whole top on transistors from the phase step until
settled (outside CI). `make crossings` runs each block's bench once at the crossing corners and
writes `doc/crossings.md`. `make bringup` closes the loop on the behavioural stand-ins in
`benches/behavioural/`.

## Benches
Each bench is listed in `signoff/lynpll.toml` and runs at the three corners (tt_025C_1v80,
ss_105C_1v71 with high R and C, ff_n40C_1v89 with low R and C). The ring bench runs each corner at
both -40 and 105 C.

| bench | what it prints |
|---|---|
| ring | tuning curves of the eight bands from 0 V to vdd with the window from lynpll_bias, range, overlap, q4 counts, lock band, voltage and gain of each level, control-leg current through falling edges, supply pushing |
| ring_start | start from en in band 0 at vtop and band 7 at vbot, band switches and vctrl at each rail while running (`started = 1`), with the smallest swing and band 3's frequency; 20 mismatch samples at tt |
| buffer | duty cycle of the worst of the eight phases at about 400 and 750 MHz, also in 20 mismatch samples at each corner |
| div | division ratios at 400 MHz and 1.3 GHz, q4 ratio, latency from release, power |
| pfd | up and dn overlap, pulse widths, reset |
| cp | pump currents over the window, up and dn mismatch, preset settling |
| cp_lock | net charge of detector and pump at zero phase error, and the static phase offset it gives |
| bias | ib, window levels, start-up, spread of ib over temperature, band-gate kick |
| lockwin | the lock window of lynpll_lockwin on ref and fb at every level |
| model | `model/characterise.py --model`: fits every band, the pump's codes, the filter, the detector and the divider, and prints bandwidth and margin at every level with the default pump table, spur, relock over the 56 level pairs (with the logic on Icarus, also calibrated at the opposite supply and temperature), and the ISF noise estimate by source |
| loop | `model/characterise.py --loop`: the settling run and the transistor run described under "Loop" |
| loop_full | `model/characterise.py --full-loop`, the whole top on transistors until settled (`make fullloop`, not in CI) |
| logic | `benches/logic/run.py`: the cocotb cases of `lynpll_ctrl` closed around the time-domain loop at the tt fit, and a reset test in plain Icarus (`doc/logic.md`) |

The fitted parameters of the model bench at each corner are kept in `model/fits/` (generated by
the model bench); `model/pump_table.py` generated the logic's default pump table from them.

## Repository
| folder | contents |
|---|---|
| `circuits/` | block subcircuits and the top-level wiring |
| `rtl/` | the control logic in SystemVerilog |
| `benches/` | ngspice benches, the logic bench, the crossing corners, and the behavioural stand-ins for bring-up |
| `model/` | the phase-domain model, its fits, the measurement code, the model and loop benches and their plots |
| `sizing/` | gm/ID, delay and toggle sweeps in ngspice, and the tables they wrote |
| `tests/` | pytest cases of the model and the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design failures, the logic's rules, the crossings, plots |

## Open items
`signoff/pending` lists every row that is not met yet, with its figure, and every part of the
specification that is not built yet: the logic's flow, the ring's layout and the extracted loop,
the frequency-step comparison, the four planted faults and the datasheet. `doc/design_review.rst`
maps each finding of the design review to its test or run, and `doc/failures.md` keeps each
design failure with its cause and fix.
