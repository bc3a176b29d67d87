* ============================================================================
* ota1.spice              First-integrator folded-cascode OTA
* ============================================================================

.subckt ota1 inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* Tail and input pair
XMTAIL  tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=200 l=2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ 41 uA, twenty bias units, long for output resistance
XMINP   foldn inp   tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=240 l=2 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ 20.4 uA each, 300 uS, L 2 halves the pair's share of the folding-node conductance, 480 um2 for offset and 1/f
XMINN   foldp inn   tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=240 l=2 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ 20.4 uA each, 300 uS, L 2 halves the pair's share of the folding-node conductance, 480 um2 for offset and 1/f

* Folding sinks, fixed and common-mode parts
XMSBP   foldp vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=320 l=8 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22 $ 20.6 of 28.4 uA on the fixed bias, L 8 for 1/f and rout at 0.17 V drain, w set so cmfb balances at vbn
XMSBN   foldn vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=320 l=8 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22 $ 20.6 of 28.4 uA on the fixed bias, L 8 for 1/f and rout at 0.17 V drain, w set so cmfb balances at vbn
XMSCP   foldp cmfb  vss   vss   sky130_fd_pr__nfet_01v8      w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 7.8 of 28.4 uA under CMFB control, small gate so the CMFB refresh moves cmfb quickly
XMSCN   foldn cmfb  vss   vss   sky130_fd_pr__nfet_01v8      w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 7.8 of 28.4 uA under CMFB control, small gate so the CMFB refresh moves cmfb quickly

* NMOS cascodes
XMNCP   outp  vbnc  foldp vss   sky130_fd_pr__nfet_01v8      w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 8 uA, L 2 keeps its gate, the main load on the folding node, small, low density for 0.16 V across it at 0.35 V out
XMNCN   outn  vbnc  foldn vss   sky130_fd_pr__nfet_01v8      w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 8 uA, L 2 keeps its gate, the main load on the folding node, small, low density for 0.16 V across it at 0.35 V out

* PMOS loads and cascodes
XMPSP   srcp  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 8 uA, four bias units, a small branch current against the 20 uA input share lifts the gain
XMPSN   srcn  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 8 uA, four bias units, a small branch current against the 20 uA input share lifts the gain
XMPCP   outp  vbpc  srcp  vdd   sky130_fd_pr__pfet_01v8      w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 8 uA, same density as the load
XMPCN   outn  vbpc  srcn  vdd   sky130_fd_pr__pfet_01v8      w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 8 uA, same density as the load

* Output compensation
* Each output carries a fixed 3.9 pF, so the amplifier keeps its margin with CI alone in
* feedback, when the holds and the summer are switched off its outputs. The load grows with
* the doubled gm, so the sampled thermal noise falls and the settling time constant stays.
XCCP    outp  vss   sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pF, bottom plate on vss
XCCN    outn  vss   sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pF, bottom plate on vss
.ends ota1
