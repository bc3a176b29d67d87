Hazel-Sigma OTA1 and OTA2 incremental DC gain over the swing
* ============================================================================
* ota_gain.sp             OTA1 and OTA2 gain curves for the model
* ============================================================================

.include ../../circuits/tgate.spice
.include ../../circuits/tgate_small.spice
.include ../../circuits/bias.spice
.include ../../circuits/ota1.spice
.include ../../circuits/ota2.spice
.include ../../circuits/cmfb.spice

* KLU takes steps of tens of picoseconds through this start-up, SPARSE does not
.option sparse

* ----------------------------------------------------------------------------
* Supply ramp and references
* ----------------------------------------------------------------------------

* The method of the ota1_gain bench, with the target ramped past OTA1's output limit. Both
* amplifiers are read once a cycle, late in phase 1. The start-up has settled to microvolts by
* 60 us. tsettle is a whole number of cycles after the first read, so every read falls at one
* point of the clock and of the ramp, and hazel.bench_model reads from tsettle on.
.param tstart  = 60u
.param tsettle = 150.3125u
.param tend    = 1050.3125u

Vdd    vdd   0     pwl(0 0 5u {vdd})
Ib1    vdd   ibx1  2u
Rib1   ibx1  ibias1 10k
Ib2    vdd   ibx2  2u
Rib2   ibx2  ibias2 10k
Vcm    vcmx  0     0.8
Rcm    vcmx  vcm   100
Vcmi   vcmix 0     0.45
Rcmi   vcmix vcmi  100

* ----------------------------------------------------------------------------
* Clock phases, non-overlapping, 512 kHz
* ----------------------------------------------------------------------------

Vc1    c1    0     pulse(0 1 7n 2n 2n 956n 1953.125n)
Vc2    c2    0     pulse(0 1 983.5n 2n 2n 956n 1953.125n)
Bph1   ph1x  0     v = {vdd}*v(c1)
Bph2   ph2x  0     v = {vdd}*v(c2)
Bph1b  ph1bx 0     v = {vdd} - v(ph1x)
Bph2b  ph2bx 0     v = {vdd} - v(ph2x)
Rph1   ph1x  ph1   100
Rph2   ph2x  ph2   100
Rph1b  ph1bx ph1b  100
Rph2b  ph2bx ph2b  100

* ----------------------------------------------------------------------------
* OTA1 with CI in feedback
* ----------------------------------------------------------------------------

Xbias1 ibias1 vbp1 vbpc1 vbnc1 vbn1 vdd 0 bias
Xota1  inp1 inn1 outp1 outn1 cmfb1 vbp1 vbpc1 vbnc1 vbn1 vdd 0 ota1
Xcmfb1 outp1 outn1 vcm vbn1 cmfb1 ph1 ph1b ph2 ph2b vdd 0 cmfb
Cfp1   outp1 inn1  1.5p
Cfn1   outn1 inp1  1.5p
Clp1   outp1 vcmi  250f
Cln1   outn1 vcmi  250f

Vtgt1  tgt1  0     pwl(0 0 {tstart} 0 {tsettle} -1.5 {tend} 1.5)
Bsrv1  vi1   0     v = 0.5*tanh(4*(v(tgt1)-v(outp1)+v(outn1)))
Einp1  inpx1 0     value = {v(vcmi)+0.5*v(vi1)}
Einn1  innx1 0     value = {v(vcmi)-0.5*v(vi1)}
Rinp1  inpx1 inp1  10Meg
Rinn1  innx1 inn1  10Meg

* ----------------------------------------------------------------------------
* OTA2 with Cf in feedback
* ----------------------------------------------------------------------------

* Cf from each output to the opposite gate, the error pair's sampling member and the
* comparator inputs as loads
Xbias2 ibias2 vbp2 vbpc2 vbnc2 vbn2 vdd 0 bias
Xota2  inp2 inn2 outp2 outn2 cmfb2 vbp2 vbpc2 vbnc2 vbn2 vdd 0 ota2
Xcmfb2 outp2 outn2 vcm vbn2 cmfb2 ph1 ph1b ph2 ph2b vdd 0 cmfb
Cfp2   outp2 inn2  250f
Cfn2   outn2 inp2  250f
Clp2   outp2 vcmi  325f
Cln2   outn2 vcmi  325f

Vtgt2  tgt2  0     pwl(0 0 {tstart} 0 {tsettle} -0.6 {tend} 0.6)
Bsrv2  vi2   0     v = 0.5*tanh(4*(v(tgt2)-v(outp2)+v(outn2)))
Einp2  inpx2 0     value = {v(vcmi)+0.5*v(vi2)}
Einn2  innx2 0     value = {v(vcmi)-0.5*v(vi2)}
Rinp2  inpx2 inp2  10Meg
Rinn2  innx2 inn2  10Meg

.control
save outp1 outn1 inp1 inn1 outp2 outn2 inp2 inn2
* 50 ns step limit. At 200 ns the run takes a fifth fewer points, but the gain curve moves
* by up to 2 % a point, and the model's sndr by 0.2 dB.
tran 1953.125n 1050.3125u 950n 50n uic
let vod1 = v(outp1)-v(outn1)
let vid1 = v(inp1)-v(inn1)
let vod2 = v(outp2)-v(outn2)
let vid2 = v(inp2)-v(inn2)
linearize vod1 vid1 vod2 vid2
set wr_singlescale
set wr_vecnames
wrdata ota_gain.dat vod1 vid1 vod2 vid2
rusage everything
.endc

.end
