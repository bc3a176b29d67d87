OTA2 loop gain, summing and reset phases
* ============================================================================
* ota2_loop.sp            OTA2 loop gain, summing and reset phases
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/tgate.spice
.include ../circuits/tgate_small.spice
.include ../circuits/bias.spice
.include ../circuits/ota2.spice
.include ../circuits/cmfb.spice

* ----------------------------------------------------------------------------
* Summer with its switches held by DC levels
* ----------------------------------------------------------------------------

* e1 holds the phase-1 switches (OTA2 sums), e2 the phase-2 ones (OTA2 reset: summing nodes to
* vcmi, outputs shorted). The break sits between each summing node and the OTA gate
* (differential) and between the CMFB control node and the sink gates (common mode):
* Middlebrook voltage and current injection, one copy of the circuit per injection. The 1 GH
* chokes set the DC point and are open in AC.
.subckt sum_held vdd e1 e1b e2 e2b dv=0 di=0 cv=0 ci=0

* references through source resistances, one set a copy so that no copy drives another
Vcm    vcmx  0     0.8
Rcm    vcmx  vcm   100
Vcmi   vcmix 0     0.45
Rcmi   vcmix vcmi  100
Vrp    vrpx  0     1.2
Rrp    vrpx  vrefp 100

* bias from a real current source
Ib     vdd   ibx   2u
Rib    ibx   ibias 10k
Xbias  ibias vbp vbpc vbnc vbn vdd 0 bias

* amplifier and CMFB, s1p drives the inverting input as in the summer
Xota   gn gp wp wn gc vbp vbpc vbnc vbn vdd 0 ota2
Xcmfb  wp wn vcm vbn cfy e1 e1b e2 e2b vdd 0 cmfb

* differential break, p side
Vmyp   jp    s1p   0
Vzp    kp    jp    dc 0 ac {dv}
Izp    0     jp    dc 0 ac {di}
Vmxp   kp    gp    0

* differential break, n side
Vmyn   jn    s1n   0
Vzn    kn    jn    dc 0 ac {dv} 180
Izn    0     jn    dc 0 ac {di} 180
Vmxn   kn    gn    0

* common-mode break
Vmyc   jc    cfy   0
Vzc    kc    jc    dc 0 ac {cv}
Izc    0     jc    dc 0 ac {ci}
Vmxc   kc    gc    0

* DC point: summing nodes at vcmi with zero differential output, CMFB node at the CM balance.
* The servos saturate (tanh) so that Newton cannot wander into a solution with rails crossed.
Bsp    sdp   0     v = v(vcmi)+0.05*tanh(10*(v(wp)-v(wn)))
Bsn    sdn   0     v = v(vcmi)-0.05*tanh(10*(v(wp)-v(wn)))
Bcm    sdc   0     v = 0.6+0.4*tanh(125*(0.5*(v(wp)+v(wn))-v(vcm)))
Lsp    sdp   s1p   1e9
Lsn    sdn   s1n   1e9
Lcm    sdc   cfy   1e9

* feedback capacitors
XCfp   s1p   wp    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCfn   s1n   wn    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* reset
Xrsp   s1p   vcmi  e2 e2b vdd 0 tgate
Xrsn   s1n   vcmi  e2 e2b vdd 0 tgate
Xrso   wp    wn    e2 e2b vdd 0 tgate

* input branches, ff 125 fF, c 75 fF, d 56 fF, error 250 fF, y 125 fF a side
XCb1p  b1pt  b1pb  sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCb2p  b2pt  b2pb  sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
XCb3p  b3pt  b3pb  sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
XCb4p  b4pt  b4pb  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCb5p  b5pt  b5pb  sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCb1n  b1nt  b1nb  sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCb2n  b2nt  b2nb  sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97
XCb3n  b3nt  b3nb  sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
XCb4n  b4nt  b4nb  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCb5n  b5nt  b5nb  sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Xb1pt  b1pt  s1n   e1 e1b vdd 0 tgate
Xb2pt  b2pt  s1n   e1 e1b vdd 0 tgate
Xb3pt  b3pt  s1n   e1 e1b vdd 0 tgate
Xb4pt  b4pt  s1p   e1 e1b vdd 0 tgate
Xb5pt  b5pt  s1p   e1 e1b vdd 0 tgate
Xb1nt  b1nt  s1p   e1 e1b vdd 0 tgate
Xb2nt  b2nt  s1p   e1 e1b vdd 0 tgate
Xb3nt  b3nt  s1p   e1 e1b vdd 0 tgate
Xb4nt  b4nt  s1n   e1 e1b vdd 0 tgate
Xb5nt  b5nt  s1n   e1 e1b vdd 0 tgate
Xb1pr  b1pt  vcmi  e2 e2b vdd 0 tgate
Xb2pr  b2pt  vcmi  e2 e2b vdd 0 tgate
Xb3pr  b3pt  vcmi  e2 e2b vdd 0 tgate
Xb4pr  b4pt  vcmi  e2 e2b vdd 0 tgate
Xb5pr  b5pt  vcmi  e2 e2b vdd 0 tgate
Xb1nr  b1nt  vcmi  e2 e2b vdd 0 tgate
Xb2nr  b2nt  vcmi  e2 e2b vdd 0 tgate
Xb3nr  b3nt  vcmi  e2 e2b vdd 0 tgate
Xb4nr  b4nt  vcmi  e2 e2b vdd 0 tgate
Xb5nr  b5nt  vcmi  e2 e2b vdd 0 tgate
Xb1pb  b1pb  vcm   vdd 0 vdd 0 tgate
Xb2pb  b2pb  vcm   vdd 0 vdd 0 tgate
Xb3pb  b3pb  vcm   vdd 0 vdd 0 tgate
Xb4pb  b4pb  vcm   vdd 0 vdd 0 tgate
Xb5pb  b5pb  vrefp vdd 0 vdd 0 tgate
Xb1nb  b1nb  vcm   vdd 0 vdd 0 tgate
Xb2nb  b2nb  vcm   vdd 0 vdd 0 tgate
Xb3nb  b3nb  vcm   vdd 0 vdd 0 tgate
Xb4nb  b4nb  vcm   vdd 0 vdd 0 tgate
Xb5nb  b5nb  vrefp vdd 0 vdd 0 tgate

* output loads: the error capacitor sampling in phase 1 and two comparator inputs, 65 fF a side at ss_cold
XCep   ept   epb   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCen   ent   enb   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xepb   epb   wp    e1 e1b vdd 0 tgate
Xenb   enb   wn    e1 e1b vdd 0 tgate
Xept   ept   vcmi  e1 e1b vdd 0 tgate
Xent   ent   vcmi  e1 e1b vdd 0 tgate
Cqp    wp    vcm   65f
Cqn    wn    vcm   65f

* 1 Gohm leaks give the plates that every switch leaves floating a DC value
Rlk1   ept   vcmi  1e9
Rlk2   ent   vcmi  1e9
Rlk3   epb   vcm   1e9
Rlk4   enb   vcm   1e9

* wire loads as in the summer
Cws1p  s1p 0 10f
Cws1n  s1n 0 10f
Cwwp   wp  0 15f
Cwwn   wn  0 15f
.ends sum_held

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

Vdd    vdd   0     {vdd}

* ----------------------------------------------------------------------------
* One copy per phase and injection
* ----------------------------------------------------------------------------

X1dv vdd vdd 0 0 vdd sum_held dv=1
X1di vdd vdd 0 0 vdd sum_held di=1
X1cv vdd vdd 0 0 vdd sum_held cv=1
X1ci vdd vdd 0 0 vdd sum_held ci=1
X2dv vdd 0 vdd vdd 0 sum_held dv=1
X2di vdd 0 vdd vdd 0 sum_held di=1
X2cv vdd 0 vdd vdd 0 sum_held cv=1
X2ci vdd 0 vdd vdd 0 sum_held ci=1

.control
op
ac dec 40 1k 1g

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), differential quantities for the DM loop
let tv1 = -(v(x1dv.jp)-v(x1dv.jn))/(v(x1dv.kp)-v(x1dv.kn))
let ti1 = (i(v.x1di.vmyp)-i(v.x1di.vmyn))/(i(v.x1di.vmxp)-i(v.x1di.vmxn))
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let tv2 = -(v(x2dv.jp)-v(x2dv.jn))/(v(x2dv.kp)-v(x2dv.kn))
let ti2 = (i(v.x2di.vmyp)-i(v.x2di.vmyn))/(i(v.x2di.vmxp)-i(v.x2di.vmxn))
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let cv1 = -v(x1cv.jc)/v(x1cv.kc)
let ci1 = i(v.x1ci.vmyc)/i(v.x1ci.vmxc)
let c1 = (cv1*ci1-1)/(cv1+ci1+2)
let cv2 = -v(x2cv.jc)/v(x2cv.kc)
let ci2 = i(v.x2ci.vmyc)/i(v.x2ci.vmxc)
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
