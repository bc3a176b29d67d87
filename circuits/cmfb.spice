* ============================================================================
* cmfb.spice              Switched-capacitor common-mode feedback
* ============================================================================

.subckt cmfb outp outn vcm vbn cmfb ph1 ph1b ph2 ph2b vdd vss

* Sense capacitors, bottom plate on the outputs
XCSP  cmfb  outp  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, small load for OTA2
XCSN  cmfb  outn  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, small load for OTA2

* Refresh pair a, charged in ph1, across the sense capacitors in ph2
XCRAP  rapt   rapb   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ equal to the sense capacitor, refresh ratio one half
XTAP1  rapb   vcm    ph1   ph1b  vdd vss tgate_small $ bottom plate to vcm
XTAP2  rapt   vbn    ph1   ph1b  vdd vss tgate_small $ top plate to the sink bias
XTAP3  rapb   outp   ph2   ph2b  vdd vss tgate_small $ bottom plate to the output
XTAP4  rapt   cmfb   ph2   ph2b  vdd vss tgate_small $ top plate to the control node
XCRAN  rant   ranb   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ equal to the sense capacitor, refresh ratio one half
XTAN1  ranb   vcm    ph1   ph1b  vdd vss tgate_small $ bottom plate to vcm
XTAN2  rant   vbn    ph1   ph1b  vdd vss tgate_small $ top plate to the sink bias
XTAN3  ranb   outn   ph2   ph2b  vdd vss tgate_small $ bottom plate to the output
XTAN4  rant   cmfb   ph2   ph2b  vdd vss tgate_small $ top plate to the control node

* Refresh pair b, charged in ph2, across the sense capacitors in ph1
XCRBP  rbpt   rbpb   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ equal to the sense capacitor, refresh ratio one half
XTBP1  rbpb   vcm    ph2   ph2b  vdd vss tgate_small $ bottom plate to vcm
XTBP2  rbpt   vbn    ph2   ph2b  vdd vss tgate_small $ top plate to the sink bias
XTBP3  rbpb   outp   ph1   ph1b  vdd vss tgate_small $ bottom plate to the output
XTBP4  rbpt   cmfb   ph1   ph1b  vdd vss tgate_small $ top plate to the control node
XCRBN  rbnt   rbnb   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ equal to the sense capacitor, refresh ratio one half
XTBN1  rbnb   vcm    ph2   ph2b  vdd vss tgate_small $ bottom plate to vcm
XTBN2  rbnt   vbn    ph2   ph2b  vdd vss tgate_small $ top plate to the sink bias
XTBN3  rbnb   outn   ph1   ph1b  vdd vss tgate_small $ bottom plate to the output
XTBN4  rbnt   cmfb   ph1   ph1b  vdd vss tgate_small $ top plate to the control node
.ends cmfb
