OTA2 loop gain in the summer, summing and reset phases
* ============================================================================
* ota2_loop.sp            OTA2 loop gain in the summer, both clock phases
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include loop_network.sp

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------

* one copy per phase and injection
X1dv   vdd vdd 0 0 vdd loop_copy dv2=1
X1di   vdd vdd 0 0 vdd loop_copy di2=1
X1cv   vdd vdd 0 0 vdd loop_copy cv2=1
X1ci   vdd vdd 0 0 vdd loop_copy ci2=1
X2dv   vdd 0 vdd vdd 0 loop_copy dv2=1
X2di   vdd 0 vdd vdd 0 loop_copy di2=1
X2cv   vdd 0 vdd vdd 0 loop_copy cv2=1
X2ci   vdd 0 vdd vdd 0 loop_copy ci2=1

.control
* The AC run keeps its own operating point as plot op1, so no second one is solved.
option keepopinfo
ac dec 40 1k 1g

* operating point of every copy
* A failed operating point or a servo left on a rail would give margins of another circuit, so
* the figures are withdrawn unless both amplifiers sit at vcm with no differential output.
let bad = 0
foreach copy x1dv x1di x1cv x1ci x2dv x2di x2cv x2ci
  let cm1 = 0.5*(op1.v({$copy}.wp)+op1.v({$copy}.wn))-op1.v({$copy}.vcm)
  let dm1 = op1.v({$copy}.wp)-op1.v({$copy}.wn)
  let cm2 = 0.5*(op1.v({$copy}.op)+op1.v({$copy}.on))-op1.v({$copy}.vcm)
  let dm2 = op1.v({$copy}.op)-op1.v({$copy}.on)
  let bad = bad or abs(cm1) gt 0.01 or abs(dm1) gt 0.01 or abs(cm2) gt 0.01 or abs(dm2) gt 0.01
end

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), differential quantities for the DM loop
let tv1 = -(v(x1dv.xsum.xprobe.jinn)-v(x1dv.xsum.xprobe.jinp))/(v(x1dv.xsum.xprobe.kinn)-v(x1dv.xsum.xprobe.kinp))
let ti1 = (i(v.x1di.xsum.xprobe.vmyn)-i(v.x1di.xsum.xprobe.vmyp))/(i(v.x1di.xsum.xprobe.vmxn)-i(v.x1di.xsum.xprobe.vmxp))
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let tv2 = -(v(x2dv.xsum.xprobe.jinn)-v(x2dv.xsum.xprobe.jinp))/(v(x2dv.xsum.xprobe.kinn)-v(x2dv.xsum.xprobe.kinp))
let ti2 = (i(v.x2di.xsum.xprobe.vmyn)-i(v.x2di.xsum.xprobe.vmyp))/(i(v.x2di.xsum.xprobe.vmxn)-i(v.x2di.xsum.xprobe.vmxp))
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let cv1 = -v(x1cv.xsum.xprobe.jc)/v(x1cv.xsum.xprobe.kc)
let ci1 = i(v.x1ci.xsum.xprobe.vmyc)/i(v.x1ci.xsum.xprobe.vmxc)
let c1 = (cv1*ci1-1)/(cv1+ci1+2)
let cv2 = -v(x2cv.xsum.xprobe.jc)/v(x2cv.xsum.xprobe.kc)
let ci2 = i(v.x2ci.xsum.xprobe.vmyc)/i(v.x2ci.xsum.xprobe.vmxc)
let c2 = (cv2*ci2-1)/(cv2+ci2+2)

let t1db = db(t1)
let t2db = db(t2)
let c1db = db(c1)
let c2db = db(c2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let c1ph = 180/pi*cph(c1)
let c2ph = 180/pi*cph(c2)

* summing phase
meas ac ugf1 when t1db=0 fall=1
meas ac ph1 find t1ph at=ugf1
let pm1 = 180+ph1
let ugf1m = ugf1/1e6

* Reset phase: the shorted outputs and the switched summing nodes keep the differential loop
* gain far below unity at every frequency, so that loop has no crossing to judge. If it
* ever reaches unity, its margin is measured and joins the worse-phase figure.
meas ac pk2 max t2db
let pm = pm1
if pk2 > 0
  meas ac ugf2 when t2db=0 fall=1
  meas ac ph2 find t2ph at=ugf2
  let pm2 = 180+ph2
  let ugf2m = ugf2/1e6
  echo "pm2_deg = $&pm2"
  echo "ugf2_mhz = $&ugf2m"
  if pm2 < pm1
    let pm = pm2
  end
end

* common mode, both phases
meas ac cugf1 when c1db=0 fall=1
meas ac cugf2 when c2db=0 fall=1
meas ac cph1 find c1ph at=cugf1
meas ac cph2 find c2ph at=cugf2
let cpm1 = 180+cph1
let cpm2 = 180+cph2
let cpm = cpm1
if cpm2 < cpm1
  let cpm = cpm2
end
let cugf1m = cugf1/1e6
let cugf2m = cugf2/1e6
meas ac lf1 find t1db at=1e3
meas ac clf1 find c1db at=1e3
meas ac clf2 find c2db at=1e3

if bad
  echo "operating point check failed"
  unlet pm
  unlet cpm
end
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cpm"
echo "pm1_deg = $&pm1"
echo "cm_pm1_deg = $&cpm1"
echo "cm_pm2_deg = $&cpm2"
echo "ugf1_mhz = $&ugf1m"
echo "cm_ugf1_mhz = $&cugf1m"
echo "cm_ugf2_mhz = $&cugf2m"
echo "loop1_1khz_db = $&lf1"
echo "loop2_peak_db = $&pk2"
echo "cm_loop1_1khz_db = $&clf1"
echo "cm_loop2_1khz_db = $&clf2"
.endc

.end
