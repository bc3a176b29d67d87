* ============================================================================
* tgate_small.spice       Low-threshold transmission gate for femtofarad loads
* ============================================================================

.subckt tgate_small a b en enb vdd vss
XMN a en  b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with the pfet at most 17 kohm at ss_cold, 4 ns on 250 fF, little clock load
XMP a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.35 um is the lvt pfet minimum, twice the nfet width for the upper half
.ends tgate_small
