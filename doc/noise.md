# Noise estimate

The jitter and figure-of-merit rows rest on an estimate, because ngspice's devices are silent in
a transient. The model bench (`benches/noisebench.py`) measures how the ring's timing answers a
small charge on each of its nodes, takes each device's noise current from `.noise` at points of
the cycle, and combines the two with the reference paper's equations (`model/noise.py`). The
loop then shapes each source with its own transfer.

## Impulse sensitivity

The ring is cut from `lynpll_top` with its buffers and the divider's clock stage as loads, and
run at the 750 MHz lock point of the band that calibration picks. Each deck holds the cut twice:
one copy takes the kicks and its twin runs beside it untouched, so that every drift and every
numerical error that both share cancels in the difference of their edges.

Four nodes of the first cell are kicked, each in a deck of its own, and the decks run side by
side: the output, the fixed leg's shared node, the widest enabled band leg's shared node and the
tail. The other channel nets take their ISF from these by the ring's symmetry.

| item | value |
|---|---|
| kicks a node | 36, alternating in sign |
| kick | 10 ps triangle; 0.02 fC on the output, 0.0135 fC on a leg, 0.003 fC on the tail (at most 1% of the node's q_max) |
| spacing | 1.618 cycles (the golden fraction 0.618 of a cycle added at each kick) |
| first kick | cycle 10, once the ring's period has settled within 30 ppm of its final value |
| step read | from the edges 1.2 cycles or more after a kick, before the next one |
| time step | at most 1/100 of a cycle |
| period | measured by a short run of the cut before the kicks are placed |

A kick's step is fitted by least squares from the differential crossings of all four stages
against the twin's. Γ at the kick's phase is the step in radians times q_max of the output over
the kick's charge. Each node's 36 values are fitted with a Fourier series of 2 to 12 harmonics,
the number chosen by generalised cross-validation, so that the noise on each sample is not
followed. The bench prints Γrms and Γdc of each node from all its kicks and from each half of
them (`isf_out_rms_half1`, and so on), the halves fitted with at most eight harmonics.

## Convergence of the schedule

`make isf` runs the bench's schedule and three others at one corner: a second schedule whose
kicks advance by √3 − 1 of a cycle from cycle 10.31 (1.73 cycles apart), the kicks twice as far
apart and each read twice as late, and the bench's schedule at 200 steps a cycle. Each schedule
has its own kicks and device fixtures. The run below is `signoff sim signoff/lynpll.toml
isf_schedules --corner tt_025C_1v80` at commit c25113e (the pump change of the next commit was
in the tree, and no ring figure depends on it), on the extracted ring; it took 9.9 minutes on
four threads. The lines are the ring's jitter from 10 kHz to 25 MHz at 750 MHz through the
loop at its 1.85 MHz bandwidth.

| schedule | Γrms, Γdc output | Γrms, Γdc fixed leg | Γrms, Γdc tail | thermal line | flicker line | against the bench's |
|---|---|---|---|---|---|---|
| the bench's | 0.603, 0.158 | 0.538, 0.250 | 0.063, -0.001 | 3.834 ps | 1.715 ps | |
| second | 0.603, 0.159 | 0.544, 0.255 | 0.063, -0.001 | 3.894 ps | 1.767 ps | +1.6%, +3.0% |
| twice as far apart | 0.608, 0.169 | 0.541, 0.255 | 0.062, 0.000 | 3.859 ps | 1.739 ps | +0.7%, +1.4% |
| 200 steps a cycle | 0.601, 0.148 | 0.535, 0.241 | 0.063, 0.001 | 3.823 ps | 1.759 ps | -0.3%, +2.6% |

Every line lies within 3.1% of the bench's, inside the 10% that the schedule must hold. The
earlier estimate, nine kicks a node in one shared transient joined point to point, gave 4.93 ps
thermal and 3.74 ps flicker at tt, with a tail Γrms of 0.22 that came from the output's kicks
(Design failures, ISF kicks of every node in one transient).

## Known answers

`tests/test_noise_answers.py` checks the estimate against answers derived on paper, apart from
the code's conventions:

- A raised-cosine ISF lobe a fifth of a cycle wide, sampled at the phases that each schedule
  gives a node, returns its rms (√(3/40)) and dc (0.1) within 3%.
- A parallel LC tank, one node with Γ = −sin 2πx over q_max = CV and its resistor's 4kT/R,
  gives L(Δf) = kT / (R C² V² (2πΔf)²), the phase half of the tank's noise.
- A phase series synthesised from a known L(f), with every bin of a 33 ms record at its power
  and a random phase, has the rms jitter that the integrator gives from L over 10 kHz to 25 MHz,
  within 2%.

## Ring power

The estimate decides the ring's power (review finding F3). In the model bench at tt (run
`build/signoff/final_model_tt_025C_1v80`, with the pump table of this release) the ring draws
0.96 mW from vddr at 750 MHz, and its thermal line at a 1.5 MHz bandwidth reads 4.16 ps against
the budget's 6 ps line. Since thermal jitter falls as the square root of the power at a fixed
figure of merit, the ring would reach the 6 ps line at about 0.46 mW, so no power is added. The
margin is kept rather than spent, because the ring's range and band overlap are sized at this
current and the ring is to move to a regulated supply.
