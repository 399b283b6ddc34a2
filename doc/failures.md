# Design failures

Each entry gives what failed, the figure that showed it, the cause and the fix. Figures are from
schematic runs unless an entry says otherwise.

## Bias start-up detector too weak
The constant-gm core stayed on its start-up kick (ib read 4.41 uA and the kick node sat at 1.6 V)
because the 1/0.5 um detector lost to the 0.42/8 um pull-up. The detector is now 4 um wide and the
kick node rests at 10 to 30 mV at every corner.

## Bias pull-up with no model at ss
A 20 um long pull-up stopped the simulator at ss with a negative Pclm. The pull-up went back to
8 um, with the stronger detector above.

## Bias falling leg in triode
With pfet_01v8 mirrors the falling-slope leg sat in triode and its current was not monotonic in
temperature. pfet_01v8_lvt mirrors give it headroom.

## Bias window top too low
4 uA of the level network ran through the 0.25 V resistor, which dropped 0.25 to 0.30 V and put
vtop 26 to 69 mV under its replica check. The network current is now 2 uA and the sink 20 uA,
and vtop lies within 2 mV of the check at tt.

## Bias vband too slow
vband taken from vmid through a resistor and 2 pF had a 185 ns time constant, and a band switch
kicked it by about 200 mV. A unity-gain follower with 2 pF brings the kick to 45 to 76 mV,
recovered within 5 mV in 180 ns.

## Sizing runs in another simulator mode
Sizing runs without ngspice's hsa compatibility mode read devices with nf > 1 differently (ib
3.5% high, vtop 26 mV low). Every sizing script now sets the same mode as the benches.

## Detector reset delay too long
Three long-channel delay inverters in the reset path gave 860 ps of overlap of up and dn. The
NAND4 and NOR2 of the reset path already give enough, so one ordinary inverter brings the overlap
to 210 to 340 ps over the corners.

## Detector complement skew
dn lagged dnb by 46 ps under the pump's larger PMOS steering load. A stronger inverter and a pass
gate of a third its size give 14 to 32 ps.

## One-stage replica buffer
A five-transistor follower had a gain of about 17, with 17 mV of offset at 0.45 V and 60 to
100 mV of error at 40 uA of load. The buffer is now two-stage with matched current density.

## Replica buffer starved near vtop
With the PMOS pair fed straight from vtop, the tail lost its headroom and the preset step took
over 150 ns. The vtop input pair now takes level-shifted inputs.

## Charge sharing on vmid
A pass-gate input mux and a W = 40 um pair kicked vmid by 0.3 V and the preset settled in 212 ns.
One small pair for each source (w = 8, l = 0.5) brings it to 145 ns.

## Replica buffer offset at ss
vctrl settled 15 to 27 mV off the preset level at ss because the preset boost broke the ratio of
the first and second stage currents. The tail boost went from 24 to 12 units.

## Preset slower than 100 ns
The preset settles in 107 to 157 ns over the corners against the relock budget's 100 ns, because
the output stage pulls up with a fixed current and overshoots by about 0.1 V on the vbot to vtop
step. A class-AB output stage is the planned fix. It stays open.

## Pump current measured with the filter on the pump
A ramp through the filter gave a step of I x R (0.64 to 1.36 V) that crossed the window within
the run, and the up current read 48.9 uA. The cp bench now measures a second pump on a slow forced
ramp with no filter on vctrl.

## Ring control devices with fingers
The 4x leg's pfet_01v8_lvt at w = 4, nf = 4 stopped the simulator ("Vsat not positive") at 25 C,
and band 4 was not monotonic in the unit width. The model takes its bin from the total width and
its equations from the finger width. Every ring device is now nf = 1.

## Leg current through falling edges at 9.6%
The leg's middle node was still recharging through the control device when the output fell.
The control and input devices of a leg now share one diffusion strip with no wire load on the
middle node, which gives 1.9% at the 750 MHz lock point at tt.

## Bands without overlap in the bias window
Against the window that lynpll_bias gives (0.45 to 1.08 V at tt, 0.42 to 0.80 V at ss cold) the
first sizes left the bands with no overlap. A larger ratio of fixed to unit leg, set from the sweep
at the two crossings, gives 36 to 54%.

## Bands measured while vband recovered
Band 7 read 1014 to 1040 MHz against 1450 MHz in the sweep because each run started from en low,
and raising en moved every enabled band gate from vddr to vband and lifted vband. The sweep now
runs with en high from the stopped state set by .ic, and start-up from en is checked apart.

## Leg current through falling edges at ff 105 C
At ff 1.89 V 105 C the control-leg current through falling edges reads 12.4% at the 750 MHz lock
point in the ring bench, against the 5% row. It stays open.

## Oscillator gain above the plan
The in-band gain is about -450 MHz/V at tt against the plan's 200 MHz/V, because 15% overlap in
the narrow window at ss cold needs band spans of about two band steps. The pump table must absorb
it. At N = 8 the table's lowest current (10 uA) gives 560 uA MHz/V against the plan's 400 to 680.

## One-stage output buffer on the ring
A single latched stage gave 53.3% duty at 773 MHz and 51.7% at 400 MHz from the ring, though
50.0% from a pulse source. The ring's nodes fall in about 100 ps, rise in about 500 ps and cross
at 0.67 V, far from the 0.9 V threshold. A second identical latched stage gives 49.9 and 50.0%.

## Output buffer latch at half strength
A latch at L = 0.3 um with 0.84 um input PMOS gave 47.6% at 750 MHz from a pulse source, a
threshold error that the latch could not average out. A latch as strong as the inverters and
1.2 um input PMOS fix it.

## Buffer bench probes off target
The search found 773 MHz for a 750 MHz target and took 3 to 4 minutes a run, because pulsing en
kicked vband and the operating points were slow. The ring now runs from the start and a secant
search places the probes.

## Ring stuck in an equal-output state
With mismatch, the ring's free operating point can be a static state in which both outputs of
each cell are equal, alternating low and high around the ring (r0 = r4 at 0.06 V, r1 = r5 at
1.7 V). Samples 1, 2, 4 and 5 of a 20-sample tt run sat there after the buffer bench's start kick
(up to 40 fC) at ordinary operating points, and en low does not clear it. From its stopped state
(en low through the supply ramp) the ring started in every probe of every sample, so the benches
now start it from there by .ic with en high. The state itself is still open in the ring.

## Duty read on a coarse time grid
At a step of a fiftieth of the cycle, sample 15 read 45.27% or 45.41% depending on where the time
points fell. The buffer bench's fine probes use a hundredth of the cycle (45.39%, as at a
two-hundredth and an eight-hundredth).

## Static phase offset of 204 ps in the first transistor loop
The whole transistor loop at tt locked in frequency but settled with fb leading ref by 204 ps
(0.159 UI) at pump code 1. The new lock-point bench (cp_lock) showed -4.4 fC a cycle at zero phase
error: dnb came from a small pass gate on the weak NAND3 output, reached only 0.23 V and rose over
about 350 ps, so the vctrl-side PMOS switch barely turned on and dn gave 0.64 fC against up's
5.09 fC. Each detector output now splits into an inverter and a matched pass gate at a light node,
followed by two equal full-swing drivers.

## Pump charge that moved with vctrl
After the driver fix the offset still ran from +15 ps at vbot to -39 ps at vtop at code 1. The
PMOS switches' body effect near vbot stretched the dn conduction, and the NMOS switches' channel
charge sank at vbot (w = 2, 4, 8 um gave +34, +85, +170 ps). The PMOS switch pair now sits in
its own n-well tied to its source node, and the NMOS switches are w = 1. Code 1 reads within
15.4 ps at every window point and corner. Stronger detector drivers (+80 ps), break-before-make
drivers (-57 ps), a w = 2 PMOS switch (53 ps spread) and NMOS switches on their own body (+51 ps,
with a deep n-well) were tried and dropped.

## Charge read from an ammeter current
Integrating the pump's output current read +0.47 to -0.55 fC where the drift of vc1 gave 0.12 fC,
because trapezoidal integration rings on the current. The cp_lock bench reads the drift of vc1.
At the default reltol it read 0.46 fC, and ngspice's reset after each alterparam drops the option,
so the bench sets reltol = 1e-4 again after every reset.

## Range guard at ff cold, and the leg current at ff hot (second ring pass)
The first ring meets range_low at ff 1.89 V -40 C with no guard (band 0 at vtop reads 397.4 MHz
against 400 MHz), and its control legs carry 12.3% of their peak through falling edges at the
750 MHz lock point at ff 105 C. A second pass kept every size and added one 1.4 x 1.4 um MIM from
each phase to vss: band 0 at vtop then reads 347 MHz at ff -40 C, band 7 at vbot 855 MHz at ss
-40 C, and the least overlap 35.7%, but the leg figure at ff 105 C stays at 10.5%, which stays
open.
At 105 C the NMOS inputs turn on about 0.3 V into their slow rising gate, while a leg's PMOS
input turns off only when its gate passes vdd - |Vtp|, so about 5 of the leg's 43 uA flow into
the falling edge. Tried and dropped: a weaker latch (L = 0.2) with longer leg inputs (L = 0.25),
whose nodes peaked under 0.9 vdd at ff; weak cross-coupled NMOS keepers against the static state,
which pulled band 7 at ss -40 C down to 623 to 757 MHz; leg inputs at L = 0.3, with the same loss
of range; MIM trims of 2.5 and 3.5 um, which slowed band 0 below the latch-only floor. A latch
of W = 1 cut the leg figure to 3 to 4% but raised band 0 to 449 MHz.

## Ring's static state under mismatch
Cells X1 and X3 can rest with both outputs high and X2 and X4 with both low: the common mode sees
four inverting stages, which latch, while the differential path carries the crossing. Mismatch
makes the state stable, and the operating-point solver finds it (seed 1, band 0, vctrl 0.91 V).
From en low the ring is held in its differential stopped state, and it started from en rising in
all 20 samples at tt in bands 0, 3 and 7 at both window ends. The benches start it from that
state. The sequencer must hold en low until the supplies are up, and the state stays open in the
ring.

## Route load missing from the loop
The ring bench loads each phase with 3 fF of route to the phase buffers, but lynpll_top, the
buffer bench and the loop bench's ring measurement did not, so they ran the ring about 12% faster
at ff -40 C (band 0 at vtop read 447 MHz in the buffer bench against 397 MHz in the ring bench,
and the loop picked band 2 for 750 MHz where the ring bench picks band 3). The route load now
stands in lynpll_top and in every bench that wires the ring to the buffers itself.

## Duty-cycle spread under mismatch
Over the 20 fixed-seed mismatch samples at tt the duty of ph0 spreads from 45.15 to 54.73%, a
sigma of about 2% against the architecture's 1%. The row is met with 0.15% to spare. The two
latched stages of the buffer average the ring's crossing, but their own thresholds still differ
by sample. It stays open.

## Loop run too short at ss
With the trimmed ring the loop at ss 1.71 V 105 C locked in phase (0.053 UI) but read 108 ppm of
frequency error over the last 20 reference cycles of a 1.52 us run, against 100 ppm: the phase
was still creeping back on the loop's slow tail, which the filter zero at 0.4 MHz sets. The loop
now runs 2.0 us after release, so the window starts about 1.1 us after the error first falls
within 0.1 UI.

## Bias levels lost at ff -40 C in the ring ramp and the kick transient
At ff 1.89 V -40 C the ring decks of the model bench started their transients with vmid above
vtop and vband near 0.18 V, so band 7 read garbage and the band fit failed. The solver's first
point chose another solution of the bias block with the ring drawing current. The bias levels
now come from an operating point with the ring enabled, and both decks hold them by .nodeset and
.ic at the transient's start.

## Too few points in a window-only tuning ramp
A ramp over the window alone, at the 0.08 V step of the full ramp, held about ten cycles, too few
for the tuning-curve spline of a band. The window-only ramp steps 0.03 V (about 25 cycles).

## Tail kick at the sensitivity limit
At 0.0035 fC the tail's kick in the ISF transient took 1.00% of the tail's q_max at ff, the
check's limit, and the bench stopped. The tail's kick is 0.0030 fC (0.64% at tt, 0.86% at ff).

## Parameter name clash in the ring's noise deck
The ring deck's argument `window` shared its name with a local of the deck writer, and the bench
stopped with a KeyError at tt. The argument holds the bias levels under its own name now.

## Stale neighbours after the confirming count
With the confirming count correcting only the counted band, the bands beside it kept their
power-up reaches. Calibrated on a ring 15% slow, the logic bench at the tt fit chose a stale
neighbour for 700 MHz and ended in cal_fail. A uniform shift of every band's counts instead
over-corrected the low bands, whose counts are smaller. The count now moves every stored count
in proportion to itself (supply and temperature scale every band by about one factor), and all
counts of the stale case end at least half way to the true ones.

## Confirming counts on near ties
After the proportional correction, a counted band that held the level by one or two counts lost to
a neighbour whose margin was larger by about one count, a difference within the 24-cycle count's
resolution, and the change counted again. The counted band is now kept while it holds the level
by 4 counts (12.5 MHz).

## Loss-of-lock case tied to the example parameters
The logic bench's loss case slowed the ring to a fixed frequency taken from the old example
parameters. On the tt fit that frequency still lay inside the band, and the case saw no loss. The
case now slows the ring to 0.97 of the target over the band's high count (0.830 on the tt fit).

## Relock at ss after calibration at the opposite end: 4.12 us
The full sign-off run of the model bench read model.relock_us 4.12 us at ss 1.71 V 105 C with
calibration at 1.89 V -40 C, against 4 us (3.40 us with calibration at the same end). The worst
pairs (1 to 7 at 4.12 us, 0 to 3 at 4.02 us, and the pairs into level 5 at 3.88 us) each took two
confirming counts: after the first count's correction another band had more margin, was counted
again, and the second count with its settle cost about 0.7 us. The architecture gives a level
change one 24-cycle count that corrects the reaches and selects the band again. The logic now
does exactly that and never counts twice.

## Ring start-up row without an analog figure
The ring_start row read the same 1 in all 20 mismatch samples at tt, and the sign-off command
refused it, since nothing showed that mismatch acted on the run. The bench now also prints the
smallest swing of all its checks and the frequency in band 3 at vmid; over the 20 samples at tt
they read 1.692 to 1.726 V and 514.5 to 670.6 MHz (`signoff sim signoff/lynpll.toml ring_start
--corner tt_025C_1v80`, schematic).

## Ring start judged too early at ff 105 C
`make crossings` stopped the ring bench at ff 1.71 V 105 C (and at ff 1.89 V with high R and C at
105 C): "no start from en in band 7 at vctrl" at vdd. The ring did start: in a run of 40 ns its
first differential crossing came 2.4 ns after en and its period shrank from 2.4 ns to 1.0 ns over
about 10 ns, while the bench judged the start by the fourth crossing within 1 ns and five
periods of the band's steady frequency. The start runs now last 2 ns and 12 periods, judge the
last five, and print the first crossing after en (`start_ns`, 2.75 ns at tt -40 C and 2.90 ns at
tt 105 C on the schematic), so that a slow start shows as a figure.

## Window bottom at ss devices with low R and C
`make crossings` read vbot at 0.379 V at ss devices with low R and C, 1.71 V, 105 C, against the
project's 0.45 V; the span from vtop down to vbot read 0.636 V there. The span current comes
from the constant-gm core, whose current rises faster than the span resistors fall when R is
low. Not mended yet: the fix moves every window level, and with it the ring's fits and the
default pump table, so it stands in the open items until the ring's re-size.

## Band-gate kick where passives and transistors part
`make crossings` read the band gate 2.05 mV from its level 150 ns after a band switch at ss
devices with low R and C, and 2.58 mV at ff devices with high R and C, against the project's
1 mV (0.31 to 0.56 mV at the other two crossings and 0.26 to 0.35 mV at the sign-off corners).
The cause is not found yet; it stands in the open items.

## Buffer bench's settle check at ff 1.71 V 105 C
In 9 of the 20 mismatch samples at ff 1.71 V 105 C the buffer bench stopped because the ring's
first and last timed cycles differed by 1.01% of a period, against the bench's 1% check. The
ring comes up to speed more slowly there (see the ring's start at ff 105 C above). It stands in
the open items until the bench times later cycles.

## Drawn ring below the top of the range at ss cold
The first drawing (control devices at 0.7 um, estimated wire loads dropped) was extracted and
run in the ring bench at every corner. Band 7 reached 764.7 MHz at the window's bottom at ss
-40 C, which meets the 750 MHz limit but falls short of the 825 MHz that 10% of guard asks, while band 0
still came down to 270.9 MHz at ff -40 C (364 MHz with guard) and the least overlap was 26.0%.
The drawing ran at 0.71 of the bare schematic at tt (858 against 1210 MHz at the top), because
each of r0 to r7 carries about 10 fF of wiring, a third or more of it to the other ring nets. Widening the
whole cell (`sizing/drawn_scale.py`, one sweep run while the layout script was still being
tidied) gained at most 8% at 1.5 times and less at 2 and 2.5 times, where the drawing grew with
the devices. The control devices were shortened to 0.5 um instead, with the window's replica
leg in the bias block at the same length and W/L: the ring bench on the new extraction reads
961.6 MHz at the top (ss 105 C), 293.7 MHz at the bottom (ff -40 C) and 22.3% overlap (ss
-40 C). The drawn ring runs at 0.71 to 0.73 of its bare schematic at the three corners
(`ring_drawn`, extracted against `--schematic`).

## Band-line dummies sized for estimated wiring
With the drawn ring in the bias bench, a band switch moved vband by 1.71 mV 150 ns later at tt
(`bias.band_kick_150ns_mv`, project limit 1 mV). The dummy capacitors had been sized to the
schematic's 5 fF estimate of each band line and to the gate charge at 0.7 um; the drawn lines
carry 13 to 14 fF and the shorter gates less charge, so the dummies took about 52 fC too much
on the 4x line. `sizing/band_charge.py` measured the charge into a held vband at two dummy sizes
on the extraction and the dummies were cut to 46, 69 and 115 fF, which left under 0.3 fC a
switch. The kick now reads 0.12 to 0.14 mV at the three corners.

## Start-up cycles in the drawn ring's ramps
The model bench stopped at ff -40 C with "band 3: a ring cycle lies 3.22% off the fitted curve".
On the extraction the first two cycles of each ramp's hold at 0 V ran 28% and 5% fast, and the
fit skipped only 1.2 cycles. The hold now lasts 6.5 cycles and the fit skips 2.5.

## Settling run cut at the model's settling point
On the drawn ring the loop bench stopped at ff -40 C with "the loop had not settled by 1.77 us:
0.009 UI and 3.0 ppm over the last 20 cycles". The run lasted 1.25 times the model's settling
time plus two cycles, but the transistors' settling point must be followed by the 20 cycles
that the lock rows read, so a loop that settled on the model's time had no room left. The run
now lasts 1.25 times the model's settling time plus those 20 cycles and two more.

## Reach read-back checked against fvco/4 after a confirming count
The logic bench's `registers_and_table` case failed on the new tt fit: band 5's stored vtop
reach read 224 against 225.8 from fvco/4, with 1.5 counts allowed. The calibration itself had
counted 225. Power-up ends in a level change, whose 24-cycle confirming count moves every stored
count in proportion (here by 0.36%), so the check compared the moved reach with the unmoved
frequency. The case now checks each calibration count against fvco/4 within one count, and the
stored reach against that count moved by the confirming count's ratio within 1.5 counts.

## Window bottom with a span current set by the span's own resistor type
To mend the window bottom at ss devices with low R and C (0.423 V on the drawn ring, project
limit 0.45 V), the span current was taken from the VGS difference of two NMOS devices near weak
inversion across a res_high_po of the span resistors' type, so that the span's I times R no
longer followed the resistor corner. vbot then held at 0.48 V or more at all seven corners (the
three sign-off corners and the four crossings of `benches/crossings.toml`), but the span rose
only in proportion to absolute temperature, so the window sat higher when hot and vband at tt
105 C rose from 0.945 to 1.004 V. There the drawn ring in band 7 with vctrl at vdd no longer
came up to speed within the ring bench's 12 cycles: with vband held in a small deck it started
at 0.945 to 0.96 V, was marginal near 0.975 V and failed at 0.99 V and above. The change was
not kept, and the window bottom stays in the open items. A fix must hold vmid at tt 105 C at or
below about 0.95 V and vbot at ss with low R and C at or above about 0.47 V.

## Ring bench without its window once every current was saved
The first ring bench run with `.options savecurrents` (added so that the post script can find
the control devices of an extraction by connection) printed an empty window and stopped:
with that option the operating point saved only device currents, not node voltages. The bench
now saves vddr, the window levels and the ring's stopped outputs before its operating point.

## Drawn ring's own bench too short at the slow corner
The first `ring_drawn` runs lasted 50 ns, which held fewer than eight periods of band 0 at vtop
at tt and ss (about 150 to 215 MHz on the extraction), so the bottom case gave no figure. The
runs now last 120 ns.

## Frequency step at ss not settled within its run
In `make freqstep` at ss_105C_1v71 (650 MHz in band 4, released from vmid) the transistor loop
followed the model through acquisition, with its frequency trajectory 10.9% off the model's. After
that its phase error wandered between +39 and -117 ps and its mean frequency over 20 reference
cycles moved by up to 224 ppm, so it had not met the 100 ppm bound when the run ended at 3.74 us,
while the model settled at 2.62 us. Over the run vband fell 2.66 mV and vctrl rose by 1.6 mV/us
to hold lock. An open-loop copy of the deck with the detector held in reset, run by hand in
ngspice with the sign-off .spiceinit for 1.5 us, showed the cause. At a fixed vctrl the ring's own
frequency rose by 1.2 MHz/us as vband fell by about 0.75 mV/us, with 155 ppm rms of scatter in
20 ns averages about that trend. Starting the window levels and vband at the fitted operating
point did not stop the fall. The running ring pulls vband behind its 41 us filter, and band 4's
legs turn that into more than 1 GHz/V of ring frequency, which the model, holding vband still, does
not have. At ff the level lies in band 0, whose legs are off, so vband's 6.65 mV rise in that run
did not reach the ring. Not mended. A run of the ring with its bias long enough for vband to
settle with the ring running (about 200 us) gives the level from which the loop runs should
start, and shows how far vband moves during calibration, which starts the ring after vband has
settled with the ring held off.

## Frequency step at ss, second attempt: the pull on vband came from device bypass
The first attempt's note above put the ss miss down to the running ring pulling vband. For the
second attempt the current that the ring's band lines draw from vband was measured directly. A
150 ns run of the ring with its buffers and divider at ss_105C_1v71 and the fitted lock voltage
(0.6395 V) held the lines from an ideal source at the fitted vband (0.7987 V), while two
operating points read the band gate filter as 1.194 MOhm at this corner. With the decks' usual
device bypass the lines drew 1.5 nA in band 0, 44 nA in band 4 and 113 nA in band 7. This has
the sign of the first run's fall of vband, and it would settle vband 52 mV (band 4) and 134 mV
(band 7) below its level with the ring held off, far beyond the band_kick row's 1 mV. With bypass
off the same probe read 0.04, 0.10 and 0.09 nA, so vband settles within 0.12 mV of its rest
level in every band and a band switch moves it by less than 0.1 mV. With bypass on and the step
cut from 30.8 to 10 ps, band 7 read 6.1 nA. The current is charge that bypass loses on vband's
high-impedance node, so the first attempt's cause was the bench, not the design.

A run that started vband at the level found with bypass on (0.7463 V) made matters worse: the
ring ran 2.2% fast at vmid against the model's curves fitted at rest, the model's frequency
trajectory was 430% off and the loop had not settled by 3.74 us. The mend for the bench is to
run the frequency step with FREQSTEP_BYPASS=0. So run, the ss transistor loop settled at 2.48 us
(model 2.62 us) with vband still to 0.007 mV, and the model's frequency trajectory was 12.3% off.
Mended in the bench. The other benches still run with bypass on, and their high-impedance nodes
(vband during the ring fit and in the bias bench, the loop filter) have not been checked for the
same error.

## The logic's scaling as 24 multipliers
The first synthesis of lynpll_ctrl through the stock flow gave 30,306 cells and 0.29 mm² of
cells: the scaling after a confirming count wrote each of the 24 stored counts through its own
multiplier of 11 by 30 bits, and Yosys kept all 24. Each band's multiplier is now fed the lows,
mids or highs by the scaling step, eight in all, with the same results on the same cycles. The
logic bench passes; the flow gives 28,256 cells (doc/flow.md).

## The logic at the slow corner with the kit's full-adder cells
Mapped with the kit's full-adder cells and ABC's area script, the design after clock tree synthesis
missed at sky130_fd_sc_hd__ss_100C_1v60 with the 5% derate: -14.2 ns on the band calibration's
gain (two multipliers in series behind the count), -5.6 ns on the scaling, -5.2 ns on the band
choice and -2.4 ns on the q4 counter at 2.8 ns, each carry rippling through fa_2 cells at about
0.8 ns a bit. ABC's speed script was worse (-4.9 ns on the band choice). Without the adder map,
with the area script, three misses were left after the clock tree: -0.76 ns on the band choice, a
chain of seven comparisons; -0.64 ns on the q4 counter, a ten-bit ripple of NOR gates; and
-0.20 ns on the gain. The band choice is now a tree three deep and the q4 and fb counters carry
into their upper half from a register set a count ahead, both cycle for cycle as before; the
routed design then holds +0.18 ns at the slow corner.

## Clock groups that unbound the Gray buses
With `set_clock_groups -asynchronous` between ref_clk and q4 beside the `set_max_delay` on the
Gray bus, OpenSTA reported the bus's paths as unconstrained on the routed design: the groups
override the bound. The SDC bounds the buses with `set_max_delay -ignore_clock_latency` and
`set_false_path -hold` instead, and groups only fb against q4.

## A global-routing script that the flow reads at the floorplan
Layer derates for global routing given as `FASTROUTE_TCL` at the routing step left the routing
as it was: ORFS sources that script at the floorplan and stores it there. They now go in a
`PRE_GLOBAL_ROUTE_TCL` script. With 45% utilisation, a placement density of 0.62 and the
platform's derates, the first detailed routing pass left 13,160 violations and each pass took
4.5 minutes; at 40%, 0.50 and met1 and met2 derated further it left 8,302, took 2.5 minutes a
pass and reached none in seven.

## The flow's run time against CI
The routed logic takes 38.6 minutes on 3 cores against the 6 minutes that CI can spare: 28,000
cells, 28 minutes of them in detailed routing, with 2 minutes of pin access at each of its four
rounds (the last three follow the antenna repair's diodes). One multiplier used over 24
cycles in place of the eight gave 12,400 cells and 17.7 minutes in a trial that was not kept,
since it lengthens each level change by 21 reference cycles. Mended with the band calibration's
ratio, which needs no multiplier, and a placement with padding and the antenna repair at global
routing: 9,740 cells in 8.2 minutes (doc/flow.md).

## The logic's power against its budget line
At tt, with the clocks as in lock at 750 MHz and every data net toggling on a tenth of the
reference cycles, OpenSTA gives the routed logic 14.8 mW; with no data switching at all the clock
tree and the registers' clock pins alone draw 3.74 mW, against the 0.5 mW line of the
architecture's budget. About 800 registers clocked at 50 MHz in every cycle set that floor.
Mended with clock gates on every group of registers that holds still in lock, and measured from a
simulation of the routed netlist in place of the default activity: 0.2298 mW (doc/flow.md).

## OpenROAD's report of the most powerful instances
`report_power -highest_power_instances` stopped the power session with `invalid command name
"highest_power_instances"` in this OpenROAD build. The script no longer asks for it.

## Stored counts that drifted over level changes
Each level change moved all 24 stored counts by its confirming count's ratio, rounded to whole
counts, and took the counted band's vmid count as the 24-cycle count × 683/256. The rounding
accumulated. With the ring held still, a walk of 5,000 random changes saw its first band that
cannot hold its level after 427, 731 and 235 changes at the tt, ss and ff fits, and 1306, 775 and
333 such bands in all. The stored counts are now written by calibration alone, and each change
scales the level's target by the ratio of its own count. The same walk now sees none.

## A ratio divided two bits a cycle
The first serial divider gave the ratio two quotient bits a cycle, six cycles for twelve bits,
three more than the scaling that it replaced. model.relock_us rose from 3.42 to 3.48 µs at ss
(2.92 to 2.98 at tt, 2.88 to 2.94 at ff), the worst pairs unchanged. A radix-4 recurrence against
c, 2c and 3c, two digits a cycle, gives the same quotient in three cycles, and the relock is back
at 3.42, 3.02 and 2.88 µs.

## The walk's ring frozen at the first band of calibration
The testbench's ring took q4's period once, when rstb rose. Calibration keeps rstb high across
all 24 counts, so every band was counted at band 0's vbot frequency and the first change ended
in cal_fail. The ring now takes its period again on every half cycle. Before that, the testbench
held its reset low from time 0 with no falling edge, so the flip-flops behind clock gates stayed
unknown until the gates' enables did; it now asserts reset from a known level, as the reset test
does.

## The ring's start in band 3 under mismatch at the fast corner
A run of the start-up bench at ff_n40C_1v89 with its 20 fixed-seed mismatch samples (the row
holds tt alone) found 2 samples in which the ring, enabled in band 3 with vctrl at vmid, stayed
at under 0.1 V of differential swing for 24 ns and started only when vctrl stepped to 0 V. The
same samples started from en in band 0 at vtop and band 7 at vbot. Not mended; it stands in the
open items as `ring_start_ff`.

## CI at 32.2 and 31.0 minutes after the logic's rework
The clean-clone `.ci/run` of commit 195cd0a (empty HOME), the first with the new logic and its
flow, passed in 1929 s, over the 30-minute aim: the spec check took 1183 s and the faults 684 s,
of which the planted filter fault reran the model bench at the three corners, two at a time, for
11.4 minutes. Fix: the model bench runs its relocks (the ring at the opposite end and the logic
on Icarus, about a minute) in a thread beside its noise decks. The next clean-clone run (commit
275b642) passed in 1862 s, still over the aim: the spec check took 1308 s and the faults 484 s. In that run
the flow bench started 9.0 minutes in, after the 63 runs of the buffer bench, and took 12.8
minutes on ORFS's 3 threads; every other bench had ended by 15.2 minutes, so the flow ran its
last 6.6 minutes alone with five cores idle. Fix: the flow script gives ORFS the machine's cores,
at most eight; alone, the flow then takes 5.5 minutes in place of 8.2, with the same figures
(doc/flow.md, Results).

## ISF kicks of every node in one transient
The model bench kicked the output, the two legs' shared nodes and the tail in turn in one
transient, nine kicks a node 1.65 cycles apart, and joined each node's nine ISF samples point to
point. The tail read a Γrms of 0.22 and a Γdc of 0.16 at tt, with each sample within 0.12 for one
standard error, and its flicker carried the ring's flicker line to 3.74 ps. The output's kicks
are seven times the tail's, and what was left of their step when the tail's kick came was fitted
as the tail's. Each node now has a deck of its own with 36 kicks, fitted with a Fourier series,
and the tail reads a Γrms of 0.063 and a Γdc near 0, each sample within 0.005 (model bench at tt,
extracted ring). The ring's flicker line fell to 1.71 ps and its thermal line from 4.93 to 3.83 ps.

## Kicks placed on the tuning fit's period
The first deck-a-node runs placed the kicks on the period from the ring's tuning fit, which the
ring cut's loads make 0.45% short at tt. Over 36 kicks the golden stride then left gaps of up to
a fifth of a cycle at some errors, and the second schedule's first half left one of 0.13 that the
fit refused. A short run of the cut ring now measures its period before the kicks are placed.

## Period read before the ring had settled
The period run first read cycles 3 to 9, while the ring's period was still settling from its
.ic start, so it was 0.07% off the settled one. The schedule with kicks twice as far apart
(130 cycles long) then bunched the tail's phases into threes, and 12 harmonics read a tail Γrms
of 0.118 where each half of the kicks gave 0.070 and 0.063. The period run and the kicks now
start at cycle 10, where the period lies within 30 ppm of its settled value, and the period run
agrees with the twin's last cycles within 5 ppm.

## Static offset at pump code 0
The lock-point bench (cp_lock), run at every code of the default table, read 47.5 ps at ff
1.89 V -40 C and 66.7 ps at the crossing with ff devices and high R and C, both at code 0 and
vtop, against the project's 36 ps. A charge of -0.3 to -0.97 fC a cycle that does not scale with
the pump current divides by code 0's 10 uA, and it grows with vctrl and at ff. Dummy switches
were tried and dropped: a half-size shorted NMOS on vctrl driven by upb moved it by 0.04 fC, a
half-size shorted PMOS driven by dn by 1.3 to 1.6 fC the other way (134 ps), and unmatched
pairs moved psum or nsum between states (50 to 220 ps). The PMOS steering pair's width is the
lever, about -0.32 fC an um: at 3 um in place of 4 the worst over the seven corners is 27.8 ps
(crossing with ff devices and high R and C) and 18.1 ps at the sign-off corners. What is left
is a term proportional to the current (dn conducting longer at vtop) that the width does not
move.

## Start-up charge in the lock-point bench
At ff the detector's operating point came out with up and dn both high, and the first reset put
-5.2 fC into the first cycle, which drained from vctrl to vc1 over several cycles and read
2.4 ps high at code 1 and vtop. The bench now holds the detector in reset for the first 1 ns.

## Spur search from its two closest runs
With the 3 um steering pair the model bench stopped at ss: code 3's spur search ran at -14.3 and
-11.1 ps of fb's advance on ref, whose charges differ by a quarter of what the pump current gives, and the line
through them put the zero 17.2 ps past the last run. The net charge wanders by about 0.05 fC
over 2 ps near lock with either pump, and the same check passed or failed at steering widths of
2.5 to 3.5 um without order. A line fitted through all three runs of the search passed at ss
but stopped the bench at ff with the new pump table: code 2's runs lay within 0.44 ps of each
other, and the first run, whose charge is read over an earlier and shorter window, read 0.1 fC
less than the other two, so the line fell as fb's advance grew. The zero now comes from each of the
last two runs moved to zero charge along the pump current, averaged, and it must lie within
10 ps of the nearer of them.

## Transistor run in lock that ran away at tt
The loop bench's transistor run started from the fitted vctrl, corrected by the release run's
frequency, and its phase error ran from -3 to -984 ps in 22 cycles (0.74 UI). Started at a
vctrl searched on the ring cut, where the top held 750.016 MHz, it still ran from 37 to
-1116 ps (0.84 UI) while vctrl climbed 23.9 mV. Device bypass lost charge on vband, which fell
4.9 mV in 0.44 us while vmid held still, so the ring ran up to 0.4% fast and the loop chased it.
With bypass off vband held at 0.87808 V. Bypass is now off in the ring cut, release, transistor
and full-loop decks and in the block decks of the fits, and the run starts at the searched
vctrl: the phase error stays within 0.029 UI (tt), 0.030 UI (ss) and 0.025 UI (ff), with the
lock flag high after all 21 reference edges. leg_falling_pct at tt moved from 3.54 to 3.09%.

## Ring search read from the settled ring
The first search for the transistor run's vctrl read the ring cut's frequency from 60 ns, where
it is settled, over 12 cycles. At ff it ended 116 ppm off, because the simulated ring wanders
by about 75 ppm over 16 ns there, and at tt it took five runs. Reading 24 cycles from 4 ns
converges in two to four runs at every corner.

## Buffer bench's settle check at ff 1.71 V 105 C, mended
The ring's start from its stopped state pulled each enabled band line about 11 mV below vband,
and the line recovered through its pass gate with a 3.6 ns time constant, so the period still
moved 1.1% over cycles 3 to 7. The bench now holds the enabled band lines at vband (2 mS from an
ideal copy) until the first rise of ph0, and measures once the last two cycles of ph0 agree
within 0.1% of a period, failing the run after 24 cycles. A 10 mS hold left 0.25% of a period
when released, and 2 mS leaves 0.07%. All 21 runs at ff 1.71 V 105 C now settle (51.14 to
52.24% over the 20 samples).

## Band switch inside a buffer run
A band switched on in the middle of a run took more than 15 ns to bring its line down from vddr
to vband, and the period moved by up to 20%. Every band now starts its own run, and only vctrl
moves inside one.

## Coarse buffer probes and the 400 MHz time step
Probes at a 27th of a cycle with reltol 3e-3 let the period jump by 2% from cycle to cycle, and
a 25 ps step read a 400 MHz phase up to 0.04% off as the time grid slid against the period.
Probes now run at a 55th of a cycle with the default tolerances, and the measured run's step is
capped at 18 ps. A secant step on an estimated slope at ss 1.71 V -40 C once landed 2.6% off its
target, so the search stops within 2% until two probes in the band give its own slope.

## The whole divider on ph0
ph0 drove the whole divider in the buffer bench, which cost 40% of every run and moved ph0's duty
by 0.002%. ph0 now drives the divider's clock input stage alone, like the other seven phases.

## q4 counter's setup after the pump table changed
The clean-clone CI run of commit 0e77c5a (1912 s, 31.9 minutes, with the flow's ORFS at
14.5 minutes under load) failed flow_setup at -0.134 ns on the slow Liberty corner (0.147 ns before), on the path from the q4 counter's binary register through its
incrementer and the Gray encoding into the Gray register, at the SDC's 2.8 ns. The only RTL
change was two entries of the regenerated pump table, which moved the placement. The counter now
keeps the count plus one in its register, so that the Gray register takes one XOR level from
flops; the Gray sequence is unchanged. The flow alone then read 0.130 ns of setup slack on the
slow corner (worst path now the q4 clock gate's check) and 0.067 ns of hold on the fast one, and the logic bench
passed its 24 cases.

## CI at 30.4 minutes after the noise estimate's new kicks
The clean-clone `.ci/run` of commit 50c11e8 passed in 1822 s, over the 30-minute aim (1752 s at
a9e8b3e with the same figures). The spec check took 1320 s against 1125 s before this work: the
36 kicks a node run four decks and a period run at each corner, also in the planted filter
fault's three model runs, device bypass is off in the loop's transistor decks (the loop bench
at ff went from 6.2 to 9.8 minutes) and in the fits, and the cp_lock and duty rows are new. The
flow, which ends last, ran 13.6 minutes beside the loop benches. Not mended yet.

## Pump currents read on a forced ramp
The cp bench read pump B's up and dn currents at single time points of a 1.4 V/us ramp on vctrl.
Trapezoidal integration rang on the forcing source's current from one time point to the next (up
to 0.07 uA peak to peak in up and 0.6 uA in dn at code 0, tt), the ramp drove about 0.15 uA into
the 0.1 pF on the pump's output, and the gates of the current mirrors lagged every change of
vctrl by tens of nanoseconds. At tt the ramp read 3.5 to 3.8% of mismatch at codes 6
and 15, where the static currents over the same span (0.45 V to vtop) give 2.1 and 1.9%. The bench
now holds up or dn on and sweeps vctrl in a dc analysis from vbot - 0.1 V to vtop + 0.1 V of pump
B's own bias, at every code of the default pump table and at code 15.

## Static offset under mismatch, first pump
The lock-point bench run over 20 mismatch samples a corner (`signoff sim signoff/lynpll.toml
cp_lock --samples 20`, run `build/signoff/before_mc2`, schematic) read the offset's sigma at code
0 as 62 to 82 ps and at code 3 as 26 to 36 ps, and the tile's worst offset at 3 sigma as -235 to
+318 ps at ss against the project's 36 ps. Runs of the worst samples with the mismatch of one
group of devices at a time (`benches/offset_split.py`) put 60 to 95% of each one's offset on the
replica buffer: its input pair (pfet_01v8_lvt, 8 by 0.5 um) gave idle 16 to 19 mV from vctrl,
and about 50 to 90 fF of leg drains on the switched nodes turned that into 0.9 to 1.7 fC a cycle.
At vtop the NMOS steering pair added up to 0.75 fC, and the detector 3 to 15 ps.

## Offset under mismatch, attempt 1: smaller switched nodes and a larger replica
The detector's devices went to four times their width, the pump's floor legs got cascodes and
its code legs drain switches, and the replica's input pair went to 32 by 2 um and its mirror to
12 by 4 um. Over 12 samples at tt (a script outside the repository that calls the bench's own
runs, codes 0 and 3 at vbot and vtop) the sigma at code 0 fell to 9.5 ps at vbot and 15.0 ps at
vtop, but the nominal offset went to -84 ps: the faster detector edges and the smaller switched
nodes left -0.7 fC a cycle of the steering switches' gate charge unbalanced. The mirror's
longer devices also put vtop's preset 12 mV off at tt and ss, so it went to 24 by 2 um. The
pump currents read inside the long pulses came out 9% low in this run, because the larger
replica pair's gate capacitance carried the replica's own reply into vctrl, so the bench now
takes each current from the charge of a whole cycle.

## Offset under mismatch, attempt 2: the steering charge balanced
A 0.6 um PMOS shorted on vctrl and driven by dn, with the PMOS steering pair at 2.2 um, brought
the nominal offset within 9 ps at tt and ss at codes 0 and 3. Over 12 samples at ss (the same
script) the tile's worst offset read 3 sigma -49 to +61 ps (sigma 18.3 ps). Runs with one group's
mismatch at a time, on the step before with the pair at 3 um and the dummy at 0.5 um, gave at code 0
and vtop: the NMOS steering pair 12.1 ps, the replica 7.7 ps,
the detector 6.6 ps and the currents 4.3 ps; at vbot the PMOS steering pair 5.8 ps. At vtop the
NMOS pair runs as a follower, since its gate is at vdd and its source near vtop with body effect,
so its threshold mismatch steps nsum between the two branches.

## Offset under mismatch, attempt 3: NMOS steering pair on its own body
The NMOS steering pair with its body tied to nsum (an isolated p-well) and 4 um wide, with the
PMOS pair at 6 um, halved the steering pair's share at vtop (12.1 to 6.1 ps at ss) but left
-2.6 to -3.2 fC a cycle of nominal charge. At 2 um with the dummy swept from 0.7 to 1 um the
nominal charge stayed at -0.77 to -0.97 fC at vbot while vtop reached -0.15 fC, so no one dummy
balances both ends, and the change was not kept.

## Preset under mismatch
The cp bench over 20 mismatch samples at tt (`signoff sim signoff/lynpll.toml cp --samples 20`,
run `build/signoff/cp_mc_tt`, schematic) failed in 14 of 20 samples: the preset did not come
within 10 mV of its level in the step's 299 ns. Each level's error had a sigma of 4.8 to 8.4 mV,
and the worst over the bias's three levels read -24.6 to +30.8 mV at 3 sigma. The architecture
asks 10 mV, and calibration counts each band at the preset's ends, so each millivolt is 0.3 to
0.7 MHz of a band's reach. Cause: the replica buffer's level pairs were 8 by 0.5 um (4 um2 a
device). Rows `preset_error_mismatch` and `preset_settle_mismatch` (the presets alone over 20
samples at tt and ss) now hold it.

Attempt 1: the level pairs at 32 by 2 um, as the vctrl pair, and the vtop followers at 16 by
2 um (run `build/signoff/cp_mc_pre2`). The error fell to a sigma of 1.7 to 3.0 mV, but preset
settling went from 59 to 132 ns at tt and 178 ns at ss: each pair's channel charge, drawn from
the level when its tail switch selects it, kicked vbot by 0.34 V, which rang for about 100 ns.

Attempt 2: 64 by 0.5 um and 32 by 1 um (32 um2 each, runs in scratch worktrees, the presets alone
over 20 samples at tt and ss). The short, wide pair settles in 52 ns at tt and 73 ns at ss, but
the bias levels' worst error read -8.9 to +11.9 mV at 3 sigma; at 32 by 1 um, -11.3 to +11.3 mV.
Runs of all 20 samples at ss with the mismatch of the level pairs alone, and of every other
device alone, gave each level's sigma as 2.0 to 3.1 mV from the pairs and 0.8 to 1.8 mV from the
rest, with a systematic +1 to +3.4 mV that is there with every device nominal.

Attempt 3: 128 by 0.5 um (64 um2): -7.5 to +8.6 mV at 3 sigma, but settling reached 111 ns in
three of 40 samples.

Kept: 96 by 0.5 um in 12 fingers (48 um2). Over 20 samples at tt and ss (run
`build/signoff/fin_pre`, schematic) the bias levels' worst error reads -7.8 to +9.95 mV at
3 sigma and the settling 58.8 to 89.5 ns, so the row is met with 0.05 mV to spare. The second
pump of the bench, preset to 0.4, 0.8 and 1.2 V from ideal sources, reads -3.9 to +9.5 mV in the
samples, with +2 to +3.6 mV of systematic error at 0.4 V, and no row holds it.

## CI at 61.8 minutes with the pump's sampled rows
The clean-clone `.ci/run` of 3131144, with the lock-point bench over 20 samples at every corner
and the cp bench's sweeps at codes 0 to 3 and 15, ran its spec check for 2512 s, and the flow
bench ran out of its 20 minutes beside the other benches (global placement alone took 13 of
them), so CI failed on the four flow rows. Cause: the pump's new runs, about 8,700 core-seconds,
on a machine that the buffer, loop and model benches already fill; the flow alone takes about 6
minutes. The flow bench now has 40 minutes. The clean-clone run of 6df723e passed (SIGNOFF OPEN,
only static_offset_mismatch missed) in 3705 s, with the flow at 32.9 minutes; CI within 30 minutes
is still open.

## Project CI of 4ceea9d failed after 4448 s
The project's CI ran the clean clone of 4ceea9d for 4448 s, about 20% longer than the same
commit's local clean-clone run (3013 s of spec check, SIGNOFF OPEN), and signoff/lynpll.toml
ended in SIGNOFF FAIL. Only the end of its output was kept, which does not name the failed item.
The likely cause is the flow bench's 40-minute time-out: the flow ran 32.4 minutes beside the
other benches locally, 14.6 of them in global placement, which takes 0.5 minutes alone. ORFS's
OpenMP threads spin while they wait, so eight of them beside eight ngspice runs burn the cores
they wait for. The flow now runs ORFS with OMP_WAIT_POLICY=PASSIVE; with it and four threads
beside eight busy processes (a load test here, /tmp folder), placement took 1.3 minutes and the
whole ORFS run 21 minutes. In the clean-clone run of c39c4cb the flow took 23.7 minutes beside
the other benches (placement 1.05), the spec check 2403 s against 3013 s, and `.ci/run` passed
in 3035 s.

## Band choice on a ring that has moved since calibration
The logic bench's new walks calibrate on one temperature end's band table and change level while
the ring moves to the other (run /tmp/before of `python3 benches/logic/walk.py` on the logic of
4ceea9d). Blended from ss 105 C to ss −40 C, a chosen band held its level with 0.37 MHz of true
margin where the best band had 29.4 MHz. With the ring drifting under held levels, recovery,
which stepped the band by one only when the scaled target left it, chose 16 and 22 bands that
could not hold their level at tt and 2 at ss (−2.60 MHz at worst). A first run of the drift walks
with a sweep twice as slow also ended 6 and 5 times in cal_fail at tt. Cause: one
ratio, measured at the counted band's vmid, scales the target against both ends of every band,
while the ends move unlike the middle, and recovery kept any band with a margin of zero counts.
Fix: a guard for each band and end that follows the ratio (doc/logic.md, Band calibration), and
recovery choosing as a level change does.

## q4's clock tree switching in lock
The flow's activity simulation held q4 still in lock, where the divider runs it at 2 + p[2] times
fb (150 MHz at 750 MHz). With q4 running, the routed logic of the clean-clone check of 4ceea9d
(its latch-and-AND gates, folder /tmp/lyngate/old, both windows of the flow's simulation and power
session run on it from Python) drew 0.2846 mW in lock against the 0.2308 mW of its old window. CTS
had built a tree of three clkbuf_8 on q4 for its two sinks, the gate's latch and its AND, and
those three buffers drew 0.061 mW. Fixed by the kit's integrated clock gate, whose CLK pin is q4's
only sink, so CTS builds no tree on q4. The lock window then drew 0.1973 mW in the routed logic in
the stock flow (`python3 flow/run_flow.py --out /tmp/lyngate/orfs --cores 4`).

## Band guards computed all at once
The first guard computed all sixteen guards combinationally from the ratio in use, in front of
the comparison tree. In the stock flow (run /tmp/lyngate/orfs_wt, routed logic) it took the
logic from 8,559 to 21,232 cells and missed setup at the slow Liberty corner by 1.147 ns on the
path from the ratio to the band. Fix: the guards are computed one band a cycle after each new
ratio into held registers, two guard units in all, which adds eight reference cycles to a change.

## Bench time-outs on a slower machine
The clean-clone `.ci/run` of 19d6565 (empty HOME) ended in SIGNOFF FAIL after 116.6 minutes with
29 of 42 rows, every miss a time-out: all six runs of the ring bench past their 20 minutes, the
loop bench at ff past its 30 and the flow past its 40. No figure was missed. On that machine the
flow took 16.8 minutes alone (`signoff sim signoff/lynpll.toml flow`, against 5.5 to 6.2 minutes
where the time-outs were set) and the ring bench 10.6 minutes alone at tt. Beside the other
benches each ring run got about 63% of a core, and a second clean-clone run of the same commit
again had five of the six ring runs time out at 20 minutes (stopped there). Fix: signoff/lynpll.toml
triples every time-out (patience = 3). The figures and the benches are unchanged.
The clean-clone run of 7f9229f then passed on the same machine in 6919 s (spec check 5700 s,
faults 1085 s, SIGNOFF OPEN with 41 of 42 rows) with the same row figures.
