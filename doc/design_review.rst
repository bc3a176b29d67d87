===========================
Hazel-Sigma design review
===========================

1. Scope
========

The plan was reviewed before any circuit existed, and again later by a second reading of the plan
and the specification. Each finding below was worked as a concrete failing case. The plan was then
fixed, and no limit of the specification was eased. Each finding names the bench, row or recorded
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
       (section 3). Calibration bench not built yet.
     - circuit part met, calibration part pending
   * - R4
     - OTA1 offset and 1/f noise reach the input 4.2 times larger than at OTA1.
     - serious
     - Large OTA1 input pair, model and calibration to take the capacitor factor.
     - Calibration bench (not built yet).
     - pending
   * - R5
     - OTA1 noise could not meet 25 % of kT/C with the planned load.
     - serious
     - CL,eff about 2.8 pF, gm 100 uS, large devices for 1/f noise.
     - Model bench (not built yet).
     - pending
   * - R6
     - pfet_01v8 input pairs left the tail in triode at ss_cold.
     - serious
     - pfet_01v8_lvt input pairs in OTA1 and OTA2.
     - Bench ota_op, rows ota1_tail_headroom and ota2_tail_headroom (at least 0.1 V).
     - met at every corner (0.38 V at ss_cold)
   * - R7
     - The loop is unstable above about 0.86 FS.
     - serious
     - MSA stated in the datasheet, clear after a run of full-scale codes.
     - Model sweep and logic bench (not built yet).
     - pending
   * - R8
     - The calibration sinc2 saw the previous trim code.
     - serious
     - Two 1024-cycle stages cleared at every step.
     - Logic bench (not built yet).
     - pending
   * - R9
     - Nine whole-modulator transients pushed CI past 30 minutes.
     - serious
     - Each whole-modulator transient is bounded in time points per cycle, and faults aim at
       short benches.
     - Recorded in the design notes, sections on run time and wall time.
     - pending, runs take 422 s to 725 s in the CI run
   * - R10
     - The double integrator's zeros move as the square root of any hold error or finite gain.
     - serious
     - OTA1 DC gain at least 66 dB over +-0.45 V a side, holds within 1.5 fF after extraction.
     - Bench ota1_gain, row ota1_dc_gain. Extracted ratios come with the layout.
     - pending, 59.4 dB to 60.9 dB
   * - R11
     - OTA1's output stack lacked headroom at ss_cold with the output common mode at 0.9 V.
     - minor
     - vcm 0.8 V, vrefp 1.2 V and vrefn 0.4 V, low-overdrive output stack.
     - Bench ota1_gain at ss_cold, row ota1_dc_gain.
     - pending, 60.9 dB at ss_cold
   * - S1
     - With the c and d branches open, feed-forward and noise coupling still form a first-order
       loop whose sinc2 mean meets the conversion rows, so no row of the plan sees a missing
       loop filter. The plan's timing table also gave the d pair the opposite sign.
     - serious
     - The modulator bench samples x, w, v and y in every cycle and reports the residuals of
       both loop recurrences. The d pair is crossed, so it gives d w[n-1] with d = -0.3.
     - Rows loop_w_recurrence and loop_v_recurrence on the modulator bench at every corner.
     - loop_v met, loop_w pending at ss_cold and ff_hot
   * - S2
     - Trim polarity was undefined, and no transistor run ever drove trim or short.
     - serious
     - A higher trim code raises the output mean (code 127 is +19.7 mV at the input).
     - Row trim_polarity: short asserted, xin = -0.5, trim 127, mean +0.0246 FS within 0.01 FS,
       typical corner.
     - met (+0.0245 FS)

3. Recorded runs
================

The calibration short was checked outside CI with ``make short-check`` at the typical corner.
With short asserted and the pins at xin = +0.5, the sinc2 mean was 0.0000 FS, and the plain run
at xin = 0 also gave 0.0000 FS, so the difference is within the 0.001 FS that the finding asks
for. Both runs use the same deck as the modulator bench. The finding's calibration part (pins at
+0.5 FS and -0.9 FS during the search) waits for the calibration bench.

The cases S1 and S2 came from the second reading of the plan. The plan's timing table gave the
d pair as -d w[n-1]; the summer crosses the pair, so it gives d w[n-1] with d = -0.3, and the
summer_impulse bench would show the opposite sign as h2 = 1.1 in place of 0.5.
