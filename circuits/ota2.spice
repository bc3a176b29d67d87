* ============================================================================
* ota2.spice              Summing-stage folded-cascode OTA
* ============================================================================

.subckt ota2 inp inn outp outn cmfb vbp vbpc vbnc vbn vdd vss

* Tail and input pair
XMTAIL  tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=30 l=2 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 6 uA, three bias units
XMINP   foldn inp   tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 3 uA each, weak inversion
XMINN   foldp inn   tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 3 uA each, weak inversion

* Folding sinks, fixed and common-mode parts
XMSBP   foldp vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 of 6 uA on the fixed bias
XMSBN   foldn vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 of 6 uA on the fixed bias
XMSCP   foldp cmfb  vss   vss   sky130_fd_pr__nfet_01v8      w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 4 of 6 uA under CMFB control
XMSCN   foldn cmfb  vss   vss   sky130_fd_pr__nfet_01v8      w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 4 of 6 uA under CMFB control

* NMOS cascodes
XMNCP   outp  vbnc  foldp vss   sky130_fd_pr__nfet_01v8      w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ 3 uA, cascode density of OTA1
XMNCN   outn  vbnc  foldn vss   sky130_fd_pr__nfet_01v8      w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ 3 uA, cascode density of OTA1

* PMOS loads and cascodes
XMPSP   srcp  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=15 l=2 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ 3 uA, load density of OTA1
XMPSN   srcn  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=15 l=2 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ 3 uA, load density of OTA1
XMPCP   outp  vbpc  srcp  vdd   sky130_fd_pr__pfet_01v8      w=15 l=2 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ 3 uA, same density as the load
XMPCN   outn  vbpc  srcn  vdd   sky130_fd_pr__pfet_01v8      w=15 l=2 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ 3 uA, same density as the load
.ends ota2
