OTA1 incremental DC gain over the output swing
* ============================================================================
* ota1_gain.sp            OTA1 DC gain over +-0.45 V a side
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/tgate.spice
.include ../circuits/tgate_small.spice
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/cmfb.spice

* KLU takes steps of tens of picoseconds through this start-up, SPARSE does not
.option sparse

* ----------------------------------------------------------------------------
* Supply ramp and references
* ----------------------------------------------------------------------------

* Every node starts discharged (uic) and the CMFB is clocked throughout. The differential output
* and input are read once a cycle, late in phase 1, so the switching ripple drops out of the
* increments.
.param tstart  = 60u
.param tsettle = 149.53125u
.param tend    = 1149.53125u

Vdd    vdd   0     pwl(0 0 5u {vdd})
Ib     vdd   ibx   2u
Rib    ibx   ibias 10k
Vcm    vcmx  0     0.8
Rcm    vcmx  vcm   100
Vcmi   vcmix 0     0.45
Rcmi   vcmix vcmi  100

* ----------------------------------------------------------------------------
* Clock phases, non-overlapping, 512 kHz
* ----------------------------------------------------------------------------

Vc1    c1    0     pulse(0 1 7n 2n 2n 956n 1953.125n)
Vc2    c2    0     pulse(0 1 983.5n 2n 2n 956n 1953.125n)
Bph1   ph1x  0     v = {vdd}*v(c1)
Bph2   ph2x  0     v = {vdd}*v(c2)
Bph1b  ph1bx 0     v = {vdd} - v(ph1x)
Bph2b  ph2bx 0     v = {vdd} - v(ph2x)
Rph1   ph1x  ph1   100
Rph2   ph2x  ph2   100
Rph1b  ph1bx ph1b  100
Rph2b  ph2bx ph2b  100

* ----------------------------------------------------------------------------
* Amplifier, CMFB and loads
* ----------------------------------------------------------------------------

Xbias  ibias vbp vbpc vbnc vbn vdd 0 bias
Xota   inp inn outp outn cmfb vbp vbpc vbnc vbn vdd 0 ota1
Xcmfb  outp outn vcm vbn cmfb ph1 ph1b ph2 ph2b vdd 0 cmfb
* CI from each output back to the opposite gate, as in the integrator
Cfp    outp  inn   1.5p
Cfn    outn  inp   1.5p
Clp    outp  vcmi  250f
Cln    outn  vcmi  250f

* ----------------------------------------------------------------------------
* Input servo
* ----------------------------------------------------------------------------

* The amplifier works in closed loop through CI, so each CMFB refresh settles within its phase,
* as it does in the integrator. Read open, the switched refresh capacitors load each output like
* about 9 Mohm, a load that the integrator never sees at the end of a phase. The servo drives
* the gates through 10 Mohm, and the gain is read against the gate difference. The target moves
* to -1.05 V, then ramps to +1.05 V over 1 ms. The start-up has settled by 60 us. tsettle is
* a whole number of cycles after the first read, so every read falls at one point of the
* clock and of the ramp.
Vtgt   tgt   0     pwl(0 0 {tstart} 0 {tsettle} -1.05 {tend} 1.05)
Bsrv   vi    0     v = 0.5*tanh(4*(v(tgt)-v(outp)+v(outn)))
Einp   inpx  0     value = {v(vcmi)+0.5*v(vi)}
Einn   innx  0     value = {v(vcmi)-0.5*v(vi)}
Rinp   inpx  inp   10Meg
Rinn   innx  inn   10Meg

.control
* 50 ns step limit. At 200 ns the run takes a fifth fewer points, but gain_min moves by
* 0.3 dB at 1.62 V, since it is the lowest of single-cycle increments.
tran 1953.125n 1149.53125u 950n 50n uic
let vod = v(outp)-v(outn)
let vcmo = 0.5*(v(outp)+v(outn))
let vin = v(inp)-v(inn)
linearize vod vin vcmo
meas tran tlo when vod=-0.9 rise=last
meas tran thi when vod=0.9 rise=last
meas tran tmid when vod=0 rise=last
* incremental gain once a cycle, central difference, the idle start guarded against zero
let dvin = deriv(vin)
let gain = deriv(vod)/(dvin+1e-18*(dvin eq 0))
meas tran gain_min min gain from=tlo to=thi
meas tran gain_mid find gain at=tmid
let gain_min_db = db(gain_min)
let gain_mid_db = db(gain_mid)
meas tran cm_out_v find vcmo at=tmid
echo "gain_min_db = $&gain_min_db"
echo "gain_mid_db = $&gain_mid_db"
echo "cm_out_v = $&cm_out_v"
.endc

.end
