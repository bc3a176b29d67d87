Hazel-Sigma first-integrator settling after a full-scale step
* ============================================================================
* settling.sp             Integrator1 settling of a 0.8 V step
* ============================================================================

.include ../circuits/bias.spice
.include ../circuits/clkgen.spice
.include ../circuits/dac_decoder.spice
.include ../circuits/integrator1.spice
.include ../circuits/summer.spice
.include ../circuits/quantizer.spice

.param period=1.953125u tfirst=2u stretch=6u
.param tstep={tfirst + 5*period + 10n}
.param tlong={tfirst + 5*period + period/2}
.param tstop={tlong + stretch + period}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

Vvdd   vdd_src   0 PWL(0 0 1u {vdd})
Rvdd   vdd_src   vdd  1
Vvrefp vrefp_src 0 PWL(0 0 1u 1.2)
Rvrefp vrefp_src vrefp 50
Vvrefn vrefn_src 0 PWL(0 0 1u 0.4)
Rvrefn vrefn_src vrefn 50
Vvcm   vcm_src   0 PWL(0 0 1u 0.8)
Rvcm   vcm_src   vcm   50
Vvcmi  vcmi_src  0 PWL(0 0 1u 0.45)
Rvcmi  vcmi_src  vcmi  50
Vvbias vbias_src 0 PWL(0 0 1u {vdd})
Ibias  vbias_src ibias 2u

* ----------------------------------------------------------------------------
* Step input, clock with one long phase 2, held decisions
* ----------------------------------------------------------------------------

* x goes from 0 to +FS in phase 1 of cycle 5, and that cycle's phase 2 lasts 6 us.
Vvinp inp_src 0 PWL(0 0 1u 0.8 {tstep} 0.8 {tstep+2n} 1.2)
Rvinp inp_src inp 1k
Vvinn inn_src 0 PWL(0 0 1u 0.8 {tstep} 0.8 {tstep+2n} 0.4)
Rvinn inn_src inn 1k

Vvclk clk_src 0 PWL(0 0 {tfirst} 0
+ {tfirst+2n}          {vdd} {tfirst+0.5*period}          {vdd} {tfirst+0.5*period+2n} 0
+ {tfirst+1*period}    0     {tfirst+1*period+2n}    {vdd} {tfirst+1.5*period}    {vdd} {tfirst+1.5*period+2n} 0
+ {tfirst+2*period}    0     {tfirst+2*period+2n}    {vdd} {tfirst+2.5*period}    {vdd} {tfirst+2.5*period+2n} 0
+ {tfirst+3*period}    0     {tfirst+3*period+2n}    {vdd} {tfirst+3.5*period}    {vdd} {tfirst+3.5*period+2n} 0
+ {tfirst+4*period}    0     {tfirst+4*period+2n}    {vdd} {tfirst+4.5*period}    {vdd} {tfirst+4.5*period+2n} 0
+ {tfirst+5*period}    0     {tfirst+5*period+2n}    {vdd} {tlong}                {vdd} {tlong+2n}             0
+ {tlong+stretch}      0     {tlong+stretch+2n}      {vdd} {tlong+stretch+period/2} {vdd} {tlong+stretch+period/2+2n} 0)
Rvclk clk_src clk 100

* clear holds the integrator at zero for the first cycles
Vvclear clear_src 0 PWL(0 0 1u {vdd} {tfirst+2.75*period} {vdd} {tfirst+2.75*period+2n} 0)
Rclear  clear_src clear 1k
Rshort  short 0 1k
Rtrim6  trim6 vdd 1k
Rtrim5  trim5 0 1k
Rtrim4  trim4 0 1k
Rtrim3  trim3 0 1k
Rtrim2  trim2 0 1k
Rtrim1  trim1 0 1k
Rtrim0  trim0 0 1k

* y = 0 held by the bench
Ryp  yp  0   1k
Rypb ypb vdd 1k
Ryn  yn  0   1k
Rynb ynb vdd 1k

* ----------------------------------------------------------------------------
* Integrator and its loads
* ----------------------------------------------------------------------------

Xbias ibias vbp vbpc vbnc vbn vdd 0 bias
Xclk  clk short clear ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe
+     p1a p1ab p1ae p1aeb p1b p1bb p1be p1beb p2a p2ab p2b p2bb
+     ph1s ph1sb ph1z ph1zb clr clrb vdd 0 clkgen
Xdec  yp ypb yn ynb ph1 ph1b ph2 ph2b
+     d2p d2pb d2n d2nb d2z d2zb d1p d1pb d1n d1nb d1z d1zb vdd 0 dac_decoder

Xint  inp inn wp wn vcm vcmi vrefp vrefn vthh vthl
+     trim0 trim1 trim2 trim3 trim4 trim5 trim6
+     ph1 ph1b ph1e ph1eb ph2 ph2b
+     p1a p1ab p1ae p1aeb p1b p1bb p1be p1beb p2a p2ab p2b p2bb
+     ph1s ph1sb ph1z ph1zb clr clrb
+     d2p d2pb d2n d2nb d2z d2zb
+     vbp vbpc vbnc vbn vdd 0 integrator1

Xsum  inp inn wp wn op on vcm vcmi vrefp vrefn
+     ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+     p1a p1ab p1ae p1aeb p1b p1bb p1be p1beb
+     ph1s ph1sb ph1z ph1zb
+     d1p d1pb d1n d1nb d1z d1zb
+     vbp vbpc vbnc vbn vdd 0 summer
Xq    op on vthh vthl strobe qh qhb qlb ql vbn vdd 0 quantizer

.tran 5n {tstop} uic

.control
save clk wp wn
run
set wr_singlescale
set wr_vecnames
wrdata settling.dat clk wp wn
.endc

.end
