===========================
Hazel-Sigma design review
===========================

1. Scope
========

The plan was reviewed before any circuit existed, and again later by a second reading of the plan
and the specification. Each finding below was worked as a concrete failing case. The plan was then
fixed, and no limit of the specification was eased. The first cut, once it had landed, was read as
netlists and run from a clean clone; that review gave findings F1 to F5. A third reading, of
revision bc06ad2, gave findings G1 to G11, and G12 was found while G10 was worked. Each finding names the bench, row or recorded
run that covers it in this project, and where it stands.

2. Findings
===========

The table below lists every finding with its failing case, severity, fix and covering test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Every OTA2 branch sampled in phase 2, so the d branch carried w[n+1] and the error branch
       read OTA2's reset level.
     - serious
     - The d term and the error term each have an fs/2 ping-pong pair in the summer.
     - Bench summer_impulse, row summer_response (impulse response 0.4, 0.5, 0.6, 0.7 after a
       ramp on w, decisions held).
     - met at every corner
   * - R2
     - Trim units with fixed top plates inject no net charge, so every code gives the same mean.
     - serious
     - Trim units are switched like Cs (shared top plate to vcmi in phase 1 and to the summing
       node in phase 2, bottom plates stepping).
     - Bench trim_step (second difference of w at codes 0, 64 and 127), rows trim_lsb and
       trim_code64.
     - met at every corner
   * - R3
     - The calibration short left the feed-forward branch on the live input, so OTA1 clipped.
     - serious
     - short gates both the bootstrapped Cs switches and the feed-forward switches off and ties
       both branches to vcm.
     - Row trim_polarity (short asserted, xin = -0.5). Recorded run ``make short-check``
       (section 3). Bench calibration: each mismatch sample's offset is simulated with the pins
       at +0.5 FS and at -0.9 FS, and the worse residual of the two searches is the figure of
       row offset_calibrated.
     - met (pins move the sampled offset by at most 3.4 uV; calibrated residual -0.26 mV at worst
       over 8 samples at tt, signoff sim of the calibration bench at revision 387b42d)
   * - R4
     - OTA1 offset and 1/f noise reach the input 4.2 times larger than at OTA1.
     - serious
     - Large OTA1 input pair, model and calibration to take the capacitor factor.
     - Bench calibration at 8 samples and three corners, rows offset_calibrated and
       offset_uncalibrated, calibration_code_min and calibration_code_max (final code in 4 to 123); model tests of the
       capacitor factor (tests/test_model.py).
     - met at tt (codes 33 to 83, signoff sim at revision 387b42d); the other corners in the
       sign-off run
   * - R5
     - OTA1 noise could not meet 25 % of kT/C with the planned load.
     - serious
     - CL,eff about 2.8 pF, gm 100 uS, large devices for 1/f noise.
     - Model bench: OTA1's in-band thermal and 1/f noise against kT/C from .noise at every
       corner; rows sndr and dynamic_range.
     - met after a redesign of OTA1 (first cut: OTA1 noise about equal to kT/C in band, SNDR
       72.0 dB at ff_hot; redesigned: SNDR at least 74.43 dB and DR at least 80.49 dB, design
       notes, section 1.21)
   * - R6
     - pfet_01v8 input pairs left the tail in triode at ss_cold.
     - serious
     - pfet_01v8_lvt input pairs in OTA1 and OTA2.
     - Bench ota_op, rows ota1_tail_headroom and ota2_tail_headroom (at least 0.1 V).
     - met at every corner (least 0.347 V and 0.387 V at ss_cold, clean-clone run of revision 3f3f941)
   * - R7
     - The loop is unstable above about 0.86 FS.
     - serious
     - MSA stated in the datasheet, clear after a run of full-scale codes.
     - ``make model-sweep`` (DC from -1.0 to +1.0 FS in 0.02 FS steps and sines to 0 dBFS); the
       logic bench steps the input from 1.0 FS back to 0.5 FS; ``make overload-check`` (section 3).
     - met (model MSA 0.82 FS DC and -1.4 dBFS sine at nominal parameters; the logic recovers;
       the transistor loop clips and stays bounded at 0.95 FS)
   * - R8
     - The calibration sinc2 saw the previous trim code.
     - serious
     - Two 1024-cycle stages cleared at every step.
     - Logic bench (cocotb around the model): offsets of +-19.5 mV, +-0.16 mV, half-step points
       and exact ties, each residual within +-0.5 mV; row logic_bench.
     - met (residuals -0.20 mV to 0.00 mV, logic bench at revision 45ce220)
   * - R9
     - Nine whole-modulator transients pushed CI past 30 minutes.
     - serious
     - Each whole-modulator transient is bounded in time points per cycle, and faults aim at
       short benches.
     - Recorded in the design notes, sections on run time and wall time.
     - met (430 s to 582 s of analysis time at 147 to 149 points a cycle, every run of the
       clean-clone run of revision 9dc54ab on eight workers, design notes, run time)
   * - R10
     - The double integrator's zeros move as the square root of any hold error or finite gain.
     - serious
     - OTA1 DC gain at least 66 dB over +-0.45 V a side, holds within 1.5 fF after extraction.
     - Bench ota1_gain, rows ota1_dc_gain and ota1_dc_gain_low_supply; drawn-core configuration,
       bench caps_transfer, goal hold_match on the extracted caps_int1.
     - met at every corner (OTA1 at least 70.8 dB, and 67.2 dB at ff_hot and 1.62 V, clean-clone run of revision 3f3f941; extracted holds within 0.16 fF of CI, drawn-core run of revision d154c8c)
   * - R11
     - OTA1's output stack lacked headroom at ss_cold with the output common mode at 0.9 V.
     - minor
     - vcm 0.8 V, vrefp 1.2 V and vrefn 0.4 V, low-overdrive output stack.
     - Bench ota1_gain at ss_cold, row ota1_dc_gain.
     - met (73.0 dB at ss_cold, clean-clone run of revision 3f3f941)
   * - S1
     - With the c and d branches open, feed-forward and noise coupling still form a first-order
       loop whose sinc2 mean meets the conversion rows, so no row of the plan sees a missing
       loop filter. The plan's timing table also gave the d pair the opposite sign.
     - serious
     - The modulator bench samples x, w, v and y in every cycle and reports the residuals of
       both loop recurrences. The d pair is crossed, so it gives d w[n-1] with d = -0.3.
     - Rows loop_w_recurrence and loop_v_recurrence on the modulator bench at every corner.
     - met at every corner (loop_w at most 1.0e-3 FS and loop_v at most 0.0053 FS, clean-clone run of revision 3f3f941)
   * - S2
     - Trim polarity was undefined, and no transistor run ever drove trim or short.
     - serious
     - A higher trim code raises the output mean (code 127 is +19.7 mV at the input).
     - Row trim_polarity: short asserted, xin = -0.5, trim 127, mean +0.0246 FS within 0.01 FS,
       typical corner.
     - met (+0.0245 FS)
   * - F1
     - Mid-rail switches nearly open at ss_cold: the shared tgate measured about 278 kohm at
       0.8 V, so the holds could not deliver w in one phase (settling 2.44 %, loop_w 0.134 FS,
       OTA1 phase-1 margin 7.6 deg at ss_cold).
     - serious
     - Low-threshold gates: tgate (nfet_01v8_lvt 4/0.15, pfet_01v8_lvt 8/0.35) on the holds, the
       Cs DAC and the short; tgate_small (1/0.15, 2/0.35) on the CMFB, summer branches, output
       reset and clear; bootstrapped input switches, drawn.
     - Bench switches, rows tgate_ron, tgate_small_ron, nswitch_ron and bootstrap_ron at every
       corner; drawn-core goal input_switch_ron; rows settling, ota1_stability and
       loop_w_recurrence at ss_cold. Off-leakage at ff_hot in hand runs (design notes).
     - met at every corner (at ss_cold tgate 3.41 kohm, tgate_small 16.8 kohm, nswitch 5.24 kohm, bootstrapped switch 0.312 kohm, settling 0.0044 %, OTA1 86.5 deg, loop_w 6.5e-4 FS, clean-clone run of revision 3f3f941)
   * - F2
     - OTA1 at 60 dB leaves the SQNR on the edge of its budget, and hold mismatch moves it by
       several dB.
     - serious
     - OTA1 redesigned to at least 66 dB over +-0.45 V a side and run in the modulator; holds
       drawn common-centroid and checked extracted.
     - Rows ota1_dc_gain and ota1_dc_gain_low_supply; drawn-core goals ota1_dc_gain and
       hold_match; the model bench reads OTA1's gain curve and the extracted capacitors of each
       corner, and tests/test_model.py checks the SQNR at gains of 500 and 1000.
     - circuit part met (70.8 dB at worst, holds within 0.16 fF); the model moves less than
       0.3 dB between gains of 1000 and 6000 at tt, so noise, not gain, sets the sndr row; the
       redesigned OTA1 keeps at least 72.0 dB over the swing
   * - F3
     - KLU refuses the noise analysis that the model needs.
     - moderate
     - The model bench's noise run sets the sparse solver and checks itself against a
       resistor's 4kTR.
     - Model bench: its noise deck sets the sparse solver and checks two 10 kohm resistors
       against 4kT x 5 kohm in the same run, failing beyond 0.5 %.
     - met (check error 3.5e-7 at every corner)
   * - F4
     - No mismatch had been sampled.
     - serious
     - Fixed-seed runs with samples = 8 on the integrator offset, the comparator thresholds and
       the trim step; the kit's mismatch models checked for capacitor and resistor mismatch
       (design notes, mismatch in the kit's models).
     - Rows offset_sampled, comparator_threshold and trim_lsb_sampled, each sample printed.
     - met (at tt over 8 samples: offset -5.94 mV to +9.27 mV, thresholds -6.0 mV to +7.0 mV, trim step 298.5 uV to 300.0 uV, clean-clone run of revision 3f3f941)
   * - F5
     - Latch loads sized for the simulator hide a simulator setting.
     - minor
     - The comparator and clock-generator netlists say plainly that the 100 fF loads serve
       ngspice's charge tolerance; the decision time is measured.
     - Row comparator_decision (slack of the decision at 1 mV overdrive against the start of
       phase 2) at every corner.
     - met (slack at least 11.0 ns (ff_hot), 20.1 ns at ss_cold, clean-clone run of revision 3f3f941)
   * - G1
     - The model's capacitor mismatch was read as 0.028 divided by the square root of the area,
       six times the coefficient that the model used, so sndr and dynamic_range were expected to
       miss at ff_hot.
     - serious
     - The model draws every capacitor with the sigma of the kit's expression for its units,
       checks it against 200 kit units of each size in the same run, and takes sndr and dr_db as
       the worst of eight named capacitor seeds.
     - Model bench at every corner: the MIM check (stops outside the 99.9 % chi-square band),
       rows sndr and dynamic_range; tests/test_model.py and tests/test_bench_model.py pin the
       seeds, the kit's term and the ratios.
     - met (the kit's files give 4.7e-3, not 0.028, design notes 6; worst of 8 seeds 74.49 dB and
       80.56 dB at ff_hot, design notes 8.1)
   * - G2
     - The loop and operating-point benches ran on hand copies of integrator1, the summer and
       OTA1's tail.
     - serious
     - The loop benches instantiate integrator1 and the summer with a probe of the bench's own;
       the operating-point bench reads the IP's devices; a test fails on any copy.
     - Benches ota1_loop, ota2_loop and ota_op at every corner; the copy test of tests/ with its
       planted case.
     - met (OTA1 at least 79.46 deg, 84.69 deg common mode; OTA2 at least 81.20 deg, 69.11 deg
       common mode; signoff sim at the three corners, revision 63bf74a, design notes 8.5)
   * - G3
     - The start-up row read the bench's clear at a fixed cycle.
     - serious
     - Clock from the supply ramp, clear at 90 % of the supply, common-mode settling and the
       first cycle of the recurrences from interpolated waveforms.
     - Bench startup, row startup, at every corner; tests/test_measure.py with a synthetic tail
       after clear.
     - met (23.59 us, 22.62 us and 19.62 us against 50 us, design notes 8.2)
   * - G4
     - The hold row compared each hold with its own side's CI without coupling, and
       caps_int1 has no full dummy ring.
     - serious
     - Signed ratios with coupling as rows and as the model's ratios; dummy ring, centroids and
       a placement check with the redrawn array.
     - Drawn-core bench caps_transfer, rows hold_ch1_match, hold_ch2_match and hold_pair_match.
     - rows met (design notes 8.3); the drawing and its placement check are open
   * - G5
     - The integrator's offset at code 64 read -0.84 mV at tt after the OTA1 redraw.
     - serious
     - The row named for what it measures and read once the start-up has settled; mirrored
       lanes with the redrawn OTA1.
     - Bench trim_step, row integrator_offset, at every corner.
     - row met (-0.023 mV at tt, design notes 8.4); the lane mirroring is open
   * - G6
     - The trim reaches +18.78 mV and -19.08 mV at tt, short of the +-20 mV range.
     - moderate
     - A range row from codes 0 and 127; trim units resized.
     - Bench trim_step, rows trim_range_high and trim_range_low, at every corner.
     - open (missed at every corner, in the pending list)
   * - G7
     - The one-sided CMFB case was deleted, and the OTA1 fault edits the layout script alone.
     - moderate
     - The CMFB case restored on the drawn CMFB; faults that change schematic and layout alike.
     - Planted faults of signoff/hazel.toml.
     - open
   * - G8
     - Figures labelled with the wrong source, a stale core picture, wrong sizing comments.
     - minor
     - Labels that follow each figure, a new picture, comments that say what the circuit does.
     - Datasheet and doc/core.png.
     - open
   * - G9
     - The logic bench could be filtered by the caller's environment and lacked cases.
     - moderate
     - The bench's own environment and test count, new cases, a status flag, a centred search.
     - Logic bench, row logic_bench.
     - open
   * - G10
     - The clean-clone ``.ci/run`` of revision bc06ad2 took 52 minutes on eight workers and 288
       CPU-minutes, so a two-core machine would pass the 120 minutes that a CI run may take.
     - serious
     - Cheaper decks with the same figures (step control of the whole-modulator and start-up
       decks, records that end after the last cycle read, coarse and fine comparator ramps,
       shorter approaches in the gain decks, the offset deck at 20 ns, no trim run in the model
       bench), each recorded with its figures before and after.
     - Design notes, where the time goes: the run-folder table of a clean-clone ``.ci/run`` and
       its user time; a two-worker run.
     - open (171 CPU-minutes and 27 minutes on eight workers at revision d983785, and
       144 CPU-minutes and 23 minutes at revision 8a9d765, against 150 CPU-minutes and
       30 minutes; 139 CPU-minutes and 74 minutes on two cores; 481 CPU-minutes and 73 minutes
       for 8a9d765 on a slower machine of the same kind; 202 CPU-minutes and 34 minutes at
       revision e069597 after the corrected measurements; one transient for the four calibration
       cases tried and not kept, design notes 4.2; in the pending list)
   * - G11
     - DR is referred to a 0 dBFS sine that the loop cannot take.
     - minor
     - DR stays referred to 0 dBFS, as the reference paper relates DR and SNDR; the model bench
       also prints DR referred to the MSA of each seed and the datasheet states both.
     - Model bench, figures dr_msa_db and msa_dbfs at every corner.
     - met (DR at the MSA 78.99 dB at ff_hot, design notes 8.1)
   * - G12
     - The calibration and trim_step decks read w in cycles 4 to 9 after the clear, where its
       second difference still decays: at tt sample 1 the window reads an offset of -1.48 mV
       and the settled loop about -0.54 mV.
     - serious
     - One deck reads code 64 from cycle 10 after the power-up, then codes 64, 0 and 127 each
       after a clear, and reports what the start-up leaves in the first read.
     - Bench trim_step (figure d2w_startup_mv) and the calibration bench, at every corner.
     - met (the start-up leaves 0.011 mV to 0.018 mV, design notes 8.4)
   * - G13
     - At ff transistors, 85 C and 1.98 V with resistors and capacitors high, a crossing where
       the whole-modulator bench had never run, the loop rows missed (loop_v 0.536 FS) because
       the loosened step control let the comparator's output latch flip in one step.
     - moderate
     - The circuit is not at fault: with the kit's default tolerances every row is met there.
       The sign-off decks keep their settings, guarded by the loop rows at every corner.
     - ``make crossings``, which now runs the modulator bench; scratch runs with the default
       tolerances (design notes 1.23).
     - open for the crossings target (its modulator and start-up rows at that crossing are in
       the pending list); met at the sign-off corners
   * - G14
     - The settling bench steps 2.25 cycles after clear, while OTA1's output common mode still
       reads 0.93 V to 0.98 V at the sign-off corners.
     - moderate
     - Step after start-up; not done yet.
     - Clean-clone run of revision 98754ca.
     - open

3. Recorded runs
================

The calibration short was checked outside CI with ``make short-check`` at the typical corner.
With short asserted and the pins at xin = +0.5, the sinc2 mean was 0.0000 FS, and the plain run
at xin = 0 also gave 0.0000 FS, so the difference is within the 0.001 FS that the finding asks
for. Both runs use the same deck as the modulator bench. The finding's calibration part (pins at
+0.5 FS and -0.9 FS during the search) waits for the calibration bench.

The check was run again at revision bc06ad2, on the doubled OTA1. The shorted run at xin = +0.5
gave a sinc2 mean of -0.00049 FS and the plain run at xin = 0 gave -0.00043 FS, a difference of
-6.1e-5 FS, one step of the sinc2. The target stopped after the shorted run, because ``signoff
sim`` exits non-zero when that run's loop rows miss (their residuals take x from the pins, which
short disconnects). The reference run and the comparison were then run with the target's own
commands, and the target now goes on past the shorted run's exit status.

The model sweep of R7 was run with ``make model-sweep`` on the parameters that the model bench
measured at each corner (model-bench runs of revisions d1e7ad4 and 764cf08): DC inputs from -1.0
to +1.0 FS in 0.02 FS steps and sines up to 0 dBFS. The loop stays bounded, with OTA1 never at its
limit, up to 0.82 FS DC at tt and ss_cold and 0.80 FS at ff_hot, and for sines up to -1.5 dBFS,
-1.4 dBFS and -1.5 dBFS. The datasheet states 0.80 FS and -1.5 dBFS as the MSA.

The whole modulator was run once past its maximum stable amplitude with ``make overload-check``
(modulator bench at xin = +0.95, typical corner, revision ffe57e4). Over the 256-cycle record the
sinc2 mean was 0.9636 FS, 0.0136 FS above the input, and the loop residuals rose to 0.117 FS for
w and 0.044 FS for v, against 0.02, because OTA1 clipped. The transistor loop stayed bounded
over the 277 cycles of the run, so the run shows a clipped, not a diverged, loop.

The cases S1 and S2 came from the second reading of the plan. The plan's timing table gave the
d pair as -d w[n-1]; the summer crosses the pair, so it gives d w[n-1] with d = -0.3, and the
summer_impulse bench would show the opposite sign as h2 = 1.1 in place of 0.5.
