* titlo_xfmr: lumped model of the tank transformer (hand-written). It is the only element that is
* not a kit device; it stays outside the drawn core, as the specification allows.
* A symmetric centre-tapped transformer, two interleaved windings of equal turns (N = 1), each
* winding made of two halves (primary p_p - p_ct - p_n, secondary s_p - s_ct - s_n), all four
* halves mutually coupled (design review R-2). With the halves of one winding coupled by k_w and
* L_h a half:
*   differential inductance of a winding   L_diff = 2 L_h (1 + k_w) = 4 nH
*   common mode from a centre tap          L_cm = L_h (1 - k_w) / 2 (the halves' fluxes cancel)
*   whole-winding coupling                 k = (k_s + k_o) / (1 + k_w) = 0.7
* with k_s between a primary half and the secondary half on the same side of the axis and k_o
* between halves on opposite sides.
* k_w = 0.4: the two halves of a symmetric spiral of a few turns couple by about 0.3 to 0.5 (each
* half's turns sit beside the other's); 0.4 gives L_h = 4 / 2.8 = 1.43 nH and L_cm = 0.43 nH, which
* puts the common-mode resonance with the 1.9 pF on ct and on vgb near 5.6 GHz, far above 2 f0's
* effects on the detector and start-up (with uncoupled halves it was 1 nH and 3.6 GHz).
* k_o = 0.30: halves on opposite sides of the axis are farther apart than the two halves of one
* winding, so a little below k_w; then k_s = 0.7 x 1.4 - 0.30 = 0.68 for the same-side pairs of
* interleaved turns. The coupling matrix is positive definite (its eigenvalues, by symmetry:
* 1 + k_w + k_s + k_o = 2.38, 1 + k_w - k_s - k_o = 0.42, 1 - k_w + k_s - k_o = 0.98,
* 1 - k_w - k_s + k_o = 0.22). The common mode of the primary drives the secondary's through
* k_s - k_o = 0.38 instead of 0.7.
* Series R of each half 3.066 ohm: a winding's differential Q = w L_diff / (2 R) = 10 at 2.44 GHz.
* Dots: each half is written along its winding (p_p to p_n, s_p to s_n), so s_p is in phase with
* p_p and s_n with p_n; all k are positive.
.subckt titlo_xfmr p_p p_n p_ct s_p s_n s_ct
lp1 p_p np1 1.4286n
rp1 np1 p_ct 3.066
lp2 p_ct np2 1.4286n
rp2 np2 p_n 3.066
ls1 s_p ns1 1.4286n
rs1 ns1 s_ct 3.066
ls2 s_ct ns2 1.4286n
rs2 ns2 s_n 3.066
* halves of one winding
kpp lp1 lp2 0.4
kss ls1 ls2 0.4
* same side of the axis
ks1 lp1 ls1 0.68
ks2 lp2 ls2 0.68
* opposite sides
ko1 lp1 ls2 0.30
ko2 lp2 ls1 0.30
.ends titlo_xfmr
