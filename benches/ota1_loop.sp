OTA1 loop gain in integrator1, both clock phases
* ============================================================================
* ota1_loop.sp            OTA1 loop gain in integrator1, both clock phases
* ============================================================================

* hazel.bench_loop opens the amplifier's input and CMFB connections inside integrator1 and the
* summer and closes them through loop_probe below, because ngspice can reach a net inside a
* subcircuit but cannot break it. The levels are otherwise taken as they are.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/bias.spice
.include ../circuits/integrator1.spice
.include ../circuits/summer.spice
.include ../circuits/quantizer.spice

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------

* Middlebrook voltage and current injection at each break, one copy of the loop per injection.
* The servos set the DC point through 1 GH chokes, which are open in AC: summing nodes at vcmi
* with zero differential output, the CMFB node where the output common mode sits at vcm. They
* saturate (tanh), so that Newton cannot settle with the rails crossed.
.subckt loop_probe inp inn cmfb gate_inp gate_inn gate_cmfb outp outn vcm vcmi dv=0 di=0 cv=0 ci=0

* differential break, inverting input
Vmyn   jinn  inn        0
Vzn    kinn  jinn       dc 0 ac {dv}
Izn    0     jinn       dc 0 ac {di}
Vmxn   kinn  gate_inn   0

* differential break, non-inverting input
Vmyp   jinp  inp        0
Vzp    kinp  jinp       dc 0 ac {dv} 180
Izp    0     jinp       dc 0 ac {di} 180
Vmxp   kinp  gate_inp   0

* common-mode break
Vmyc   jc    cmfb       0
Vzc    kc    jc         dc 0 ac {cv}
Izc    0     jc         dc 0 ac {ci}
Vmxc   kc    gate_cmfb  0

* DC servos
Bsn    sdn   0     v = v(vcmi)+0.05*tanh(10*(v(outp)-v(outn)))
Bsp    sdp   0     v = v(vcmi)-0.05*tanh(10*(v(outp)-v(outn)))
Bsc    sdc   0     v = 0.6+0.4*tanh(125*(0.5*(v(outp)+v(outn))-v(vcm)))
Lsn    sdn   inn   1e9
Lsp    sdp   inp   1e9
Lsc    sdc   cmfb  1e9
.ends loop_probe

* ----------------------------------------------------------------------------
* Modulator loop with its switches held by DC levels
* ----------------------------------------------------------------------------

* e1 is high in phase 1 and e2 in phase 2, each with its complement. The held cycle has the
* fs/2 enable high (Ch2a and the summer's a members sample, the b members dump) and y = +1.
* The summer and the quantizer load OTA1 as in the modulator, and OTA2's probe only holds its
* DC point.
.subckt loop_copy vdd e1 e1b e2 e2b dv1=0 di1=0 cv1=0 ci1=0 dv2=0 di2=0 cv2=0 ci2=0

* references through source resistances, one set a copy so that no copy drives another
Vcm    vcmx  0     0.8
Rcm    vcmx  vcm   100
Vcmi   vcmix 0     0.45
Rcmi   vcmix vcmi  100
Vrp    vrpx  0     1.2
Rrp    vrpx  vrefp 100
Vrn    vrnx  0     0.4
Rrn    vrnx  vrefn 100

* input pins at vcm
Vinp   inpx  0     0.8
Rinp   inpx  inp   1k
Vinn   innx  0     0.8
Rinn   innx  inn   1k

* bias from a real current source
Ib     vdd   ibx   2u
Rib    ibx   ibias 10k
Xbias  ibias vbp vbpc vbnc vbn vdd 0 bias

* integrator at trim code 64, clear and short off
Xint   inp inn wp wn vcm vcmi vrefp vrefn vthh vthl
+      0 0 0 0 0 0 vdd
+      e1 e1b e1 e1b e2 e2b
+      e1 e1b e1 e1b 0 vdd 0 vdd 0 vdd e2 e2b
+      e1 e1b 0 vdd 0 vdd
+      e2 e2b 0 vdd 0 vdd
+      vbp vbpc vbnc vbn vdd 0 integrator1 dv={dv1} di={di1} cv={cv1} ci={ci1}

* summer and quantizer, strobe high in phase 2
Xsum   inp inn wp wn op on vcm vcmi vrefp vrefn
+      e1 e1b e1 e1b e2 e2b e2 e2b
+      e1 e1b e1 e1b 0 vdd 0 vdd
+      e1 e1b 0 vdd
+      e1 e1b 0 vdd e2 e2b
+      vbp vbpc vbnc vbn vdd 0 summer dv={dv2} di={di2} cv={cv2} ci={ci2}
Xq     op on vthh vthl e2 yp ypb yn ynb vbn vdd 0 quantizer
.ends loop_copy

* ----------------------------------------------------------------------------
* Supply and copies
* ----------------------------------------------------------------------------

Vdd    vdd   0     {vdd}

* one copy per phase and injection
X1dv   vdd vdd 0 0 vdd loop_copy dv1=1
X1di   vdd vdd 0 0 vdd loop_copy di1=1
X1cv   vdd vdd 0 0 vdd loop_copy cv1=1
X1ci   vdd vdd 0 0 vdd loop_copy ci1=1
X2dv   vdd 0 vdd vdd 0 loop_copy dv1=1
X2di   vdd 0 vdd vdd 0 loop_copy di1=1
X2cv   vdd 0 vdd vdd 0 loop_copy cv1=1
X2ci   vdd 0 vdd vdd 0 loop_copy ci1=1

* Starting guesses: outputs at vcm, summing nodes at vcmi. Without them the eight copies'
* operating point failed to converge at tt and 1.62 V, and the transient fallback left OTA2
* near its rail.
.nodeset v(x1dv.wp)=0.8 v(x1dv.wn)=0.8 v(x1dv.op)=0.8 v(x1dv.on)=0.8
+        v(x1dv.xint.s1p)=0.45 v(x1dv.xint.s1n)=0.45 v(x1dv.xsum.s2p)=0.45 v(x1dv.xsum.s2n)=0.45
.nodeset v(x1di.wp)=0.8 v(x1di.wn)=0.8 v(x1di.op)=0.8 v(x1di.on)=0.8
+        v(x1di.xint.s1p)=0.45 v(x1di.xint.s1n)=0.45 v(x1di.xsum.s2p)=0.45 v(x1di.xsum.s2n)=0.45
.nodeset v(x1cv.wp)=0.8 v(x1cv.wn)=0.8 v(x1cv.op)=0.8 v(x1cv.on)=0.8
+        v(x1cv.xint.s1p)=0.45 v(x1cv.xint.s1n)=0.45 v(x1cv.xsum.s2p)=0.45 v(x1cv.xsum.s2n)=0.45
.nodeset v(x1ci.wp)=0.8 v(x1ci.wn)=0.8 v(x1ci.op)=0.8 v(x1ci.on)=0.8
+        v(x1ci.xint.s1p)=0.45 v(x1ci.xint.s1n)=0.45 v(x1ci.xsum.s2p)=0.45 v(x1ci.xsum.s2n)=0.45
.nodeset v(x2dv.wp)=0.8 v(x2dv.wn)=0.8 v(x2dv.op)=0.8 v(x2dv.on)=0.8
+        v(x2dv.xint.s1p)=0.45 v(x2dv.xint.s1n)=0.45 v(x2dv.xsum.s2p)=0.45 v(x2dv.xsum.s2n)=0.45
.nodeset v(x2di.wp)=0.8 v(x2di.wn)=0.8 v(x2di.op)=0.8 v(x2di.on)=0.8
+        v(x2di.xint.s1p)=0.45 v(x2di.xint.s1n)=0.45 v(x2di.xsum.s2p)=0.45 v(x2di.xsum.s2n)=0.45
.nodeset v(x2cv.wp)=0.8 v(x2cv.wn)=0.8 v(x2cv.op)=0.8 v(x2cv.on)=0.8
+        v(x2cv.xint.s1p)=0.45 v(x2cv.xint.s1n)=0.45 v(x2cv.xsum.s2p)=0.45 v(x2cv.xsum.s2n)=0.45
.nodeset v(x2ci.wp)=0.8 v(x2ci.wn)=0.8 v(x2ci.op)=0.8 v(x2ci.on)=0.8
+        v(x2ci.xint.s1p)=0.45 v(x2ci.xint.s1n)=0.45 v(x2ci.xsum.s2p)=0.45 v(x2ci.xsum.s2n)=0.45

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

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
* differential quantities, immune to any common-mode residue
let tv1 = -(v(x1dv.xint.xprobe.jinn)-v(x1dv.xint.xprobe.jinp))/(v(x1dv.xint.xprobe.kinn)-v(x1dv.xint.xprobe.kinp))
let ti1 = (i(v.x1di.xint.xprobe.vmyn)-i(v.x1di.xint.xprobe.vmyp))/(i(v.x1di.xint.xprobe.vmxn)-i(v.x1di.xint.xprobe.vmxp))
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let tv2 = -(v(x2dv.xint.xprobe.jinn)-v(x2dv.xint.xprobe.jinp))/(v(x2dv.xint.xprobe.kinn)-v(x2dv.xint.xprobe.kinp))
let ti2 = (i(v.x2di.xint.xprobe.vmyn)-i(v.x2di.xint.xprobe.vmyp))/(i(v.x2di.xint.xprobe.vmxn)-i(v.x2di.xint.xprobe.vmxp))
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let cv1 = -v(x1cv.xint.xprobe.jc)/v(x1cv.xint.xprobe.kc)
let ci1 = i(v.x1ci.xint.xprobe.vmyc)/i(v.x1ci.xint.xprobe.vmxc)
let c1 = (cv1*ci1-1)/(cv1+ci1+2)
let cv2 = -v(x2cv.xint.xprobe.jc)/v(x2cv.xint.xprobe.kc)
let ci2 = i(v.x2ci.xint.xprobe.vmyc)/i(v.x2ci.xint.xprobe.vmxc)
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
if bad
  echo "operating point check failed"
  unlet pm
  unlet cpm
end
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
