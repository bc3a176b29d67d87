=========================
Hazel-Sigma design notes
=========================

1. Design failures
==================

Each failure met while the first cut was brought up is recorded below with its cause and fix.
The runs were made with the modulator bench and hand copies of it at the typical corner.

1.1 Comparator decisions against the sign of their input
--------------------------------------------------------

In the first whole-modulator runs the quantizer returned +1 for inputs well below the upper
threshold, and the loop ran to the rails. The StrongARM latch nodes carry only a few femtofarads,
so their charge stayed below ngspice's charge tolerance and the trapezoidal step went straight
through the regeneration. The comparator now loads each latch output with 100 fF, and every
transient runs with Gear integration (signoff configuration, spice options).

1.2 The y-level capacitor moved during the decision
----------------------------------------------------

OTA2's y-level capacitor first returned to vcm on the early phase, at the strobe. Its step reached
the comparator inputs while they regenerated and shifted the thresholds by up to 0.4 V. The top
plate of that capacitor now leaves the summing node on the early phase, and the decoder gates the
levels with the late phase 1, so the bottom plate moves only after the top plate is open.

1.3 The fs/2 enable toggled twice in some cycles
------------------------------------------------

The Ch2 hold pair then delivered w[n] in place of w[n-1], so w grew as 2w[n] plus the input
(also seen in the trim_step bench, whose second difference tripled). The enable came from a
sky130_fd_sc_hd__dfxtp_1 whose master latch flipped under a 1 ns simulator step after large
switching events, although neither its clock nor its data moved. The same happened to a pair of
nand latches until they were loaded with 100 fF each. The enable is now made of two static nand
latches, a master that takes the inverse of e in phase 2 and a slave that copies it in the gaps,
with 100 fF on each latch node. The enable now changes between phase 2 and phase 1, so the phase-2
gates of the pair (p2a, p2b) take the opposite polarity of e.

1.4 Slow common-mode start-up at ff_hot
---------------------------------------

With the CMFB refresh capacitors cut from 100 fF to 15 fF, to lighten the switched load on the
OTA outputs, the start-up bench took 68.7 us at ff_hot, against 50 us. OTA1's outputs sat at the
supply for about 35 us after the ramp, and the holds, sampling that wrong common mode, pulled
the summing nodes below ground. The CMFB-controlled sinks (w 100 um, l 4 um, twice) put about
6.5 pF on the cmfb node, so a 15 fF refresh moved the node by well under 1 % of its error each
phase. In a copy, sinks of w 50 um, l 2 um cut the start-up to 35.5 us, and sinks of l 1 um moved
the output common mode by 60 mV. A later trial with 12 of OTA1's 18 uA on the fixed sinks
integrated only 14 mV of a 0.53 V step in the settling bench; that trial was not analysed
further. The first-cut sizes, with refresh capacitors equal to the sense capacitors, were
restored for this landing.

1.5 The OTA1 loop bench found no operating point at ss_cold
------------------------------------------------------------

The loop bench holds OTA1's DC point with linear servos on the summing nodes and the cmfb node.
At ss_cold Newton left them in a solution with the rails crossed, gmin and source stepping both
failed, and the crossing measures found nothing. The servos now saturate (tanh), and the bench
gives figures at every corner. At ss_cold it shows OTA1's phase-1 loop crossing at 39 MHz with
7.6 deg of margin, which is an open miss of the first cut.

1.6 Transmission gates nearly open at ss_cold
---------------------------------------------

The shared tgate (nfet 1/0.15, pfet 2/0.15) has an on-resistance of about 278 kohm at 0.8 V at
ss_cold and 1.62 V, against about 4.6 kohm at tt, measured by hand with a 1 mV drop. Both devices
are near threshold there. The holds then cannot sample w in one phase, OTA1 sees almost none of
its phase-1 load and crosses at 20 MHz to 39 MHz, and the settling, loop_w_recurrence and OTA1
phase-margin rows miss at ss_cold. The gates were moved to low-threshold devices. The tgate cell is now nfet_01v8_lvt 4/0.15 with
pfet_01v8_lvt 8/0.35 (0.35 um is the shortest lvt PMOS) and serves the holds, the Cs DAC and the
calibration short. It measures at most 3.4 kohm over 0.4 V to 1.2 V at ss_cold in the switches
bench. A small gate, tgate_small (1/0.15 and 2/0.35, at most 16.8 kohm), serves the CMFB, the
summer branches, the output reset and the clear. With them the settling bench gave 1.2e-5 % at
ss_cold, the OTA1 loop bench 80.1 deg in phase 1 at ss_cold (crossing at 6.1 MHz), and one
modulator run at ss_cold and xin = +0.25 gave a loop_w residual of 1.6e-4 FS rms (schematic,
before the core was drawn). The off-leakage of every switch at ff_hot moves a held voltage by
less than 0.03 mV over 1 us in hand runs.

1.7 Hold error tied to track position
-------------------------------------

In the first drawn capacitor array the holds came out up to 1.1 fF larger than CI. The metal5
top-plate track nearest a unit's edge coupled to that unit's own bottom-plate strip. A vss
metal4 strip over that region and a reordered track table brought the worst extracted hold error
to -0.16 fF (hazel_core configuration, caps_transfer bench, tt).

1.8 Trim offset from unequal routing of the two sides
-----------------------------------------------------

The first extracted integrator gave a second difference of -1.38 mV at trim code 64 (trim_step
bench, tt), against the 1 mV of row trim_code64, falling as the loop settled after clear. The
outer buses and the track order loaded the two summing nodes differently by up to 9 fF, so the
common-mode settling after clear leaked into the differential signal. A vss line between every
two buses and mirrored track orders on the two halves brought the difference to 1.7 fF or less,
and the second difference to -0.20 mV.

1.9 Bootstrapped switch resistance from its gate wiring
-------------------------------------------------------

Full-width tracks put about 15 fF on the boosted nodes against the 170 fF boost capacitor, and
the extracted switch measured 358 ohm at ss_cold. Tracks cut to their connections and a new
device order gave 315 ohm with unchanged sizes (switch_ron bench, extracted).

1.10 Metal4 over each capacitor unit in the extraction
------------------------------------------------------

Magic extracts about 21 fF (4.3 %) of metal4-over-metal3 capacitance inside each 0.5 pF unit, in
parallel with the MIM device, which the kit's model of the device probably already holds. Ratios
inside caps_int1 do not move, but the trim step, whose units are not drawn, reads 4.6 % smaller
against the extracted CI (296.2 uV against 310.5 uV at tt, within its row). Every sign-off figure
keeps the extracted values as Magic gives them, which is the conservative side for the trim.

1.11 The OTA1 gain bench read the CMFB's load, not the gain
-----------------------------------------------------------

The first gain bench ran OTA1 open loop with the CMFB clocked. There the refresh capacitors act
as a switched-capacitor resistor of about 9 Mohm on each output, which the integrator never sees
at the end of a phase, because each refresh settles within it. The first-cut OTA1 read 60.5 dB at
tt in that bench, and 70.7 dB when the loop is closed through CI (hand runs). The ota1_gain bench
now closes the loop through 1.5 pF from each output to the opposite gate, drives the gates
through 10 Mohm, and reads the gain against the gate difference, over the same +-0.9 V window,
from discharged nodes and with the CMFB clocked.

1.12 OTA1 unstable with CI alone in feedback
--------------------------------------------

With the holds and the summer branch switched off its outputs, the first-cut OTA1 crossed at
24 MHz to 32 MHz with 12 deg to 16 deg of margin at every corner (hand runs of the phase-1
loop). Its second pole sits at the folding node and was set mostly by the gate of the L 4 NMOS
cascode. Cascodes of L 2 and a 0.9 pF MIM capacitor on each output give at least 65.8 deg in the
same hand runs. The output capacitors were first 1.2 pF, which left the extracted integrator
with 0.013 % settling error at tt, and 0.9 pF gives 0.0042 %.

1.13 OTA1 gain at the swing ends
--------------------------------

The lowest gain over the swing comes at ff_hot with the output at 0.35 V, where the NMOS
cascode and the sinks have about 0.17 V each, only about 5.5 thermal voltages at 85 C. A longer
channel does not help there, and scaling every current together does not change the gain. The
gain came from a small cascode-branch current (4.4 uA) against the 11 uA input share, an input
pair of L 2, and a low-density cascode. The worst corner now reads 70.6 dB.

1.14 Comparator thresholds spread under mismatch
------------------------------------------------

The first fixed-seed run of the comparator bench (tt, 8 samples) put the thresholds between
-37 mV and +26 mV, and 6 of the 16 missed the +-20 mV row. The preamplifier's lvt PMOS diode and
cross-coupled loads (1/1 and 0.7/1) carry the kit's largest threshold mismatch coefficient, and
about half of their error reached the input. res_high_po loads of about 510 kohm replace them,
the input pairs grow to 8/1.5, the latch devices to 2/0.5 and 1/0.3, and the preamplifier output
capacitors to 100 fF. The spread fell to -8 mV to +10 mV over 8 samples at each corner, and the
decision at 1 mV overdrive takes 7.3 ns at worst (ss_cold). The quantizer now loads OTA2's outputs
with 53 fF to 65 fF a side, which the OTA2 loop bench carries.

1.15 The OTA2 loop bench lost its operating point at a crossing
---------------------------------------------------------------

At ff transistors, 85 C and 1.62 V the OTA2 loop bench found a DC point with the loop gain at
-48 dB at 1 kHz, so no crossing and no figure, while the summer_impulse bench met its row at the
same crossing. The bench's linear servos had let Newton settle with the outputs at a rail, as in
section 1.5 for OTA1. Its servos now saturate (tanh) like OTA1's, which gives 82.1 deg there and
the same figures as before at tt, ss_cold and ff_hot. The case is kept as the row
ota2_stability_low_supply.

1.16 The ping-pong enable changed while phase 2 was still falling
-----------------------------------------------------------------

With OTA1 and its CMFB extracted, the modulator bench at ff_hot and xin = +0.25 gave loop_w and
loop_v residuals of 0.0545 FS and 0.0625 FS rms, against 0.02, while every other corner and
input stayed at 0.012 FS or less. The residuals came from cycles 229 to 231 of the record, near
489 us, and a copy of the deck that also wrote the clock generator's nodes showed two causes.

The first is in the circuit. The slave of the fs/2 enable latch copies the master as soon as the
gap between the phases opens, and the gap is the NOR of the late phases, so e moves about 1.5 ns
after ph2 crosses half the supply. The phase-2 gates p2a and p2b were ph2 AND e, which leaves the
idle member of the Ch2 pair only that margin. The phase-2 gates now take e2, a copy of e made by
a static nand latch that is open only in phase 1, so their enable never moves while ph2 is high.
The phase-1 gates keep e, which settles more than 10 ns before ph1 rises at ff_hot.

The second is in the simulation. At 488.33 us ngspice reached a clock edge after a step of
172 ns and crossed the whole phase-2 edge in two steps of 2.4 ns and 4.9 ns. The gate nodes,
whose charge lies below the charge tolerance, took their new values at once, while ph2, heavily
loaded, lagged, so e fell while ph2 still read 1.98 V and p2a rose to 1.95 V for one step. With
e2 alone the xin = +0.25 run read 4.5e-4 FS, but the xin = -0.5 run showed the same event at the
same cycles (0.0120 FS, within the row only by chance). The modulator bench now holds the step to
period/32 (61 ns). Copies of the deck at ff_hot then read 4.0e-4 FS for loop_w at both inputs,
with 215 and 217 points a cycle and 633 s and 654 s of analysis time, four runs side by side,
against 190 to 203 points and 616 s to 663 s before.

1.17 Extraction renamed the devices that the operating-point bench read
-------------------------------------------------------------------------

The ota_op bench read the tail's V_DSAT and the input pair's transconductance through the
hierarchical device names of the schematic. Once OTA1 was simulated as extracted, those names
no longer existed, and the two tail-headroom rows gave no value at any corner in the CI run. The
bench now builds a replica of the tail, with the same size, whose terminals follow the extracted
OTA1's nodes through voltage-controlled sources, and reads the replica. On the schematic at
ss_cold the replica gave the same V_DSAT as the device itself (0.0974 V, a hand
run with ``signoff sim ... --schematic``). The bench also printed the input pairs'
transconductance, the bias current, the folding-node voltages and the load drops, which fed no row; they were
dropped, with the replica of the input device that the extracted OTA1 would have needed.

1.18 The planted fault stopped applying
---------------------------------------

The summer's branches moved from tgate to tgate_small with the low-threshold switches, and the
planted fault's patch still named tgate in its context lines. In the CI run the patch failed,
which the fault check reports as an error. The patch was rebased on the current summer, and it
still swaps the same two d-pair connections.

1.19 Drawing OTA1 and its CMFB
------------------------------

The helper run that drew OTA1 and its CMFB reported these faults on the way to zero DRC errors
and an LVS match; their fixes are in the layout scripts. Vias centred on pins off the
manufacturing grid came out too small, so every pin is now put on the grid (layout helpers,
strip and finger positions). The CMFB's MIM capacitors broke the spacing to the next column's
bottom plate, so each column is 10.4 um wide and keeps 1.34 um between them. OTA1's output
capacitors needed their own metal4 strap to the output risers, placed between the cascode-drain
and pair-gate tracks. The drawn-core configuration first had no entry for tgate_small, which is
drawn inside the CMFB; it is now listed with no layout of its own.

1.20 The operating-point bench found a dead bias at ss_cold
------------------------------------------------------------

With the replica of section 1.17 the ota_op bench met its rows at tt, but in the clean-clone
run of revision 0a46e6c it gave no value at ss_cold and ff_hot. At ss_cold Newton settled with
the CMFB node of OTA1 at -1.6 V, ibias at -0.72 V and no current in either OTA, so the bench's
own operating-point check refused the figures; at ff_hot the operating point did not converge.
Removing the replicas changed nothing, so they were not the cause. The common-mode servo that
holds the CMFB node in this bench was a linear source, vbn plus ten times the output
common-mode error, with no bound. It is now clamped to 0.3 V to 1.2 V, which gives 0.717 V,
0.347 V and 1.070 V of OTA1 tail headroom at tt, ss_cold and ff_hot (signoff sim of ota_op,
revision 1efe9ac). A tanh servo of the same gain, tried first on copies of the deck, lost the
operating point at tt.

1.21 OTA1's noise is four times its budget
------------------------------------------

The first model bench runs (signoff sim of the model bench at tt, ss_cold and ff_hot, revisions
d1e7ad4 and 764cf08 of the model-bench work) gave SNDR at -6 dBFS of 72.8 dB, 74.3 dB and
72.0 dB and DR of 78.9 dB, 80.5 dB and 78.0 dB, so both rows miss at tt and ff_hot. The .noise
run puts OTA1's input-referred white density at 1.53e-15 V2/Hz at tt, which over the phase-2
noise bandwidth of 2.45 MHz is 3.75e-9 V2 a sample. In band and referred to the input through
the capacitor factor of 4.21 that is 1.04e-9 V2 of thermal and 0.83e-9 V2 of 1/f noise, against
1.05e-9 V2 of kT/C, where the plan allowed 0.35e-9 V2 and 0.2e-9 V2. A per-device noise summary
at 100 kHz gave about 87 % of OTA1's output noise to the folding sinks, which carry 15.4 uA
against the input pair's 11 uA and have a larger gm than the pair. On the tt parameters the model
gives 77.6 dB with kT/C alone and 74.7 dB with OTA1's white and 1/f noise both halved, and it
changes by less than 0.3 dB for OTA1 gains between 1000 and 6000, so gain is not the limit.

A per-device .noise run of the phase-2 set-up gave the old folding sinks about 77 % of OTA1's
thermal noise and the input pair about 17 %, with 312 uS of sink gm against 161 uS in the pair.
The sinks' gm per microampere is set by the bias reference's density at vbn, so resizing them
alone does not lower it. OTA1 was therefore doubled with its load: tail 200/2 at 41 uA, input pair
240/2 at 20.4 uA a side (300 uS), fixed sinks 320/8 in a row of their own (longer for 1/f),
cascodes and loads twice as wide, and 3.9 pF of MIM on each output in place of 0.9 pF. The
noise bandwidth stays near 2.3 MHz, so the sampled noise falls with the density. The CMFB sinks
stay 80/4, because at L 8 they put about 45 pF on the cmfb node, which the 100 fF refresh could
no longer move, and the trim bench found OTA1's outputs at the supply. The table below compares
the model bench before and after (signoff sim of the model bench, the redesign at revision
e146863 of its branch, merged as 9edd592).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold after
     - ff_hot after
   * - White density (V2/Hz)
     - 1.53e-15
     - 8.22e-16
     - 4.84e-16
     - 1.16e-15
   * - In-band thermal, input-referred (V2)
     - 1.04e-9
     - 0.50e-9
     - 0.32e-9
     - 0.70e-9
   * - In-band 1/f, input-referred (V2)
     - 0.83e-9
     - 0.30e-9
     - 0.23e-9
     - 0.36e-9
   * - kT/C in band (V2)
     - 1.05e-9
     - 1.05e-9
     - 0.72e-9
     - 1.41e-9
   * - SNDR at -6 dBFS (dB)
     - 72.83
     - 75.43
     - 76.93
     - 74.43
   * - DR (dB)
     - 78.92
     - 81.49
     - 82.93
     - 80.49

The rows meet their limits at every corner, with 0.4 dB of margin at ff_hot. The cost is power
(156.7 uW at tt, so the 150 uW stretch row is missed), OTA1's area (28,025 um2 from 10,420 um2),
slower settling (0.029 % at tt against 0.1 %) and a slower recovery after clear, which moves the
trim_code64 figure from about -0.09 mV to about -0.84 mV against its 1 mV limit. Every other
transistor row holds at the three corners in the same runs, and the drawn-core configuration
passes with the new layout.

1.22 The planted model fault stopped the model bench
----------------------------------------------------

OTA1 is simulated as extracted, so a slip in its schematic never reaches a bench. The planted
model fault is therefore a patch to the layout script, which ties the NMOS cascode gates to vbn
and drops OTA1's gain to about 40. The model bench then stops, because the trim_step deck of the
broken integrator gives a trim step of -9.2 uV, which the model's parameter check refuses. With
the design trim step put in by hand the same parameters give 53.3 dB. A fault that stops its bench
is not a catch, and the sndr row then missed at tt and ff_hot without any fault.

With the quieter OTA1 of section 1.21 met, the planted fault was redrawn for the new layout
script. It ties the NMOS cascode gates to cmfb, the gate net of the common-mode sinks in the row
below, in place of vbnc. The CMFB loop holds cmfb about 0.15 V under vbnc, so the cascodes pull
the folding nodes to about 50 mV, the sinks enter triode and OTA1's gain falls to about 200 at
every corner, while the integrator still works. Tying the gates to vbp broke the bias at ss_cold,
and the PMOS cascodes on vbp or one load finger past its cascode left gains of 4,100 to 4,700,
which the row does not see. On a patched copy the model bench gave SNDR of 65.8 dB, 65.2 dB and
66.7 dB at tt, ss_cold and ff_hot (signoff sim of the model bench at revision 9dc54ab with the
patch applied), with trim steps of 219 uV to 287 uV that the model accepts.

1.23 The step control flipped the comparator's output latch at a crossing
------------------------------------------------------------------------

The whole-modulator bench had never run at a crossing of the ranges. At ff transistors, 85 C and
1.98 V with resistors and capacitors high (ff_hot_passives_high) it gave w swinging to +-1.9 FS,
recurrence residuals of 0.158 FS and 0.465 FS (loop_w, loop_v) at xin = +0.25 and 0.296 FS and
0.536 FS at xin = -0.5 against 0.02 FS, a conversion error of -0.0108 FS, which the sinc2 mean
still met, and 230.7 uW (signoff sim of benches/crossings.toml at revision ede82ea). The w
recurrence held wherever OTA1 did not clip, and the v recurrence missed by one decision level in
about a fifth of the cycles, so the summer's DAC term took a decision that the quantizer had not
made.

With one passive high at a time in a scratch configuration, capacitors high alone met the rows
and resistors high alone missed at xin = -0.5. A 21-cycle copy of the deck that also wrote the
comparator's nodes at that corner showed the cause. When the strobe fell, the upper comparator's
SR latch went from q low and qb high to q high and qb low between two written points 1.6 ns
apart, with q rising while qb, an input of q's NOR gate, was still high, which the gate cannot do. The
summer's DAC term passes the latch output while ph1 is high, so it applied +1 for a cycle that
the quantizer had decided as 0. The same copy with the kit's default trtol and chgtol, and
device bypass kept, had no such cycle, and with bypass off and the loosened pair kept it still
had three. So the loosened truncation-error control of the modulator and start-up decks (section
3) let the step cross the latch's hold in one step at this corner, and the circuit is not at
fault.

With the kit's default trtol and chgtol the whole-modulator bench meets every row at that
crossing: loop_w 0.0010 FS and 0.0014 FS, loop_v 0.0044 FS and 0.0051 FS, conversion errors of
-0.0002 FS and -0.0010 FS, trim polarity +0.0240 FS and 175.8 uW, at 213 to 216 points a cycle
against 86. The start-up bench gives 39.96 us there, set by OTA1's input common mode (signoff sim
of a scratch copy of each deck with only the options line changed, revision ede82ea). The
sign-off decks keep the loosened pair, because at the sign-off corners the loop rows, which fail
on such a flip, are met in every run, and the kit's defaults would cost about 2.5 times the
points a cycle. The crossings target runs the decks as they are, so the modulator and start-up
rows at ff_hot_passives_high stand in the pending list as misses of the bench.

2. Range crossings
==================

``make crossings`` runs each block's shortest bench once at four crossings of the specification's
ranges that the sign-off corners leave out, through the configuration benches/crossings.toml,
which CI does not run. The crossings are ss transistors at -40 C and 1.98 V (ss_cold_high_supply),
ff transistors at 85 C and 1.62 V (ff_hot_low_supply), ss transistors at -40 C and 1.62 V with
resistors and capacitors low (ss_cold_passives_low), and ff transistors at 85 C and 1.98 V with
them high (ff_hot_passives_high). The figures below come from one run of every bench of the
target at revision 1efe9ac, each crossing on one worker in a clean clone, with OTA1, its CMFB,
caps_int1 and the bootstrapped switches extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Row (unit)
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - tgate_ron (kohm)
     - 0.962
     - 0.997
     - 3.41
     - 0.529
   * - tgate_small_ron (kohm)
     - 4.60
     - 4.29
     - 16.8
     - 2.26
   * - nswitch_ron (kohm)
     - 1.25
     - 2.78
     - 5.24
     - 1.26
   * - bootstrap_ron (kohm)
     - 0.208
     - 0.347
     - 0.350
     - 0.239
   * - ota1_tail_headroom, ota2_tail_headroom (V)
     - 0.704, 0.744
     - 0.713, 0.754
     - 0.347, 0.387
     - 1.070, 1.111
   * - ota1_dc_gain (dB)
     - 74.6
     - 67.2
     - 73.0
     - 70.8
   * - ota1_stability, ota1_cm_stability (deg)
     - 83.5, 83.3
     - 82.9, 84.3
     - 85.3, 83.8
     - 83.4, 83.6
   * - ota2_stability, ota2_cm_stability (deg)
     - 83.0, 64.4
     - 82.4, 66.1
     - 82.4, 64.5
     - 83.3, 65.1
   * - settling (%)
     - 0.0017
     - 0.0089
     - 0.00047
     - 0.034
   * - trim_lsb (uV), trim_code64 (mV)
     - 310.6, -0.07
     - 285.7, -0.17
     - 285.2, -0.26
     - 311.6, -0.05
   * - summer_response
     - 0.0048
     - 0.0082
     - 0.0080
     - 0.0048
   * - comparator_decision, slack (ns)
     - 18.4
     - 9.9
     - 10.6
     - 20.1
   * - startup (us)
     - 12.1
     - 8.2
     - 17.9
     - 8.2

Every row is met at every crossing. The OTA2 loop bench once gave no figure at
ff_hot_low_supply (section 1.15), and its figures above come from the mended bench. That case and
the lowest OTA1 gain, also at ff_hot_low_supply, are kept as rows at ff_hot with vdd = 1.62 V.
The trim step comes within 1.6 % of its lower limit at the two low-capacitance, low-supply or
cold crossings, mostly because of the extraction count of section 1.10.

The target was run again at revision bc06ad2, on the doubled OTA1 of section 1.21, in a checkout
of that revision on one to two workers while other runs shared the machine (``make crossings``,
41 minutes of wall time). The figures are given below.

.. list-table::
   :header-rows: 1

   * - Row (unit)
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - tgate_ron (kohm)
     - 0.962
     - 0.997
     - 3.41
     - 0.529
   * - tgate_small_ron (kohm)
     - 4.60
     - 4.29
     - 16.8
     - 2.26
   * - nswitch_ron (kohm)
     - 1.25
     - 2.78
     - 5.24
     - 1.26
   * - bootstrap_ron (kohm)
     - 0.208
     - 0.347
     - 0.350
     - 0.239
   * - ota1_tail_headroom, ota2_tail_headroom (V)
     - 0.704, 0.744
     - 0.713, 0.754
     - 0.347, 0.387
     - 1.070, 1.111
   * - ota1_dc_gain (dB)
     - 75.4
     - 67.3
     - 73.7
     - 71.8
   * - ota1_stability, ota1_cm_stability (deg)
     - 79.8, 84.8
     - 79.3, 84.6
     - 80.4, 85.2
     - 80.0, 84.3
   * - ota2_stability, ota2_cm_stability (deg)
     - 83.0, 64.4
     - 82.4, 66.1
     - 82.4, 64.5
     - 83.3, 65.1
   * - settling (%)
     - 0.0092
     - 5.22 (missed)
     - 0.0020
     - 0.123 (missed)
   * - trim_lsb (uV), trim_code64 (mV)
     - 309.7, -0.61
     - 294.2, -1.00 (missed)
     - 285.4, -1.37 (missed)
     - 309.7, -0.48
   * - summer_response
     - 0.0048
     - 0.0082
     - 0.0080
     - 0.0048
   * - comparator_decision, slack (ns)
     - 18.4
     - 9.9
     - 10.6
     - 20.1
   * - startup (us)
     - 12.1
     - 17.9
     - 17.9
     - 12.1

Three figures miss at two crossings, and all three come from the doubled OTA1. At ff transistors,
85 C and 1.62 V the settling bench steps its input while OTA1's output common mode is still coming
down from the supply, where the CMFB left it after power-up: it reads about 1.0 V at the step
against 0.8 V, so the upper output reaches 1.14 V of the 1.62 V supply and settles over microseconds
rather than nanoseconds (5.22 %). With resistors and capacitors high at ff, 85 C and 1.98 V the
common mode is settled, but the larger capacitors slow the differential settling to 0.123 % at
800 ns, where it reaches 0.1 % after about 900 ns. The integrator's offset at the code that injects
nothing (trim_code64) is the systematic offset of the redrawn OTA1 of finding G5 in the design
review, and it passes 1 mV at the two low-supply crossings (-1.00 mV and -1.37 mV). The three misses
stood in the pending list until the OTA1 redesign of the noise and mismatch budget, which must
meet them at these crossings. The two offset misses were later traced to the read window, and the
settled read meets them (section 8.4).

The 5.22 % at ff, 85 C and 1.62 V was read before start-up had ended, so it is a start-up figure
and not a settling miss.

The start-up bench of section 8.2 and the whole-modulator bench were then run at the crossings
(signoff sim of benches/crossings.toml, one crossing at a time, revision ede82ea). The start-up
row reads 18.98 us, 20.52 us and 25.13 us at ss_cold_high_supply, ff_hot_low_supply and
ss_cold_passives_low, with OTA1's input common mode last to settle at each. At
ff_hot_passives_high the start-up bench gave no figure and the whole-modulator bench missed its
loop rows, both from the decks' step control (section 1.23). With the kit's default tolerances
they read 39.96 us and meet every row. The modulator bench is now one of the target's benches.

3. Run time
===========

The whole-modulator transient covers 277.5 clock cycles (20 cycles of start-up, 256 cycles of
record and the margins), with its step held to period/32 (section 1.16). The table below gives
its accepted time points per cycle and the analysis time that ngspice reported, for the seven
runs of the clean-clone ``signoff run signoff/hazel.toml -j 8`` of revision 0a46e6c, in which
the eight workers were busy for most of the run. OTA1, its CMFB, caps_int1 and the input
switches were extracted in every run.

.. list-table::
   :header-rows: 1

   * - Corner, input
     - Points per cycle
     - Analysis time (s)
   * - tt, +0.25
     - 221.6
     - 752
   * - tt, -0.5
     - 224.5
     - 763
   * - ss_cold, +0.25
     - 211.4
     - 782
   * - ss_cold, -0.5
     - 214.9
     - 790
   * - ff_hot, +0.25
     - 214.8
     - 706
   * - ff_hot, -0.5
     - 217.4
     - 686
   * - tt, short, code 127
     - 226.4
     - 778

Quieter runs of the same deck at ff_hot took 616 s alone (before the step limit, 190 points a
cycle) and 633 s and 654 s with four runs side by side (with it, 215 and 217 points). Every run
is over the 600 s of one ngspice thread that the plan allows, by 3 % to 32 %, so the run-time
fix of the design review stays open in the pending list. The previous revision, with only
caps_int1 and the switches extracted, took 592 s to 725 s at 168 to 182 points a cycle; the
extracted OTA1 and CMFB and the step limit account for the rise.

The modulator bench now sets ngspice's device bypass, which skips the evaluation of a device
whose terminals have not moved. Two copies of the ff_hot, xin = +0.25 deck run side by side on
a busy machine took 761 s without it and 562 s with it. The loop_w residual rose from 4.0e-4 FS
to 1.0e-3 FS (largest cycle 0.0028 FS), numerical noise spread over the record with no single
event, and the conversion error from 6e-5 FS to 1.8e-4 FS, both far inside their rows. At
ss_cold and xin = -0.5 the bench with bypass still took 741 s with three other runs on the
machine (signoff sim of revision 3f3f941), so bypass does not bring every corner within 600 s.

The clean-clone run of revision 3f3f941 on two workers, with bypass and no other run on the
machine for most of it, gives the quietest figures of the bench:

.. list-table::
   :header-rows: 1

   * - Corner, input
     - Points per cycle
     - Analysis time (s)
   * - tt, +0.25
     - 222.1
     - 666
   * - tt, -0.5
     - 225.0
     - 700
   * - ss_cold, +0.25
     - 213.1
     - 703
   * - ss_cold, -0.5
     - 215.8
     - 715
   * - ff_hot, +0.25
     - 216.9
     - 559
   * - ff_hot, -0.5
     - 219.1
     - 565
   * - tt, short, code 127
     - 226.4
     - 571

The ff_hot runs and the trim polarity run are within 600 s; the four runs at tt and ss_cold are
over it by 11 % to 19 %. In the ss_cold run with bypass, two thirds of the analysis time went into
loading the devices (498 s of 741 s, 482,124 Newton iterations over 82,622 time points of which
22,734 were rejected), so a shorter run needs fewer devices or fewer iterations, not a faster
solver. The run-time fix stays open in the pending list.

The iteration counts of that run showed where the time went. Raising ngspice's Newton limit
(itl4 = 20) changed nothing, so every rejected point was rejected by the truncation-error
control and none by a failed Newton solution. The modulator bench now sets trtol = 14, twice its
default, so the step grows faster between clock edges, while the period/32 step limit still
holds the edges themselves. Five copies of the ss_cold, xin = +0.25 deck at revision 4f7ba34 ran
side by side with `signoff sim` (one thread each, other runs on the machine), with the figures
below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Points per cycle
     - Newton iterations
     - Rejected points
     - Analysis time (s)
     - loop_w residual (FS)
   * - default (twice)
     - 215.4
     - 469,248
     - 22,282
     - 566, 598
     - 6.3e-4
   * - itl4 = 20
     - 215.4
     - 469,248
     - 22,282
     - 576
     - 6.3e-4
   * - trtol = 10
     - 174.9
     - 385,075
     - 17,718
     - 488
     - 5.9e-4
   * - trtol = 14
     - 146.6
     - 331,520
     - 14,231
     - 410
     - 5.3e-4
   * - trtol = 20
     - 124.9
     - 308,414
     - 11,610
     - 369
     - 5.6e-4

The sinc2 mean moved by at most one step of the sinc2 (6.1e-5 FS), the power by 0.05 % and the
trim polarity mean by at most 1.2e-4 FS, so the step control costs no accuracy that a row can see. At
ff_hot, trtol = 10 took 404 s with a loop_w residual of 7.9e-4 FS. At tt, revision ffe57e4 with
trtol = 14 took 447 s and 472 s for xin = +0.95 and the trim polarity case, on a busy machine
(``make overload-check``).

The clean-clone ``.ci/run`` of revision 9dc54ab, with the quieter OTA1 of section 1.21 and eight
workers busy for the whole run, gives the figures below for the modulator bench. The agreement
bench's own whole-modulator run took 424 s, 470 s and 413 s of wall time at tt, ss_cold and
ff_hot in the same run.

.. list-table::
   :header-rows: 1

   * - Corner, input
     - Points per cycle
     - Analysis time (s)
   * - tt, +0.25
     - 147.4
     - 495
   * - tt, -0.5
     - 148.0
     - 532
   * - ss_cold, +0.25
     - 147.4
     - 582
   * - ss_cold, -0.5
     - 148.1
     - 581
   * - ff_hot, +0.25
     - 148.5
     - 493
   * - ff_hot, -0.5
     - 148.7
     - 440
   * - tt, short, code 127
     - 146.9
     - 430

Every whole-modulator run is within the 600 s of one ngspice thread, at under half the 330
points a cycle that the plan allows, so the run-time fix of the design review is met, after two
recorded attempts (device bypass, then the step control).

The offset deck, which the calibration bench runs four times for each mismatch sample, and the
trim_step deck hold ngspice to 5 ns steps. In a calibration run at tt 70 % of the time points were
those steps and the rest came at the clock edges, where the clock generator's gates forced steps
down to 0.006 ns. Single runs on one tt sample (revision bc06ad2, two runs side by side on a busy
machine) gave the figures below against the 5 ns deck, which read the sample's offset at -1.493 mV
and its trim step at 297.51 uV.

.. list-table::
   :header-rows: 1

   * - Setting
     - Newton iterations
     - CPU time (s)
     - Offset, +0.5 FS (mV)
     - Trim step (uV)
   * - step 20 ns
     - 81,022
     - 114
     - -1.482
     - 297.43
   * - step 20 ns, trtol = 14
     - 58,004
     - 88
     - -1.479
     - 297.41
   * - step 20 ns, trtol = 14, bypass
     - 57,441
     - 72
     - -2.309
     - 311.08
   * - step 50 ns, trtol = 40
     - 26,370
     - 42
     - -1.479
     - 296.83
   * - step 50 ns, trtol = 20, chgtol = 1e-13
     - 28,563
     - 61
     - -1.476
     - 297.51

Device bypass moved the offset by 0.8 mV. The longer steps looked harmless on that sample but not
on others. With the step held to 50 ns, trtol = 20 and chgtol = 1e-13, sample 4 of the eight at tt
read 0.041 mV against 0.449 mV and 300.75 uV against 298.33 uV. At 5 ns with trtol = 20 and chgtol
= 1e-13, sample 8 moved by 0.10 mV, though each option alone moved it by 0.02 mV or less. At 5 ns
with trtol = 20 alone the eight samples at tt moved by 0.06 mV at most and their trim steps by 0.5
uV at most, but the two samples at ff_hot read -0.207 mV against -0.502 mV and 2.067 mV against
1.770 mV (signoff sim of the calibration bench, eight samples at tt and two at ss_cold and ff_hot,
against the same decks without the option).

In the trim_step deck at tt, steps of 10 ns, 20 ns and 50 ns moved the code-64 second difference
from -0.841 mV to between -0.770 mV and -0.818 mV, against a tenth of its row's margin of 0.013 mV,
because the common mode of w took another course after the clear. At 5 ns, trtol = 20 moved it by
0.023 mV at tt and 0.013 mV at ff_hot (signoff sim of trim_step at the three corners). A run with
reltol = 1e-4 read -0.841 mV and 298.14 uV, and one with the step held to 4 ns read -0.842 mV, so
the 5 ns figures are the settled ones and the trim_step deck keeps its 5 ns step and default
tolerances. Both figures read the first cycles after the clear, where the step control changes the
course that the loop takes.

The offset deck's step was then held to 20 ns with default tolerances, the setting of the table
above that moved its sample least, and the calibration bench was run on all 24 samples both ways.
The 5 ns figures at tt come from a run of the bench at revision bc06ad2, and those at ss_cold and
ff_hot from a run of revision 3c58523 side by side with the 20 ns run on the same, fully loaded
machine (signoff sim of the calibration bench with eight samples, four workers each). The two
revisions read the same figures, as the next paragraph shows. The table below gives the largest
change over each corner's eight samples, and each sampled row's figure before and after.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Offset before trim, largest change (mV)
     - 0.011
     - 0.012
     - 0.087
   * - Trim step, largest change (uV)
     - 0.08
     - 0.10
     - 0.34
   * - offset_sampled, largest magnitude (mV)
     - -3.011 to -3.015
     - -2.831 to -2.829
     - 3.147 to 3.168
   * - trim_lsb_sampled, lowest (uV)
     - 297.08 to 297.08
     - 309.16 to 309.24
     - 290.82 to 290.75
   * - calibration_code_min, calibration_code_max
     - 61, 74 to 61, 74
     - 61, 73 to 61, 73
     - 53, 73 to 53, 73
   * - offset_calibrated, worst residual (mV)
     - -0.294 to -0.292
     - -0.278 to -0.285
     - -0.282 to -0.275
   * - Seconds a sample (run folders)
     - 119 (20 ns only)
     - 167 to 101
     - 129 to 90

Every row's figure moved by less than a tenth of its margin (0.02 mV for the residual, 0.9 mV for
the offset and 0.95 uV for the trim step), so the offset deck now takes 20 ns steps. Two samples
changed a final code, because their offsets sat within 0.01 mV of a code boundary: at tt sample 1
the +0.5 FS search ended at 68 in place of 69 and at ff_hot sample 2 the -0.9 FS search at 57 in
place of 58, each residual moving by one step. In the 5 ns runs the same two samples already ended
at different codes for the two pin settings, because the pins move the sampled offset by up to
0.016 mV of numerical noise.

4. Sign-off wall time
=====================

The clean-clone ``signoff run signoff/hazel.toml -j 8`` of revision 0a46e6c took 1415 s of wall
time (spec 1391 s, faults 23 s), with no other run on the machine. The trim polarity row's
modulator run started only 613 s into it, behind the short benches, and ended last; the row now
comes first among the project's rows so that its run starts earlier. ``signoff run
signoff/hazel_core.toml -j 3`` of revision d154c8c took 92 s.

The clean-clone ``signoff run signoff/hazel.toml -j 2`` of revision 3f3f941 took 4160 s of wall
time on two workers (spec 4111 s, faults 47 s) and ended SIGNOFF OPEN. For the first 13 minutes
one hand run of the modulator deck shared the machine; otherwise it ran alone. The run was
made in a clone of the same tree committed before the commit message was reworded, so its
files are those of revision 3f3f941. The eight-worker wall time of this revision is that of
the final clean-clone ``.ci/run``, which the closing note of the issue records.

The clean-clone ``.ci/run`` of revision 3bc9f03, with the model, calibration, agreement, logic
and flow benches, took 52 minutes of wall time on eight workers (spec 2177 s, faults 797 s, the
drawn-core configuration about 2.5 minutes) and 300 CPU-minutes. That is over the 30 minutes that
the specification aims at. The 24 calibration runs (about 2.6 minutes each), the three agreement
runs (11 to 12 minutes each) and the OTA1 fault's three model-bench runs take most of it.

4.1 Where the time goes
-----------------------

A CI run may take 120 minutes, and a later machine may have two cores, so the whole ``.ci/run``
must stay within 150 CPU-minutes of user time. The table below gives, for each bench, its runs in
one sign-off and their seconds, before and after the changes of this section. The figures before
are single runs of revision bc06ad2 at tt (``signoff sim`` with three to five other runs on the
machine) times the number of runs. The figures after are the sums over the run folders of the
clean-clone ``.ci/run`` of revision d983785 on eight workers (``make run-time``), where every
run shared the machine with seven others.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Before, a run (s)
     - Before, in all (min)
     - After, a run (s)
     - After, in all (min)
   * - calibration
     - 24
     - 178
     - 71.2
     - 160
     - 63.9
   * - modulator
     - 7
     - 356 to 412
     - 47.1
     - 339
     - 39.5
   * - agreement
     - 3
     - 578
     - 28.9
     - 453
     - 22.7
   * - model, and the OTA1 fault's reruns
     - 3 + 3
     - 246
     - 24.6
     - 146, 118
     - 13.2
   * - trim_step
     - 3
     - 109
     - 5.5
     - 166
     - 8.3
   * - comparator (8 samples at tt, nominal at every corner)
     - 11
     - 57 to 72
     - 12.1
     - 38
     - 7.0
   * - ota1_gain
     - 4
     - 71 to 74
     - 4.8
     - 75
     - 5.0
   * - startup
     - 3
     - 165
     - 8.3
     - 58
     - 2.9
   * - settling, ota1_loop, ota2_loop, summer_impulse (and its fault), switches, ota_op
     - 22
     - 2 to 42
     - 6.7
     - 2 to 62
     - 8.5
   * - flow, logic (and its fault)
     - 3
     - 139, 18
     - 2.9
     - 187, 26, 20
     - 3.9
   * - drawn core (signoff/hazel_core.toml)
     -
     -
     - 4.0
     -
     - 3.3

The whole ``.ci/run`` of revision d983785 took 27 minutes 2 seconds of wall time and 10,261 s
(171 CPU-minutes) of user time, with SIGNOFF PASS on both configurations (spec 1304 s and faults
239 s for signoff/hazel.toml). The 288 CPU-minutes of revision bc06ad2 came from the clean-clone
run recorded in section 4. Every run took longer in the full sign-off than alone: the calibration
samples took 160 s against 90 s to 119 s with eight calibration runs on the machine, and the
modulator runs 339 s against about 220 s with seven modulator runs side by side. So the sign-off
is still 21 CPU-minutes over its bound, and the 150 CPU-minutes are not met yet.

The clean-clone ``.ci/run`` of revision f53495b (the same decks and benches as d983785) was run
with the process held to two cores (``taskset -c 0,1``, so ``make test`` took two workers). It
took 1 hour 14 minutes of wall time and 8,313 s (139 CPU-minutes) of user time, with SIGNOFF PASS
on both configurations (spec 3892 s and faults 385 s for signoff/hazel.toml, spec 146 s for the
drawn core). From its 14th to its 27th minute a four-worker calibration run shared the machine
on four of the other cores. With two workers the calibration samples took 120 s and the modulator runs 221 s
a run, so the same work costs about a fifth less CPU time on two workers than on eight.

The changes, each with its figures before and after in section 3 or in the deck's comment:

- The whole-modulator and start-up decks take trtol = 20 and chgtol = 1e-13, and the start-up
  deck the modulator bench's period/32 step limit (section 3).
- The offset and trim_step decks stop just after the clock edge that completes cycle 9, the
  last cycle that their figures read, in place of 1.5 cycles later. The figures are the same to
  the last digit (calibration samples 1 and 2 at tt, trim_step at tt).
- The offset deck holds its step to 20 ns in place of 5 ns (section 3).
- The comparator deck finds each threshold with a coarse ramp of 6 mV a cycle and measures it
  with a fine one of 1 mV a cycle on the old ramp's grid, the coarse ramp at a 200 ns step limit,
  and a mismatch sample skips the decision-time run, which only the nominal run's row reads. The
  thresholds and the decision slack read the same to 0.0003 mV and 0.01 ns at the three corners.
- The gain decks (benches/model/ota_gain.sp and benches/ota1_gain.sp) approach their ramps in
  fewer whole cycles, so every read falls at the same clock phase and ramp value. The gain
  figures and the model's SNDR and DR read the same to 0.0014 dB at the three corners.
- The model bench no longer runs the trim_step deck. SNDR and DR are taken at code 64, where the
  trim injects nothing, so the design step stands in, as in the agreement bench.

Tried and not kept: a period/16 step limit in the modulator deck (4 % fewer Newton iterations),
abstol = 1e-10 with vntol = 1e-5 on top of the kept options (2 % fewer on average, 2.5 % more at
ss_cold, and the ff_hot error at +0.25 moved from -6.1e-5 FS to +3.7e-4 FS), a 200 ns step limit
or a faster ramp in the gain decks and device bypass in them (sections of the deck comments), and
the offset deck options of section 3. A 50 ns step in the offset deck with default tolerances
(24 samples, revision f53495b with that one line changed) read ff_hot sample 4's offset at the
-0.9 FS pins 2.16 mV off and its trim step 16.5 uV off, and saved no time that two runs side by
side could show. In the model, SNDR at ff_hot moves by more than 0.04 dB for a
1e-4 change of the gain curve or 0.01 mV of a threshold, so a bench that feeds the model can only
change where its parameters stay the same.

The clean-clone ``.ci/run`` of revision 8a9d765 on eight workers, with the same decks and
benches as d983785 but for two dropped echo lines of the comparator deck, took 23 minutes
10 seconds of wall time and 8,654 s (144 CPU-minutes) of user time, with SIGNOFF PASS on both
configurations. A clean-clone run of the same revision on a slower machine of the same kind took
73 minutes and 481 CPU-minutes. The 150 CPU-minutes therefore hold on the faster machine alone,
and with no margin, so the bound stays open in the pending list.

The clean-clone ``.ci/run`` of revision e069597, after the corrected measurements of section 8,
took 34 minutes 5 seconds of wall time and 12,132 s (202 CPU-minutes) of user time on eight
workers, with SIGNOFF OPEN on signoff/hazel.toml (only the two trim range rows of the pending
list missed) and SIGNOFF PASS on the drawn core. The table below gives its run folders
(``make run-time``), 11,972 s in all.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds in all
     - Largest run (s)
   * - calibration
     - 24
     - 3759
     - 186
   * - modulator
     - 7
     - 2196
     - 342
   * - agreement
     - 3
     - 1476
     - 527
   * - model, and the OTA1 fault's reruns
     - 3 + 3
     - 795 + 739
     - 273
   * - trim_step
     - 3
     - 581
     - 203
   * - comparator
     - 11
     - 542
     - 69
   * - ota2_loop, ota1_loop
     - 4 + 3
     - 432 + 255
     - 124
   * - ota1_gain
     - 4
     - 412
     - 109
   * - flow, logic and its fault
     - 3
     - 191 + 35 + 32
     - 191
   * - settling, startup, summer_impulse and its fault, switches, ota_op
     - 18
     - 528
     - 68

Against d983785 the model bench and its fault reruns grew from 13.2 to 25.6 CPU-minutes, because
SNDR and DR are now the worst of eight capacitor seeds and each seed's sine MSA takes about 8 s
of the model's 9 s, and the loop benches grew by about 9 CPU-minutes, because they now simulate
integrator1, the summer and the quantizer in place of hand copies (section 8.5). The decks that did
not change took 10 % to 40 % longer than in the run of d983785 (ota1_gain 412 s against 300 s,
comparator 542 s against 420 s), so part of the rise is the machine. The bound stays open in the
pending list.

4.2 One transient for the four calibration cases
------------------------------------------------

Each calibration sample runs four transients of 10 cycles after a 2 us start, each read in
cycles 4 to 9 after the clear: the offset at code 64 with the pins at +0.5 FS and at -0.9 FS,
then codes 0 and 127. A structural cut was tried that runs the four cases in one transient of
31 cycles, the first case read as before and each later case read in its own window of six
cycles, after its pins and code change in phase 2 of the cycle ahead of one spare cycle. On tt
samples 1 and 2 (``signoff sim`` of the calibration bench, two samples, the same machine and
load), the results were as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Four transients
     - One transient
   * - Offset at +0.5 FS, samples 1 and 2 (mV)
     - -1.482, 0.710
     - -1.482, 0.710
   * - Offset at -0.9 FS, samples 1 and 2 (mV)
     - -1.480, 0.711
     - -0.539, 1.742
   * - Trim step, samples 1 and 2 (uV)
     - 297.43, 298.19
     - 301.53, 302.25
   * - Newton iterations, sample 1
     - 71,474
     - 52,495
   * - Analysis time, sample 1 (s)
     - 102
     - 99

The first case read the same to the last digit, as it must. The -0.9 FS case moved by 1.03 mV,
fifty times the tenth of the residual's margin, and the step by 4 uV, so the cut was not kept.
It also saved no CPU time that the machine could show, because the later cycles take more
iterations a point while w moves across OTA1's swing.

The offset's move is not the pins'. A 31-cycle run of tt sample 1 at +0.5 FS and code 64 alone
shows the second difference of w still decaying through the read window, at -1.78, -1.06,
-0.68 and -0.45 mV in cycles 5 to 8, and holding at -0.36 mV (with a +-0.05 mV alternation
from the ping-pong pair) from cycle 9 on. Cycles 4 to 9 therefore read about -1.48 mV where
the settled loop gives about -0.54 mV. The offset rows and the trim_step bench's code-64 figure
read the same window, so part of what they report is the start-up after the clear, not the
integrator's offset. The trim step, a difference of two runs with the same start-up, is much
less affected. The design review lists this as finding G12.

5. Planted faults
=================

The planted circuit fault wires the summer's d pair to its own side, a sign slip on d. In the
clean-clone run of revision 0a46e6c it moved the impulse error of the summer_impulse bench to
1.75 to 1.83 at the three corners, against 0.05, and was caught by row summer_response. A CMFB
that senses outp twice was tried first. With refresh capacitors equal to the sense capacitors,
the trim_step bench read 310.7 uV a step at tt and 298.1 uV at ff_hot, both within the row, and
370.0 uV at ss_cold, a miss, because the CMFB holds outp and the loop still integrates through
outn. That slip is caught at one corner only, and it is not the planted fault.

The planted layout fault types one Ch1 unit of the n side as ch1p in caps_int1's unit plan, so
Ch1 p gets four units and Ch1 n two. The drawn-core configuration rebuilds the layout with the
patch applied (make layout) and LVS catches it.

The planted logic fault flips the sign of the search's bit decision in rtl/hazel_cal.sv. By hand
on a copy at revision 45ce220 the logic bench counted 40 failures, every search running to code 0
or 127, and the row logic_bench catches it. The planted model fault ties OTA1's NMOS cascode gates
to cmfb in the layout script (section 1.22) and is caught by row sndr. In the clean-clone
``.ci/run`` of revision 3bc9f03 the three faults of signoff/hazel.toml were caught in 797 s and
the layout fault of signoff/hazel_core.toml in 5 s.

6. Mismatch in the kit's models
===============================

A mismatch sample of the sign-off runs sets MC_MM_SWITCH in the kit's continuous models. Each
cap_mim_m3_1 instance then takes its own Gaussian draw of relative sigma 4.7e-3 divided by the
square root of its area in um2, which is 0.03 % for a 0.5 pF unit, and each res_high_po instance a
draw of 2.06e-2 divided by the square root of w times l, 0.38 % for a 1 um by 29.6 um divider
segment. A hand deck with three equal units of each at one seed gave capacitors within 0.04 % and
resistors within 0.35 % of each other, so the samples do carry local mismatch of both. The
kit's separate process-variation library moves all MIM capacitors together through one
parameter, but the sign-off samples do not use it. The model takes its capacitor mismatch from
the same coefficient.

The second design review read the term as 0.028 divided by the square root of the area, 0.179 %
for a 0.5 pF unit. That was not reproduced. The files that the sign-off header includes set
sw_mm_cmim to 4.7e-3 and mismatch_factor to 1 in every corner section, and the model bench's
check of 200 units of each size at one seed measured 0.0306 % (tt) and 0.0308 % (ff_hot) for the
15.66 um unit against 0.0297 % and 0.0299 % from the kit's expression, and 0.125 % and 0.128 % for
the 3.8 um trim unit against 0.119 % and 0.122 % (section 8.1).

7. Simulation conventions
=========================

Every MOSFET of the project's own subcircuits carries its drain and source areas and perimeters.
The sky130_fd_sc_hd cells of clkgen, dac_decoder, trim_dac and the comparator latch are simulated
as the kit's netlist ships them, which gives no junction areas, so their junction loads are
missing from every run. Every transient runs with Gear integration and the KLU solver, because
the trapezoidal rule stepped through latch regeneration (section 1.1).

8. Corrected measurements
=========================

The second design review found rows that measured a hand copy of a block or the bench itself
rather than the IP, and a model whose capacitor mismatch it read as six times below the kit's.
Each row whose measurement changed is listed below with its figures before and after, at tt,
ss_cold and ff_hot. The figures before are those of the sign-off run of revision 3bc9f03, which
the datasheet and the README gave, and for the sampled rows at ff_hot those of the 20 ns run of
section 3 (revision 3c58523). The figures after come from ``signoff sim`` of each bench at
one corner, at the revisions named in the sections that follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
     - Status
   * - sndr (dB)
     - 75.43, 76.93, 74.43 (one capacitor seed)
     - 75.42, 76.98, 74.49 (worst of 8 seeds)
     - met
   * - dynamic_range (dB)
     - 81.49, 82.93, 80.49 (one capacitor seed)
     - 81.71, 82.99, 80.56 (worst of 8 seeds)
     - met
   * - startup (us)
     - 16.0, 16.0, 16.0
     - 23.59, 22.62, 19.62
     - met
   * - trim_code64, now integrator_offset (mV)
     - -0.84, -0.80, -0.87
     - -0.023, -0.009, -0.046
     - met
   * - trim_lsb (uV)
     - 298.1, 309.5, 295.0
     - 298.2, 310.1, 286.0
     - met
   * - trim_range_high and trim_range_low (mV), new
     - none
     - +18.79 and -19.08, +19.54 and -19.84, +18.02 and -18.30
     - pending
   * - hold_match, now three rows (fF)
     - -0.15, -0.16, -0.15 (same-side CI, no coupling)
     - Ch1 -0.70, Ch2 -0.22, Ch2a against Ch2b -0.30 at tt
     - met at tt
   * - offset_sampled at ff_hot, largest magnitude (mV)
     - 3.168
     - 1.765
     - met
   * - trim_lsb_sampled at ff_hot, lowest (uV)
     - 290.75
     - 285.46
     - met
   * - offset_calibrated at ff_hot, worst (mV)
     - -0.275
     - -0.263 (signoff sim of the calibration bench at revision e0d260b, 8 samples)
     - met

8.1 The model on the kit's capacitor mismatch
---------------------------------------------

The model draws every capacitor of each side with its own relative sigma, which the model bench
computes from the kit's expression for cap_mim_m3_1 and the units that circuits/ give that
capacitor, so that a 1.5 pF hold of three units takes 0.017 % and a 31.25 fF trim unit 0.12 %.
In the same run the bench draws 200 units of the array's size and 200 of the trim unit's at one
seed with the kit's mismatch switch on, and it stops unless each measured sigma lies in the
99.9 % chi-square band of its sample count around the model's value (0.84 to 1.17 times it). The
figures are in section 6, and they agree with the coefficient that the model used before, so the
six-fold gap of the review (finding G1) does not exist in this kit.

sndr and dynamic_range are now the worst of eight named capacitor seeds at each corner, each
seed's figure printed, with OTA, comparator and trim parameters those of the corner. The
integrator ratios are the signed ratios of the transfer deck, coupling included, from the same
extracted run that the hold rows judge. At ff_hot the eight seeds give SNDR of 74.49 dB to
74.62 dB and DR of 80.56 dB to 80.77 dB, a spread of 0.2 dB, far from the 1 dB that the review
expected of the ping-pong pair, because that estimate rested on the larger coefficient. The bench
also prints DR referred to the sine MSA of the same seed (finding G11): 80.02 dB, 81.39 dB and
78.99 dB at tt, ss_cold and ff_hot, with the MSA at -1.7, -1.6 and -1.6 dBFS (signoff sim of the
model bench at revision e0d260b, one corner at a time).

8.2 The start-up row read the bench's clear
-------------------------------------------

The start-up bench released clear at a fixed cycle and sampled the state once a cycle, so the
figure was the bench's clear, 16.0 us at every corner. The clock now runs from the start of the
supply ramp, clear falls when the supply reaches 90 %, and the figure is the later of two
instants from interpolated waveforms: every OTA's input and output common mode within 1 % of its
final value and its CMFB node within 5 mV, and the first cycle from which w and v follow the
loop's recurrences within 0.02 FS. OTA1's input common mode sets it at every corner. The figures
of each node are below (signoff sim of the start-up bench at revision 97b7e96, 48 cycles, which
runs of 40, 48, 56 and 64 cycles showed to be final).

.. list-table::
   :header-rows: 1

   * - Node settled (us)
     - tt
     - ss_cold
     - ff_hot
   * - OTA1 input common mode
     - 23.59
     - 22.62
     - 19.62
   * - OTA1 output common mode
     - 19.87
     - 18.43
     - 15.53
   * - OTA1 CMFB node
     - 13.98
     - 17.57
     - 13.52
   * - OTA2 input common mode
     - 14.11
     - 16.06
     - 13.89
   * - OTA2 output common mode
     - 14.11
     - 15.33
     - 14.13
   * - OTA2 CMFB node
     - 6.71
     - 6.97
     - 6.40
   * - First cycle that follows the recurrences
     - 10.98
     - 12.94
     - 12.94

OTA1's input common mode dips by about 0.3 V at tt just after clear falls before it returns,
which this bench shows but no row limits.

8.3 The integrator's ratios as the loop applies them
----------------------------------------------------

The hold_match row compared Ch1, Ch2a and Ch2b with the CI of their own side and left out the
charge that each bottom plate couples into the other summing node. Ch2a and Ch2b dump into the
other side's node, so the row compared the wrong pair for them. The transfer deck now reports the
charge that each bottom plate delivers onto both summing nodes in its transfer phase, and the
rows take Ch1 against its own CI, each Ch2 member against the CI that it meets, and Ch2a against
Ch2b, signed, coupling included (finding G4). At tt the three read -0.70 fF, -0.22 fF and
-0.30 fF against 1.5 fF (signoff sim of the transfer deck at revision a865b34), so the two rows
that gate at once are met and hold_match is retired. The model reads its ratios from the same
run, and a test compares the two.

8.4 The offset read and the trim range
--------------------------------------

The calibration and trim_step decks read w in cycles 4 to 9 after a clear that followed the
power-up by a few cycles, where the second difference still decays (section 4.2, finding G12).
One trim_step deck now runs four cases in one transient: code 64 from cycle 10 after the
power-up, then code 64, code 0 and code 127, each from a clear and read over six cycles. The
clear brings back none of the power-up's start-up, so the second case gives the settled offset,
and the first less the second what the start-up still leaves, 0.011 mV at tt, 0.018 mV at
ss_cold and 0.013 mV at ff_hot. The calibration bench runs the same deck with short asserted and the pins at +0.5 FS in
the first case and -0.9 FS in the second.

With the settled read, the -0.84 mV that the review traced to OTA1's lane order (finding G5)
falls to -0.023 mV at tt, so most of it was the start-up that the window read. The lane order is
still to be mirrored with the redrawn OTA1. The trim_step bench keeps 5 ns steps, and the
calibration bench runs the deck at 20 ns, which moved the offset by 0.0014 mV, 0.0001 mV and
0.0025 mV and the trim step by 0.01 uV, 0.01 uV and 0.02 uV at tt, ss_cold and ff_hot (signoff sim
of trim_step at 20 ns at revision c96cadd, and at 5 ns at revision c96cadd for tt and e0d260b for
ss_cold and ff_hot, which hold the same deck).

The new trim range rows take codes 0 and 127 against code 64, input-referred. They miss at every
corner, because the steps of 286 uV to 310 uV fall short of the 312.5 uV that 7 bits centred on 64
need (finding G6), and stand in the pending list until the trim units are resized.

At the two crossings where trim_code64 had missed (section 2), the settled read gives
-0.019 mV at ff, 85 C, 1.62 V with passives low, against -1.00 mV, and -0.012 mV at ss, -40 C,
1.62 V with passives low, against -1.37 mV, with trim steps of 285.1 uV and 285.6 uV and trim
ranges of +17.96 mV and -18.25 mV, and +18.01 mV and -18.27 mV (signoff sim of the trim_step
bench of benches/crossings.toml at revision e0d260b). Those misses were also the start-up that
the window read, and the crossing row in the pending list is removed.

8.5 The loop and operating-point benches ran on hand copies
-----------------------------------------------------------

The OTA1 loop bench had tgate where integrator1 has nswitch, the OTA2 loop bench 37 tgates where
the summer has tgate_small and nswitch, and the operating-point bench's tail replica was w=100
nf=10 against OTA1's w=200 nf=20 (design review, finding G2). The loop benches now place
integrator1, the summer and the quantizer as the modulator does, with every phase net held at a
DC level, the fs/2 enable high, code 64 and y = +1, one copy for each phase and injection. Because
ngspice can name a net inside a subcircuit but cannot break it, hazel.bench_loop opens each
amplifier's inputs and CMFB connection in the levels' own text as the run includes it and closes
them through the bench's probe. Nothing under circuits/ is copied or changed.

On the real networks the operating point of the eight copies failed Newton at tt and 1.62 V, and
ngspice's transient fallback left OTA2 near its rail with 12 dB of loop gain at 1 kHz against
60.5 dB, while the run still printed a margin. Starting guesses at vcm and vcmi mended it, and a
run whose operating point falls back to a transient, or leaves an amplifier more than 10 mV off
vcm, now gives no figure. The table below gives each row before (the hand copies, sign-off run of
revision 3bc9f03, which the old decks reproduce at tt) and after (signoff sim of ota1_loop,
ota2_loop and ota_op at each corner, revision 63bf74a).

.. list-table::
   :header-rows: 1

   * - Row (deg, headroom in V)
     - tt
     - ss_cold
     - ff_hot
   * - ota1_stability
     - 79.86 to 80.31
     - 81.57 to 82.68
     - 79.25 to 79.46
   * - ota1_cm_stability
     - 84.69 to 84.93
     - 85.01 to 85.27
     - 84.46 to 84.69
   * - ota2_stability
     - 82.77 to 82.56
     - 83.75 to 86.29
     - 82.11 to 81.20
   * - ota2_cm_stability
     - 65.23 to 70.59
     - 63.61 to 69.11
     - 65.98 to 71.22
   * - ota2_stability_low_supply (1.62 V)
     -
     -
     - 82.36 to 81.57
   * - ota1_tail_headroom, ota2_tail_headroom
     - 0.717, 0.758, unchanged
     - 0.347, 0.387, unchanged
     - 1.070, 1.111, unchanged

In phase 1 and phase 2 OTA1 crosses at 2.58 MHz and 1.58 MHz at tt with 80.31 deg and 84.41 deg.
OTA2's reset phase peaks at -40.7 dB to -32.1 dB, so it has no crossing to judge. With 1 pF on
each summer output in place of 15 fF, on a copy made for the purpose, OTA2's crossing moved from
2.43 MHz to 1.09 MHz and its margin from 82.6 deg to 86.6 deg, so a change to the IP now reaches
the rows. The replica, now OTA1's size, reads the same V_DSAT as the tail itself on the schematic
(0.09744 V at ss_cold), and a test fails it if its model, size or junctions drift from OTA1's.

A test reads every deck under benches/ and fails one that places a switch, transistor or
capacitor of the IP beside the IP's blocks, outside sources, source impedances, probes and loads
that stand for the next stage, and planted cases (tests/cases/planted_tgate.sp and
planted_transistor.sp) show that it does. Four decks
keep listed elements with their reasons in the test: the ota_op tail replica (extraction renumbers
OTA1's devices), the noise deck's capacitors (ngspice has no periodic noise analysis, and a test
holds each to the area of the IP capacitor that it stands for), and the plain feedback capacitors
of the two gain decks, which stand for CI and Cf and close the loop for the gain ramp without
setting the gain. The
loop runs take 72 s to 126 s each against 60 s and 16 s for the hand copies, about 7 CPU-minutes
more in a sign-off.
