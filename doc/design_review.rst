Design review
=============

The plan was reviewed before any design work, and again by a second reading of the plan and the
specification. The first-cut loop, the finished design and the change to a regulated ring supply
were reviewed in the same way. This table keeps every failing case that was found, how the design answers it, and
the test or run that covers it. Where no test or run exists yet, the last column says so, and the
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - Control devices of the standard PMOS are off or barely on over half the window, so the
       bands nest on one latch-only floor and the gain at the lock point reaches 0.9 to
       1.8 GHz/V.
     - high
     - Control devices are ``pfet_01v8_lvt`` at L = 0.7 um. Only the fixed leg's gate is on
       ``vctrl``. Switched legs take ``vband`` (the vmid level) when on and ``vddr`` when off.
       The window's top comes from a replica control device in ``lynpll_bias``.
     - Ring bench at every corner and both temperature ends: each band's frequency at both
       window ends, the q4 count at vmid (``q4_count_b0`` .. ``b7``) and the gain at each
       level's lock voltage (``kvco_400_mhz_per_v`` ..). The counts are at least 24 apart and
       rise with band at every corner and temperature end. The gain at the lock points is -296
       to -625 MHz/V against the plan's -200 MHz/V, and the 1.5:1 slope limit is not checked by
       any row yet.
   * - R2
     - PMOS-driven edges are slower cold than hot, so a 300 to 1100 MHz plan misses 750 MHz at
       ss 1.71 V -40 C and 400 MHz at ff 1.89 V 105 C.
     - high
     - The schematic spans about 270 to 1300 MHz at tt, set from runs at ss cold and ff hot.
       The drawn ring's extraction spans about 200 to 1100 MHz at tt (ring bench, both ends).
     - Rows ``range_low``, ``range_high`` and ``band_overlap`` at all three corners, each at -40
       and 105 C, on the drawn ring's extraction: 293.7 MHz at ff -40 C, 961.6 MHz at ss 105 C,
       22.3% at ss -40 C, each with 10% of guard or more. The span was set again from the first
       drawing's extraction (control devices shortened from 0.7 to 0.5 um).
   * - R3
     - A 12-cycle count of q4 is coarser than the band overlaps, so the band search picks a
       band that cannot reach the level and loops without raising ``cal_fail``.
     - high
     - Power-up calibration counts each band at both window ends over 64 cycles and stores the
       reaches. A level change uses the stored band, and a second failure raises ``cal_fail``.
     - Logic bench (``python3 benches/logic/run.py``, rows ``logic_bench`` and ``logic_cases``):
       ``band_search_low``, ``band_search_high`` and ``band_search_crossovers`` put targets at 0,
       ±8.5 and ±17 MHz about every band's midpoint and at the crossovers, and the chosen band
       holds each; ``no_band_reaches_the_level`` ends in ``cal_fail`` without a loop.
   * - R4
     - The loss-of-lock count of fb is made on ref, which in lock samples a constant, so lock is
       lost 1.28 us after every lock.
     - high
     - fb and q4 are counted in their own clock domains and passed to ref in Gray code.
     - Logic bench: ``lock_holds_with_fb_on_ref`` (fb at 0 and ±50 ps with 10 ps rms jitter
       holds lock for 10⁴ cycles each) and ``fb_step_loses_lock`` (a 2% step loses lock within
       128 cycles).
   * - R5
     - The detector has no reset. At release it swallows a ref edge, the pump sinks for about
       21 ns and vctrl leaves the window.
     - medium
     - ``lynpll_pfd`` has a ``rst`` input. Detector reset and divider ``rstb`` are released
       together just after a ref edge.
     - Loop bench, release run on transistors at every corner: the logic's release just after
       a ref edge gives a first pulse on up of 1.33 ns (tt), 1.08 ns (ss) and 1.40 ns (ff)
       (``release_pulse_ns``) and a vctrl excursion in that cycle of 13.1, 9.7 and 13.5 mV
       (``release_excursion_mv``), within the 20 mV bound. The divider's reset state puts its
       first fb edge 15 ph0 edges (20.2 to 20.7 ns) after ``rstb`` rises, one division cycle;
       row ``div_release_latency`` (div bench, every corner). Figures from the clean-clone run
       of ``.ci/run`` on the drawn ring, extracted ring with the other blocks' schematics.
       Logic bench: every bring-up case checks that each release lets go of the three in the
       same time step as a ref edge.
   * - R6
     - A ring that only meets the -140 dB figure of merit gives about 12 ps of thermal jitter.
     - medium
     - The ring's own target is -146 dB at tt and 750 MHz.
     - Model bench (``signoff sim signoff/lynpll.toml model``) prints ``model.jitter_ps`` at the
       loop's bandwidth and ``jitter_bw1p5_ps`` at 1.5 MHz, with a line for each source; rows
       ``jitter``, ``jitter_stretch`` and ``fom`` at every corner, on the drawn ring's
       extraction: -154.2 dB at tt, 6.51 ps (7.33 ps at 1.5 MHz).
   * - R7
     - A relock kicks vctrl out of the window, while the model is fitted only inside it.
     - medium
     - The ring bench sweeps ``vctrl`` from 0 V to vdd in every band for the model's fit.
     - Ring bench and the model bench's ring decks sweep every band from 0 V to vdd, and the
       model's fit spans it. ``make freqstep`` (bench ``loop_freqstep``, record in Frequency
       step, Results) releases the whole top on transistors, with the drawn ring's extraction,
       from vmid at the level whose lock voltage lies farthest from it: 650 MHz in band 4 at
       ss_105C_1v71 and 450 MHz in band 0 at ff_n40C_1v89. In the run of 2026-12-23 the model's
       output-frequency trajectory was 10.9% (ss) and 7.7% (ff) off the transistors' in
       normalised rms, within the 20%. At ss the transistor loop had not settled when its
       3.74 us run ended, because ngspice's device bypass drew a false current from vband's
       high-impedance node. With bypass off (``FREQSTEP_BYPASS=0``, second attempt in
       Frequency step) the ss step settled in 2.48 us against the model's 2.62 us, and the
       model was 12.3% off.
   * - R8
     - The phase margin leaves out the detector's sampling delay.
     - medium
     - C2 is 1.6 pF, and the model includes the sampling delay.
     - ``tests/test_loop.py``: the margin of a textbook loop with a known delay. The model
       bench's ``pm_deg`` includes the detector's sampling delay at every level and corner.
   * - R9
     - Counting disabled legs makes ``leg_falling_pct`` read 50 to 100%.
     - low
     - The figure is taken over enabled legs only, from each control device's channel current.
     - ``tests/test_measure.py``: an off leg is excluded, and on-legs at 3% and 7% read 7% in
       both orders. Row ``leg_off_falling`` on the loop bench.
   * - R10
     - Power from one source misses ``vddr`` and the logic.
     - low
     - The loop deck feeds ``vddr`` from its own source, and ``power_mw`` sums every source.
       The logic's power will come from the flow.
     - Loop bench ``power_mw``, from separate ``vdd`` and ``vddr`` sources. The comparison with
       a single-source run has not been run.
   * - S1
     - Calibration counts q4 while the divider is held in reset, or with the level's p loaded,
       so every band reads 0 (or fvco/5).
     - high
     - During each count preset and the detector reset stay asserted while ``rstb`` is
       released with p = 0. The divider holds q4 while ``rstb`` is low and gives fvco/4 at
       p = 0. The rule is written in the logic description.
     - Divider bench ``q4_ratio``. Logic bench: every count, at power-up and at each level
       change, is checked to be taken with preset and detector reset held, rstb high and p = 0,
       and to read fvco/4 of the model within one count (``power_up_at_n8``,
       ``power_up_at_n15``, ``level_change``).
   * - S2
     - One short disturbance steps a good band, and the relock in the neighbour band fails and
       raises ``cal_fail``.
     - high
     - Step only when a new measurement puts the level outside the band, and towards it.
       Clear the failure count once lock is regained.
     - Logic bench: ``short_disturbance_twice`` (two 4-cycle losses in mid-band relock in the
       same band without ``cal_fail``), ``loss_steps_towards_level`` and
       ``second_failure_raises_cal_fail``; the bring-up cases ``recovery_in_band`` and
       ``recovery_with_band_step`` (band kept, or stepped by one towards the level, as the new
       counts require).
   * - S3
     - Level changes use reaches calibrated at another supply and temperature, and measuring
       the band again breaks the 4 us relock.
     - medium
     - The confirming count runs 24 cycles and moves every band's stored counts in proportion
       (supply and temperature scale all bands by about one factor), then selects the band
       again without a second count. Relock is also run with calibration at the opposite supply and temperature.
     - Model bench ``relock_us``, worst of the 56 ordered pairs with calibration at the corner
       and at the opposite supply and temperature end, through the logic on Icarus; logic bench
       ``stale_reaches_corrected`` (calibrated on a ring 15% slow, one confirming count a
       change).
   * - S4
     - The pump current's spread over temperature is left out of the bandwidth budget.
     - medium
     - ``lynpll_bias`` flattens its current over temperature. The model bench uses the
       single default pump table at every corner.
     - Bias bench ``ib_spread_pct``: 1.5 to 2.8% over -40 to 105 C at each corner. Over the
       corners ib still spans 4.49 to 5.67 uA, since every current is a voltage over a
       res_high_po resistor. The model bench takes every level's pump code from the logic's one
       default table (``rtl/lynpll_pump_table.svh``, generated by ``model/pump_table.py`` from
       the three corners' fits) and prints ``bw_mhz`` and ``pm_deg`` for each level: rows
       ``bandwidth`` and ``phase_margin`` at every corner.
   * - F1
     - Filter capacitors on vss and window levels as fractions of vdd make the ring push about
       +1.1 GHz/V with its supplies.
     - high
     - C1, C2 and the band gate's filter are referred to vddr, and the window levels are
       offsets below vddr.
     - Ring bench prints ``ring.pushing_mhz_per_v`` at the 750 MHz lock point at every corner;
       the README records it.
   * - F2
     - The band gate vband is outside the loop filter and its noise may add 5 to 11 ps.
     - high
     - vband is filtered by 1 MOhm into 41 pF (about 4 kHz) referred to vddr; the ring is held
       off for 0.25 ms while it settles; band switching is kept off the node.
     - Bias bench row ``band_kick``; model bench ``jitter_band_gate_ps`` on its own line beside
       ring thermal, ring flicker, pump, resistor, reference and detector.
   * - F3
     - The ring's 0.92 mW may need a -154 dB figure of merit at equal jitter.
     - medium
     - The ISF estimate decides. On the drawn ring's extraction the ring draws 0.96 mW from vddr
       at 750 MHz at tt, and the estimate of 36 kicks a node puts the ring's thermal jitter at
       4.16 ps at a 1.5 MHz bandwidth, under the budget's 6 ps line, which it would reach at
       about 0.46 mW. No power is added, and the margin is kept (Noise estimate, Ring power).
     - Model bench ``fom_db``, ``jitter_ps``, ``jitter_bw1p5_ring_thermal_ps`` and its note on the
       power that the 6 ps line needs, at every corner on the extracted ring.
   * - F4
     - The duty row passes by the seeds, on ph0 only.
     - high
     - The buffer's first stage senses the ring's differential crossing with devices sized for
       matching; ``buffer.duty_pct`` is the worst of the eight phases.
     - Rows ``duty_spread`` (3 sigma over 20 samples at tt) and ``duty_mismatch_corners``
       (every one of 20 samples at ss and ff).
   * - F5
     - The control legs conduct 10.5% of their peak through falling edges at ff 105 C.
     - medium
     - The ring bench prints the leg figure at both temperature ends of every corner. The control
       devices are found in the netlist by connection, so the figure is read on the extraction.
     - Row ``ring_leg_falling`` at -40 and 105 C at every corner on the extracted ring: at most
       2.85% (ss 105 C).
   * - F6
     - The loop bench set the pump code from the gain measured at its corner.
     - medium
     - The loop bench and the model bench take the code from the logic's default table, which
       ``model/pump_table.py`` generates from the three corners' fits of the extracted ring.
     - Model bench ``bw_mhz`` and ``pm_deg`` at every level and corner (1.86 to 2.71 MHz, at
       least 53.7 deg on the extracted ring); every band and level that calibration or a
       neighbour band can use is held at every corner (30 entries, none missed); loop bench note
       of the code taken from the table.
   * - F7
     - The ring's static state could stop it after a band switch or with vctrl at a rail.
     - medium
     - Start-up and disturbance kept in CI.
     - Row ``ring_start`` (20 fixed-seed samples at tt): start from en, band switches while
       running, vctrl at 0 V and at vddr, with the smallest swing and band 3's frequency
       printed beside the flag so that mismatch shows in the samples.
   * - F8
     - Preset settling over 100 ns, an unsettled loop run only noted, res_high_po at w = 1.
     - low
     - The pump's preset buffer has a class-AB output stage; the loop bench exits with an error
       when the phase error has not settled; every res_high_po is drawn at 0.35 or 1.41 um.
     - Row ``preset_settle`` (cp bench); the loop bench's exit status; the netlists in
       ``circuits/`` (read for this table). Under mismatch, where the first buffer's level pairs
       left 14 of 20 samples at tt outside 10 mV, rows ``preset_error_mismatch`` (3 sigma of 20
       samples) and ``preset_settle_mismatch`` (every sample) at tt and ss, on the presets alone
       (``cp_preset_mismatch``); ``doc/pump.md``.
   * - D1
     - Every level change rescaled all 24 stored counts with rounding, so they drifted: with the
       ring held still, the first band that cannot hold its level came after a few hundred
       random changes.
     - high
     - The calibrated counts are written by calibration alone. A change's 24-cycle count gives
       one ratio against the counted band's calibrated vmid count, from a radix-4 serial divider
       in three cycles, and the level's target is scaled by it before the comparison tree picks
       the band (doc/logic.md, Band calibration).
     - Logic bench walks, 5,000 random changes at the tt, ss and ff fits with the ring held
       still: no band that cannot hold its level (least margin 27.7 MHz at ff), and 24 of 24
       stored counts read back unchanged at each fit. The same walk on the old logic saw the
       first miss after 427, 731 and 235 changes. ``model.relock_us`` 3.02, 3.42 and 2.88 us at
       tt, ss and ff (model bench, with the logic on Icarus), as before the change.
   * - D2
     - The logic broke its 0.5 mW line and CI's time: eight multipliers of 11 by 30 bits,
       28,256 routed cells, 744 registers clocked on every reference cycle, 14.8 mW from a
       default activity, and 38.6 minutes of flow.
     - high
     - D1's design removes the multipliers. Every group of registers that holds still in lock is
       clocked through a clock gate, and q4's counter runs only during a count (doc/logic.md,
       Clock gates). The flow bench takes the power from a simulation of the routed netlist in
       lock at 750 MHz and through one level change.
     - Row ``flow_power`` (``flow.power_mw`` at most 0.5 mW at tt), the flow bench's cell count
       and wall time, and the wall time of ``.ci/run`` (doc/flow.md, README).
   * - D3
     - A recovery rewrote the counted band alone, leaving the stored counts on two scales.
     - medium
     - A recovery counts the band at vmid for 64 cycles and keeps that count's ratio as the one
       in use. It writes no stored count.
     - Logic bench ``recovery_then_uncounted_bands``: the ring slowed to 0.816 until recovery
       steps the band (ratio 1.231), then four changes, three of which count a band not counted
       since calibration, each relocking within 4 us (1.92 to 2.62 us) with every stored count
       as calibrated. ``recovery_in_band`` and ``recovery_with_band_step`` check the ratio and
       the step rule on the scaled target.
   * - D4
     - Supply ripple of a few mV near 1 MHz breaks lock, since every bench uses ideal supplies
       and the ring's pushing from its supply reaches 49 to 194 MHz/V.
     - high
     - A regulated ring supply, ``lynpll_reg``, with a bandgap reference.
     - Not built yet; stands in ``signoff/pending`` as ``supply_regulator``.
   * - D5
     - The ISF is sampled at nine phases a node and joined point to point, so the ring's
       thermal and flicker lines could be 0.4 to 1.9 of the truth.
     - high
     - Each kicked node has a deck of its own with 36 kicks from cycle 10, placed on the ring's
       measured period and read 1.2 cycles or more after each kick, and its ISF is a Fourier
       series of 2 to 12 harmonics fitted by least squares.
     - Model bench prints Γrms and Γdc of each node from all its kicks and from each half.
       ``make isf`` at tt (Noise estimate, Convergence of the schedule): a second schedule, the
       kicks twice as far apart and read later, and 200 steps a cycle give thermal and flicker
       lines within 3.1% of the bench's. pytest: a raised-cosine lobe 0.2 of a cycle wide,
       sampled at each schedule's phases, returns its rms and dc within 3%.
   * - D6
     - The noise estimate's known-answer tests restate the code's own conventions.
     - medium
     - Tests anchored on answers derived apart from the code.
     - pytest (``tests/test_noise_answers.py``): an LC tank gives L = kT / (R C² V² (2πΔf)²);
       a phase series synthesised from a known L has the jitter that the integrator gives over
       10 kHz to 25 MHz within 2%.
   * - D7
     - The static phase offset is unmeasured at pump code 0, which the default table uses, and
       reaches 44.3 ps at code 1 against a 71.5 ps lock window.
     - medium
     - The pump's PMOS steering pair is 3 um wide in place of 4, which balances the NMOS pair's
       switching charge at code 0. The worst offset falls from 47.5 to 18.1 ps at the sign-off
       corners and from 66.7 to 27.8 ps at the crossings.
     - Row ``static_offset`` on ``cp_lock.offset_ps``: at most 36 ps at every code of the
       default table (0 to 3), at vbot, vmid and vtop, at every corner; run by hand at the four
       crossings (``signoff sim benches/crossings.toml cp_lock``), 27.8 ps at most. The bench
       reads its codes from ``rtl/lynpll_pump_table.svh``, and pytest checks that it takes
       every code there.
   * - D8
     - The duty cycle is thinnest at ss 1.71 V -40 C and unmeasured at ff 1.71 V 105 C.
     - medium
     - The buffer bench holds the enabled band lines at vband through the ring's start, then
       measures once the last two cycles of ph0 agree within 0.1% of a period (the run fails
       after 24 cycles). No buffer change was needed.
     - Rows ``duty_spread`` and ``duty_mismatch_corners`` at -40 and 105 C, and
       ``duty_temperature_ends`` (the nominal duty at both ends of every corner). Worst sample
       46.12% at ss 1.71 V -40 C. Run by hand at ff 1.71 V 105 C (``signoff sim
       benches/crossings.toml buffer``), the 20 samples read 51.14 to 52.24%.
   * - D9
     - The reset test read REACH and TABLE at index 0 alone; the divider bench stops at
       1.3 GHz; wire loads sit only on r0 to r7; the pump's sweep stops below vtop at one
       crossing; the README's detector overlap is out of date.
     - low
     - The reset test reads every index, the README's overlap is the model bench's at each
       corner, and the cp bench sweeps to vtop + 0.1 V of its own bias (E6). The other points
       are not mended yet.
     - The reset test reads every REACH_INDEX (32) and TABLE_INDEX (64) through REACH_LOW,
       REACH_HIGH and TABLE_CODE (1268 checks); a copy without reset on one stored count fails
       it. The detector overlap in the README's block table comes from the model bench's
       ``pfd_overlap_ps``. The rest stands in ``signoff/pending`` as ``review_bench_reach``.
   * - D10
     - The loop bench's transistor run does not start in lock, and loop decks run with device
       bypass on.
     - low
     - The transistor run starts at a vctrl searched on the ring cut of the same netlist to
       750 MHz (two to four short runs, within 100 ppm). Device bypass is off in the ring cut,
       release, transistor and full-loop decks and in the block decks of the fits; the
       settling deck keeps it, since turning it off moved none of its rows beyond the fits'
       own shift.
     - Loop bench at every corner: ``transistor_phase_error_ui`` 0.029 (tt), 0.030 (ss) and
       0.025 (ff) over the 22 cycles, ``transistor_inwin_ok`` = 1 (the lock flag high after
       every reference edge), ``ring_search_ppm`` within 13 ppm. Bypass off against on at tt is
       recorded for the loop and ring benches (Design failures, Transistor run in lock that ran
       away at tt; README, Loop).
   * - D11
     - The model and loop benches cannot run at ss 1.71 V -40 C, where band 0 of the drawn ring
       stops above 1.664 V.
     - medium
     - A ring that keeps oscillating up to its rail in every band.
     - Not built yet; stands in ``signoff/pending`` as ``review_ss_cold_loop``.
   * - G1
     - The regulated rail closes the control window from the top, so band overlaps fall to 5
       to 18%.
     - high
     - The pump's up sink and the preset buffer work down to about 0.25 V, and the ring is
       re-centred for the rail.
     - Not built yet; stands in ``signoff/pending`` as ``supply_regulator``.
   * - G2
     - A reference of ib through res_high_po moves more than the whole dropout.
     - high
     - A bandgap of the kit's vertical PNP sets the rail.
     - Not built yet; stands in ``signoff/pending`` as ``supply_regulator``.
   * - G3
     - Decoupling alone cannot give the rejection at 1 to 3 MHz, and a slow regulator moves
       vddr through the confirming count.
     - high
     - The regulator's own loop carries the rejection, with vddr within 2 mV 150 ns after a band
       switch.
     - Not built yet; stands in ``signoff/pending`` as ``supply_regulator``.
   * - G4
     - The ripple figure left out the divider, detector and reference path on vdd.
     - medium
     - The figure is taken at ph0 with every block on vdd through its own transfer.
     - Not built yet; stands in ``signoff/pending`` as ``supply_regulator``.
   * - G5
     - With the regulator off, the bias rests its levels at vdd and forward-biases a p+ junction
       on vddr.
     - medium
     - The bias's levels rest at vddr when it is off.
     - Not built yet; stands in ``signoff/pending`` as ``supply_regulator``.
   * - E1
     - A tile calibrates once and changes level while its temperature moves. The bands narrow by
       about a quarter from 105 to -40 C while their middle moves 7 to 8%, so one ratio measured
       at a band's vmid chose band 3 with 9.6 MHz of true margin where band 4 had 55 MHz.
     - medium
     - Each stored end moves by a guard k x (1024 - ratio) / 128 before the comparison, k a
       signed two-digit entry a band and an end in a register-writable table, fitted by
       ``model/band_guard.py`` from the ring bench's band tables at -40 and 105 C; recovery
       chooses as a level change does.
     - Logic bench: blend walks (2,000 changes) and drift walks that lose lock, each corner's
       two temperature ends both ways, and the blends between the fits, printed; row
       band_choice_margin (logic.walk_margin_mhz at least 15 MHz). Icarus run /tmp/logic5:
       26.07 MHz worst, against 0.37 MHz and, in the drift walks, 40 bands that could not hold
       their level on the logic of 4ceea9d (run /tmp/before). Planted fault
       ``band_guard_held.patch``.
   * - E2
     - Each clock gate is a latch and an AND in RTL, and the flow never checks that every gate
       was inferred.
     - medium
     - The kit's integrated clock gate, sky130_fd_sc_hd__dlclkp, one instance a gate, with a
       behavioural model for Icarus.
     - Flow bench: fails unless OpenSTA reports a gating check on every gate, and prints their
       count and worst slacks.
   * - E3
     - The power simulation keeps q4 still in lock and makes one level change in 4,000 cycles.
     - low
     - q4 toggles in lock, and a second window changes level every 20 us.
     - Flow bench: flow.power_mw is the larger of the two windows' figures (row flow_power).
   * - E4
     - The logic's rules give the ratio's quantisation as 1%, where it is 2.1% at 400 MHz.
     - low
     - Correct the text and round the last quotient digit.
     - Reading of the logic's rules (Band calibration); the logic bench's ratio checks expect
       the rounded quotient.
   * - E5
     - The static offset is a matching quantity, and the row held nominal devices only. Over 20
       mismatch samples a corner the first pump read a sigma of 62 to 82 ps at code 0 (3 sigma
       -232 to +260 ps at ss), against a lock window of 60 to 133 ps, and its bench converted
       charge to time by the nominal current and read the filter from 47 ns.
     - high
     - ``cp_lock`` converts by the up and dn currents of the same run and reads the filter from
       127 ns over ten cycles. The detector's devices are four times wider, the pump's floor
       legs are cascoded and its code legs reach the switched nodes through drain switches, the
       replica's input pair and mirror are four times larger, and a dummy balances the steering
       switches' charge (``doc/pump.md``). The charge's sigma at code 0 fell from 0.6 to 0.7 fC
       to about 0.12 fC, but the row is not met yet.
     - Row ``static_offset`` on nominal devices; row ``static_offset_mismatch``
       (``cp_lock_mismatch.tile_offset_ps``, 3 sigma of 20 samples at every corner, at most
       36 ps), pending with its figure and three attempts (``doc/failures.md``). ``make offset``
       splits the spread by its sources on the worst samples and holds each corner's worst
       offset at the lock window for the lock flag.
   * - E6
     - The up and dn matching across the window holds by no row, the cp bench runs codes 6 and
       15 only, and its sweep stops below vtop at one crossing.
     - medium
     - The cp bench sweeps vctrl in a dc analysis from vbot - 0.1 V to vtop + 0.1 V at codes 0
       to 3 and 15.
     - Rows ``cp_mismatch`` and ``cp_window_var`` (at most 10%) at every corner.
   * - E7
     - Device bypass is on by default in the frequency-step bench and the loop bench's settling
       deck.
     - medium
     - Bypass off by default in both.
     - Not built yet; stands in ``signoff/pending`` as ``review_noise_duty_bypass``.
   * - E8
     - The duty rows at ss and ff ask each sample to lie within 45 to 55%, where the
       architecture asks 3 sigma.
     - low
     - 3 sigma rows at ss and ff at both temperature ends.
     - Not built yet; stands in ``signoff/pending`` as ``review_noise_duty_bypass``.
   * - E9
     - The transistor run starts phase-locked but 285 ppm fast in the top's own load.
     - low
     - Search vctrl on the top's own load, or print the start's frequency error.
     - Not built yet; stands in ``signoff/pending`` as ``review_noise_duty_bypass``.
   * - E10
     - The band lines' pass gates are left out of the noise estimate.
     - high
     - The band gate's .noise deck holds each line's switch and gate load; band lines that carry
       only filtered noise come with the ring's re-centring.
     - Not built yet; stands in ``signoff/pending`` as ``review_noise_duty_bypass`` and
       ``supply_regulator``.
   * - E11
     - The pump's noise is not folded through the detector's gating.
     - medium
     - Run its noise to several GHz and fold it with the gating's sidebands.
     - Not built yet; stands in ``signoff/pending`` as ``review_noise_duty_bypass``.
   * - E12
     - The model and loop benches do not run at the cold end of any corner.
     - medium
     - As D11.
     - Not built yet; stands in ``signoff/pending`` as ``review_ss_cold_loop``.
   * - E13
     - CI runs past its 30 minutes.
     - low
     - Aim each fault at the shortest bench whose row catches it.
     - Not built yet; stands in ``signoff/pending`` as ``review_noise_duty_bypass``. The clean-clone
       ``.ci/run`` of 7f9229f took 6919 s with every bench's time-out tripled, on a machine where
       the flow alone took 16.8 minutes.
   * - E14
     - The window's levels spread with mismatch, vbot down to 0.432 V at ss, and no row looks.
     - medium
     - A sampled row on vbot; the ring's overlap checked with the levels at their 3 sigma spread.
     - Not built yet; stands in ``signoff/pending`` as ``supply_regulator``.
   * - H1
     - The band choice's error is a bias, not the count's step, and the walks never move the
       ring enough to walk recovery.
     - high
     - A guard a band and an end, following the ratio, and walks that drift while locked.
     - As E1: the drift walks run 54 recoveries at tt and check each choice; model.relock_us
       runs every level pair through the full change (24-cycle count, three division cycles,
       eight guard cycles, the choice).
   * - H2
     - The margin row may be out of reach where the overlap is least, and committed tables stop
       being the ring's own once it is re-centred.
     - medium
     - The walks print the best band's margin, and the tables are regenerated with the ring.
     - The walks print the best band's worst margin beside the chosen one (29.37 MHz at ss,
       the least); ``make ring-tables`` writes the tables and the guard table again from a
       ring bench run, which the ring's re-centring under ``supply_regulator`` is to run.
   * - H3
     - Legs switched at their sources take charge from vband and leave off legs floating.
     - high
     - Prefer wide pass gates, read with the ISF's harmonics.
     - Not built yet; stands in ``signoff/pending`` as ``supply_regulator``.
   * - H4
     - An ideal rail hides the regulator's noise and its step after a band switch.
     - medium
     - A row on the rail's noise, and a relock that waits for the rail.
     - Not built yet; stands in ``signoff/pending`` as ``supply_regulator``.
   * - H5
     - Oscillation up to the rail reads two ways, vddr or vdd.
     - medium
     - Every vctrl from 0 V to the corner's vdd in every band.
     - Not built yet; stands in ``signoff/pending`` as ``review_ss_cold_loop``.
