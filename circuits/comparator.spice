* ============================================================================
* comparator.spice        Preamplified StrongARM comparator with SR latch
* ============================================================================

.subckt comparator inp inn refp refn strobe q qb vbn vdd vss

* difference preamplifier
* Each pair compares a signal with its own reference, so both pairs sit balanced at the
* threshold and stay in their linear range, (inp - inn) - (refp - refn) is the same sum.
* Poly loads carry no threshold mismatch, and with 0.55 V across them the gain is about 6.
XMA1 on  inp  sa   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 12 um2 for about 1.6 mV of Vth sigma, weak inversion at 0.5 uA
XMA2 op  refp sa   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMA1
XMB1 op  inn  sb   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMA1
XMB2 on  refn sb   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMA1
XMTA sa  vbn  vss  vss sky130_fd_pr__nfet_01v8     w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA, half the 2 uA bias unit w=20 l=4
XMTB sb  vbn  vss  vss sky130_fd_pr__nfet_01v8     w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA, half the 2 uA bias unit w=20 l=4
XRLN on  vdd  vss  sky130_fd_pr__res_high_po w=0.35 l=550 $ about 510 kohm, 0.55 V at 1 uA keeps the output above 1 V at ss_cold
XRLP op  vdd  vss  sky130_fd_pr__res_high_po w=0.35 l=550 $ matched to XRLN
XCKN on  vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, holds the latch kickback off the references
XCKP op  vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matched to XCKN

* regenerative latch
XMI1 xa  op   tl   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch input, 1 um2 so its offset over the preamp gain stays near 1 mV
XMI2 xb  on   tl   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMI1
XMT  tl  strobe vss vss sky130_fd_pr__nfet_01v8    w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked tail
XMC1 oa  ob   xa   vss sky130_fd_pr__nfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pull-down, 1 um2 for matching
XMC2 ob  oa   xb   vss sky130_fd_pr__nfet_01v8     w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMC1
XMQ1 oa  ob   vdd  vdd sky130_fd_pr__pfet_01v8     w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pull-up, L 0.3 for matching
XMQ2 ob  oa   vdd  vdd sky130_fd_pr__pfet_01v8     w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMQ1
XMR1 oa  strobe vdd vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output reset, 100 fF back to vdd in about 10 ns at ss_cold
XMR2 ob  strobe vdd vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output reset

* latch output load
* These loads serve the simulator, not the circuit. ngspice's charge tolerance ignores
* femtofarad nodes, and with bare outputs a coarse time step skipped the regeneration and
* decided near-threshold inputs at random.
XCOA oa  vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, regeneration slow enough for a 10 ns step
XCOB ob  vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matched to XCOA

* output hold
* A latch gate on oa and ob would load them by its held state (13 mV of hysteresis with
* nand2 loads), so both see one inverter, low on both sides during reset.
XBA  oa vss vss vdd vdd da sky130_fd_sc_hd__inv_1 $ equal load on both latch outputs
XBB  ob vss vss vdd vdd db sky130_fd_sc_hd__inv_1 $ equal load on both latch outputs
XSR1 db qb vss vss vdd vdd q  sky130_fd_sc_hd__nor2_1 $ q low after a 0 decision
XSR2 da q  vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1 $ qb low after a 1 decision
.ends comparator
