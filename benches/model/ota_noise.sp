Hazel-Sigma OTA1 and OTA2 input-referred noise in their working phases
* ============================================================================
* ota_noise.sp            OTA noise from .noise, with a resistor check
* ============================================================================

.include ../../circuits/bias.spice
.include ../../circuits/ota1.spice
.include ../../circuits/ota2.spice
.include ../../circuits/caps_int1.spice

* KLU refuses .noise, so this deck goes back to the sparse solver (design review, finding F3).
.options sparse

* ngspice has no periodic noise analysis. Each amplifier is held by DC levels in the phase in
* which its output is sampled, with the capacitors and loads of that phase wired straight to
* its nodes, so that the switches' own noise (kT/C, counted by the model) stays out. The
* noise source in series with one gate gives the input-referred density.

Vdd    vdd   0     {vdd}
Vcm    vcm   0     0.8
Vcmi   vcmi  0     0.45
Vrp    vrefp 0     1.2
Vrn    vrefn 0     0.4

* ----------------------------------------------------------------------------
* OTA1, phase 2
* ----------------------------------------------------------------------------

* Cs on the DAC level, Ch1 and the dumping Ch2 member on vcm, the trim units on the divider,
* CI in feedback. The holding Ch2 member floats and gets its DC value from 1 Gohm leaks.
Ib1    vdd   ibias1 2u
Xbias1 ibias1 vbp1 vbpc1 vbnc1 vbn1 vdd 0 bias
Xota1  g1n g1p wp wn cm1 vbp1 vbpc1 vbnc1 vbn1 vdd 0 ota1
Vn1    s1p   g1p   dc 0 ac 1
Vz1    s1n   g1n   0

Xcaps  s1p vrefp s1p wp s1p vcm s1n vcm ch2bp_t ch2bp_b
+      s1n vrefn s1n wn s1n vcm s1p vcm ch2bn_t ch2bn_b 0 caps_int1
XCtp   s1p vrefn sky130_fd_pr__cap_mim_m3_1 w=10.05 l=10.05 $ seven 31.25 fF trim units lumped
XCtn   s1n vrefn sky130_fd_pr__cap_mim_m3_1 w=10.05 l=10.05 $ seven 31.25 fF trim units lumped
Rlk1   ch2bp_t vcmi 1e9
Rlk2   ch2bn_t vcmi 1e9
Rlk3   ch2bp_b vcm  1e9
Rlk4   ch2bn_b vcm  1e9

* CMFB sense and refresh capacitors, 200 fF from each output to its control node
XCk1p  cm1 wp sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9 $ sense and refresh pair in parallel
XCk1n  cm1 wn sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9 $ sense and refresh pair in parallel
Cws1p  s1p 0 8f
Cws1n  s1n 0 8f
Cwwp   wp  0 25f
Cwwn   wn  0 25f

* DC point through chokes that stay open in AC down to 1 Hz, with servos that saturate as in
* the loop benches
Bs1p   d1p   0     v = v(vcmi)+0.05*tanh(10*(v(wp)-v(wn)))
Bs1n   d1n   0     v = v(vcmi)-0.05*tanh(10*(v(wp)-v(wn)))
Bc1    d1c   0     v = 0.6+0.4*tanh(125*(0.5*(v(wp)+v(wn))-v(vcm)))
Ls1p   d1p   s1p   1e15
Ls1n   d1n   s1n   1e15
Lc1    d1c   cm1   1e15

* ----------------------------------------------------------------------------
* OTA2, phase 1
* ----------------------------------------------------------------------------

* OTA2 sums in phase 1 and is reset in phase 2, so its noise is read in phase 1: Cf in
* feedback, the feed-forward, c, dumping d and error members and the y-level capacitor on
* the summing nodes, the error pair's sampling member and the comparators on the outputs.
Ib2    vdd   ibias2 2u
Xbias2 ibias2 vbp2 vbpc2 vbnc2 vbn2 vdd 0 bias
Xota2  g2n g2p op on cm2 vbp2 vbpc2 vbnc2 vbn2 vdd 0 ota2
Vn2    s2p   g2p   dc 0 ac 1
Vz2    s2n   g2n   0

XCfp   s2p   op    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cf, the summer's feedback, size of circuits/summer.spice
XCfn   s2n   on    sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cf, the summer's feedback, size of circuits/summer.spice
XCffp  s2n   vcm   sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ feed-forward branch, size of circuits/summer.spice
XCffn  s2p   vcm   sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ feed-forward branch, size of circuits/summer.spice
XCcp   s2n   vcm   sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ c branch on w[n], size of circuits/summer.spice
XCcn   s2p   vcm   sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ c branch on w[n], size of circuits/summer.spice
XCdp   s2n   vcm   sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15 $ d pair, the member in transfer, size of circuits/summer.spice
XCdn   s2p   vcm   sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15 $ d pair, the member in transfer, size of circuits/summer.spice
XCep   s2p   vcm   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ error pair, the member in transfer, size of circuits/summer.spice
XCen   s2n   vcm   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ error pair, the member in transfer, size of circuits/summer.spice
XCyp   s2p   vrefp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ DAC level branch, size of circuits/summer.spice
XCyn   s2n   vrefn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ DAC level branch, size of circuits/summer.spice
XCsp   op    vcmi  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ error pair, sampling member
XCsn   on    vcmi  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ error pair, sampling member
Cqp    op    0     60f $ comparator inputs, 53 fF to 65 fF
Cqn    on    0     60f $ comparator inputs, 53 fF to 65 fF
XCk2p  cm2   op    sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9 $ sense and refresh pair of circuits/cmfb.spice in parallel
XCk2n  cm2   on    sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9 $ sense and refresh pair of circuits/cmfb.spice in parallel
Cws2p  s2p   0     10f
Cws2n  s2n   0     10f
Cwop   op    0     15f
Cwon   on    0     15f

Bs2p   d2p   0     v = v(vcmi)+0.05*tanh(10*(v(op)-v(on)))
Bs2n   d2n   0     v = v(vcmi)-0.05*tanh(10*(v(op)-v(on)))
Bc2    d2c   0     v = 0.6+0.4*tanh(125*(0.5*(v(op)+v(on))-v(vcm)))
Ls2p   d2p   s2p   1e15
Ls2n   d2n   s2n   1e15
Lc2    d2c   cm2   1e15

* ----------------------------------------------------------------------------
* OTA1 input capacitance
* ----------------------------------------------------------------------------

* A copy with its outputs on sources at vcm and its gates driven in antiphase. The current
* into each gate over the gate's AC voltage gives the input devices' share of the summing node.
Ib3    vdd   ibias3 2u
Xbias3 ibias3 vbp3 vbpc3 vbnc3 vbn3 vdd 0 bias
Xota3  g3n g3p o3p o3n cm3 vbp3 vbpc3 vbnc3 vbn3 vdd 0 ota1
Vg3p   g3p   vcmi  dc 0 ac 0.5
Vg3n   g3n   vcmi  dc 0 ac 0.5 180
Vo3p   o3p   vcm   0
Vo3n   o3n   vcm   0
Bc3    d3c   0     v = 0.6+0.4*tanh(1e5*(i(vo3p)+i(vo3n)))
Lc3    d3c   cm3   1e15

* ----------------------------------------------------------------------------
* Resistor check
* ----------------------------------------------------------------------------

Vr     rin   0     dc 0 ac 1
Rc1    rin   rout  10k
Rc2    rout  0     10k

.control
op
let op_ota1_cm_v = 0.5*(v(wp)+v(wn))
let op_ota2_cm_v = 0.5*(v(op)+v(on))
let op_ota1_diff_v = v(wp)-v(wn)
let op_ota2_diff_v = v(op)-v(on)
echo "op_ota1_cm_v = $&op_ota1_cm_v"
echo "op_ota2_cm_v = $&op_ota2_cm_v"
echo "op_ota1_diff_v = $&op_ota1_diff_v"
echo "op_ota2_diff_v = $&op_ota2_diff_v"

set wr_singlescale
set wr_vecnames

noise v(wp,wn) vn1 dec 20 1 1g
setplot previous
wrdata ota1_noise.dat onoise_spectrum inoise_spectrum

noise v(op,on) vn2 dec 20 1 1g
setplot previous
wrdata ota2_noise.dat onoise_spectrum inoise_spectrum

noise v(rout) vr lin 3 10k 30k
setplot previous
wrdata resistor_noise.dat onoise_spectrum

ac lin 1 100k 100k
let cin = -imag(i(vg3p))/(2*pi*100e3*0.5)
let cin_n = imag(i(vg3n))/(2*pi*100e3*0.5)
echo "ota1_input_cap_p = $&cin"
echo "ota1_input_cap_n = $&cin_n"
.endc

.end
