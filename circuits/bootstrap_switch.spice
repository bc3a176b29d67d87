* ============================================================================
* bootstrap_switch.spice  Bootstrapped NMOS sampling switch
* ============================================================================

.subckt bootstrap_switch in out clk clkb vdd vss

* sampling device
XMSW in   gate out  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 230 to 260 ohm over 0.4 to 1.2 V at ss_cold

* boost capacitor and its recharge
XCB  top  bot sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 170 fF, ten times the gate node
XMCH top  gate vdd  top sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges top to vdd while gate is low, well on top
XMBG bot  clkb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate to ground while off

* boost path
XMTG top  pg   gate top sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the boosted charge to the gate
XMIN in   gate bot  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the bottom plate to the input
XMPU pg   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds XMTG off while off
XMPS pg   clk  bot  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starts the boost from the grounded bottom plate
XMPF pg   gate bot  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties pg to the bottom plate, XMTG sees vdd at most

* turn-off with a protecting series device
XMOC gate vdd  mid  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at vdd limits Vds of the pair below 1.98 V
XMOF mid  clkb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the gate while off
.ends bootstrap_switch
