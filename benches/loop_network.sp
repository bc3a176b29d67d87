* ============================================================================
* loop_network.sp         Held modulator loop and probe for loop benches
* ============================================================================

* The ota1_loop and ota2_loop decks include this file. hazel.bench_loop opens the amplifier's
* input and CMFB connections inside integrator1 and the summer and closes them through
* loop_probe, because ngspice can reach a net inside a subcircuit but cannot break it.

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
* The summer and the quantizer load OTA1 and OTA2 as in the modulator. Each deck injects
* at one amplifier's probe, and the other probe only holds its amplifier's DC point.
.subckt loop_copy vdd e1 e1b e2 e2b dv1=0 di1=0 cv1=0 ci1=0 dv2=0 di2=0 cv2=0 ci2=0

* references through source resistances, one set a copy so that no copy drives another
Vcm    vcmx  0     0.8
Rcm    vcmx  vcm   100   $ off-chip reference source, twice the modulator bench's 50 ohm
Vcmi   vcmix 0     0.45
Rcmi   vcmix vcmi  100   $ same
Vrp    vrpx  0     1.2
Rrp    vrpx  vrefp 100   $ same
Vrn    vrnx  0     0.4
Rrn    vrnx  vrefn 100   $ same

* input pins at vcm
Vinp   inpx  0     0.8
Rinp   inpx  inp   1k    $ input source, as in the modulator bench
Vinn   innx  0     0.8
Rinn   innx  inn   1k    $ same

* bias from a real current source
Ib     vdd   ibx   2u
Rib    ibx   ibias 10k   $ keeps the ideal source off the bias node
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
* Supply and starting guesses
* ----------------------------------------------------------------------------

Vdd    vdd   0     {vdd}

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
