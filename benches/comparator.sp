Hazel-Sigma quantizer thresholds and decision time
* ============================================================================
* comparator.sp           Quantizer threshold error and decision time
* ============================================================================

.include ../circuits/bias.spice
.include ../circuits/clkgen.spice
.include ../circuits/dac_decoder.spice
.include ../circuits/quantizer.spice

.param period=1.953125u tfirst=2u
.param span=0.03 ramp=10
.param thh=0.2 thl=-0.2 overdrive=1m
.param highfrom={thh - span} highto={thh + span}
.param lowfrom={thl - span}  lowto={thl + span}
.param ta={tfirst + 4*period}
.param tb={ta + (ramp + 2)*period}
.param tend={tb + (ramp + 2)*period}
.param tstep={tfirst + 4*period}
.param tstop={tfirst + 14*period}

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

* The thresholds come from taps of the trim divider, about 94 kohm each. The bench takes
* them from sources with that impedance, so the figures hold the comparators alone.
Vvthh  vthh_src  0 PWL(0 0 1u 0.9)
Rvthh  vthh_src  vthh 94k
Vvthl  vthl_src  0 PWL(0 0 1u 0.7)
Rvthl  vthl_src  vthl 94k

* ----------------------------------------------------------------------------
* Clock and control pins
* ----------------------------------------------------------------------------

Vvclk clk_src 0 PULSE(0 {vdd} {tfirst} 2n 2n {period/2 - 2n} {period})
Rvclk clk_src clk 100
Rshort short 0 1k
Rclear clear 0 1k

* A mismatch sample skips the decision run, because the decision row is judged at the
* nominal run alone.
Vsampled sampled 0 {MC_MM_SWITCH}

* ----------------------------------------------------------------------------
* Differential input on OTA2's outputs
* ----------------------------------------------------------------------------

* mode 1 ramps through each threshold in turn, first over +-30 mV at 6 mV a cycle and then
* over a window around the first flip at 1 mV a cycle. mode 2 holds each input 20 mV on the
* far side of a threshold for one cycle and then steps it to the overdrive past the
* threshold measured in mode 1.
.param mode=1
Vramp ramp 0 PWL(0 0 {ta} {highfrom} {ta + ramp*period} {highto}
+ {tb} {lowfrom} {tb + ramp*period} {lowto} {tend} {lowto})
Vsteps steps 0 PWL(0 0
+ {tstep}            {thh - 0.02}        {tstep + 2n}            {thh + overdrive}
+ {tstep + 2*period} {thh + overdrive}   {tstep + 2*period + 2n} {thh + 0.02}
+ {tstep + 3*period} {thh + 0.02}        {tstep + 3*period + 2n} {thh - overdrive}
+ {tstep + 5*period} {thh - overdrive}   {tstep + 5*period + 2n} {thl + 0.02}
+ {tstep + 6*period} {thl + 0.02}        {tstep + 6*period + 2n} {thl - overdrive}
+ {tstep + 8*period} {thl - overdrive}   {tstep + 8*period + 2n} {thl - 0.02}
+ {tstep + 9*period} {thl - 0.02}        {tstep + 9*period + 2n} {thl + overdrive})
Bvd  vd   0 v = {mode < 1.5} ? v(ramp) : v(steps)
Bop  opx  0 v = 0.8 + 0.5*v(vd)
Bon  onx  0 v = 0.8 - 0.5*v(vd)
Rop  opx  op 1k
Ron  onx  on 1k
Cop  op   0  250f
Con  on   0  250f

* ----------------------------------------------------------------------------
* Quantizer and its loads
* ----------------------------------------------------------------------------

Xbias ibias vbp vbpc vbnc vbn vdd 0 bias
Xclk  clk short clear ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb strobe
+     p1a p1ab p1ae p1aeb p1b p1bb p1be p1beb p2a p2ab p2b p2bb
+     ph1s ph1sb ph1z ph1zb clr clrb vdd 0 clkgen
Xq    op on vthh vthl strobe yp ypb yn ynb vbn vdd 0 quantizer
Xdec  yp ypb yn ynb ph1 ph1b ph2 ph2b
+     d2p d2pb d2n d2nb d2z d2zb d1p d1pb d1n d1nb d1z d1zb vdd 0 dac_decoder
Cyp   yp 0 10f
Cyn   yn 0 10f

* The coarse ramp only brackets each threshold, so it runs at a 200 ns step limit. The fine
* windows and the decisions keep 20 ns. At 200 ns a threshold moved across a strobe by 1 mV,
* and at 100 ns the strobe to phase 2 gap moved by 0.45 ns.
.tran 20n {tend} 0 200n uic

.control
save vd strobe yp yn ph2 vdd sampled

* The fine window lies on the grid of a single 1 mV a cycle ramp from 30 mV below each
* threshold, the clock in the same phase, so each strobe sees the input that ramp would
* give it. It opens 10 mV below the coarse flip, 6 mV for the coarse step and 4 cycles of
* settled history, and its last strobe is 1 to 2 mV above the coarse flip.
let step = 1m
let coarse = 6m
let window = 13
let ta = 2u + 4*1.953125u
let tb = ta + 12*1.953125u

* coarse flips
run
let half = 0.5*v(vdd)[length(time) - 1]
meas tran c_high when v(yp)=$&half rise=1 from=$&ta
meas tran c_low when v(yn)=$&half fall=1 from=$&tb
meas tran cvd_high find v(vd) at=$&c_high
meas tran cvd_low find v(vd) at=$&c_low
let high_from = 0.17 + step*floor((cvd_high - coarse - 4*step - 0.17)/step)
let low_from = -0.23 + step*floor((cvd_low - coarse - 4*step + 0.23)/step)
let high_to = high_from + window*step
let low_to = low_from + window*step

* fine windows
alterparam ramp=$&window
alterparam highfrom=$&high_from
alterparam highto=$&high_to
alterparam lowfrom=$&low_from
alterparam lowto=$&low_to
reset
let tb = ta + (window + 2)*1.953125u
let tend = tb + (window + 2)*1.953125u
set fine_a = $&ta
set fine_b = $&tb
tran 20n $&tend uic
let half = 0.5*v(vdd)[length(time) - 1]
let step = 1m
let ta = $fine_a
let tb = $fine_b

* thresholds from the first flip of each comparator, the input half a step back
meas tran t_high when v(yp)=$&half rise=1 from=$&ta
meas tran t_low when v(yn)=$&half fall=1 from=$&tb
meas tran vd_high find v(vd) at=$&t_high
meas tran vd_low find v(vd) at=$&t_low
let threshold_high = vd_high - step/2
let threshold_low = vd_low - step/2
let error_high_mv = 1e3*(threshold_high - 0.2)
let error_low_mv = 1e3*(threshold_low + 0.2)
let threshold_error_mv = error_high_mv
if abs(error_low_mv) > abs(error_high_mv)
  let threshold_error_mv = error_low_mv
end

* A flip in a window's first two cycles means that the window may have opened above its
* threshold, so the run prints an error and no thresholds.
let early = (t_high lt ta + 2*1.953125u) + (t_low lt tb + 2*1.953125u)
if early > 0
  echo "error: a fine window opened within two cycles of its flip"
else
  echo "threshold_high_mv = $&error_high_mv"
  echo "threshold_low_mv = $&error_low_mv"
  echo "threshold_error_mv = $&threshold_error_mv"
end

* decisions 1 mV past the measured thresholds, nominal run only
let mismatch = v(sampled)[length(time) - 1]
if mismatch lt 0.5
  alterparam mode=2
  alterparam thh=$&threshold_high
  alterparam thl=$&threshold_low
  reset
  tran 20n 31.296875u uic
  let half = 0.5*v(vdd)[length(time) - 1]
  let ts = 2u + 4*1.953125u
  meas tran s1 when v(strobe)=$&half rise=1 from=$&ts
  meas tran q1 when v(yp)=$&half rise=1 from=$&s1
  let ts = ts + 3*1.953125u
  meas tran s2 when v(strobe)=$&half rise=1 from=$&ts
  meas tran q2 when v(yp)=$&half fall=1 from=$&s2
  let ts = ts + 3*1.953125u
  meas tran s3 when v(strobe)=$&half rise=1 from=$&ts
  meas tran q3 when v(yn)=$&half rise=1 from=$&s3
  let ts = ts + 3*1.953125u
  meas tran s4 when v(strobe)=$&half rise=1 from=$&ts
  meas tran q4 when v(yn)=$&half fall=1 from=$&s4
  meas tran g1 when v(ph2)=$&half rise=1 from=$&s1
  let decision = vector(4)
  let decision[0] = q1 - s1
  let decision[1] = q2 - s2
  let decision[2] = q3 - s3
  let decision[3] = q4 - s4
  let decision_ns = 1e9*vecmax(decision)
  let gap_ns = 1e9*(g1 - s1)
  let slack_ns = gap_ns - decision_ns
  echo "decision_ns = $&decision_ns"
  echo "strobe_to_phase2_ns = $&gap_ns"
  echo "decision_slack_ns = $&slack_ns"
end
.endc

.end
