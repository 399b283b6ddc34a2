# Control logic

lynpll_ctrl is the PLL's control logic, written as synthesisable SystemVerilog in `rtl/`, one
module a file. It runs on the 50 MHz reference (`ref_clk`). The divider outputs fb and q4 are
clocks of their own: each is counted in its own domain by `lynpll_edgecount`, and the count crosses
to the reference domain in Gray code through two flip-flops. Every register has an active-low
asynchronous reset, and every output is registered. Registers that hold still in lock sit behind
clock gates (below), so that the logic stays within its 0.5 mW line in the architecture's power
budget.

| module | function |
|---|---|
| lynpll_ctrl | top level, wires the modules below |
| lynpll_seq | power-up order, level changes, loop release, failure count, cal_fail |
| lynpll_bandcal | q4 counts, the stored reach of each band, band choice and the confirming count |
| lynpll_pump_table | Icp code for each band and level, reset to the default table and writable |
| lynpll_band_guard | guard of each band's two ends, reset to the default table and writable, and the guards held at the ratio in use |
| lynpll_lockdet | lock and loss of lock from inwin and the fb count |
| lynpll_regs | register block |
| lynpll_edgecount | edge counter of fb or q4 with its Gray-code crossing |
| lynpll_clock_gate | clock gate, one kit cell (`sky130_fd_sc_hd__dlclkp_1`) |

## Ports
| port | direction | function |
|---|---|---|
| ref_clk | in | 50 MHz reference, the logic's clock (`ref` is a keyword of SystemVerilog) |
| rst_n | in | asynchronous reset, active low |
| fb, q4 | in | divider output and its second 2/3 cell, counted in their own domains |
| inwin | in | the lock window's flag: the net pump pulse of the last cycle was shorter than τw |
| addr[3:0], wdata[7:0], we, rdata[7:0] | in, out | register bus, written on the rising edge of ref_clk |
| en_bias, en_ring | out | bias and ring enables |
| band[2:0], psel[1:0] | out | ring band and preset level (0 vbot, 1 vmid, 2 vtop) |
| p[2:0] | out | divider setting, N = 8 + p |
| icp[3:0] | out | pump code, Icp = 10 µA + 5 µA × code |
| preset, pfd_rst, rstb | out | filter preset, detector reset, divider reset (active low) |
| lock, cal_done, cal_fail | out | status, also in STATUS |

## Registers
Writes take effect on the rising edge of ref_clk on which `we` is high. Reads are combinational
from `addr`. Every register reads 0 after reset apart from LOOP and TABLE_CODE, which show the
default table's code for band 0 and level 0, RATIO_HIGH, which reads 0x04 (a ratio of 1), and
GUARD_ENTRY, which shows the default guard of band 0's high end.

| address | name | access | bits |
|---|---|---|---|
| 0x0 | CTRL | read, write | [0] enable: power-up when set, everything off when cleared |
| 0x1 | LEVEL | read, write | [2:0] level, 0 for 400 MHz to 7 for 750 MHz (a write asks for a level change) |
| 0x2 | STATUS | read | [0] lock, [1] cal_done, [2] cal_fail, [7:4] sequencer state |
| 0x3 | LOOP | read | [2:0] band in use, [7:4] pump code in use |
| 0x4 | TABLE_INDEX | read, write | [5:0] pump table entry, 8 × band + level |
| 0x5 | TABLE_CODE | read, write | [3:0] pump code of the entry at TABLE_INDEX |
| 0x6 | COUNT_LOW | read | last q4 count [7:0] |
| 0x7 | COUNT_HIGH | read | [1:0] last q4 count [9:8] |
| 0x8 | REACH_INDEX | read, write | [4:0] 4 × band + point (0 vbot, 1 vmid, 2 vtop) |
| 0x9 | REACH_LOW | read | stored 64-cycle count at that band and point [7:0] |
| 0xA | REACH_HIGH | read | [1:0] stored count [9:8] |
| 0xB | RATIO_LOW | read | ratio in use [7:0], ten bits after the point |
| 0xC | RATIO_HIGH | read | [3:0] ratio in use [11:8] |
| 0xD | GUARD_INDEX | read, write | [3:0] guard table entry, 2 × band + end (0 high end at vbot, 1 low end at vtop) |
| 0xE | GUARD_ENTRY | read, write | guard of the entry at GUARD_INDEX: [7] sign and [6:4] shift of the first digit, [3] and [2:0] of the second |

Sequencer states in STATUS are 0 off, 1 bias, 2 ring, 3 calibration, 4 level change,
5 recovery, 6 release, 7 tracking and 8 failed.

## Power-up
You write LEVEL, then set CTRL.enable. Edge 0 below is the reference edge on which the enable is
written, and the cycle counts come from the logic bench.

| edge | event |
|---|---|
| 1 | en_bias rises, with the detector reset, divider reset and preset held |
| 12501 | en_ring rises, 12,500 cycles (0.25 ms) after en_bias |
| 12505 | calibration starts in band 0 at vbot; q4's count gate opens on edge 12506 and rstb rises with p = 0 on edge 12507 |
| 12518 + 77 k | count k of 24, 64 cycles each, after 13 cycles of settling: every band at vbot, vtop and vmid |
| 14354 | cal_done rises and the level change below starts |
| 14391 | release |

The ring stays stopped until the bias is up, because en low is the only way out of the ring's
static state. The wait is set by the band gate's level (vband), which lynpll_bias filters at about
4 kHz (1 MΩ into 41 pF). Five time constants of that filter take 0.2 ms, and every band's reach is
counted at that level, so the counts must not start earlier. The wait is the `BIAS_CYCLES`
parameter of lynpll_seq. A ring that reaches no level never locks: the level change after
calibration ends in cal_fail.

## Level change
A write to LEVEL starts a level change from any state. Edge 0 is the edge on which the write is
taken.

| edge | event |
|---|---|
| 1 | lock falls, detector reset and preset (vmid) assert, rstb falls and the stored band for the level is selected |
| 2 | p = 0 |
| 3 | rstb rises, so q4 runs at fvco/4 |
| 9 to 33 | confirming count of 24 cycles, on the q4 edges from edge 6 to edge 30 |
| 31 | rstb falls |
| 32 | the level's p loads, and q4's count gate closes |
| 33 | the count ends, and the division of the stored vmid count by it starts |
| 34 to 36 | four bits of the ratio a cycle, the last rounded |
| 37 to 44 | each band's two guards at the new ratio, one band a cycle |
| 45 | the band with the most margin for the scaled target is selected |
| 46 | detector reset, divider reset and preset let go together |

The loop is therefore released 0.92 µs after the request. The architecture's relock budget gives
request, preset, confirming count and division 0.85 µs, and the guard's 0.16 µs comes out of the
budget's 0.53 µs reserve; model.relock_us holds the whole. The rest of
the 4 µs is acquisition and the lock flag (16 in-window cycles after two cycles of
synchronisation).

## Band calibration
Every count holds preset and the detector reset and releases rstb with p = 0, so q4 is fvco/4
(3.125 MHz of fvco a count over 64 cycles, 8.33 MHz over 24, which is 2.1% at 400 MHz). rstb falls before p moves, and p
moves only while rstb is low. After the count, rstb falls, the level's p loads, and rst, rstb
and preset let go on one reference edge.

At power-up each band is counted at vbot, vtop and vmid. The level's target is 16 N counts, and
each level takes the band with the most margin, min(count at vbot − target, target − count at
vtop), the lower band on a tie. No band with a margin of zero or more gives cal_fail.

The calibrated counts are written by calibration alone and are never rescaled. Supply and
temperature move every band's frequency by about one factor, so a level change measures that
factor once and scales the level's target by it instead. The change presets vmid in the band
that the ratio in use gives the level, counts q4 for 24 cycles, and divides the band's calibrated
vmid count m by the count c: the ratio in use becomes 384 m / c (1024 × 3/8, since a 24-cycle
count stands for 8/3 of itself over 64 cycles), with ten bits after the point and two before it.
The division is a radix-4 restoring recurrence against c, 2c and 3c, two digits a cycle, so the
twelve bits take three cycles, and the last digit is rounded on the remainder (2r ≥ c adds one,
short of 4095). The level's target is then 16 N × ratio, rounded to whole counts, and the same
comparison tree takes the band with the most margin for it. A ratio of 4 or more (a count under
a quarter of the calibrated one, or none) saturates at 4095/1024, which no band can hold, so the
change ends in cal_fail. Because nothing is written back, thousands of changes leave the
calibration as it was. The vmid count is used rather than the mean of the window ends, which
would carry the curve's bow into every ratio (17 MHz on band 3 of the example).

One ratio fits the middle of the counted band only. From 105 to −40 C the middle of every band
speeds up by 7 to 8% while the band narrows by about a quarter, so the scaled target lands too
far inside a band's high end and too near its low end. Each stored end therefore moves by a
guard before the comparison,

    count' = count + k × (1024 − ratio) / 128, rounded,

with the drift 1024 − ratio held within ±96 (9.4%, the span of the two temperature ends), so a
ring far from its calibration keeps the guard at its edge. k is one entry of the guard table, two
signed power-of-two digits (k = ±2^a ± 2^b, a or b = 7 for no digit), one byte for each band and
end. The default table (`rtl/lynpll_band_guard.svh`) is generated by `model/band_guard.py` from
the ring bench's band tables at −40 and 105 C of every corner (`model/fits/ring_ends`, written by
`model/ring_tables.py`): k is the least-squares slope of each end's error against the drift,
over the three corners, both ways, with each neighbouring band as the counted one. The high ends
take k from −14 to −24 and the low ends from +5 to +12. Software can write its own table through
GUARD_INDEX and GUARD_ENTRY. After each new ratio the guards are computed one band a cycle into
held registers, which the comparison tree reads, so the guard adds eight cycles (160 ns) to a
level change and to a recovery. Computed all at once, the sixteen guards took 12,700 cells and
missed setup by 1.15 ns at the slow corner (doc/failures.md). Calibration clears the held guards.

A loss of lock counts the band in use again at vmid for 64 cycles. The ratio of that count,
1024 m / c, becomes the ratio in use, and nothing is stored. The band is then chosen as a level
change chooses it, with the most guarded margin for the scaled target, so a band that the ring
has pushed to its edge is left for one with room. A second failure in a row at one level (a loss of lock, or no lock
within 511 cycles of release) raises cal_fail. The logic then holds the detector reset, the
divider reset and preset and counts nothing until the next write to LEVEL or CTRL. Lock clears
the failure count. After calibration the ratio in use is 1.

## Clock gates
Each group of registers that holds still for long is clocked through `lynpll_clock_gate`, which
instantiates the kit's integrated clock gate `sky130_fd_sc_hd__dlclkp_1` (pins CLK, GATE and
GCLK). The cell latches GATE while CLK is low and passes CLK while the latched value is high, so a
change of the enable during the high phase cannot cut a pulse short. The enable must settle before
the rising edge, like a register's input, and the flow checks the cell's setup and hold on GATE
against CLK at both Liberty corners (The logic through the stock OpenROAD flow, Constraints).
Synthesis takes the cell from the kit's Liberty. Icarus reads the behavioural model
`rtl/sim/sky130_fd_sc_hd__dlclkp_1.sv`, which every bench that compiles the RTL puts ahead of it
(`SOURCES` in `benches/logic/simulate.py`), and the routed netlist is simulated with the kit's own
functional models.

| gate | registers | clock runs |
|---|---|---|
| lynpll_seq | sequencer state, timer and outputs | except while tracking in lock with nothing pending, and while off with the level written |
| lynpll_bandcal, cal_clk | operation state, counters, band, psel, ratio and division; the ref side of q4's count | while an operation is under way, and on the edges that start and end one |
| lynpll_bandcal, store_clk | the 24 calibrated counts | on the edge that stores a calibration count |
| lynpll_pump_table | the 64 table entries, and the code in use | on a table write, and when the entry in use differs from the code |
| lynpll_band_guard, table_clk | the 16 guard entries | on a guard write |
| lynpll_band_guard, held_clk | the 16 held guards | in the eight guard cycles after a new ratio, and at the start of calibration |
| lynpll_regs | CTRL, LEVEL, TABLE_INDEX, REACH_INDEX, GUARD_INDEX | on a bus write and the cycle after |
| lynpll_lockdet | hits, misses, timer, lock, loss | while tracking, until they are cleared |
| lynpll_lockdet, sample_clk | the ref side of fb's count and the window's start | in the four cycles before the count is read, at the lock's rise and at each 64-cycle window's end |
| lynpll_ctrl, q4 | q4's counter in its own domain | while count_open is set |

count_open follows the band calibration's div_run only while rstb is low, and rstb rises for a
count only once count_open is set, so q4's gate opens and closes only while the divider holds q4
still and no q4 pulse is ever cut short. This costs calibration one cycle at its start and a
level change none. In lock at 750 MHz the lock detector, fb's counter and the two flip-flops that
take inwin are the only registers clocked on every cycle. q4 keeps running in lock at 2 + p[2]
times fb, and only u_q4_gate's CLK pin sees it. fb is counted modulo 256, which is
enough for a window that expects 64 and can see at most about 200.

## Lock detector
Lock rises after 16 consecutive in-window cycles of inwin. Lock falls after 4 consecutive misses,
or when the fb count over a 64-cycle window is off by more than one from 64. fb is counted in its
own domain, because in lock fb and ref are tens of picoseconds apart and a count in the ref domain
would read nothing.

## Pump table
`rtl/lynpll_pump_table.svh` holds the single default table as
`localparam logic [3:0] PUMP_DEFAULT [0:7][0:7]`, indexed [band][level]. Its first line says
how it was made: `model/pump_table.py` on the model bench's fits at tt, ss and ff
(`model/fits/`), taking for each band and level the code with the most bandwidth margin inside
1.5 to 3 MHz over every corner whose calibration uses that band or its neighbour, with a phase
margin of 50 degrees or more. On the fits of the extracted ring 30 entries are used, and every
one holds its band's levels at every corner. Icarus 13 cannot read unpacked array parameters,
so the bench runner writes the table as one packed vector into its build folder, and the logic reads that copy only under
`LYNPLL_PACKED_TABLE`. The bench reads every entry back through the registers against the
include file.

## Bench
The bench closes the logic around the time-domain loop of `model/timeloop.py` on Icarus with
cocotb. Each reference cycle it reads the logic's outputs, steps the loop model through that
cycle, and plays the model's fb and q4 edges and the lock-window flag into the logic at 1 ps
resolution. The model's divider obeys rstb and p, and its detector ignores the reference edge on
which its reset lets go. A Params file gives the blocks, by default `model/fits/tt_025C_1v80.json`,
the model bench's fit at tt on the drawn ring's extraction and the other blocks' schematics.

Run everything with:

```
python3 benches/logic/run.py [--out FOLDER] [--params PARAMS.json]
```

It works in FOLDER, else in `$SIGNOFF_DIR`, else in `build/logic_bench`. It runs the cases of
`test_logic.py`, then the bring-up sequences of `test_bringup.py`, then the random walks (below),
then the reset test. It prints
each case as it runs, each module's count of cases and failures, and ends with `tests = N` and
`failures = M` over all of them. It exits non-zero only when Icarus or cocotb
cannot run. The bench also checks, on every reference edge, that the detector reset lets go
only together with rstb and preset, that p moves only with rstb low, that the ring is never
enabled without the bias, and that no output is unknown.

The bench passes over the bias wait instead of stepping the loop model through its 12,500
cycles, which would cost about 5 s of Python in every power-up. Once the sequencer's state reads
bias, Icarus runs the reference clock alone up to 8 cycles before en_ring is due. The outputs
read at the end of that stretch must equal those at its start, with the state still bias, and the
checks above are applied across it. The loop model is then built again at the new time with
its filter on the preset level, which is exact because the ring is stopped and preset holds the
filter throughout. Cycle-by-cycle stepping resumes before en_ring rises, so the power-up cases
see en_ring on its own edge. A logic whose wait is shorter than the bench's `BIAS_CYCLES` fails
at the end of the stretch.

| case | what it shows | result on the tt fit (`signoff sim signoff/lynpll.toml logic`) |
|---|---|---|
| power_up_at_n8, power_up_at_n15 | en_ring 12,500 cycles or more after en_bias, 24 counts and one confirming count within one count of fvco/4, the band with the most margin, lock | pass, en_ring on edge 12501, counts within 0.70 and 0.93 |
| level_change | 3 to 7, 7 to 0, 0 to 7, 7 to 4 and 4 to 3: one 24-cycle count, one release, relock within 4 µs | pass, 2.18 to 2.94 µs |
| short_disturbance_twice | two 4-cycle losses at 700 MHz relock in the same band without cal_fail | pass |
| loss_steps_towards_level | ring slowed in lock until the level lies 3% above its band (0.830 of its speed on the tt fit; 10% on the hand-made example): band measured again and stepped up by one | pass |
| second_failure_raises_cal_fail | ring 40% slower: one step, no lock, cal_fail, then 1000 cycles with nothing moving | pass |
| no_band_reaches_the_level | rings at 0.45 and 2.2 of the example: cal_fail and no loop | pass |
| band_search_low, band_search_high | targets 0, ±8.5 and ±17 MHz about each band's midpoint, random q4 phase: the chosen band holds the target | pass, 40 targets |
| band_search_crossovers | targets where two adjacent bands have equal margin, and ±8.5 MHz | pass, 21 targets |
| stale_calibration_ratio | calibrated on a ring 15% slow: levels 6, 0 and 7 each with one confirming count, a band that holds the level on the true curves and relock within 4 µs; the ratio read back equals 384 m / c of the counted band and lies within 0.03 of 0.85; every stored count reads back as calibrated | pass, 2.40 to 2.44 µs, ratio 0.846 to 0.852 |
| recovery_then_uncounted_bands | ring slowed in lock at 750 MHz until recovery steps the band (one 64-cycle count at vmid, ratio 1024 m / c); then levels 0, 3, 5 and 7, each with one confirming count, a band that holds the level on the slowed ring and relock within 4 µs; at least two of them count a band not counted since calibration; every stored count reads back as calibrated | pass, ring at 0.816, ratio 1.231, relock 1.92 to 2.62 µs, three bands not counted since calibration |
| lock_holds_with_fb_on_ref | fb at 0 and ±50 ps from ref with 10 ps rms jitter: lock held for 10⁴ cycles each | pass |
| fb_step_loses_lock | a 2% fb step loses lock within 128 cycles, and so does a 5% step with inwin held high, through the count alone | pass, 9 and 87 cycles |
| registers_and_table | reset values (RATIO 1), the default pump and guard tables read back, a guard entry written and read back, an override reaching icp, the stored counts equal to the calibration counts, the ratio of the confirming count, disable | pass |
| walks (plain Icarus) | 21 walks: still at the three fits, blend and drift at each corner's temperature ends both ways, blends between the fits, below | pass, no band that cannot hold its level, 24 of 24 stored counts unchanged in every walk |
| reset test (plain Icarus) | no unknown or floating output in reset and for 64 cycles after, at every address, then at every REACH_INDEX (32), TABLE_INDEX (64) and GUARD_INDEX (16) through REACH_LOW, REACH_HIGH, TABLE_CODE and GUARD_ENTRY | pass, 1300 checks |

The whole bench took 231 s on the tt fit (`python3 benches/logic/run.py --out /tmp/logic5`), with
four walks at a time.

## Random walks
`benches/logic/walk.py` compiles lynpll_ctrl with `benches/logic/still_tb.sv` in plain Icarus and
walks random level changes (fixed seed 2027) around a testbench ring. At each band and preset
level the ring runs at its band table's frequency, q4 is fvco/4 while rstb is high with p = 0, at
a random phase after each release, and in tracking fb is locked to the reference while the band
holds the level. Once the level leaves the band's reach the lock window's flag falls, so lock is
lost and recovery runs. After power-up the testbench reads the 24 stored counts, then writes
LEVEL at random (never the same level twice in a row) and runs each change to its lock flag. At
every release, after a change or a recovery, it compares the band with the ring's true reach
between vtop and vbot as the ring is at that moment, and with the band that has the most true
margin. At the end it reads the stored counts again. A change without release or lock flag, or
cal_fail, counts as an error, and so does a move of q4's count gate while rstb is high.

There are three kinds of walk.

| walk | ring | changes | hold |
|---|---|---|---|
| still | one fit of `model/fits`, held | 5,000 a fit | 0 to 23 cycles |
| blend | calibrated on one table, then blended to a second, reached half-way and held | 2,000 a pair | 0 to 23 cycles |
| drift | calibrated on one table, then swept to the second and back every 4,000 cycles, locked or not | 600 a pair | 500 to 4,500 cycles |

The blend and drift walks take each corner's band tables at −40 and 105 C, both ways. The tables
(`model/fits/ring_ends`) are written by `model/ring_tables.py` from the ring bench's tuning points
on the drawn ring's extraction, here from the clean-clone CI run of 4ceea9d. The blends between
the three fits in every order are printed as well, but no row holds them, because process does
not change after calibration. The row band_choice_margin holds the worst chosen margin over the
blend and drift walks at 15 MHz or more, and a band that cannot hold its level in any of them
fails the bench.

Each line below gives the chosen band's worst true margin, the best band's worst margin at the
same releases, and the most margin lost against the best band, in MHz. Before is the logic of
4ceea9d (one ratio, recovery stepping by one band) under the same walks (run /tmp/before of
`python3 benches/logic/walk.py`), after is the guarded choice (run
`python3 benches/logic/run.py --out /tmp/logic5`). Both are Icarus runs.

| walk | before: worst chosen | before: bands that cannot hold | after: worst chosen | best band | lost | bands that cannot hold | recoveries |
|---|---|---|---|---|---|---|---|
| blend tt −40 to 105 C | 27.27 | 0 | 27.27 | 38.85 | 16.32 | 0 | 0 |
| blend tt 105 to −40 C | 34.77 | 0 | 35.95 | 39.10 | 7.37 | 0 | 0 |
| drift tt from −40 C | −2.60 | 16 | 28.34 | 38.84 | 13.77 | 0 | 31 |
| drift tt from 105 C | −2.60 | 22 | 37.16 | 38.81 | 7.55 | 0 | 23 |
| blend ss −40 to 105 C | 26.54 | 0 | 29.11 | 29.51 | 10.21 | 0 | 0 |
| blend ss 105 to −40 C | 0.37 | 0 | 29.37 | 29.37 | 4.74 | 0 | 0 |
| drift ss from −40 C | −1.60 | 2 | 28.79 | 29.70 | 8.31 | 0 | 0 |
| drift ss from 105 C | 28.75 | 0 | 30.11 | 30.11 | 7.03 | 0 | 0 |
| blend ff −40 to 105 C | 26.07 | 0 | 26.07 | 31.31 | 20.40 | 0 | 0 |
| blend ff 105 to −40 C | 23.09 | 0 | 26.67 | 30.91 | 20.94 | 0 | 0 |
| drift ff from −40 C | 26.90 | 0 | 28.35 | 32.79 | 15.65 | 0 | 0 |
| drift ff from 105 C | 22.78 | 0 | 31.51 | 31.51 | 22.92 | 0 | 0 |
| blend fit tt to ss (no row) | 31.21 | 0 | 23.24 | 38.82 | 37.70 | 0 | 0 |
| blend fit tt to ff (no row) | 20.34 | 0 | 18.05 | 31.50 | 27.63 | 0 | 0 |
| blend fit ss to tt (no row) | 30.51 | 0 | 23.71 | 38.67 | 32.40 | 0 | 0 |
| blend fit ss to ff (no row) | 7.43 | 0 | 16.44 | 31.15 | 43.22 | 0 | 0 |
| blend fit ff to tt (no row) | 24.13 | 0 | 23.84 | 31.21 | 28.10 | 0 | 0 |
| blend fit ff to ss (no row) | 21.70 | 0 | 15.05 | 31.81 | 52.44 | 0 | 0 |

The blends between the fits move the ratio by up to 30%, beyond the guard's span, and the guard
fitted on temperature costs some of them margin; none chooses a band that cannot hold its level.
The still walks read 30.51, 39.83 and 29.23 MHz at the tt, ss and ff fits, before and after,
with every stored count unchanged.

The logic that rescaled every stored count at each change (commit de308b8) saw its first band
that cannot hold its level after 427, 731 and 235 changes of the still walk at the tt, ss and ff
fits, with 1, 0 and 4 of the 24 stored counts left as calibrated.

```
python3 benches/logic/walk.py [--changes N] [--moving N] [--drift N] [--out FOLDER] [PARAMS.json ...]
```

## Bring-up sequences
`benches/logic/test_bringup.py` runs the sequences that bring up a tile, with the logic closed
around the loop model as above. You drive it as software would: LEVEL and CTRL are written and
STATUS, LOOP, COUNT and the stored reaches are read over the register bus, each read checked
against the stage it falls in. The figures are echoed as they are measured. Two checks apply in
every case. Each release lets go of the detector reset, the divider reset and preset in the same
time step as a rising edge of ref_clk. Lock rises after exactly 16 in-window cycles, counted from
the sample taken on the edge before the release, because inwin sampled on edge k reaches the
detector's count on edge k + 2 and the lock output on edge k + 3. The logic's planted fault
(`tests/faults/lock_count_slip.patch`, lock after 17 cycles) fails all five cases this way, although
every relock under it still meets 4 µs and the cases of `test_logic.py` all pass.

| case | what it checks |
|---|---|
| power_up_from_cold | LEVEL = 4 (N = 12) and CTRL.enable written after reset. en_bias on the next edge, en_ring 12,500 cycles later, rstb and the first count after en_ring, 24 calibration counts and one confirming count within one count of fvco/4, cal_done before the single release, then lock. STATUS reads bias, ring, calibration, level change and tracking at those stages, with cal_done and lock set only from their own stage on. COUNT and LOOP agree with the outputs. For every level, the band that the stored reaches read back would give must hold that level on the model's curves. |
| farthest_level_changes | N = 8 to 15 and 15 to 8 written to LEVEL after a power-up at N = 8 |
| adjacent_level_changes | N = 11 to 12 and 12 to 11 after a power-up at N = 11 |
| recovery_in_band | vctrl and vc1 knocked 0.3 V down in lock at N = 14, so the ring runs far too fast for the loop to hold the window. Lock falls by the 4th missed cycle, STATUS reads recovery, the band in use is counted again at vmid for 64 cycles, the ratio read back equals 1024 m / c of that count, the band is kept because the scaled target lies inside its calibrated counts, and the loop relocks. |
| recovery_with_band_step | the ring made 1.111 times faster in lock at N = 13, which leaves the level 3% below its band. As above, but the band steps down by one. |

In both level-change cases, each change must show lock falling on the edge after the write,
preset at vmid with the detector reset from that edge to the release, exactly one 24-cycle count
at vmid within one count of fvco/4, one release with the new level's p, the band with the most
margin, cal_fail low throughout, and lock again. The time from the write to the lock flag and
the relock (to the later of the lock flag and the model's entry into lock for good, as
`model.relock_us`) must both stay within 4 µs. The shares of the architecture's relock budget
are printed, not checked. Request and preset ends when the confirming count starts, acquisition
ends at the first of the 16 in-window cycles, and the lock flag includes its three cycles of
latency.

| change | bands | request and preset | confirming count | band choice and release | acquisition | lock flag | write to lock flag | relock |
|---|---|---|---|---|---|---|---|---|
| budget (µs) | | 0.15 | 0.48 | | 2.3 | 0.32 | | 4 |
| N = 8 to 15 | 1 to 5 | 0.18 | 0.48 | 0.26 | 1.20 | 0.36 | 2.48 | 2.62 |
| N = 15 to 8 | 5 to 1 | 0.18 | 0.48 | 0.26 | 1.16 | 0.36 | 2.44 | 2.58 |
| N = 11 to 12 | 2 to 3 | 0.18 | 0.48 | 0.26 | 1.12 | 0.36 | 2.40 | 2.56 |
| N = 12 to 11 | 3 to 2 | 0.18 | 0.48 | 0.26 | 1.64 | 0.36 | 2.92 | 3.08 |

Request and preset take 9 cycles against a share of 7.5, and the lock flag 18 cycles against
16, and the band choice and release take 13 cycles, eight of them the guards. The 0.75 µs that
the budget leaves covers all three.

The power-up at N = 12 gave en_bias on edge 1 after the enable, en_ring on edge 12501, rstb on
12507, the first count on 12518, cal_done on 14354, the release on 14399 and lock on 14473. In
time that is a bias wait of 250.00 µs, 0.34 µs from en_ring to the first count, 36.72 µs of
calibration, 0.90 µs of loop close with its confirming count, and 1.48 µs from the release to
the lock flag (the model in lock 1.64 µs after the release), so 289.46 µs from the enable to
the lock flag. STATUS read 0x10, 0x20, 0x30, 0x42 and 0x73 at the five stages. The confirming
count of band 3 gave a ratio of 0.9932, and the stored counts with it gave band 1 for N = 8 and
9, band 2 for 10 and 11, band 3 for 12 and 13, and band 4 for 14 and 15, each holding its level
on the model's curves.

| disturbance | lock falls | band counted again by | ratio, scaled target | release | lock flag | model in lock |
|---|---|---|---|---|---|---|
| vctrl and vc1 down 0.3 V at N = 14 (band 4, counts 193 to 249) | 0.16 µs, 4 missed cycles | 1.70 µs | 1.0049, 225 | 1.96 µs, band 4 | 3.50 µs | 3.64 µs |
| ring 1.111 times faster at N = 13 (band 4, counts 193 to 250) | 0.16 µs, 4 missed cycles | 1.70 µs | 0.9043, 188 | 1.96 µs, band 3 | 3.14 µs | 3.28 µs |

Times in this table run from the disturbance. The architecture gives recovery no budget, so the
cases only require lock within the 511 cycles after the release that the sequencer allows.
These figures come from the RTL on Icarus 13 with the loop model at the tt fit
(`model/fits/tt_025C_1v80.json`, the drawn ring's extraction and the other blocks' schematics),
run by the logic bench in the clean-clone CI run of c39c4cb (`signoff run signoff/lynpll.toml`).

## Relock over every level pair
`benches/logic/relock.py` powers up once and walks all 56 ordered level pairs as one circuit. Each
relock runs from the request to the later of the lock flag's rise and the model's entry into
lock for good (phase error within 0.1 UI at every edge and the mean frequency over 20 reference
cycles within 100 ppm). Give it a second Params file to calibrate on other blocks than those of
the relock.

```
python3 benches/logic/relock.py PARAMS.json [--calibrate-with OTHER.json] --out FOLDER
```

It prints every pair and `relock_us = X` for the worst pair. In the clean-clone CI run of c39c4cb
the model bench gave a worst relock of 3.08 µs at tt, 3.58 µs at ss and 3.06 µs at ff (2.92, 3.42
and 2.90 µs before the guard's eight cycles), each the worse of calibration at the corner and at
the opposite supply and temperature. From Python, call
`relock(params, folder, calibrate=None)`, which returns the worst time in µs, its pair and every
pair's time. It takes about 6 s on the fits of the extracted ring.

## Loop model in time
`model/timeloop.py` steps the loop one reference cycle at a time with the detector, divider and
preset events inside the cycle. The filter is integrated exactly for a constant pump current, and
the pump current is taken again every nanosecond of a pulse at the present vctrl. To predict the
transistor loop from its measured start, call

```
run_from(params, band, divide, code, vctrl, vc1, phase_error=..., cycles=K)
run_from(params, band, divide, code, vctrl, vc1, release=..., cycles=K)
```

with either the first edge's phase error (t_fb − t_ref in seconds) or the time after a reference
edge at which the releases happen. It returns the reference edges' times, phase errors, vctrl and
vc1.
