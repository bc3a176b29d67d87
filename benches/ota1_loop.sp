OTA1 loop gain, both clock phases
* ============================================================================
* ota1_loop.sp            OTA1 loop gain, both clock phases
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/tgate.spice
.include ../circuits/tgate_small.spice
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/cmfb.spice
.include ../circuits/caps_int1.spice

* ----------------------------------------------------------------------------
* First integrator with its switches held by DC levels
* ----------------------------------------------------------------------------

* e1 holds the phase-1 switches (ph1, ph1e, ph1s, p1a, p1ae), e2 the phase-2 ones (ph2, p2a, d2p).
* The break sits between each summing node and the OTA gate (differential) and between the
* CMFB control node and the sink gates (common mode): Middlebrook voltage and current injection,
* one copy of the circuit per injection. The 1 GH chokes set the DC point and are open in AC.
.subckt int1_held vdd e1 e1b e2 e2b dv=0 di=0 cv=0 ci=0

* references through source resistances, one set a copy so that no copy drives another
Vcm    vcmx  0     0.8
Rcm    vcmx  vcm   100
Vcmi   vcmix 0     0.45
Rcmi   vcmix vcmi  100
Vrp    vrpx  0     1.2
Rrp    vrpx  vrefp 100
Vrn    vrnx  0     0.4
Rrn    vrnx  vrefn 100

* bias from a real current source
Ib     vdd   ibx   2u
Rib    ibx   ibias 10k
Xbias  ibias vbp vbpc vbnc vbn vdd 0 bias

* amplifier and CMFB
Xota   gn gp wp wn gc vbp vbpc vbnc vbn vdd 0 ota1
Xcmfb  wp wn vcm vbn cfy e1 e1b e2 e2b vdd 0 cmfb

* differential break, p side (s1p drives the inverting input)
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

* capacitor array
Xcaps  csp_t csp_b s1p wp ch1p_t ch1p_b ch2ap_t ch2ap_b ch2bp_t ch2bp_b
+      csn_t csn_b s1n wn ch1n_t ch1n_b ch2an_t ch2an_b ch2bn_t ch2bn_b 0 caps_int1

* Cs, input side held at vcm in place of the bootstrapped switch
Xsip   csp_b vcm   e1 e1b vdd 0 tgate
Xsin   csn_b vcm   e1 e1b vdd 0 tgate
Xstp1  csp_t vcmi  e1 e1b vdd 0 tgate
Xstn1  csn_t vcmi  e1 e1b vdd 0 tgate
Xstp2  csp_t s1p   e2 e2b vdd 0 tgate
Xstn2  csn_t s1n   e2 e2b vdd 0 tgate
Xdpp   csp_b vrefp e2 e2b vdd 0 tgate
Xdpn   csn_b vrefn e2 e2b vdd 0 tgate
Xdnp   csp_b vrefn 0  vdd vdd 0 tgate
Xdnn   csn_b vrefp 0  vdd vdd 0 tgate
Xdz    csp_b csn_b 0  vdd vdd 0 tgate

* Ch1
Xh1bp1 ch1p_b wp   e1 e1b vdd 0 tgate
Xh1bn1 ch1n_b wn   e1 e1b vdd 0 tgate
Xh1tp1 ch1p_t vcmi e1 e1b vdd 0 tgate
Xh1tn1 ch1n_t vcmi e1 e1b vdd 0 tgate
Xh1bp2 ch1p_b vcm  e2 e2b vdd 0 tgate
Xh1bn2 ch1n_b vcm  e2 e2b vdd 0 tgate
Xh1tp2 ch1p_t s1p  e2 e2b vdd 0 tgate
Xh1tn2 ch1n_t s1n  e2 e2b vdd 0 tgate

* Ch2a, active member
Xhabp1 ch2ap_b wp   e1 e1b vdd 0 tgate
Xhabn1 ch2an_b wn   e1 e1b vdd 0 tgate
Xhatp1 ch2ap_t vcmi e1 e1b vdd 0 tgate
Xhatn1 ch2an_t vcmi e1 e1b vdd 0 tgate
Xhabp2 ch2ap_b vcm  e2 e2b vdd 0 tgate
Xhabn2 ch2an_b vcm  e2 e2b vdd 0 tgate
Xhatp2 ch2ap_t s1n  e2 e2b vdd 0 tgate
Xhatn2 ch2an_t s1p  e2 e2b vdd 0 tgate

* Ch2b, holding member, every switch off
Xhbbp1 ch2bp_b wp   0 vdd vdd 0 tgate
Xhbbn1 ch2bn_b wn   0 vdd vdd 0 tgate
Xhbtp1 ch2bp_t vcmi 0 vdd vdd 0 tgate
Xhbtn1 ch2bn_t vcmi 0 vdd vdd 0 tgate
Xhbbp2 ch2bp_b vcm  0 vdd vdd 0 tgate
Xhbbn2 ch2bn_b vcm  0 vdd vdd 0 tgate
Xhbtp2 ch2bp_t s1n  0 vdd vdd 0 tgate
Xhbtn2 ch2bn_t s1p  0 vdd vdd 0 tgate

* trim, seven units lumped, bottom plates on the divider
XCtp   trp_t trp_b sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
XCtn   trn_t trn_b sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
Xtbp   trp_b vrefn vdd 0 vdd 0 tgate
Xtbn   trn_b vrefn vdd 0 vdd 0 tgate
Xttp1  trp_t vcmi  e1 e1b vdd 0 tgate
Xttn1  trn_t vcmi  e1 e1b vdd 0 tgate
Xttp2  trp_t s1p   e2 e2b vdd 0 tgate
Xttn2  trn_t s1n   e2 e2b vdd 0 tgate

* clear, off
Xclp   s1p vcmi 0 vdd vdd 0 tgate
Xcln   s1n vcmi 0 vdd vdd 0 tgate
Xclw   wp  wn   0 vdd vdd 0 tgate

* summer c branch and d capacitor on w in phase 1
Xsump  wp  wsp  e1 e1b vdd 0 tgate
Xsumn  wn  wsn  e1 e1b vdd 0 tgate
Csump  wsp vcmi 131f
Csumn  wsn vcmi 131f

* 1 Gohm leaks give the plates that every switch leaves floating a DC value
Rlk1   ch2bp_t vcmi 1e9
Rlk2   ch2bn_t vcmi 1e9
Rlk3   ch2bp_b vcm  1e9
Rlk4   ch2bn_b vcm  1e9
Rlk5   wsp     vcmi 1e9
Rlk6   wsn     vcmi 1e9

* wire loads as in integrator1
Cws1p  s1p 0 8f
Cws1n  s1n 0 8f
Cwwp   wp  0 25f
Cwwn   wn  0 25f
.ends int1_held

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

Vdd    vdd   0     {vdd}

* ----------------------------------------------------------------------------
* One copy per phase and injection
* ----------------------------------------------------------------------------

X1dv vdd vdd 0 0 vdd int1_held dv=1
X1di vdd vdd 0 0 vdd int1_held di=1
X1cv vdd vdd 0 0 vdd int1_held cv=1
X1ci vdd vdd 0 0 vdd int1_held ci=1
X2dv vdd 0 vdd vdd 0 int1_held dv=1
X2di vdd 0 vdd vdd 0 int1_held di=1
X2cv vdd 0 vdd vdd 0 int1_held cv=1
X2ci vdd 0 vdd vdd 0 int1_held ci=1

.control
op
ac dec 40 1k 1g

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
* differential quantities, immune to any common-mode residue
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

meas ac ugf1 when t1db=0 fall=1
meas ac ugf2 when t2db=0 fall=1
meas ac cugf1 when c1db=0 fall=1
meas ac cugf2 when c2db=0 fall=1
meas ac ph1 find t1ph at=ugf1
meas ac ph2 find t2ph at=ugf2
meas ac cph1 find c1ph at=cugf1
meas ac cph2 find c2ph at=cugf2
meas ac lf1 find t1db at=1e3
meas ac lf2 find t2db at=1e3
meas ac clf1 find c1db at=1e3
meas ac clf2 find c2db at=1e3

let pm1 = 180+ph1
let pm2 = 180+ph2
let cpm1 = 180+cph1
let cpm2 = 180+cph2
let pm = pm1
if pm2 < pm1
  let pm = pm2
end
let cpm = cpm1
if cpm2 < cpm1
  let cpm = cpm2
end
let ugf1m = ugf1/1e6
let ugf2m = ugf2/1e6
let cugf1m = cugf1/1e6
let cugf2m = cugf2/1e6
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cpm"
echo "pm1_deg = $&pm1"
echo "pm2_deg = $&pm2"
echo "cm_pm1_deg = $&cpm1"
echo "cm_pm2_deg = $&cpm2"
echo "ugf1_mhz = $&ugf1m"
echo "ugf2_mhz = $&ugf2m"
echo "cm_ugf1_mhz = $&cugf1m"
echo "cm_ugf2_mhz = $&cugf2m"
echo "loop1_1khz_db = $&lf1"
echo "loop2_1khz_db = $&lf2"
echo "cm_loop1_1khz_db = $&clf1"
echo "cm_loop2_1khz_db = $&clf2"
.endc

.end
