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

At ff_hot the start-up bench took 68.7 us, against 50 us. OTA1's outputs sat at the supply for
about 35 us after the ramp, and the summing nodes were pulled below ground by the holds, which
sampled the wrong output common mode. The CMFB-controlled sinks (w 100 um, l 4 um, twice) put
about 6.5 pF on the cmfb node, against 100 fF sense and 15 fF refresh capacitors, so each refresh
moved the node by well under 1 % of its error. The sinks are now w 50 um, l 2 um, with the same
current, which cut the start-up at ff_hot to 35.5 us. Sinks of l 1 um were faster still but
moved the output common mode by 60 mV.

2. Run time
===========

The run-time figures of the whole-modulator transient are recorded in section 2 of the datasheet's
table of results in the README, with the run that made each.
