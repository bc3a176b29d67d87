Hazel-Sigma integrator1 input-referred offset with the inputs shorted
* ============================================================================
* offset.sp               Integrator1 offset at trim code 64, short asserted
* ============================================================================

.include ../circuits/bias.spice
.include ../circuits/clkgen.spice
.include ../circuits/dac_decoder.spice
.include ../circuits/integrator1.spice
.include ../circuits/summer.spice

.param period=1.953125u tfirst=2u trim=64 xin=0.5
* The figures read w at the end of phase 1 of cycles 4 to 9, so the record stops just past the
* clock edge that starts cycle 10, the first time at which cycle 9 counts as complete.
.param tstop={tfirst + 10*period + 5n}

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
* short asserted with the pins live, held decisions, trim code 64
* ----------------------------------------------------------------------------

Vvinp inp_src 0 PWL(0 0 1u {0.8 + 0.4*xin})
Rvinp inp_src inp 1k
Vvinn inn_src 0 PWL(0 0 1u {0.8 - 0.4*xin})
Rvinn inn_src inn 1k

Vvclk clk_src 0 PULSE(0 {vdd} {tfirst} 2n 2n {period/2 - 2n} {period})
Rvclk clk_src clk 100
Vvclear clear_src 0 PWL(0 0 1u {vdd} {tfirst+2.75*period} {vdd} {tfirst+2.75*period+2n} 0)
Rclear  clear_src clear 1k
Vvshort short_src 0 PWL(0 0 1u {vdd})
Rshort  short_src short 1k

.param b0={trim - 2*floor(trim/2)}
.param b1={floor(trim/2) - 2*floor(trim/4)}
.param b2={floor(trim/4) - 2*floor(trim/8)}
.param b3={floor(trim/8) - 2*floor(trim/16)}
.param b4={floor(trim/16) - 2*floor(trim/32)}
.param b5={floor(trim/32) - 2*floor(trim/64)}
.param b6={floor(trim/64) - 2*floor(trim/128)}
Vvt0 trim0 0 PWL(0 0 1u {vdd*b0})
Vvt1 trim1 0 PWL(0 0 1u {vdd*b1})
Vvt2 trim2 0 PWL(0 0 1u {vdd*b2})
Vvt3 trim3 0 PWL(0 0 1u {vdd*b3})
Vvt4 trim4 0 PWL(0 0 1u {vdd*b4})
Vvt5 trim5 0 PWL(0 0 1u {vdd*b5})
Vvt6 trim6 0 PWL(0 0 1u {vdd*b6})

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

* The step is held to 20 ns with default tolerances, which cut the calibration bench's CPU time
* by 30 % against 5 ns and moved the 24 samples' offsets by 0.09 mV at most (ff_hot) and their
* trim steps by 0.34 uV at most. A 50 ns step moved one tt sample's offset by 0.4 mV, and
* trtol = 20 moved two ff_hot samples' by 0.3 mV (design notes, run time).
.tran 5n {tstop} 0 20n uic

.control
save clk wp wn
run
set wr_singlescale
set wr_vecnames
wrdata offset.dat clk wp wn
.endc

.end
