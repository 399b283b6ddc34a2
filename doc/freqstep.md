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
after release in microseconds; such a run writes no record.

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
