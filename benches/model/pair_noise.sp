* Titlo model, block deck: the noise of the pair and tail at the oscillation bias with the loop
* opened (benches/model.py). titlo_feed, titlo_tail and titlo_pair as in titlo_core; the drains sit
* at ct + (vd, -vd) and the gates at vgb + (vg, -vg) from sources, not from the secondary, so the
* loop is open; the bench steps vd and vg through the cycle (vd = (A / 2) cos theta, vg = n vd) and
* runs .noise at each step. The output v(nout) is (i_p - i_n) / 2 V per A: the differential noise
* current that the pair and tail put into the tank (the drains held, so a Norton current).
* Set by the bench: pt2 pt1 pt0 (bias code bits).
vdd vdd 0 {vdd}
ven en 0 {vdd}
vt2 t2 0 {vdd*pt2}
vt1 t1 0 {vdd*pt1}
vt0 t0 0 {vdd*pt0}
xfeed vdd ct 0 titlo_feed
xtail s vgb vb1 vb2 vb3 vb4 vbuf nb en t2 t1 t0 vdd 0 titlo_tail
vdp dp ct dc 0 ac 1
vdn dn ct dc 0
vgp g_p vgb dc 0
vgn g_n vgb dc 0
vmp dp d_p 0
vmn dn d_n 0
xpair d_p d_n g_p g_n s 0 titlo_pair
hp np 0 vmp 0.5
hn nout np vmn -0.5
