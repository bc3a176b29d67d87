Hazel-Sigma summer response to a ramp on w
* ============================================================================
* summer_impulse.sp       Summer against the loop filter impulse response
* ============================================================================

.include ../circuits/bias.spice
.include ../circuits/clkgen.spice
.include ../circuits/dac_decoder.spice
.include ../circuits/summer.spice
.include ../circuits/quantizer.spice

.param period=1.953125u tfirst=2u delta=0.06 g={2/3}
.param tstop={tfirst + 10.5*period}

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
* w as OTA1 gives it after a pulse, x = 0, held decisions
* ----------------------------------------------------------------------------

* From cycle 4 on w steps by g x delta in every phase 2, as a unit pulse of x - y
* into the double integrator makes it, so w[n] = (n - 3) g delta.
.param step={g*delta/2}
.param t4={tfirst + 3.75*period}
Vvwp wp_src 0 PWL(0 0 1u 0.8 {t4} 0.8
+ {t4+2n} {0.8+1*step} {t4+period} {0.8+1*step} {t4+period+2n} {0.8+2*step}
+ {t4+2*period} {0.8+2*step} {t4+2*period+2n} {0.8+3*step}
+ {t4+3*period} {0.8+3*step} {t4+3*period+2n} {0.8+4*step}
+ {t4+4*period} {0.8+4*step} {t4+4*period+2n} {0.8+5*step}
+ {t4+5*period} {0.8+5*step} {t4+5*period+2n} {0.8+6*step})
Vvwn wn_src 0 PWL(0 0 1u 0.8 {t4} 0.8
+ {t4+2n} {0.8-1*step} {t4+period} {0.8-1*step} {t4+period+2n} {0.8-2*step}
+ {t4+2*period} {0.8-2*step} {t4+2*period+2n} {0.8-3*step}
+ {t4+3*period} {0.8-3*step} {t4+3*period+2n} {0.8-4*step}
+ {t4+4*period} {0.8-4*step} {t4+4*period+2n} {0.8-5*step}
+ {t4+5*period} {0.8-5*step} {t4+5*period+2n} {0.8-6*step})
* OTA1 output resistance in phase 1
Rwp wp_src wp 200
Rwn wn_src wn 200

Vvinp inp_src 0 PWL(0 0 1u 0.8)
Rvinp inp_src inp 1k
Vvinn inn_src 0 PWL(0 0 1u 0.8)
Rvinn inn_src inn 1k

Vvclk clk_src 0 PULSE(0 {vdd} {tfirst} 2n 2n {period/2 - 2n} {period})
Rvclk clk_src clk 100
Rclear clear 0 1k
Rshort short 0 1k

* y = 0 held by the bench
Ryp  yp  0   1k
Rypb ypb vdd 1k
Ryn  yn  0   1k
Rynb ynb vdd 1k

* ----------------------------------------------------------------------------
* Summer and its loads
* ----------------------------------------------------------------------------

Xbias ibias vbp vbpc vbnc vbn vdd 0 bias
Xclk  clk short clear ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe
+     p1a p1ab p1ae p1aeb p1b p1bb p1be p1beb p2a p2ab p2b p2bb
+     ph1s ph1sb ph1z ph1zb clr clrb vdd 0 clkgen
Xdec  yp ypb yn ynb ph1 ph1b ph2 ph2b
+     d2p d2pb d2n d2nb d2z d2zb d1p d1pb d1n d1nb d1z d1zb vdd 0 dac_decoder

Xsum  inp inn wp wn op on vcm vcmi vrefp vrefn
+     ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+     p1a p1ab p1ae p1aeb p1b p1bb p1be p1beb
+     ph1s ph1sb ph1z ph1zb
+     d1p d1pb d1n d1nb d1z d1zb
+     vbp vbpc vbnc vbn vdd 0 summer
Xq    op on vthh vthl strobe qh qhb qlb ql vbn vdd 0 quantizer

* comparator thresholds, as the trim divider gives them
Vvthh vthh 0 PWL(0 0 1u 0.9)
Vvthl vthl 0 PWL(0 0 1u 0.7)

.tran 5n {tstop} uic

.control
save clk op on wp wn
run
set wr_singlescale
set wr_vecnames
wrdata summer.dat clk op on wp wn
.endc

.end
