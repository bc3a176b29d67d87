* ============================================================================
* ota1.spice              First-integrator folded-cascode OTA
* ============================================================================

.subckt ota1 inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* Tail and input pair
XMTAIL  tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 22 uA, ten bias units, long for output resistance
XMINP   foldn inp   tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 11 uA each, 160 uS, L 2 halves the pair's share of the folding-node conductance, 240 um2 for offset and 1/f
XMINN   foldp inn   tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 11 uA each, 160 uS, L 2 halves the pair's share of the folding-node conductance, 240 um2 for offset and 1/f

* Folding sinks, fixed and common-mode parts
XMSBP   foldp vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 6.6 of 15.4 uA on the fixed bias, unit density, L 4 for rout at 0.17 V drain
XMSBN   foldn vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 6.6 of 15.4 uA on the fixed bias, unit density, L 4 for rout at 0.17 V drain
XMSCP   foldp cmfb  vss   vss   sky130_fd_pr__nfet_01v8      w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 8.8 of 15.4 uA under CMFB control, balances at cmfb = vbn
XMSCN   foldn cmfb  vss   vss   sky130_fd_pr__nfet_01v8      w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 8.8 of 15.4 uA under CMFB control, balances at cmfb = vbn

* NMOS cascodes
XMNCP   outp  vbnc  foldp vss   sky130_fd_pr__nfet_01v8      w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 4.4 uA, L 2 keeps its gate, the main load on the folding node, small, low density for 0.16 V across it at 0.35 V out
XMNCN   outn  vbnc  foldn vss   sky130_fd_pr__nfet_01v8      w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 4.4 uA, L 2 keeps its gate, the main load on the folding node, small, low density for 0.16 V across it at 0.35 V out

* PMOS loads and cascodes
XMPSP   srcp  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 4.4 uA, two bias units, a small branch current against the 11 uA input share lifts the gain
XMPSN   srcn  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 4.4 uA, two bias units, a small branch current against the 11 uA input share lifts the gain
XMPCP   outp  vbpc  srcp  vdd   sky130_fd_pr__pfet_01v8      w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 4.4 uA, same density as the load
XMPCN   outn  vbpc  srcn  vdd   sky130_fd_pr__pfet_01v8      w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 4.4 uA, same density as the load

* Output compensation
* Each output carries a fixed 0.9 pF, so the amplifier keeps its margin with CI alone in
* feedback, when the holds and the summer are switched off its outputs.
XCCP    outp  vss   sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ 0.9 pF, bottom plate on vss
XCCN    outn  vss   sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ 0.9 pF, bottom plate on vss
.ends ota1
