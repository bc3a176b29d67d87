* ============================================================================
* hazel_modulator.spice   Hazel-Sigma delta-sigma modulator, top level
* ============================================================================

.include bias.spice
.include clkgen.spice
.include dac_decoder.spice
.include integrator1.spice
.include summer.spice
.include quantizer.spice

.subckt hazel_modulator vdd vss inp inn vrefp vrefn vcm vcmi ibias clk
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 short clear yp yn

* ----------------------------------------------------------------------------
* Bias and clocks
* ----------------------------------------------------------------------------

Xbias ibias vbp vbpc vbnc vbn vdd vss bias

Xclk clk short clear ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe
+    p1a p1ab p1ae p1aeb p1b p1bb p1be p1beb p2a p2ab p2b p2bb
+    ph1s ph1sb ph1z ph1zb clr clrb vdd vss clkgen

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------

Xint inp inn wp wn vcm vcmi vrefp vrefn vthh vthl
+    trim0 trim1 trim2 trim3 trim4 trim5 trim6
+    ph1 ph1b ph1e ph1eb ph2 ph2b
+    p1a p1ab p1ae p1aeb p1b p1bb p1be p1beb p2a p2ab p2b p2bb
+    ph1s ph1sb ph1z ph1zb clr clrb
+    d2p d2pb d2n d2nb d2z d2zb
+    vbp vbpc vbnc vbn vdd vss integrator1

Xsum inp inn wp wn op on vcm vcmi vrefp vrefn
+    ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+    p1a p1ab p1ae p1aeb p1b p1bb p1be p1beb
+    ph1s ph1sb ph1z ph1zb
+    d1p d1pb d1n d1nb d1z d1zb
+    vbp vbpc vbnc vbn vdd vss summer

Xq op on vthh vthl strobe yp ypb yn ynb vbn vdd vss quantizer

Xdec yp ypb yn ynb ph1 ph1b ph2 ph2b
+    d2p d2pb d2n d2nb d2z d2zb d1p d1pb d1n d1nb d1z d1zb vdd vss dac_decoder

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwinp inp vss 20f $ pin to the input switches and the feed-forward branch
Cwinn inn vss 20f $ pin to the input switches and the feed-forward branch
Cwvbn vbn vss 10f $ bias line across the core
Cwvbp vbp vss 10f $ bias line across the core

.ends hazel_modulator
