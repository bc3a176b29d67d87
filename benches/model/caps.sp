Hazel-Sigma charge-transfer capacitance of the caps_int1 capacitors
* ============================================================================
* caps.sp                 caps_int1 capacitors, both sides, for the model
* ============================================================================

.include ../../circuits/caps_int1.spice

* The method of the caps_transfer bench: every top plate on a source at vcmi, every bottom
* plate on a source at vcm, and 1 V of AC on one bottom plate at a time.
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

.control
foreach cap csp csn cip cin ch1p ch1n ch2ap ch2an ch2bp ch2bn
  alter @vb_{$cap}[acmag] = 1
  ac lin 1 1meg 1meg
  let omega = 2*pi*1e6
  let value = 1e15*mag(vt_{$cap}#branch)/omega
  echo "c_{$cap}_ff = $&value"
  alter @vb_{$cap}[acmag] = 0
end
.endc

.end
