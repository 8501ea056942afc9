* Titlo model, block deck: the noise at the varactor's taps and gates, and at the supply, at the
* phase-noise offset (benches/model.py; design review R-5). titlo_tail with titlo_var on its taps
* as in titlo_core; the pair's common source s held at its voltage in the oscillation; the tank
* nodes at their DC; vtune from the fixture's loop-filter impedance (5 kohm into 5 pF, its resistor
* noiseless here: that noise is the synthesizer's loop filter's, not the macro's); the supply
* from the fixture's source through its 0.1 ohm of package and grid.
* Set by the bench: vct, vs (V), vtv (tuning voltage), pt2 pt1 pt0 (bias code bits).
vsup vsup 0 dc {vdd} ac 1
rsup vsup vdd 0.1
ven en 0 {vdd}
vt2 t2 0 {vdd*pt2}
vt1 t1 0 {vdd*pt1}
vt0 t0 0 {vdd*pt0}
vs s 0 {vs}
xtail s vgb vb1 vb2 vb3 vb4 vbuf nb en t2 t1 t0 vdd 0 titlo_tail
vtp t_p 0 {vct}
vtn t_n 0 {vct}
vtsrc vts 0 {vtv}
rlf vts vtune 5k noisy=0
clf vtune 0 5p
xvar t_p t_n vtune vb1 vb2 vb3 vb4 titlo_var
