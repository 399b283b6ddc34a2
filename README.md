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
reason beside the device. `circuits/lynpll_top.sp` wires them. The control logic, the
phase-domain model and the ring's layout are not built yet (see "Open items").

## Results
Every figure below is from the schematic (junction areas and estimated wire loads, no layout),
at tt_025C_1v80 unless the row says otherwise, and names the bench that made it. No figure comes
from the model or an extracted layout yet.

| row of the specification | figure | limit | worst value, where | run |
|---|---|---|---|---|
| range_low | ring.f_min_mhz | at most 400 MHz | 347.4 MHz, ff_n40C_1v89 at -40 C | ring bench, `make test` |
| range_high | ring.f_max_mhz | at least 750 MHz | 854.9 MHz, ss_105C_1v71 at -40 C | ring bench, `make test` |
| band_overlap | ring.overlap_pct | at least 15% | 35.7%, ss_105C_1v71 at -40 C | ring bench, `make test` |
| duty | buffer.duty_pct | 45 to 55% | 49.87 to 50.95% over the corners | buffer bench, `make test` |
| duty_mismatch | buffer.duty_pct | 45 to 55% in each sample | 45.15 to 54.73% over 20 samples at tt | buffer bench, `make test` |
| lock_tt_phase, lock_phase | loop.phase_error_ui | at most 0.1 UI | 0.0113 UI tt, 0.0157 UI ss, 0.0111 UI ff | loop bench, `make test` |
| lock_tt_freq, lock_freq | loop.freq_error_ppm | at most 100 ppm | 39.8 ppm tt, 5.8 ppm ss, 3.2 ppm ff | loop bench, `make test` |
| leg_off_falling | loop.leg_falling_pct | at most 5% | 2.25% tt, 1.64% ss, 1.87% ff | loop bench, `make test` |
| power | loop.power_mw | at most 14 mW at tt | 4.20 mW at tt (3.73 ss, 4.83 ff) | loop bench, `make test` |
| bandwidth, phase_margin, jitter, fom, ref_spur, relock, model_agreement | model.* | | not measured, the model is not built | none |
| logic_bench, logic_cases, flow_setup, flow_hold, flow_routed | logic.*, flow.* | | not measured, the logic is not built | none |

The `make test` figures are those of the clean-clone run of `.ci/run` on this design (23.9 min
on 8 cores; the loop bench took 16.2 min at tt, 15.8 min at ss and 20.5 min at ff). At 750 MHz
the loop picked band 4 at tt, 6 at ss and 1 at ff, with gains of -416, -314 and -634 MHz/V and
pump codes 2, 3 and 0. After release the first up pulse lasted 2.24 to 2.42 ns and vctrl moved by
14 to 23 mV in the first reference cycle. The phase error stayed within 0.1 UI from 0.71 us (tt),
0.83 us (ss) and 0.89 us (ff) after release.

![Lock from a 2 ns phase step at tt](doc/img/loop_lock.png)

![A control leg's current through its output edges at tt](doc/img/loop_leg.png)

The block benches below have no row of their own. Their figures come from `signoff sim
signoff/lynpll.toml div pfd cp cp_lock bias` at the three corners, run by hand on the schematic.

| block | figure | value over tt, ss, ff |
|---|---|---|
| lynpll_div | division at 1.3 GHz and 250 MHz, N = 8 and 15 | exact at every corner; 0.16 to 0.19 mW at 750 MHz |
| lynpll_pfd | up and dn overlap | 229 to 360 ps (with the pump's earlier w = 2 switch load) |
| lynpll_cp | Icp at code 6, up and dn | 35.8 to 46.0 uA; 3.4 to 4.3% mismatch; 2.2 to 2.6% over the window |
| lynpll_cp | preset settling, vbot to vtop | 107 to 156 ns |
| lynpll_cp | static phase offset at zero error (cp_lock) | within 15.4 ps at code 1, within 25.5 ps at code 15 |
| lynpll_bias | ib | 4.49 to 5.67 uA; 1.5 to 2.8% over -40 to 105 C at each corner |

Random jitter, phase noise and the oscillator figure of merit are not estimated yet: ngspice's
devices are silent in transient, and the ISF estimate belongs to the model.

## Set-up and use
The project needs these tools on the machine: `signoff` (the sign-off command, whose last line is
the verdict), ngspice 45, the SKY130 kit in `$PDK_ROOT` (sky130A), GNU make and Python 3.11. Only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands on the list
of open items in `signoff/pending`.

On a fresh machine, two commands do everything:

| command | what it does |
|---|---|
| `make loop` | installs the Python packages, runs the closed transistor loop at tt_025C_1v80 (about 20 minutes) and writes its plots to `doc/img/` |
| `make test` | installs the Python packages, runs the unit tests, then `signoff run` on every configuration in `signoff/` and prints the open items |

CI runs `.ci/run`, which calls `make test`. While you work on a block, run its bench alone at one
corner, for example `make bench BENCH=ring CORNER=ss_105C_1v71`. `make bringup` closes the loop
on the behavioural stand-ins in `benches/behavioural/`.

## Benches
Each bench is listed in `signoff/lynpll.toml` and runs at the three corners (tt_025C_1v80,
ss_105C_1v71 with high R and C, ff_n40C_1v89 with low R and C). The ring bench runs each corner at
both -40 and 105 C.

| bench | what it prints |
|---|---|
| ring | tuning curves of the eight bands from 0 V to vdd with the window from lynpll_bias, range, overlap, q4 counts, lock band, voltage and gain of each level, control-leg current through falling edges |
| ring_start | start from en in bands 0, 3 and 7 at both window ends (`started = 1`), run by hand with `--samples 20` |
| buffer | duty cycle of ph0 driven by the ring at about 400 and 750 MHz, also in 20 mismatch samples |
| div | division ratios at 400 MHz and 1.3 GHz, q4 ratio, latency from release, power |
| pfd | up and dn overlap, pulse widths, reset |
| cp | pump currents over the window, up and dn mismatch, preset settling |
| cp_lock | net charge of detector and pump at zero phase error, and the static phase offset it gives |
| bias | ib, window levels, start-up, spread of ib over temperature |
| loop | the whole transistor loop from a 2 ns phase step: phase and frequency error, control-leg current, power, release figures |

`model/characterise.py --loop` is the loop bench. It measures the ring at the corner, picks the
band for 750 MHz and its lock voltage, sets the pump code from the measured gain, places the
release of detector reset and divider so that the first fb edge comes about 2 ns after its ref
edge, and runs the whole deck until the error has settled plus 20 reference cycles.

## Repository
| folder | contents |
|---|---|
| `circuits/` | block subcircuits and the top-level wiring |
| `benches/` | ngspice benches, and the behavioural stand-ins for bring-up |
| `model/` | measurement code, the loop bench and its plots |
| `sizing/` | gm/ID, delay and toggle sweeps in ngspice, and the tables they wrote |
| `tests/` | pytest cases of the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design failures, the logic's rules, plots |

## Open items
`signoff/pending` lists every row that is not met yet, with its figure, and every part of the
specification that is not built yet: the model, the logic and its flow, the ring's layout, the
four planted faults and the datasheet. `doc/design_review.rst` maps each finding of the design
review to its test or run, and `doc/failures.md` keeps each design failure with its cause and fix.
