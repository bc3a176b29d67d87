* ============================================================================
* summer.spice            OTA2 summing stage ahead of the quantizer
* ============================================================================

.include ota2.spice
.include cmfb.spice
.include tgate.spice
.include tgate_small.spice
.include nswitch.spice

* op - on carries v/2. s2p is the summing node whose Cf goes to op.
.subckt summer inp inn wp wn op on vcm vcmi vrefp vrefn
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ p1a p1ab p1ae p1aeb p1b p1bb p1be p1beb
+ ph1s ph1sb ph1z ph1zb
+ d1p d1pb d1n d1nb d1z d1zb
+ vbp vbpc vbnc vbn vdd vss

* ----------------------------------------------------------------------------
* Amplifier, feedback and reset
* ----------------------------------------------------------------------------

Xota  s2n s2p op on cmfb2 vbp vbpc vbnc vbn vdd vss ota2
Xcmfb op on vcm vbn cmfb2 ph1 ph1b ph2 ph2b vdd vss cmfb

XCfn s2n on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cf 250 fF

* Reset keeps the summing nodes at vcmi and shorts the outputs, so OTA2 never rails.
Xrsp    s2p     vcmi ph2        vss nswitch
Xrsn    s2n     vcmi ph2        vss nswitch
Xrso op  on   ph2 ph2b vdd vss tgate_small

* ----------------------------------------------------------------------------
* Feed-forward of x, Cff = Cf/2, crossed
* ----------------------------------------------------------------------------

XCffp ffp_t ffp_b sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125 fF, x/2 at the output
XCffn ffn_t ffn_b sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125 fF

Xffbp1 ffp_b inp  ph1s ph1sb vdd vss tgate_small
Xffbn1 ffn_b inn  ph1s ph1sb vdd vss tgate_small
Xffbp2 ffp_b vcm  ph2  ph2b  vdd vss tgate_small
Xffbn2 ffn_b vcm  ph2  ph2b  vdd vss tgate_small
Xffbpz ffp_b vcm  ph1z ph1zb vdd vss tgate_small
Xffbnz ffn_b vcm  ph1z ph1zb vdd vss tgate_small
Xfftp2  ffp_t   vcmi ph2e       vss nswitch
Xfftn2  ffn_t   vcmi ph2e       vss nswitch
Xfftp1  ffp_t   s2n  ph1        vss nswitch
Xfftn1  ffn_t   s2p  ph1        vss nswitch

* ----------------------------------------------------------------------------
* Loop filter numerator, c branch, crossed
* ----------------------------------------------------------------------------

XCcp ccp_t ccp_b sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF = c/g x Cf/2
XCcn ccn_t ccn_b sky130_fd_pr__cap_mim_m3_1 w=5.97 l=5.97 $ 75 fF

Xcbp1 ccp_b wp   ph1  ph1b  vdd vss tgate_small
Xcbn1 ccn_b wn   ph1  ph1b  vdd vss tgate_small
Xcbp2 ccp_b vcm  ph2  ph2b  vdd vss tgate_small
Xcbn2 ccn_b vcm  ph2  ph2b  vdd vss tgate_small
Xctp2   ccp_t   vcmi ph2e       vss nswitch
Xctn2   ccn_t   vcmi ph2e       vss nswitch
Xctp1   ccp_t   s2n  ph1        vss nswitch
Xctn1   ccn_t   s2p  ph1        vss nswitch

* ----------------------------------------------------------------------------
* Loop filter numerator, d pair, crossed
* ----------------------------------------------------------------------------

* d = -0.3: a member samples w[n] and dumps it one cycle later, so the pair gives d w[n-1].
XCdap cdap_t cdap_b sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15 $ 56.25 fF = |d|/g x Cf/2
XCdan cdan_t cdan_b sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15 $ 56.25 fF
XCdbp cdbp_t cdbp_b sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15 $ 56.25 fF
XCdbn cdbn_t cdbn_b sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15 $ 56.25 fF

Xdabp1 cdap_b wp   p1a  p1ab  vdd vss tgate_small
Xdabn1 cdan_b wn   p1a  p1ab  vdd vss tgate_small
Xdatp1  cdap_t  vcmi p1ae       vss nswitch
Xdatn1  cdan_t  vcmi p1ae       vss nswitch
Xdabp2 cdap_b vcm  p1b  p1bb  vdd vss tgate_small
Xdabn2 cdan_b vcm  p1b  p1bb  vdd vss tgate_small
Xdatp2  cdap_t  s2n  p1b        vss nswitch
Xdatn2  cdan_t  s2p  p1b        vss nswitch

Xdbbp1 cdbp_b wp   p1b  p1bb  vdd vss tgate_small
Xdbbn1 cdbn_b wn   p1b  p1bb  vdd vss tgate_small
Xdbtp1  cdbp_t  vcmi p1be       vss nswitch
Xdbtn1  cdbn_t  vcmi p1be       vss nswitch
Xdbbp2 cdbp_b vcm  p1a  p1ab  vdd vss tgate_small
Xdbbn2 cdbn_b vcm  p1a  p1ab  vdd vss tgate_small
Xdbtp2  cdbp_t  s2n  p1a        vss nswitch
Xdbtn2  cdbn_t  s2p  p1a        vss nswitch

* ----------------------------------------------------------------------------
* Noise coupling, error pair, same side
* ----------------------------------------------------------------------------

* A member samples the output up to the strobe and gives v[n-1]/2 back in the next phase 1.
XCeap ceap_t ceap_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF = Cf, unity error gain
XCean cean_t cean_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF
XCebp cebp_t cebp_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF
XCebn cebn_t cebn_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF

Xeabp1 ceap_b op   p1a  p1ab  vdd vss tgate_small
Xeabn1 cean_b on   p1a  p1ab  vdd vss tgate_small
Xeatp1  ceap_t  vcmi p1ae       vss nswitch
Xeatn1  cean_t  vcmi p1ae       vss nswitch
Xeabp2 ceap_b vcm  p1b  p1bb  vdd vss tgate_small
Xeabn2 cean_b vcm  p1b  p1bb  vdd vss tgate_small
Xeatp2  ceap_t  s2p  p1b        vss nswitch
Xeatn2  cean_t  s2n  p1b        vss nswitch

Xebbp1 cebp_b op   p1b  p1bb  vdd vss tgate_small
Xebbn1 cebn_b on   p1b  p1bb  vdd vss tgate_small
Xebtp1  cebp_t  vcmi p1be       vss nswitch
Xebtn1  cebn_t  vcmi p1be       vss nswitch
Xebbp2 cebp_b vcm  p1a  p1ab  vdd vss tgate_small
Xebbn2 cebn_b vcm  p1a  p1ab  vdd vss tgate_small
Xebtp2  cebp_t  s2p  p1a        vss nswitch
Xebtn2  cebn_t  s2n  p1a        vss nswitch

* ----------------------------------------------------------------------------
* Noise coupling, DAC term -y[n-1]/2, same side
* ----------------------------------------------------------------------------

* y[n-1] stays in the comparator latches until the strobe, so this needs no pair. The top
* plate leaves s2p at the strobe and the bottom plate moves only later, so the new decision
* never reaches the comparators while they regenerate.
XCyp cyp_t cyp_b sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125 fF = Cf/2 against the 0.4 V reference step
XCyn cyn_t cyn_b sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 $ 125 fF

Xybpp cyp_b vrefp d1p  d1pb  vdd vss tgate_small
Xybpn cyn_b vrefn d1p  d1pb  vdd vss tgate_small
Xybnp cyp_b vrefn d1n  d1nb  vdd vss tgate_small
Xybnn cyn_b vrefp d1n  d1nb  vdd vss tgate_small
Xybzp cyp_b vcm   d1z  d1zb  vdd vss tgate_small
Xybzn cyn_b vcm   d1z  d1zb  vdd vss tgate_small
Xytp2   cyp_t   vcmi ph2e       vss nswitch
Xytn2   cyn_t   vcmi ph2e       vss nswitch
Xytp1   cyp_t   s2p  ph1e       vss nswitch
Xytn1   cyn_t   s2n  ph1e       vss nswitch

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cws2p s2p    vss 10f  $ summing node, eight branches meet
Cws2n s2n    vss 10f  $ summing node, eight branches meet
Cwop  op     vss 15f  $ output to the comparators and the error pair
Cwon  on     vss 15f  $ output to the comparators and the error pair
Cwfp  ffp_b  vss 2.5f $ MIM bottom plate, 2 %
Cwfn  ffn_b  vss 2.5f $ MIM bottom plate, 2 %
Cwcp  ccp_b  vss 1.5f $ MIM bottom plate, 2 %
Cwcn  ccn_b  vss 1.5f $ MIM bottom plate, 2 %
Cwdap cdap_b vss 1.1f $ MIM bottom plate, 2 %
Cwdan cdan_b vss 1.1f $ MIM bottom plate, 2 %
Cwdbp cdbp_b vss 1.1f $ MIM bottom plate, 2 %
Cwdbn cdbn_b vss 1.1f $ MIM bottom plate, 2 %
Cweap ceap_b vss 5f   $ MIM bottom plate, 2 %
Cwean cean_b vss 5f   $ MIM bottom plate, 2 %
Cwebp cebp_b vss 5f   $ MIM bottom plate, 2 %
Cwebn cebn_b vss 5f   $ MIM bottom plate, 2 %
Cwyp  cyp_b  vss 2.5f $ MIM bottom plate, 2 %
Cwyn  cyn_b  vss 2.5f $ MIM bottom plate, 2 %

.ends summer
