* ============================================================================
* dac_decoder.spice       Three-level DAC switch decoder
* ============================================================================

.subckt dac_decoder yp ypb yn ynb ph1 ph1b ph2 ph2b d2p d2pb d2n d2nb d2z d2zb
+ d1p d1pb d1n d1nb d1z d1zb vdd vss

* phase 2 reference selects
XP2  ph2 yp vss vss vdd vdd d2pb sky130_fd_sc_hd__nand2_1 $ low only while ph2 is high, so y may move outside ph2
XP2I d2pb vss vss vdd vdd d2p sky130_fd_sc_hd__inv_1 $ drives the vrefp switches
XN2  ph2 yn vss vss vdd vdd d2nb sky130_fd_sc_hd__nand2_1 $ same gating for level -1
XN2I d2nb vss vss vdd vdd d2n sky130_fd_sc_hd__inv_1 $ drives the vrefn switches

* phase 2 bottom-plate short
XZ2  ph2 ypb ynb vss vss vdd vdd d2zb sky130_fd_sc_hd__nand3_1 $ level 0, one gate level like d2pb
XZ2I d2zb vss vss vdd vdd d2z sky130_fd_sc_hd__inv_1 $ drives the short switch

* phase 1 level selects
* The late phase is used, so the level moves only after the top plate has left the summing node.
XP1  ph1 yp vss vss vdd vdd d1pb sky130_fd_sc_hd__nand2_1 $ y is settled before ph1 rises
XP1I d1pb vss vss vdd vdd d1p sky130_fd_sc_hd__inv_1
XN1  ph1 yn vss vss vdd vdd d1nb sky130_fd_sc_hd__nand2_1
XN1I d1nb vss vss vdd vdd d1n sky130_fd_sc_hd__inv_1
XZ1  d1pb d1nb vss vss vdd vdd d1zb sky130_fd_sc_hd__nand2_1 $ d1z high unless a level is selected
XZ1I d1zb vss vss vdd vdd d1z sky130_fd_sc_hd__inv_1
.ends dac_decoder
