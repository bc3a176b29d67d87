* ============================================================================
* comparator.spice        Preamplified StrongARM comparator with SR latch
* ============================================================================

.subckt comparator inp inn refp refn strobe q qb vbn vdd vss

* difference preamplifier
* Each pair compares a signal with its own reference, so both pairs sit balanced at the
* threshold and stay in their linear range, (inp - inn) - (refp - refn) is the same sum.
XMA1 on  inp  sa   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.5 uA, low Vgs keeps the tail in saturation
XMA2 op  refp sa   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMA1
XMB1 op  inn  sb   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMA1
XMB2 on  refn sb   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMA1
XMTA sa  vbn  vss  vss sky130_fd_pr__nfet_01v8     w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA, half the 2 uA bias unit w=20 l=4
XMTB sb  vbn  vss  vss sky130_fd_pr__nfet_01v8     w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA, half the 2 uA bias unit w=20 l=4
XMLN on  on   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load, lvt keeps the output near 0.85 V at ss_cold
XMLP op  op   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMLN
XMXN on  op   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ cross-coupled, 0.7 of the diode lifts the preamp gain to about 5
XMXP op  on   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ matched to XMXN
XCKN on  vss  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 fF, absorbs the latch kickback
XCKP op  vss  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ matched to XCKN

* regenerative latch
XMI1 xa  op   tl   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch input, lvt for the 0.75 V ss_cold preamp output, L 0.3 for matching
XMI2 xb  on   tl   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMI1
XMT  tl  strobe vss vss sky130_fd_pr__nfet_01v8    w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked tail
XMC1 oa  ob   xa   vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cross-coupled pull-down
XMC2 ob  oa   xb   vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cross-coupled pull-down
XMQ1 oa  ob   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cross-coupled pull-up
XMQ2 ob  oa   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cross-coupled pull-up
XMR1 oa  strobe vdd vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output reset, 100 fF back to vdd in about 10 ns at ss_cold
XMR2 ob  strobe vdd vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output reset

* latch output load
* ngspice's charge tolerance ignores femtofarad nodes, and with bare outputs a coarse time
* step decided near-threshold inputs at random.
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
