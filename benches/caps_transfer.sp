Charge-transfer capacitance of each caps_int1 capacitor
* ============================================================================
* caps_transfer.sp        Hold capacitors against CI, both sides
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/caps_int1.spice

* ----------------------------------------------------------------------------
* Plates held at their working levels
* ----------------------------------------------------------------------------

* Every top plate sits on a source at vcmi, as on the summing node, and every
* bottom plate on a source at vcm.  One bottom plate at a time gets 1 V of AC,
* and the current into its own top-plate source gives the transfer capacitance.
Vt_csp   csp_t   0 0.45
Vt_csn   csn_t   0 0.45
Vt_cip   cip_t   0 0.45
Vt_cin   cin_t   0 0.45
Vt_ch1p  ch1p_t  0 0.45
Vt_ch1n  ch1n_t  0 0.45
Vt_ch2ap ch2ap_t 0 0.45
Vt_ch2an ch2an_t 0 0.45
Vt_ch2bp ch2bp_t 0 0.45
Vt_ch2bn ch2bn_t 0 0.45

Vb_csp   csp_b   0 0.8 ac 0
Vb_csn   csn_b   0 0.8 ac 0
Vb_cip   cip_b   0 0.8 ac 0
Vb_cin   cin_b   0 0.8 ac 0
Vb_ch1p  ch1p_b  0 0.8 ac 0
Vb_ch1n  ch1n_b  0 0.8 ac 0
Vb_ch2ap ch2ap_b 0 0.8 ac 0
Vb_ch2an ch2an_b 0 0.8 ac 0
Vb_ch2bp ch2bp_b 0 0.8 ac 0
Vb_ch2bn ch2bn_b 0 0.8 ac 0

Xcaps csp_t csp_b cip_t cip_b ch1p_t ch1p_b ch2ap_t ch2ap_b ch2bp_t ch2bp_b
+     csn_t csn_b cin_t cin_b ch1n_t ch1n_b ch2an_t ch2an_b ch2bn_t ch2bn_b 0 caps_int1

* ----------------------------------------------------------------------------
* One capacitor at a time
* ----------------------------------------------------------------------------

.control
foreach cap csp csn cip cin ch1p ch1n ch2ap ch2an ch2bp ch2bn
  alter @vb_{$cap}[acmag] = 1
  ac lin 1 1meg 1meg
  let omega = 2*pi*1e6
  let value = 1e15*mag(vt_{$cap}#branch)/omega
  set c_{$cap} = $&value
  alter @vb_{$cap}[acmag] = 0
end

echo "csp_ff = $c_csp"
echo "csn_ff = $c_csn"
echo "cip_ff = $c_cip"
echo "cin_ff = $c_cin"
echo "ch1p_ff = $c_ch1p"
echo "ch1n_ff = $c_ch1n"
echo "ch2ap_ff = $c_ch2ap"
echo "ch2an_ff = $c_ch2an"
echo "ch2bp_ff = $c_ch2bp"
echo "ch2bn_ff = $c_ch2bn"

* hold errors against CI of the same side
let error_ff = vector(6)
let error_ff[0] = $c_ch1p - $c_cip
let error_ff[1] = $c_ch2ap - $c_cip
let error_ff[2] = $c_ch2bp - $c_cip
let error_ff[3] = $c_ch1n - $c_cin
let error_ff[4] = $c_ch2an - $c_cin
let error_ff[5] = $c_ch2bn - $c_cin
let ch1_over_ci_p = $c_ch1p/$c_cip
let ch1_over_ci_n = $c_ch1n/$c_cin
let ch2a_over_ci_p = $c_ch2ap/$c_cip
let ch2a_over_ci_n = $c_ch2an/$c_cin
let ch2b_over_ci_p = $c_ch2bp/$c_cip
let ch2b_over_ci_n = $c_ch2bn/$c_cin
echo "ch1_over_ci_p = $&ch1_over_ci_p"
echo "ch1_over_ci_n = $&ch1_over_ci_n"
echo "ch2a_over_ci_p = $&ch2a_over_ci_p"
echo "ch2a_over_ci_n = $&ch2a_over_ci_n"
echo "ch2b_over_ci_p = $&ch2b_over_ci_p"
echo "ch2b_over_ci_n = $&ch2b_over_ci_n"

* worst error by magnitude, with its sign
let highest = vecmax(error_ff)
let lowest = vecmin(error_ff)
let hold_error_ff = highest
if abs(lowest) > abs(highest)
  let hold_error_ff = lowest
end
echo "hold_error_ff = $&hold_error_ff"
.endc

.end
