* Titlo model, block deck: titlo_bank alone, its capacitance and loss a side at each code with the
* tank swing on (benches/model.py; as benches/blocks/bank_cv.sp). t_p and t_n are driven in
* antiphase at fdf, ab single-ended about the tank's DC vct, each through 1 ohm; ct at vct through
* 10 ohm; the bit lines at 0 or vdd through 1 kohm (the bench alters them for each code).
* Set by the bench: vct, ab (V), fdf (Hz), kvdd (the supply over the corner's vdd).
vdd vdd 0 {vdd*kvdd}
vsp sp 0 dc {vct} sin({vct} {ab} {fdf} 0 0 0)
vsn sn 0 dc {vct} sin({vct} {ab} {fdf} 0 0 180)
rsp sp t_p 1
rsn sn t_n 1
vct cts 0 dc {vct}
rct cts ct 10
vb3 s3 0 dc 0
vb2 s2 0 dc 0
vb1 s1 0 dc 0
vb0 s0 0 dc 0
rb3 s3 b3 1k
rb2 s2 b2 1k
rb1 s1 b1 1k
rb0 s0 b0 1k
xbank t_p t_n b3 b2 b1 b0 ct vdd 0 titlo_bank
