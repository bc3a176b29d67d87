Integrator capacitor ratios of caps_int1, signed, coupling included
* ============================================================================
* caps_transfer.sp        Integrator ratios from transfer-phase charge
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/caps_int1.spice

* ----------------------------------------------------------------------------
* Transfer phase with member a of the Ch2 pair dumping
* ----------------------------------------------------------------------------

* Phase 2 joins the top plates of Cs, CI and Ch1 to their own side's summing
* node and those of the dumping Ch2 member to the opposite node. The summing
* nodes sit on sources at vcmi, as OTA1 holds them, and every bottom plate that
* moves, or follows w, on its own source at vcm.
Va_s1p  a_s1p    0 0.45
Va_s1n  a_s1n    0 0.45
Va_csp  a_csp_b  0 0.8 ac 0
Va_csn  a_csn_b  0 0.8 ac 0
Va_wp   a_wp     0 0.8 ac 0
Va_wn   a_wn     0 0.8 ac 0
Va_ch1p a_ch1p_b 0 0.8 ac 0
Va_ch1n a_ch1n_b 0 0.8 ac 0
Va_ch2p a_ch2p_b 0 0.8 ac 0
Va_ch2n a_ch2n_b 0 0.8 ac 0

* The idle member's plates sit on sources. Its charge is fixed from its sampling
* to its own transfer, so what a step couples through it here comes back when it
* dumps. Left floating in this deck, it adds 2 fF to 5 fF to CI.
Va_idle_t a_idle_t 0 0.45
Va_idle_b a_idle_b 0 0.8

Xa a_s1p a_csp_b a_s1p a_wp a_s1p a_ch1p_b a_s1n a_ch2p_b a_idle_t a_idle_b
+  a_s1n a_csn_b a_s1n a_wn a_s1n a_ch1n_b a_s1p a_ch2n_b a_idle_t a_idle_b 0 caps_int1

* ----------------------------------------------------------------------------
* Transfer phase with member b dumping
* ----------------------------------------------------------------------------

Vb_s1p  b_s1p    0 0.45
Vb_s1n  b_s1n    0 0.45
Vb_csp  b_csp_b  0 0.8 ac 0
Vb_csn  b_csn_b  0 0.8 ac 0
Vb_wp   b_wp     0 0.8 ac 0
Vb_wn   b_wn     0 0.8 ac 0
Vb_ch1p b_ch1p_b 0 0.8 ac 0
Vb_ch1n b_ch1n_b 0 0.8 ac 0
Vb_ch2p b_ch2p_b 0 0.8 ac 0
Vb_ch2n b_ch2n_b 0 0.8 ac 0

Vb_idle_t b_idle_t 0 0.45
Vb_idle_b b_idle_b 0 0.8

Xb b_s1p b_csp_b b_s1p b_wp b_s1p b_ch1p_b b_idle_t b_idle_b b_s1n b_ch2p_b
+  b_s1n b_csn_b b_s1n b_wn b_s1n b_ch1n_b b_idle_t b_idle_b b_s1p b_ch2n_b 0 caps_int1

* ----------------------------------------------------------------------------
* Charge onto both summing nodes, one bottom plate at a time
* ----------------------------------------------------------------------------

.control
foreach phase a b
  foreach plate csp csn wp wn ch1p ch1n ch2p ch2n
    alter @v{$phase}_{$plate}[acmag] = 1
    ac lin 1 1meg 1meg
    let onto_p = 1e15*imag(v{$phase}_s1p#branch)/(2*pi*1e6)
    let onto_n = 1e15*imag(v{$phase}_s1n#branch)/(2*pi*1e6)
    set q_{$phase}_{$plate}_p = $&onto_p
    set q_{$phase}_{$plate}_n = $&onto_n
    alter @v{$phase}_{$plate}[acmag] = 0
  end
end

* effective capacitance, charge onto the home node less charge onto the other
let cs_p_a  = ($q_a_csp_p) - ($q_a_csp_n)
let cs_n_a  = ($q_a_csn_n) - ($q_a_csn_p)
let ci_p_a  = ($q_a_wp_p) - ($q_a_wp_n)
let ci_n_a  = ($q_a_wn_n) - ($q_a_wn_p)
let ch1_p_a = ($q_a_ch1p_p) - ($q_a_ch1p_n)
let ch1_n_a = ($q_a_ch1n_n) - ($q_a_ch1n_p)
let ch2_p_a = ($q_a_ch2p_n) - ($q_a_ch2p_p)
let ch2_n_a = ($q_a_ch2n_p) - ($q_a_ch2n_n)

let cs_p_b  = ($q_b_csp_p) - ($q_b_csp_n)
let cs_n_b  = ($q_b_csn_n) - ($q_b_csn_p)
let ci_p_b  = ($q_b_wp_p) - ($q_b_wp_n)
let ci_n_b  = ($q_b_wn_n) - ($q_b_wn_p)
let ch1_p_b = ($q_b_ch1p_p) - ($q_b_ch1p_n)
let ch1_n_b = ($q_b_ch1n_n) - ($q_b_ch1n_p)
let ch2_p_b = ($q_b_ch2p_n) - ($q_b_ch2p_p)
let ch2_n_b = ($q_b_ch2n_p) - ($q_b_ch2n_n)

* Cs, CI and Ch1 act in both phases, each Ch2 member in its own
let cs_p_ff   = (cs_p_a + cs_p_b)/2
let cs_n_ff   = (cs_n_a + cs_n_b)/2
let ci_p_ff   = (ci_p_a + ci_p_b)/2
let ci_n_ff   = (ci_n_a + ci_n_b)/2
let ch1_p_ff  = (ch1_p_a + ch1_p_b)/2
let ch1_n_ff  = (ch1_n_a + ch1_n_b)/2
let ch2a_p_ff = ch2_p_a
let ch2a_n_ff = ch2_n_a
let ch2b_p_ff = ch2_p_b
let ch2b_n_ff = ch2_n_b

echo "cs_p_ff = $&cs_p_ff"
echo "cs_n_ff = $&cs_n_ff"
echo "ci_p_ff = $&ci_p_ff"
echo "ci_n_ff = $&ci_n_ff"
echo "ch1_p_ff = $&ch1_p_ff"
echo "ch1_n_ff = $&ch1_n_ff"
echo "ch2a_p_ff = $&ch2a_p_ff"
echo "ch2a_n_ff = $&ch2a_n_ff"
echo "ch2b_p_ff = $&ch2b_p_ff"
echo "ch2b_n_ff = $&ch2b_n_ff"
echo "ci_p_a_ff = $&ci_p_a"
echo "ci_p_b_ff = $&ci_p_b"
echo "ci_n_a_ff = $&ci_n_a"
echo "ci_n_b_ff = $&ci_n_b"

* ratios, each Ch2 member against the CI of the node that it dumps into
let cs_over_ci_p    = cs_p_ff/ci_p_ff
let cs_over_ci_n    = cs_n_ff/ci_n_ff
let ch1_over_ci_p   = ch1_p_ff/ci_p_ff
let ch1_over_ci_n   = ch1_n_ff/ci_n_ff
let ch2a_over_ci_p  = ch2a_p_ff/ci_n_ff
let ch2a_over_ci_n  = ch2a_n_ff/ci_p_ff
let ch2b_over_ci_p  = ch2b_p_ff/ci_n_ff
let ch2b_over_ci_n  = ch2b_n_ff/ci_p_ff
let ch2a_over_ch2b_p = ch2a_p_ff/ch2b_p_ff
let ch2a_over_ch2b_n = ch2a_n_ff/ch2b_n_ff
echo "cs_over_ci_p = $&cs_over_ci_p"
echo "cs_over_ci_n = $&cs_over_ci_n"
echo "ch1_over_ci_p = $&ch1_over_ci_p"
echo "ch1_over_ci_n = $&ch1_over_ci_n"
echo "ch2a_over_ci_p = $&ch2a_over_ci_p"
echo "ch2a_over_ci_n = $&ch2a_over_ci_n"
echo "ch2b_over_ci_p = $&ch2b_over_ci_p"
echo "ch2b_over_ci_n = $&ch2b_over_ci_n"
echo "ch2a_over_ch2b_p = $&ch2a_over_ch2b_p"
echo "ch2a_over_ch2b_n = $&ch2a_over_ch2b_n"

* differences in fF, worst by magnitude with its sign
let ch1 = vector(2)
let ch1[0] = ch1_p_ff - ci_p_ff
let ch1[1] = ch1_n_ff - ci_n_ff
let ch2 = vector(4)
let ch2[0] = ch2a_p_ff - ci_n_ff
let ch2[1] = ch2b_p_ff - ci_n_ff
let ch2[2] = ch2a_n_ff - ci_p_ff
let ch2[3] = ch2b_n_ff - ci_p_ff
let pair = vector(2)
let pair[0] = ch2a_p_ff - ch2b_p_ff
let pair[1] = ch2a_n_ff - ch2b_n_ff

let ch1_error_ff = vecmax(ch1)
if abs(vecmin(ch1)) > abs(vecmax(ch1))
  let ch1_error_ff = vecmin(ch1)
end
let ch2_error_ff = vecmax(ch2)
if abs(vecmin(ch2)) > abs(vecmax(ch2))
  let ch2_error_ff = vecmin(ch2)
end
let ch2_pair_error_ff = vecmax(pair)
if abs(vecmin(pair)) > abs(vecmax(pair))
  let ch2_pair_error_ff = vecmin(pair)
end
echo "ch1_error_ff = $&ch1_error_ff"
echo "ch2_error_ff = $&ch2_error_ff"
echo "ch2_pair_error_ff = $&ch2_pair_error_ff"
.endc

.end
