* ============================================================================
* trim_dac.spice          Seven-bit offset trim charge injector
* ============================================================================

.subckt trim_dac t0 t1 t2 t3 t4 t5 t6 sump sumn vcmi ph1 ph1b ph1e ph1eb ph2 ph2b
+ vrefp vrefn vthh vthl vdd vss

* Reference divider
* 160 steps of 5 mV from vrefn to vrefp, 2.5 kohm a step, 2 uA. Long
* segments are strings of 4-step resistors so every tap is a ratio of like
* devices, and only the three lowest taps use the short 1-step resistor.
XR01 vrefn tap0  vss sky130_fd_pr__res_high_po w=1 l=6.517  $ 1 step, 2.5 kohm with head
XR02 tap0  tap1  vss sky130_fd_pr__res_high_po w=1 l=6.517  $ 1 step
XR03 tap1  rd1   vss sky130_fd_pr__res_high_po w=1 l=6.517  $ 1 step
XR04 rd1   tap2  vss sky130_fd_pr__res_high_po w=1 l=6.517  $ 1 step
XR05 tap2  tap3  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps, 10 kohm with head
XR06 tap3  rd2   vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR07 rd2   tap4  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR08 tap4  rd3   vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR09 rd3   rd4   vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR10 rd4   rd5   vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR11 rd5   tap5  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR12 tap5  rd6   vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR13 rd6   rd7   vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR14 rd7   rd8   vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR15 rd8   rd9   vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR16 rd9   rd10  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR17 rd10  rd11  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR18 rd11  vthl  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR19 vthl  tap6  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR20 tap6  rd12  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR21 rd12  rd13  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR22 rd13  rd14  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR23 rd14  rd15  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR24 rd15  rd16  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR25 rd16  rd17  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR26 rd17  rd18  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR27 rd18  rd19  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR28 rd19  vthh  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR29 vthh  rd20  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR30 rd20  rd21  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR31 rd21  rd22  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR32 rd22  rd23  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR33 rd23  rd24  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR34 rd24  rd25  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR35 rd25  rd26  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR36 rd26  rd27  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR37 rd27  rd28  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR38 rd28  rd29  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR39 rd29  rd30  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR40 rd30  rd31  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR41 rd31  rd32  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR42 rd32  rd33  vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps
XR43 rd33  vrefp vss sky130_fd_pr__res_high_po w=1 l=29.571 $ 4 steps

* Bit gating, bits 0 to 5
* up = ph1 & bit. The p unit sits on its tap while up is high and on vrefn
* otherwise, so a set bit steps it down into phase 2. The n unit takes the
* other gate of the pair, so a set bit steps it up, and a clear bit parks
* it on its tap.
XG0  t0 ph1 vss vss vdd vdd upb0 sky130_fd_sc_hd__nand2_1 $ smallest cell, static bit
XI0  upb0   vss vss vdd vdd up0  sky130_fd_sc_hd__inv_1   $ smallest cell
XG1  t1 ph1 vss vss vdd vdd upb1 sky130_fd_sc_hd__nand2_1 $ smallest cell, static bit
XI1  upb1   vss vss vdd vdd up1  sky130_fd_sc_hd__inv_1   $ smallest cell
XG2  t2 ph1 vss vss vdd vdd upb2 sky130_fd_sc_hd__nand2_1 $ smallest cell, static bit
XI2  upb2   vss vss vdd vdd up2  sky130_fd_sc_hd__inv_1   $ smallest cell
XG3  t3 ph1 vss vss vdd vdd upb3 sky130_fd_sc_hd__nand2_1 $ smallest cell, static bit
XI3  upb3   vss vss vdd vdd up3  sky130_fd_sc_hd__inv_1   $ smallest cell
XG4  t4 ph1 vss vss vdd vdd upb4 sky130_fd_sc_hd__nand2_1 $ smallest cell, static bit
XI4  upb4   vss vss vdd vdd up4  sky130_fd_sc_hd__inv_1   $ smallest cell
XG5  t5 ph1 vss vss vdd vdd upb5 sky130_fd_sc_hd__nand2_1 $ smallest cell, static bit
XI5  upb5   vss vss vdd vdd up5  sky130_fd_sc_hd__inv_1   $ smallest cell

* Bit gating, bit 6
* dn = ph1 & !t6. The MSB works the other way round: a clear t6 steps the
* p unit up from vrefn into phase 2, which takes 64 steps off.
XG6  t6 ph1b vss vss vdd vdd dn6  sky130_fd_sc_hd__nor2_1 $ smallest cell, static bit
XI6  dn6     vss vss vdd vdd dnb6 sky130_fd_sc_hd__inv_1  $ smallest cell

* Units, p side
XCP0 topp bp0 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ 31.25 fF, 0.156 fC at 5 mV
XCP1 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ equal unit
XCP2 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ equal unit
XCP3 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ equal unit
XCP4 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ equal unit
XCP5 topp bp5 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ equal unit
XCP6 topp bp6 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ equal unit

* Units, n side
XCN0 topn bn0 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ 31.25 fF, 0.156 fC at 5 mV
XCN1 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ equal unit
XCN2 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ equal unit
XCN3 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ equal unit
XCN4 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ equal unit
XCN5 topn bn5 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ equal unit
XCN6 topn bn6 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80 $ equal unit

* Bottom-plate switches, p side
* Every tap lies between 0.4 V and 0.72 V, where a minimum nfet still
* conducts well at ss_cold and 1.62 V. Tap 6 sags by about 0.12 V when its
* unit switches and is back within 0.1 mV some 150 ns later.
XSP0T bp0 up0  tap0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSP0R bp0 upb0 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSP1T bp1 up1  tap1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSP1R bp1 upb1 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSP2T bp2 up2  tap2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSP2R bp2 upb2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSP3T bp3 up3  tap3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSP3R bp3 upb3 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSP4T bp4 up4  tap4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSP4R bp4 upb4 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSP5T bp5 up5  tap5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSP5R bp5 upb5 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSP6T bp6 dnb6 tap6  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSP6R bp6 dn6  vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load

* Bottom-plate switches, n side
XSN0T bn0 upb0 tap0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSN0R bn0 up0  vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSN1T bn1 upb1 tap1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSN1R bn1 up1  vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSN2T bn2 upb2 tap2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSN2R bn2 up2  vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSN3T bn3 upb3 tap3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSN3R bn3 up3  vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSN4T bn4 upb4 tap4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSN4R bn4 up4  vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSN5T bn5 upb5 tap5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSN5R bn5 up5  vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSN6T bn6 dn6  tap6  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load
XSN6R bn6 dnb6 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 31 fF load

* Top-plate switches
* nfets alone, because the shared top plates stay near vcmi. Equal
* switches on both sides keep their charge injection common mode.
XTP1 topp ph1e vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least channel charge on the summing node
XTP2 topp ph2  sump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least channel charge on the summing node
XTN1 topn ph1e vcmi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least channel charge on the summing node
XTN2 topn ph2  sumn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least channel charge on the summing node

* Estimated top-plate routing
Cwtopp topp vss 4f $ shared top plate, seven units
Cwtopn topn vss 4f $ shared top plate, seven units

.ends trim_dac
