Hazel-Sigma start-up from a supply ramp
* ============================================================================
* startup.sp              Whole modulator from discharged nodes
* ============================================================================

.include ../circuits/hazel_modulator.spice

.param xin=0.25 short=0 trim=64
.param period=1.953125u ramp=5u
* The last 16 cycles give the final values. They start at 62.5 us, past the specification's 50 us.
.param tstop={48*period}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

* Every source ramps up with the supply from zero, and every node starts discharged.
Vvdd   vdd_src   0 PWL(0 0 {ramp} {vdd})
Rvdd   vdd_src   vdd  1
Vvrefp vrefp_src 0 PWL(0 0 {ramp} 1.2)
Rvrefp vrefp_src vrefp 50
Vvrefn vrefn_src 0 PWL(0 0 {ramp} 0.4)
Rvrefn vrefn_src vrefn 50
Vvcm   vcm_src   0 PWL(0 0 {ramp} 0.8)
Rvcm   vcm_src   vcm   50
Vvcmi  vcmi_src  0 PWL(0 0 {ramp} 0.45)
Rvcmi  vcmi_src  vcmi  50
Vvbias vbias_src 0 PWL(0 0 {ramp} {vdd})
Ibias  vbias_src ibias 2u

* ----------------------------------------------------------------------------
* Input, clock and control pins
* ----------------------------------------------------------------------------

Vvinp inp_src 0 PWL(0 0 {ramp} {0.8 + 0.4*xin})
Rvinp inp_src inp 1k
Vvinn inn_src 0 PWL(0 0 {ramp} {0.8 - 0.4*xin})
Rvinn inn_src inn 1k
Vxtag xtag 0 {xin}

* The clock runs from the start of the ramp, and its driver swings with the supply.
Vvclk clk_unit  0 PULSE(0 1 0 2n 2n {period/2 - 2n} {period})
Bclk  clk_src   0 V = v(vdd_src)*v(clk_unit)
Rvclk clk_src   clk 100

.param b0={trim - 2*floor(trim/2)}
.param b1={floor(trim/2) - 2*floor(trim/4)}
.param b2={floor(trim/4) - 2*floor(trim/8)}
.param b3={floor(trim/8) - 2*floor(trim/16)}
.param b4={floor(trim/16) - 2*floor(trim/32)}
.param b5={floor(trim/32) - 2*floor(trim/64)}
.param b6={floor(trim/64) - 2*floor(trim/128)}
Vvt0    trim0_src 0 PWL(0 0 {ramp} {vdd*b0})
Vvt1    trim1_src 0 PWL(0 0 {ramp} {vdd*b1})
Vvt2    trim2_src 0 PWL(0 0 {ramp} {vdd*b2})
Vvt3    trim3_src 0 PWL(0 0 {ramp} {vdd*b3})
Vvt4    trim4_src 0 PWL(0 0 {ramp} {vdd*b4})
Vvt5    trim5_src 0 PWL(0 0 {ramp} {vdd*b5})
Vvt6    trim6_src 0 PWL(0 0 {ramp} {vdd*b6})
Vvshort short_src 0 PWL(0 0 {ramp} {vdd*short})
* clear follows the supply and falls when the supply reaches 90 %, as a power-on reset does
Vvclear clear_src 0 PWL(0 0 {0.9*ramp} {0.9*vdd} {0.9*ramp+2n} 0)
Rt0    trim0_src trim0 1k
Rt1    trim1_src trim1 1k
Rt2    trim2_src trim2 1k
Rt3    trim3_src trim3 1k
Rt4    trim4_src trim4 1k
Rt5    trim5_src trim5 1k
Rt6    trim6_src trim6 1k
Rshort short_src short 1k
Rclear clear_src clear 1k

* ----------------------------------------------------------------------------
* Modulator and its load
* ----------------------------------------------------------------------------

Xdut vdd 0 inp inn vrefp vrefn vcm vcmi ibias clk
+    trim0 trim1 trim2 trim3 trim4 trim5 trim6 short clear yp yn hazel_modulator

* decimator inputs
Cyp yp 0 10f
Cyn yn 0 10f

* The step is held to period/32, as in the modulator bench, for the edge order of the fs/2
* enable against ph2. Without a limit of its own the run held its step to the 10 ns print step.
* Device bypass, trtol and chgtol are the modulator bench's, for the same reasons. Together they
* cut the accepted points at tt from 17,041 to 3,906 and the Newton iterations from 87,703 to
* 28,220 on the earlier 45-cycle deck, and its start-up figure stayed at 15.98 us.
.options bypass=1 trtol=20 chgtol=1e-13
.tran {period/8} {tstop} 0 {period/32} uic

.control
save clk yp yn vdd inp inn xdut.wp xdut.wn xdut.op xdut.on
+    xdut.xint.s1p xdut.xint.s1n xdut.xint.cmfb1 xdut.xsum.s2p xdut.xsum.s2n xdut.xsum.cmfb2
run

* OTA1 and OTA2 outputs, inputs and CMFB control nodes
let vddn = v(vdd)
let wp = v(xdut.wp)
let wn = v(xdut.wn)
let op = v(xdut.op)
let on = v(xdut.on)
let s1p = v(xdut.xint.s1p)
let s1n = v(xdut.xint.s1n)
let cmfb1 = v(xdut.xint.cmfb1)
let s2p = v(xdut.xsum.s2p)
let s2n = v(xdut.xsum.s2n)
let cmfb2 = v(xdut.xsum.cmfb2)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vddn clk yp yn inp inn wp wn op on s1p s1n cmfb1 s2p s2n cmfb2
rusage everything
.endc

.end
