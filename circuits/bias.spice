* ============================================================================
* bias.spice              Bias voltages for both OTAs
* ============================================================================

.subckt bias ibias vbp vbpc vbnc vbn vdd vss

* NMOS reference, cascoded like the folding sinks
XMNREF  nref  ibias vss   vss   sky130_fd_pr__nfet_01v8      w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 uA unit of every sink, same density and L
XMNRC   ibias vbnc  nref  vss   sky130_fd_pr__nfet_01v8      w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ replica of the OTA1 NMOS cascode at 2 uA
XRVBN   ibias vbn   vss   sky130_fd_pr__res_high_po w=0.35 l=35 $ about 30 kohm, with the sink gates filters the reference

* PMOS reference, cascoded like the loads
XMNP    vbp   ibias vss   vss   sky130_fd_pr__nfet_01v8      w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirrors 2 uA into the PMOS reference
XMPCR   vbp   vbpc  pref  vdd   sky130_fd_pr__pfet_01v8      w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica of the PMOS cascode at 2 uA
XMPREF  pref  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA unit of every PMOS source

* PMOS cascode gate
XMNPC   vbpc  ibias vss   vss   sky130_fd_pr__nfet_01v8      w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA, half a sink unit
XMPPC   vbpc  vbpc  vdd   vdd   sky130_fd_pr__pfet_01v8      w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow long diode sets the load drop

* NMOS cascode gate
XMPNC   vbnc  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA, half a source unit
XMNNC   vbnc  vbnc  vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow long diode sets the sink drain voltage
.ends bias
