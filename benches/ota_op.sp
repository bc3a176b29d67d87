OTA1 and OTA2 operating point with the bias block
* ============================================================================
* ota_op.sp               OTA1 and OTA2 operating point and tail margin
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/tgate.spice
.include ../circuits/tgate_small.spice
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/ota2.spice
.include ../circuits/cmfb.spice

* ----------------------------------------------------------------------------
* Supplies, one a block, and references
* ----------------------------------------------------------------------------

Vddb   vddb  0     {vdd}
Vdd1   vdd1  0     {vdd}
Vdd2   vdd2  0     {vdd}
Ib     vddb  ibx   2u
Rib    ibx   ibias 10k
Vcm    vcmx  0     0.8
Rcm    vcmx  vcm   100
Vcmi   vcmix 0     0.45
Rcmi   vcmix vcmi  100

* ----------------------------------------------------------------------------
* Bias shared by both amplifiers, as in the modulator
* ----------------------------------------------------------------------------

Xbias  ibias vbp vbpc vbnc vbn vddb 0 bias

* ----------------------------------------------------------------------------
* Amplifiers with their CMFB held in phase 1
* ----------------------------------------------------------------------------

* The CMFB node holds only capacitor charge, so a 1 GH choke from a bench servo sets its DC
* value; the servo and the input chokes put each output at vcm with no differential output.
* The common-mode servo is clamped to 0.3 V to 1.2 V: unclamped, Newton found a solution at
* ss_cold with the CMFB node at -1.6 V and the bias dead, once OTA1 and its CMFB were extracted.
Xo1    in1p in1n o1p o1n cm1 vbp vbpc vbnc vbn vdd1 0 ota1
Xc1    o1p o1n vcm vbn cm1 vdd1 0 0 vdd1 vdd1 0 cmfb
Xo2    in2p in2n o2p o2n cm2 vbp vbpc vbnc vbn vdd2 0 ota2
Xc2    o2p o2n vcm vbn cm2 vdd2 0 0 vdd2 vdd2 0 cmfb

E1p    s1p   0     value={v(vcmi)-0.5*(v(o1p)-v(o1n))}
E1n    s1n   0     value={v(vcmi)+0.5*(v(o1p)-v(o1n))}
E1c    s1c   0     value={max(0.3, min(1.2, v(vbn)+10*(0.5*(v(o1p)+v(o1n))-v(vcm))))}
L1p    s1p   in1p  1e9
L1n    s1n   in1n  1e9
L1c    s1c   cm1   1e9
E2p    s2p   0     value={v(vcmi)-0.5*(v(o2p)-v(o2n))}
E2n    s2n   0     value={v(vcmi)+0.5*(v(o2p)-v(o2n))}
E2c    s2c   0     value={max(0.3, min(1.2, v(vbn)+10*(0.5*(v(o2p)+v(o2n))-v(vcm))))}
L2p    s2p   in2p  1e9
L2n    s2n   in2n  1e9
L2c    s2c   cm2   1e9

* OTA1 is simulated extracted, and extraction renumbers its devices, so its tail is read through
* a replica: the same kit device and size, with every terminal forced to the voltage that the
* drawn tail sees. The replica draws its current from a bench source and loads no node of the
* amplifier. This bench runs without mismatch, so the replica is its original, and a test fails
* the replica once its model, size or junctions leave those of OTA1's own tail.
Vr1s   r1s   0     {vdd}
Er1g   r1g   0     value={v(vbp)}
Er1d   r1d   0     value={v(xo1.tail)}
XR1T   r1d   r1g   r1s   r1s   sky130_fd_pr__pfet_01v8      w=200 l=2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ OTA1's XMTAIL

* next-stage loads, phase 1
C1p    o1p   vcmi  3.13p
C1n    o1n   vcmi  3.13p
C2p    o2p   vcm   300f
C2n    o2n   vcm   300f

.control
op

* tail margin, V_SD - V_DSAT
let vsd1 = v(vdd1)-v(xo1.tail)
let vsd2 = v(vdd2)-v(xo2.tail)
let vds1 = abs(@m.xr1t.msky130_fd_pr__pfet_01v8[vdsat])
let vds2 = abs(@m.xo2.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let m1 = vsd1-vds1
let m2 = vsd2-vds2

* supply currents, for the operating-point check below
let i1 = -i(vdd1)*1e6
let i2 = -i(vdd2)*1e6
let cm1 = 0.5*(v(o1p)+v(o1n))
let cm2 = 0.5*(v(o2p)+v(o2n))

* A transient fallback or a stray solution would leave the servos off their targets: then the
* margins are withdrawn, so the missing figures void the run.
let bad = abs(cm1-0.8) gt 0.01 or abs(cm2-0.8) gt 0.01
let bad = bad or abs(v(o1p)-v(o1n)) gt 0.01 or abs(v(o2p)-v(o2n)) gt 0.01
let bad = bad or i1 lt 20 or i2 lt 5
if bad
  echo "operating point check failed"
  unlet m1
  unlet m2
end
echo "ota1_tail_margin_v = $&m1"
echo "ota2_tail_margin_v = $&m2"
echo "ota1_idd_ua = $&i1"
echo "ota2_idd_ua = $&i2"
.endc

.end
