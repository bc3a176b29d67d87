Planted copy: an integrator with a hand-placed top-plate switch
* ============================================================================
* planted_tgate.sp        integrator1 beside a hand-placed tgate
* ============================================================================

.include ../../circuits/bias.spice
.include ../../circuits/integrator1.spice

Vdd    vdd   0     {vdd}
Ib     vdd   ibias 2u
Xbias  ibias vbp vbpc vbnc vbn vdd 0 bias

Xint   inp inn wp wn vcm vcmi vrefp vrefn vthh vthl
+      0 0 0 0 0 0 vdd
+      vdd 0 vdd 0 0 vdd
+      vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd
+      vdd 0 0 vdd 0 vdd
+      0 vdd 0 vdd 0 vdd
+      vbp vbpc vbnc vbn vdd 0 integrator1

* the summer's c branch, copied by hand
Xsump  wp    wsp   vdd 0 vdd 0 tgate
Csump  wsp   vcmi  131f

.control
op
.endc

.end
