Hazel-Sigma whole modulator converting a DC input
* ============================================================================
* modulator.sp            Whole modulator, DC input, sinc2 mean and power
* ============================================================================

.include ../circuits/hazel_modulator.spice

.param xin=0.25 short=0 trim=64
.param period=1.953125u tfirst=2u settle=20 cycles=256
.param tstop={tfirst + (settle + cycles + 1.5)*period}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

* Every source ramps up with the supply, so the run starts from discharged nodes.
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
* Input, clock and control pins
* ----------------------------------------------------------------------------

Vvinp inp_src 0 PWL(0 0 1u {0.8 + 0.4*xin})
Rvinp inp_src inp 1k
Vvinn inn_src 0 PWL(0 0 1u {0.8 - 0.4*xin})
Rvinn inn_src inn 1k
Vxtag xtag 0 {xin}

Vvclk clk_src 0 PULSE(0 {vdd} {tfirst} 2n 2n {period/2 - 2n} {period})
Rvclk clk_src clk 100

.param b0={trim - 2*floor(trim/2)}
.param b1={floor(trim/2) - 2*floor(trim/4)}
.param b2={floor(trim/4) - 2*floor(trim/8)}
.param b3={floor(trim/8) - 2*floor(trim/16)}
.param b4={floor(trim/16) - 2*floor(trim/32)}
.param b5={floor(trim/32) - 2*floor(trim/64)}
.param b6={floor(trim/64) - 2*floor(trim/128)}
Vvt0    trim0_src 0 PWL(0 0 1u {vdd*b0})
Vvt1    trim1_src 0 PWL(0 0 1u {vdd*b1})
Vvt2    trim2_src 0 PWL(0 0 1u {vdd*b2})
Vvt3    trim3_src 0 PWL(0 0 1u {vdd*b3})
Vvt4    trim4_src 0 PWL(0 0 1u {vdd*b4})
Vvt5    trim5_src 0 PWL(0 0 1u {vdd*b5})
Vvt6    trim6_src 0 PWL(0 0 1u {vdd*b6})
Vvshort short_src 0 PWL(0 0 1u {vdd*short})
* clear holds the loop for the first cycles, as the logic does after reset
Vvclear clear_src 0 PWL(0 0 1u {vdd} {tfirst+3.75*period} {vdd} {tfirst+3.75*period+2n} 0)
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

* The step is held to period/32. With longer steps ngspice once came to a clock edge after a
* 172 ns step and took the whole phase-2 edge in two steps, so the fs/2 enable and ph2 came out
* in the wrong order (design notes, the ping-pong enable).
* Device bypass skips the model evaluation of a device whose terminals have not moved. It cut
* the analysis time by about a quarter at ff_hot and raised the loop_w residual from 4.0e-4 FS
* to 1.0e-3 FS of numerical noise, against the row's 0.02 (design notes, run time).
* trtol at three times its default and chgtol at ten times its default loosen the
* truncation-error step control, which rejected about a quarter of all time points. The larger
* charge floor keeps the small gate and wiring charges from setting the step. At ss_cold and
* xin = +0.25 the pair cut the Newton iterations by 46 % and the rejected points from 26 % to
* 16 %, and moved the sinc2 mean by one sinc2 step (6.1e-5 FS), the power by 0.003 % and the
* loop residuals by 2e-5 FS. Short runs at tt, with abstol and vntol also loosened, showed a
* decision that the DAC did not follow at trtol = 30 with chgtol = 1e-13 and at chgtol = 1e-12
* with trtol = 14, so each setting keeps a margin below those.
.options bypass=1 trtol=20 chgtol=1e-13
.tran {period/8} {tstop} 0 {period/32} uic

.control
save clk yp yn inp inn xtag xdut.wp xdut.wn xdut.op xdut.on
+    vdd_src vrefp_src vrefn_src vcm_src vcmi_src vbias_src inp_src inn_src clk_src
+    trim0_src trim1_src trim2_src trim3_src trim4_src trim5_src trim6_src short_src clear_src
+    vvdd#branch vvrefp#branch vvrefn#branch vvcm#branch vvcmi#branch vvbias#branch
+    vvinp#branch vvinn#branch vvclk#branch vvshort#branch vvclear#branch
+    vvt0#branch vvt1#branch vvt2#branch vvt3#branch vvt4#branch vvt5#branch vvt6#branch
run

* power over whole cycles after start-up, every bench source
* The control section can't read .param values, so the window repeats tfirst, settle and cycles.
let supply = -(v(vdd_src)*i(vvdd) + v(vrefp_src)*i(vvrefp) + v(vrefn_src)*i(vvrefn) + v(vcm_src)*i(vvcm) + v(vcmi_src)*i(vvcmi) + v(vbias_src)*i(vvbias))
let signal = -(v(inp_src)*i(vvinp) + v(inn_src)*i(vvinn) + v(clk_src)*i(vvclk) + v(short_src)*i(vvshort) + v(clear_src)*i(vvclear))
let pins = -(v(trim0_src)*i(vvt0) + v(trim1_src)*i(vvt1) + v(trim2_src)*i(vvt2) + v(trim3_src)*i(vvt3) + v(trim4_src)*i(vvt4) + v(trim5_src)*i(vvt5) + v(trim6_src)*i(vvt6))
let total = supply + signal + pins
let window_start = 2u + 20*1.953125u
let window_stop = 2u + 276*1.953125u
meas tran power_avg avg total from=$&window_start to=$&window_stop
let power_uw = power_avg*1e6
print power_uw

let points_per_cycle = length(time)/(276 + 1.5)
print points_per_cycle

let wp = v(xdut.wp)
let wn = v(xdut.wn)
let op = v(xdut.op)
let on = v(xdut.on)
set wr_singlescale
set wr_vecnames
wrdata modulator.dat clk yp yn wp wn op on inp inn xtag
rusage everything
.endc

.end
