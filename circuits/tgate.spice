* ============================================================================
* tgate.spice             Low-threshold transmission gate for picofarad loads
* ============================================================================

* Both devices are low-threshold, because standard devices are both near threshold around
* 0.8 V at ss_cold and 1.62 V and leave the gate nearly open there.
.subckt tgate a b en enb vdd vss
XMN a en  b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with the pfet at most 3.4 kohm over 0.4 to 1.2 V at ss_cold, 5 ns on 1.5 pF
XMP a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.35 um is the lvt pfet minimum, twice the nfet width for the upper half
.ends tgate
