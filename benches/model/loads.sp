* Titlo model, block deck: the loads around the tank, each at its own bias (benches/model.py).
* titlo_feed, titlo_tail, titlo_pair, titlo_buf and titlo_det wired as titlo_core and titlo_top wire
* them, with the mixer and tester loads of benches/fixture.sp and titlo_top's wire loads on the LO and
* detector outputs. Left out: the transformer, the varactor, the bank, the fixed tank MIM and the wire
* loads of the tank and gate nets (the model has them from their own decks). The tank nets are ideal
* sinusoids at fdf about the feed's ct, tp, tn = ct +- (a1 / 2) sin; the gates about the tail's vgb,
* g_p, g_n = vgb +- (a2 / 2) sin, each gate in phase with its own side of the tank as the secondary's
* dots put it. A 0 V source in each block's branch from the tank measures that block's current.
* acg: a small-signal drive of the gates (0.5 and 0.5 at 180 degrees, 1 V differential) for the gates'
* admittance at the operating point.
* Set by the bench: a1, a2 (peak differential amplitudes, V), fdf (Hz), acg, pt2 pt1 pt0 (bias code
* bits, 0 or 1), kvdd (the supply over the corner's vdd).
vdd vdd 0 {vdd*kvdd}
ven en 0 {vdd*kvdd}
vt2 t2 0 {vdd*kvdd*pt2}
vt1 t1 0 {vdd*kvdd*pt1}
vt0 t0 0 {vdd*kvdd*pt0}
xfeed vdd ct 0 titlo_feed
xtail s vgb vb1 vb2 vb3 vb4 vbuf nb en t2 t1 t0 vdd 0 titlo_tail
* the tank nets and the gates
vdp tp ct dc 0 sin(0 {a1/2} {fdf} 0 0 0)
vdn tn ct dc 0 sin(0 {-a1/2} {fdf} 0 0 0)
vgp g_p vgb dc 0 ac {acg} sin(0 {a2/2} {fdf} 0 0 0)
vgn g_n vgb dc 0 ac {acg} 180 sin(0 {-a2/2} {fdf} 0 0 0)
* the pair (drains from the tank, gates from the secondary), the buffer and the detector
vpp tp d_p 0
vpn tn d_n 0
xpair d_p d_n g_p g_n s 0 titlo_pair
vbp tp bi_p 0
vbn tn bi_n 0
xbuf bi_p bi_n lo_p lo_n vbuf nb en vdd 0 titlo_buf
vqp tp di_p 0
vqn tn di_n 0
xdet di_p di_n det_p det_n vbuf nb en vdd 0 titlo_det
* the mixer load on each LO output (benches/fixture.sp) and the wires: 20 fF (titlo_top) + 50 fF
vcm vcms 0 0.3
rcm vcms vcm 100
xmlp1 vcm lo_p vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.74 as=2.9 pd=12.3 ps=15.8
xmlp2 vcm lo_p vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.74 as=2.9 pd=12.3 ps=15.8
xmln1 vcm lo_n vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.74 as=2.9 pd=12.3 ps=15.8
xmln2 vcm lo_n vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.74 as=2.9 pd=12.3 ps=15.8
clwp lo_p 0 70f
clwn lo_n 0 70f
* the tester on each detector output (1 Mohm || 10 pF) and titlo_top's 10 fF of wire
rtp det_p 0 1meg
ctp det_p 0 10.01p
rtn det_n 0 1meg
ctn det_n 0 10.01p
