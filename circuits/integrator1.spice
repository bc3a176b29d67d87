* ============================================================================
* integrator1.spice       Double integrator around OTA1
* ============================================================================

.include ota1.spice
.include cmfb.spice
.include caps_int1.spice
.include bootstrap_switch.spice
.include tgate.spice
.include tgate_small.spice
.include nswitch.spice
.include trim_dac.spice

* s1p is the summing node whose CI goes to wp, so it is OTA1's inverting input.
.subckt integrator1 inp inn wp wn vcm vcmi vrefp vrefn vthh vthl
+ t0 t1 t2 t3 t4 t5 t6
+ ph1 ph1b ph1e ph1eb ph2 ph2b
+ p1a p1ab p1ae p1aeb p1b p1bb p1be p1beb p2a p2ab p2b p2bb
+ ph1s ph1sb ph1z ph1zb clr clrb
+ d2p d2pb d2n d2nb d2z d2zb
+ vbp vbpc vbnc vbn vdd vss

* ----------------------------------------------------------------------------
* Amplifier and common-mode loop
* ----------------------------------------------------------------------------

Xota  s1n s1p wp wn cmfb1 vbp vbpc vbnc vbn vdd vss ota1
Xcmfb wp wn vcm vbn cmfb1 ph1 ph1b ph2 ph2b vdd vss cmfb

* ----------------------------------------------------------------------------
* Capacitor array
* ----------------------------------------------------------------------------

Xcaps csp_t csp_b s1p wp ch1p_t ch1p_b ch2ap_t ch2ap_b ch2bp_t ch2bp_b
+     csn_t csn_b s1n wn ch1n_t ch1n_b ch2an_t ch2an_b ch2bn_t ch2bn_b vss caps_int1

* ----------------------------------------------------------------------------
* Sampling capacitors and DAC
* ----------------------------------------------------------------------------

* input sampling
Xbsp inp csp_b ph1s ph1sb vdd vss bootstrap_switch
Xbsn inn csn_b ph1s ph1sb vdd vss bootstrap_switch

* calibration short
Xszp csp_b vcm ph1z ph1zb vdd vss tgate
Xszn csn_b vcm ph1z ph1zb vdd vss tgate

* top plates
Xstp1   csp_t   vcmi ph1e       vss nswitch
Xstn1   csn_t   vcmi ph1e       vss nswitch
Xstp2   csp_t   s1p  ph2        vss nswitch
Xstn2   csn_t   s1n  ph2        vss nswitch

* three-level DAC
Xdpp csp_b vrefp d2p d2pb vdd vss tgate
Xdpn csn_b vrefn d2p d2pb vdd vss tgate
Xdnp csp_b vrefn d2n d2nb vdd vss tgate
Xdnn csn_b vrefp d2n d2nb vdd vss tgate
Xdz  csp_b csn_b d2z d2zb vdd vss tgate

* ----------------------------------------------------------------------------
* Hold Ch1, adds w[n]
* ----------------------------------------------------------------------------

Xh1bp1 ch1p_b wp    ph1  ph1b  vdd vss tgate
Xh1bn1 ch1n_b wn    ph1  ph1b  vdd vss tgate
Xh1tp1  ch1p_t  vcmi ph1e       vss nswitch
Xh1tn1  ch1n_t  vcmi ph1e       vss nswitch
Xh1bp2 ch1p_b vcm   ph2  ph2b  vdd vss tgate
Xh1bn2 ch1n_b vcm   ph2  ph2b  vdd vss tgate
Xh1tp2  ch1p_t  s1p  ph2        vss nswitch
Xh1tn2  ch1n_t  s1n  ph2        vss nswitch

* ----------------------------------------------------------------------------
* Hold pair Ch2, subtracts w[n-1]
* ----------------------------------------------------------------------------

* Each member samples in phase 1 and dumps one cycle later in phase 2, into the opposite side.
Xh2abp1 ch2ap_b wp   p1a  p1ab  vdd vss tgate
Xh2abn1 ch2an_b wn   p1a  p1ab  vdd vss tgate
Xh2atp1 ch2ap_t vcmi p1ae       vss nswitch
Xh2atn1 ch2an_t vcmi p1ae       vss nswitch
Xh2abp2 ch2ap_b vcm  p2a  p2ab  vdd vss tgate
Xh2abn2 ch2an_b vcm  p2a  p2ab  vdd vss tgate
Xh2atp2 ch2ap_t s1n  p2a        vss nswitch
Xh2atn2 ch2an_t s1p  p2a        vss nswitch

Xh2bbp1 ch2bp_b wp   p1b  p1bb  vdd vss tgate
Xh2bbn1 ch2bn_b wn   p1b  p1bb  vdd vss tgate
Xh2btp1 ch2bp_t vcmi p1be       vss nswitch
Xh2btn1 ch2bn_t vcmi p1be       vss nswitch
Xh2bbp2 ch2bp_b vcm  p2b  p2bb  vdd vss tgate
Xh2bbn2 ch2bn_b vcm  p2b  p2bb  vdd vss tgate
Xh2btp2 ch2bp_t s1n  p2b        vss nswitch
Xh2btn2 ch2bn_t s1p  p2b        vss nswitch

* ----------------------------------------------------------------------------
* Offset trim
* ----------------------------------------------------------------------------

Xtrim t0 t1 t2 t3 t4 t5 t6 s1p s1n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b
+     vrefp vrefn vthh vthl vdd vss trim_dac

* ----------------------------------------------------------------------------
* Clear
* ----------------------------------------------------------------------------

Xclp    s1p     vcmi clr        vss nswitch
Xcln    s1n     vcmi clr        vss nswitch
Xclw wp  wn   clr clrb vdd vss tgate_small

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cws1p s1p   vss 8f  $ summing node, switch cluster
Cws1n s1n   vss 8f  $ summing node, switch cluster
Cwwp  wp    vss 25f $ OTA1 output runs to the holds and to the summer
Cwwn  wn    vss 25f $ OTA1 output runs to the holds and to the summer
Cwip  csp_b vss 5f  $ input switch to Cs
Cwin  csn_b vss 5f  $ input switch to Cs

.ends integrator1
