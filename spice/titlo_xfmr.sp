* titlo_xfmr: lumped model of the tank transformer (hand-written). It is the only element that is
* not a kit device; it stays outside the drawn core, as the specification allows.
* Primary p_p - p_ct - p_n: two 2 nH halves (Lp,diff = 4 nH). Secondary s_p - s_ct - s_n: two 2 nH
* halves, so the turns ratio N = 1: with k = 0.7 the gate swing is about n = k*N = 0.7 of the drain
* swing, which keeps the pair's headroom line ct - V_tail - (1 + n)*A >= V_ov inside 1.62 V.
* Each half couples to its own half of the other winding (k = 0.7), so the whole windings couple with
* k = 0.7 too; the halves of one winding are not coupled to each other in this model.
* Series R of each half = w*L/Q = 2*pi*2.44 GHz*2 nH/10 = 3.066 ohm, for Q = 10 at 2.44 GHz.
* Dots: s_p is in phase with p_p, s_n with p_n.
.subckt titlo_xfmr p_p p_n p_ct s_p s_n s_ct
lp1 p_p np1 2n
rp1 np1 p_ct 3.066
lp2 p_ct np2 2n
rp2 np2 p_n 3.066
ls1 s_p ns1 2n
rs1 ns1 s_ct 3.066
ls2 s_ct ns2 2n
rs2 ns2 s_n 3.066
k1 lp1 ls1 0.7
k2 lp2 ls2 0.7
.ends titlo_xfmr
