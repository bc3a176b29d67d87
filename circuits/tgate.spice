* ============================================================================
* tgate.spice             Transmission gate switch
* ============================================================================

.subckt tgate a b en enb vdd vss
XMN a en  b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um keeps Ron near 3 kohm at vcmi, injection about 1 fF
XMP a enb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for the upper half of 0.4 to 1.2 V
.ends tgate
