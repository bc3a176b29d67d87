* ============================================================================
* clkgen.spice            Non-overlapping phases, strobe and fs/2 enables
* ============================================================================

.subckt clkgen clk short clear ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe
+ p1a p1ab p1ae p1aeb p1b p1bb p1be p1beb p2a p2ab p2b p2bb
+ ph1s ph1sb ph1z ph1zb clr clrb vdd vss

* input clock restore
XCI1 clk  vss vss vdd vdd clkn sky130_fd_sc_hd__inv_1 $ squares the bench edge
XCI2 clkn vss vss vdd vdd clkp sky130_fd_sc_hd__inv_1 $ true polarity for phase 2

* cross-coupled non-overlap core
XN1 clkn fb2 vss vss vdd vdd n1 sky130_fd_sc_hd__nor2_1 $ phase 1 waits for phase 2 to end
XN2 clkp fb1 vss vss vdd vdd n2 sky130_fd_sc_hd__nor2_1 $ phase 2 waits for phase 1 to end

* phase 1, early and late
XE1  n1    vss vss vdd vdd ph1eb sky130_fd_sc_hd__inv_1 $ early phase 1 complement
XE1B ph1eb vss vss vdd vdd ph1e  sky130_fd_sc_hd__inv_1 $ early phase 1
XD1  n1    vss vss vdd vdd d1    sky130_fd_sc_hd__inv_1 $ drives the skew RC apart from the outputs
XRS1 d1    rs1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ skew RC, ph1 falls 2 ns or more after ph1e at ff_hot
XCS1 rs1   vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ skew RC capacitor, about 50 fF
XL1  d1 rs1 vss vss vdd vdd l1   sky130_fd_sc_hd__nand2_1 $ rises with n1, falls one skew later
XL1B l1    vss vss vdd vdd ph1b  sky130_fd_sc_hd__inv_1 $ restores the RC-slowed edge
XL1C ph1b  vss vss vdd vdd ph1   sky130_fd_sc_hd__inv_1 $ late phase 1
XRT1 l1    tap1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ gap RC first section, tap clocks the enable
XCT1 tap1  vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ tap capacitor, about 50 fF
XRG1 tap1  fb1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ gap RC, 5 ns or more non-overlap at ff_hot
XCG1 fb1   vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ gap RC capacitor, about 100 fF

* phase 2, early and late
XE2  n2    vss vss vdd vdd ph2eb sky130_fd_sc_hd__inv_1 $ early phase 2 complement
XE2B ph2eb vss vss vdd vdd ph2e  sky130_fd_sc_hd__inv_1 $ early phase 2
XD2  n2    vss vss vdd vdd d2    sky130_fd_sc_hd__inv_1 $ drives the skew RC apart from the outputs
XRS2 d2    rs2 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ skew RC, same as phase 1
XCS2 rs2   vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ skew RC capacitor, about 50 fF
XL2  d2 rs2 vss vss vdd vdd l2   sky130_fd_sc_hd__nand2_1 $ rises with n2, falls one skew later
XL2B l2    vss vss vdd vdd ph2b  sky130_fd_sc_hd__inv_1 $ restores the RC-slowed edge
XL2C ph2b  vss vss vdd vdd ph2   sky130_fd_sc_hd__inv_1 $ late phase 2
XRG2 l2    fb2 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ gap RC, same as phase 1
XCG2 fb2   vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ gap RC capacitor, about 100 fF

* comparator strobe
XST ph1e vss vss vdd vdd strobe sky130_fd_sc_hd__inv_1 $ rises as ph1e falls, high through phase 2

* fs/2 enable
* Two nand latches clocked in turn. The master takes !e while phase 2 runs and the slave copies
* it in the gaps, so e changes only between phase 2 and phase 1. Static nand latches replace a
* flip-flop, whose weakly held master flipped under large simulator steps. The 100 fF loads
* keep the latch charge above ngspice's charge tolerance, so its step control sees every flip.
XRM ph2 ph2d vss sky130_fd_pr__res_high_po w=0.35 l=50 $ master opens 3 ns after ph2 rises, slave closed by then
XCM ph2d vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ master delay capacitor, about 100 fF
XMS  ph2e ph2d eb vss vss vdd vdd msb sky130_fd_sc_hd__nand3_1 $ master set while e is low
XMR  ph2e ph2d e  vss vss vdd vdd mrb sky130_fd_sc_hd__nand3_1 $ master reset while e is high
XML1 msb mb vss vss vdd vdd m  sky130_fd_sc_hd__nand2_1 $ master latch
XML2 mrb m  vss vss vdd vdd mb sky130_fd_sc_hd__nand2_1 $ master latch
XGAP ph1 ph2 vss vss vdd vdd gap sky130_fd_sc_hd__nor2_1 $ both gaps, the slave copies m
XSS  gap m  vss vss vdd vdd ssb sky130_fd_sc_hd__nand2_1 $ slave set
XSR  gap mb vss vss vdd vdd srb sky130_fd_sc_hd__nand2_1 $ slave reset
XSL1 ssb eb vss vss vdd vdd e  sky130_fd_sc_hd__nand2_1 $ slave latch, even enable
XSL2 srb e  vss vss vdd vdd eb sky130_fd_sc_hd__nand2_1 $ slave latch, odd enable
XCE  e  vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF latch load, see below
XCEB eb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF latch load
XCM1 m  vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF latch load
XCM2 mb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF latch load

* gated phases
* e is steady through a cycle, so a pair member that samples in phase 1 with e dumps in
* the next cycle's phase 2 with e inverted: p2a goes with eb.
XG1  ph1  e  vss vss vdd vdd p1ab  sky130_fd_sc_hd__nand2_1 $ one gate level per gated phase
XG1I p1ab vss vss vdd vdd p1a   sky130_fd_sc_hd__inv_1
XG2  ph1e e  vss vss vdd vdd p1aeb sky130_fd_sc_hd__nand2_1 $ early even
XG2I p1aeb vss vss vdd vdd p1ae sky130_fd_sc_hd__inv_1
XG3  ph1  eb vss vss vdd vdd p1bb  sky130_fd_sc_hd__nand2_1 $ late odd
XG3I p1bb vss vss vdd vdd p1b   sky130_fd_sc_hd__inv_1
XG4  ph1e eb vss vss vdd vdd p1beb sky130_fd_sc_hd__nand2_1 $ early odd
XG4I p1beb vss vss vdd vdd p1be sky130_fd_sc_hd__inv_1
* The phase-2 gates take e2, a copy of e made while phase 1 runs, because e itself changes as
* ph2 falls: gated with e, a 3 ns sliver of phase 2 reached the idle pair member at ff_hot.
XP2S ph1 e   vss vss vdd vdd e2sb sky130_fd_sc_hd__nand2_1 $ phase-2 enable latch, set, open in phase 1; minimum size, it drives one latch input
XP2R ph1 eb  vss vss vdd vdd e2rb sky130_fd_sc_hd__nand2_1 $ phase-2 enable latch, reset, open in phase 1; minimum size, it drives one latch input
XP2A e2sb e2b vss vss vdd vdd e2  sky130_fd_sc_hd__nand2_1 $ phase-2 enable latch, even; minimum size as in the e latch, it has the whole of phase 1 to settle
XP2B e2rb e2  vss vss vdd vdd e2b sky130_fd_sc_hd__nand2_1 $ phase-2 enable latch, odd; minimum size as in the e latch, it has the whole of phase 1 to settle
XCP2  e2  vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF latch load, keeps the flip above the charge tolerance as for e
XCP2B e2b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF latch load, keeps the flip above the charge tolerance as for eb
XG5  ph2  e2b vss vss vdd vdd p2ab  sky130_fd_sc_hd__nand2_1 $ phase 2 even
XG5I p2ab vss vss vdd vdd p2a   sky130_fd_sc_hd__inv_1
XG6  ph2  e2 vss vss vdd vdd p2bb  sky130_fd_sc_hd__nand2_1 $ phase 2 odd
XG6I p2bb vss vss vdd vdd p2b   sky130_fd_sc_hd__inv_1

* input short phases
XSI  short  vss vss vdd vdd shortb sky130_fd_sc_hd__inv_1 $ static select
XS1  ph1 shortb vss vss vdd vdd ph1sb sky130_fd_sc_hd__nand2_1 $ phase 1 while inputs connected
XS1I ph1sb  vss vss vdd vdd ph1s  sky130_fd_sc_hd__inv_1
XS2  ph1 short  vss vss vdd vdd ph1zb sky130_fd_sc_hd__nand2_1 $ phase 1 while inputs shorted
XS2I ph1zb  vss vss vdd vdd ph1z  sky130_fd_sc_hd__inv_1

* clear buffer
XC1 clear vss vss vdd vdd clrb sky130_fd_sc_hd__inv_1 $ static, minimum drive suffices
XC2 clrb  vss vss vdd vdd clr  sky130_fd_sc_hd__inv_1
.ends clkgen
