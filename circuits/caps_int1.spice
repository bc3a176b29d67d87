* ============================================================================
* caps_int1.spice         First-integrator capacitor array, both sides
* ============================================================================

* Unit plan, 6 x 6 array of 0.5 pF units, row 1 on top, column 1 on the left
*        c1   c2   c3   c4   c5   c6
*   r1   D    Ap   Hp   Hn   An   D
*   r2   Bp   Ip   Ip   Hp   In   Bn
*   r3   D    Ap   Sp   Sn   Bn   D
*   r4   D    Bp   Sn   Sp   An   D
*   r5   Bn   In   Hn   In   Ip   Bp
*   r6   D    An   Hn   Hp   Ap   D
* S = Cs, I = CI, H = Ch1, A = Ch2a, B = Ch2b, p or n = side, D = dummy.
* Cs is a common-centroid quad at the middle. Each 3-unit capacitor has one
* unit pair symmetric about the array centre and a third unit on the inner
* ring, mirrored through the centre against its other side, so p and n of a
* capacitor match and the centroids of CI, Ch1 and Ch2 stay within a third
* of a pitch. Dummies fill the corners and the side middles.

.subckt caps_int1 csp_t csp_b cip_t cip_b ch1p_t ch1p_b ch2ap_t ch2ap_b ch2bp_t ch2bp_b
+ csn_t csn_b cin_t cin_b ch1n_t ch1n_b ch2an_t ch2an_b ch2bn_t ch2bn_b vss

* Row 1
XU11 vss     vss     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ dummy, corner
XU12 ch2ap_t ch2ap_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch2a p, symmetric pair with r6c5
XU13 ch1p_t  ch1p_b  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch1 p, symmetric pair with r6c4
XU14 ch1n_t  ch1n_b  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch1 n, symmetric pair with r6c3
XU15 ch2an_t ch2an_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch2a n, symmetric pair with r6c2
XU16 vss     vss     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ dummy, corner

* Row 2
XU21 ch2bp_t ch2bp_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch2b p, symmetric pair with r5c6
XU22 cip_t   cip_b   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ CI p, symmetric pair with r5c5
XU23 cip_t   cip_b   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ CI p, third unit, mirror of r5c4
XU24 ch1p_t  ch1p_b  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch1 p, third unit, mirror of r5c3
XU25 cin_t   cin_b   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ CI n, symmetric pair with r5c2
XU26 ch2bn_t ch2bn_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch2b n, symmetric pair with r5c1

* Row 3
XU31 vss     vss     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ dummy, side middle
XU32 ch2ap_t ch2ap_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch2a p, third unit, mirror of r4c5
XU33 csp_t   csp_b   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs p, centre quad
XU34 csn_t   csn_b   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs n, centre quad
XU35 ch2bn_t ch2bn_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch2b n, third unit, mirror of r4c2
XU36 vss     vss     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ dummy, side middle

* Row 4
XU41 vss     vss     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ dummy, side middle
XU42 ch2bp_t ch2bp_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch2b p, third unit, mirror of r3c5
XU43 csn_t   csn_b   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs n, centre quad
XU44 csp_t   csp_b   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs p, centre quad
XU45 ch2an_t ch2an_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch2a n, third unit, mirror of r3c2
XU46 vss     vss     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ dummy, side middle

* Row 5
XU51 ch2bn_t ch2bn_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch2b n, symmetric pair with r2c6
XU52 cin_t   cin_b   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ CI n, symmetric pair with r2c5
XU53 ch1n_t  ch1n_b  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch1 n, third unit, mirror of r2c4
XU54 cin_t   cin_b   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ CI n, third unit, mirror of r2c3
XU55 cip_t   cip_b   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ CI p, symmetric pair with r2c2
XU56 ch2bp_t ch2bp_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch2b p, symmetric pair with r2c1

* Row 6
XU61 vss     vss     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ dummy, corner
XU62 ch2an_t ch2an_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch2a n, symmetric pair with r1c5
XU63 ch1n_t  ch1n_b  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch1 n, symmetric pair with r1c4
XU64 ch1p_t  ch1p_b  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch1 p, symmetric pair with r1c3
XU65 ch2ap_t ch2ap_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ch2a p, symmetric pair with r1c2
XU66 vss     vss     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ dummy, corner

.ends caps_int1
