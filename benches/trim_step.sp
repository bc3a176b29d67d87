Hazel-Sigma integrator1 offset and trim injection
* ============================================================================
* trim_step.sp            Integrator1 second difference against trim code
* ============================================================================

.include ../circuits/bias.spice
.include ../circuits/clkgen.spice
.include ../circuits/dac_decoder.spice
.include ../circuits/integrator1.spice
.include ../circuits/summer.spice

.param period=1.953125u tfirst=2u
.param short=0 xin_a=0 xin_b=0 maxstep=5n

* Four cases in one run, each read as the mean second difference of w at the end of phase 1
* of six cycles: a and b at code 64, c at code 0 and d at code 127. The second difference
* still decays until about cycle 9 after the power-up clear, from the common-mode and bias
* start-up, so case a reads from cycle 10. Cases b to d each start from a clear, asserted
* 2.25 cycles ahead of the read and released in phase 2 of the cycle before it, with the
* code and pins set while it is held. A clear brings back no start-up, so b gives the settled
* offset and a minus b what the start-up still leaves in a. The pins sit at xin_b in case b
* alone.
.param trim_a=64 trim_b=64 trim_c=0 trim_d=127
.param first=10 segment=8
.param read_b={first + segment} read_c={first + 2*segment} read_d={first + 3*segment}
.param tstop={tfirst + (first + 3*segment + 6)*period + 5n}
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.func change(read) {tfirst + (read - 1.25)*period}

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
* Pins, clear, short and trim code from the schedule, held decisions
* ----------------------------------------------------------------------------

Vvinp inp_src 0 PWL(0 0 1u {0.8 + 0.4*xin_a} {change(read_b)} {0.8 + 0.4*xin_a}
+                   {change(read_b) + 20n} {0.8 + 0.4*xin_b} {change(read_c)} {0.8 + 0.4*xin_b}
+                   {change(read_c) + 20n} {0.8 + 0.4*xin_a})
Rvinp inp_src inp 1k
Vvinn inn_src 0 PWL(0 0 1u {0.8 - 0.4*xin_a} {change(read_b)} {0.8 - 0.4*xin_a}
+                   {change(read_b) + 20n} {0.8 - 0.4*xin_b} {change(read_c)} {0.8 - 0.4*xin_b}
+                   {change(read_c) + 20n} {0.8 - 0.4*xin_a})
Rvinn inn_src inn 1k

Vvclk clk_src 0 PULSE(0 {vdd} {tfirst} 2n 2n {period/2 - 2n} {period})
Rvclk clk_src clk 100
Vvclear clear_src 0 PWL(0 0 1u {vdd} {tfirst + 2.75*period} {vdd} {tfirst + 2.75*period + 2n} 0
+                       {change(read_b) - period} 0 {change(read_b) - period + 2n} {vdd}
+                       {change(read_b) + period} {vdd} {change(read_b) + period + 2n} 0
+                       {change(read_c) - period} 0 {change(read_c) - period + 2n} {vdd}
+                       {change(read_c) + period} {vdd} {change(read_c) + period + 2n} 0
+                       {change(read_d) - period} 0 {change(read_d) - period + 2n} {vdd}
+                       {change(read_d) + period} {vdd} {change(read_d) + period + 2n} 0)
Rclear  clear_src clear 1k
Vvshort short_src 0 PWL(0 0 1u {vdd*short})
Rshort  short_src short 1k $ logic pin driver, as on clear

Vvt0 trim0 0 PWL(0 0 1u {vdd*bit(trim_a,0)} {change(read_b)} {vdd*bit(trim_a,0)}
+                {change(read_b) + 2n} {vdd*bit(trim_b,0)} {change(read_c)} {vdd*bit(trim_b,0)}
+                {change(read_c) + 2n} {vdd*bit(trim_c,0)} {change(read_d)} {vdd*bit(trim_c,0)}
+                {change(read_d) + 2n} {vdd*bit(trim_d,0)})
Vvt1 trim1 0 PWL(0 0 1u {vdd*bit(trim_a,1)} {change(read_b)} {vdd*bit(trim_a,1)}
+                {change(read_b) + 2n} {vdd*bit(trim_b,1)} {change(read_c)} {vdd*bit(trim_b,1)}
+                {change(read_c) + 2n} {vdd*bit(trim_c,1)} {change(read_d)} {vdd*bit(trim_c,1)}
+                {change(read_d) + 2n} {vdd*bit(trim_d,1)})
Vvt2 trim2 0 PWL(0 0 1u {vdd*bit(trim_a,2)} {change(read_b)} {vdd*bit(trim_a,2)}
+                {change(read_b) + 2n} {vdd*bit(trim_b,2)} {change(read_c)} {vdd*bit(trim_b,2)}
+                {change(read_c) + 2n} {vdd*bit(trim_c,2)} {change(read_d)} {vdd*bit(trim_c,2)}
+                {change(read_d) + 2n} {vdd*bit(trim_d,2)})
Vvt3 trim3 0 PWL(0 0 1u {vdd*bit(trim_a,3)} {change(read_b)} {vdd*bit(trim_a,3)}
+                {change(read_b) + 2n} {vdd*bit(trim_b,3)} {change(read_c)} {vdd*bit(trim_b,3)}
+                {change(read_c) + 2n} {vdd*bit(trim_c,3)} {change(read_d)} {vdd*bit(trim_c,3)}
+                {change(read_d) + 2n} {vdd*bit(trim_d,3)})
Vvt4 trim4 0 PWL(0 0 1u {vdd*bit(trim_a,4)} {change(read_b)} {vdd*bit(trim_a,4)}
+                {change(read_b) + 2n} {vdd*bit(trim_b,4)} {change(read_c)} {vdd*bit(trim_b,4)}
+                {change(read_c) + 2n} {vdd*bit(trim_c,4)} {change(read_d)} {vdd*bit(trim_c,4)}
+                {change(read_d) + 2n} {vdd*bit(trim_d,4)})
Vvt5 trim5 0 PWL(0 0 1u {vdd*bit(trim_a,5)} {change(read_b)} {vdd*bit(trim_a,5)}
+                {change(read_b) + 2n} {vdd*bit(trim_b,5)} {change(read_c)} {vdd*bit(trim_b,5)}
+                {change(read_c) + 2n} {vdd*bit(trim_c,5)} {change(read_d)} {vdd*bit(trim_c,5)}
+                {change(read_d) + 2n} {vdd*bit(trim_d,5)})
Vvt6 trim6 0 PWL(0 0 1u {vdd*bit(trim_a,6)} {change(read_b)} {vdd*bit(trim_a,6)}
+                {change(read_b) + 2n} {vdd*bit(trim_b,6)} {change(read_c)} {vdd*bit(trim_b,6)}
+                {change(read_c) + 2n} {vdd*bit(trim_c,6)} {change(read_d)} {vdd*bit(trim_c,6)}
+                {change(read_d) + 2n} {vdd*bit(trim_d,6)})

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

* The trim_step bench holds the step to 5 ns with default tolerances. Steps of 10 ns to 50 ns,
* or trtol = 20, moved the code-64 second difference at tt by up to 0.07 mV (design notes, run
* time). The calibration bench sets 20 ns.
.tran 5n {tstop} 0 {maxstep} uic

.control
save clk wp wn
run
set wr_singlescale
set wr_vecnames
wrdata trim_step.dat clk wp wn
.endc

.end
