* ============================================================================
* ota1.spice              First-integrator folded-cascode OTA
* ============================================================================

.subckt ota1 inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* Tail and input pair
XMTAIL  tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 20 uA, ten bias units, long for output resistance
XMINP   foldn inp   tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 10 uA each, weak inversion for gm, 80 um2 for offset and 1/f
XMINN   foldp inn   tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 10 uA each, weak inversion for gm, 80 um2 for offset and 1/f

* Folding sinks, fixed and common-mode parts
XMSBP   foldp vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ 8 of 18 uA on the fixed bias, L 4 for rout at 0.15 V drain
XMSBN   foldn vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ 8 of 18 uA on the fixed bias, L 4 for rout at 0.15 V drain
XMSCP   foldp cmfb  vss   vss   sky130_fd_pr__nfet_01v8      w=100 l=4 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74 $ 10 of 18 uA under CMFB control
XMSCN   foldn cmfb  vss   vss   sky130_fd_pr__nfet_01v8      w=100 l=4 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74 $ 10 of 18 uA under CMFB control

* NMOS cascodes
XMNCP   outp  vbnc  foldp vss   sky130_fd_pr__nfet_01v8      w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ 8 uA, L 4 holds rout with 0.12 V across it
XMNCN   outn  vbnc  foldn vss   sky130_fd_pr__nfet_01v8      w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ 8 uA, L 4 holds rout with 0.12 V across it

* PMOS loads and cascodes
XMPSP   srcp  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 8 uA, low density for headroom at 1.62 V
XMPSN   srcn  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 8 uA, low density for headroom at 1.62 V
XMPCP   outp  vbpc  srcp  vdd   sky130_fd_pr__pfet_01v8      w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 8 uA, same density as the load
XMPCN   outn  vbpc  srcn  vdd   sky130_fd_pr__pfet_01v8      w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 8 uA, same density as the load
.ends ota1
