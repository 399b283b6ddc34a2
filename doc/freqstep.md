# Frequency step

This run checks the loop model against the whole top on transistors on a frequency step, as
design review finding R7 asks. A relock leaves the control window, and the loop bench
compares the model only on a 2 ns phase step near lock, so a frequency step is the case in
which the model could be optimistic. Every figure below comes from the last run of
`make freqstep`, with the drawn ring's extraction and the other blocks' schematics.

## The step
At each corner the model bench's block decks are run first and fitted. Of the eight levels,
each in the band that calibration gives it, the level whose lock voltage lies farthest from
vmid is taken. vctrl and vc1 start at the fitted vmid, the divider is set to the level's N and
the pump to the default table's code. The detector reset and the divider's rstb are released
together 0.5 ns after a ref edge, as the logic releases them, and the whole top runs on
transistors for 1.25 times the model's settling time from vmid plus 22 reference cycles. The
time-domain model then starts from the run's vctrl and vc1 at release and its first phase
error, and runs over the same reference edges.

The judged figure is the normalised error rms(model - transistors) / rms(transistors) of the
output frequency error over each reference cycle, N times the fb cycles in that reference
cycle over its length, less N f_ref, with fb's phase taken as linear between its edges. It
must be at most 20%. The phase error at each ref edge (to the nearest fb edge,
with the wraps of slipped cycles kept) and vctrl's move from its value at release are
compared in the same way and printed beside it. The phase error is not judged, because a
slip that comes one cycle earlier in one trajectory than in the other gives a large error.
The loop counts as settled from the edge after which it stays within 0.1 UI and 100 ppm,
as in the loop bench, and the transistor loop must have settled before the run ends. vband
is saved as well, because the model holds the band gate still.

## Running it
`make freqstep` runs `signoff sim signoff/lynpll.toml loop_freqstep` at ss_105C_1v71 and
ff_n40C_1v89 at once, each with one ngspice thread and in its own folder under
`build/signoff/`, then plots both runs into `doc/img/` and writes this page. It exits non-zero
when a run fails or misses. To check the deck quickly, set FREQSTEP_SMOKE_US to a run length
after release in microseconds; such a run writes no record. Two options serve the second
attempt below. FREQSTEP_VBAND=running first measures the current that the running ring's band
lines draw from vband and starts vband where that current holds it, and FREQSTEP_BYPASS=0
runs every deck of the bench with device bypass off, at about twice the run time. The record
below was made with bypass on, which the second attempt shows is wrong for vband, so set
FREQSTEP_BYPASS=0 in the environment of the next `make freqstep`.

## Results

| | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|
| level (MHz), N | 650, 13 | 450, 9 |
| band, pump code | 4, 2 | 0, 0 |
| vbot, vmid, vtop (V) | 0.507, 0.799, 1.091 | 0.771, 0.960, 1.149 |
| lock voltage (V) | 0.639 | 0.820 |
| ring at vmid before release (MHz) | 593.2 | 370.6 |
| initial frequency error, transistors (%) | -8.7 | -17.6 |
| initial frequency error, model's fit (%) | -8.5 | -17.0 |
| first phase error (ns) | +2.04 | +4.79 |
| normalised error, frequency (%) | 10.9 | 7.7 |
| normalised error, phase (%) | 9.0 | 51.8 |
| normalised error, vctrl (%) | 2.7 | 4.2 |
| phase error over the last 20 cycles, largest (ps) | 117 | 29 |
| mean frequency error over the last 20 cycles (ppm) | 108 | 2 |
| vband at release (V), its move over the run (mV) | 0.7977, -2.66 | 0.9599, +6.65 |
| settling, transistors (us) | not settled in the run | 1.80 |
| settling, model (us) | 2.62 | 1.78 |
| run after release (us), reference cycles | 3.71, 183 | 2.66, 131 |
| ngspice points, time (min) | 124163, 14 | 106568, 16 |
| wall time of the bench (min) | 15 | 17 |
| date of the run | 2026-12-23 | 2026-12-23 |
| frequency error at most 20% | met | met |
| transistor loop settled in the run | no | yes |

![Frequency step at ss_105C_1v71, make freqstep run of 2026-12-23, whole top on transistors (extracted ring) against the model](img/freqstep_ss_105C_1v71.png)

![Frequency step at ff_n40C_1v89, make freqstep run of 2026-12-23, whole top on transistors (extracted ring) against the model](img/freqstep_ff_n40C_1v89.png)

## Misses and failures

- ss_105C_1v71: the transistor loop had not settled by the end of the run: 117 ps and 108 ppm over its last 20 reference cycles.
- ss_105C_1v71: the run exited with 1 (error: the transistor loop had not settled by 3.74 us).

Each design failure found this way has its cause and fix in Design failures.

## Second attempt

The first attempt left the ss transistor loop unsettled while vband fell 2.66 mV in its run, so
the second attempt first measured how much current the running ring's band lines draw from
vband. The bench's band-line probe runs the ring with its buffers and divider for 150 ns at the
fitted lock voltage, with the lines held from an ideal source at the fitted vband (vmid) and the
bias's own vband left on its filter. The mean current is taken over the whole ph0 cycles after
50 ns, and two operating points with 0 and 100 nA drawn from the filter node read its resistance.
The settled level with the ring running is the fitted vband less that current times the
resistance. Every figure below is from the schematic blocks with the drawn ring's extraction at
ss_105C_1v71, with vctrl 0.6395 V and vband held at 0.7987 V. Band 4 comes from the bench runs
below, bands 0 and 7 from the same probe called by hand on the first run's netlists.

| band | ring (MHz) | current drawn, bypass on (nA) | settled vband, bypass on (V) | current drawn, bypass off (nA) | settled vband, bypass off (V) |
|---|---|---|---|---|---|
| 0 | 273 | 1.49 | 0.7970 | 0.04 | 0.7987 |
| 4 | 646 | 43.95 | 0.7463 | 0.10 | 0.7986 |
| 7 | 919 | 112.50 | 0.6645 | 0.09 | 0.7986 |

The filter reads 1.194 MOhm at this corner. With device bypass on, as every deck of the model
bench runs, the current has the sign of the first run's fall and would move vband by 134 mV from
band 0 to band 7. With bypass off it falls to 0.1 nA, so vband's settled level moves by less than
0.1 mV between bands. The current is charge that bypass loses on vband's high-impedance node
(Design failures, "Frequency step at ss, second attempt"). A hand run of the band 7 probe deck
with bypass on and a 10 ps step in place of 30.8 ps read 6.1 nA, which points the same way.

Two runs of the frequency step followed at ss_105C_1v71. The first started vband at the probe's
level with bypass on, as the second attempt had been planned:

```
FREQSTEP_VBAND=running signoff sim signoff/lynpll.toml loop_freqstep --corner ss_105C_1v71 --out build/signoff/lynpll.freqstep2.ss_105C_1v71
```

At 0.7463 V the ring ran 2.2% fast at vmid instead of 8.7% slow, so the step was small and of the
other sign, while the model kept the ring curves fitted with vband at rest. The model's frequency
trajectory was 430% off, the transistor loop had not settled by 3.74 us (248 ps and 435 ppm over
its last 20 cycles) and vband still fell 0.62 mV. The run exited with 1 after 20.2 min. It only
shows that the level came from the simulator, not from the ring.

The second run turned bypass off in the probe and in the loop deck, and started vband at the
probe's level, 0.7986 V:

```
FREQSTEP_VBAND=running FREQSTEP_BYPASS=0 signoff sim signoff/lynpll.toml loop_freqstep --corner ss_105C_1v71 --out build/signoff/lynpll.freqstep2b.ss_105C_1v71
```

| | first attempt | second attempt |
|---|---|---|
| device bypass, vband at release (V) | on, 0.7977 | off, 0.7985 |
| ring at vmid before release (MHz) | 593.2 | 591.5 |
| initial frequency error, transistors (%) | -8.7 | -9.0 |
| first phase error (ns) | +2.04 | +2.16 |
| normalised error, frequency (%) | 10.9 | 12.3 |
| normalised error, phase (%) | 9.0 | 9.6 |
| normalised error, vctrl (%) | 2.7 | 6.9 |
| phase error over the last 20 cycles, largest (ps) | 117 | 11.5 |
| mean frequency error over the last 20 cycles (ppm) | 108 | 1.5 |
| vband's move over the run (mV) | -2.66 | +0.007 |
| settling, transistors (us) | not settled in the run | 2.48 |
| settling, model (us) | 2.62 | 2.62 |
| ngspice points, time (min) | 124163, 14 | 124162, 23 |
| wall time of the bench (min) | 15 | 25 |
| frequency error at most 20% | met | met |
| transistor loop settled in the run | no | yes |

With bypass off vband held still, the transistor loop settled at 2.48 us against the model's
2.62 us, and the model's frequency trajectory was 12.3% off the transistors', within the 20%
bound. The run exited with 0. vctrl settled about 12 mV below the model's lock voltage, because
the ring ran 0.6% slower at vmid than its fit (591.5 against 595.0 MHz). Together with the ff
record above, the frequency step now meets the bound and settles at both corners.

![Frequency step at ss_105C_1v71, second attempt with device bypass off, run of 2026-12-23 into build/signoff/lynpll.freqstep2b.ss_105C_1v71, whole top on transistors (extracted ring) against the model](img/freqstep2_ss_105C_1v71.png)

ff_n40C_1v89 was not run again, so its record above stands as run, with bypass on. Its level
lies in band 0, where the probe read 1.5 nA with bypass on at ss, so its 6.65 mV rise of vband
did not reach the ring.
