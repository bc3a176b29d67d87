Planted copy: OTA1 with a hand-placed tail transistor
* ============================================================================
* planted_transistor.sp   OTA1 beside a hand-placed sky130 transistor
* ============================================================================

.include ../../circuits/bias.spice
.include ../../circuits/ota1.spice

* ----------------------------------------------------------------------------
* Amplifier in a bench subcircuit
* ----------------------------------------------------------------------------

.subckt held vdd vcm vcmi
Ib     vdd   ibias 2u
Xbias  ibias vbp vbpc vbnc vbn vdd 0 bias
Xota   vcmi vcmi outp outn cmfb vbp vbpc vbnc vbn vdd 0 ota1
XMT    tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10
Cfb    outp  outn  1.5p
.ends held

Vdd    vdd   0     {vdd}
Vcm    vcm   0     0.8
Vcmi   vcmi  0     0.45
X1     vdd vcm vcmi held

.control
op
.endc

.end
