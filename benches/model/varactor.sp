* Titlo model, block deck: titlo_var alone, its small-signal gate C-V (benches/model.py).
* The tank nodes sit at the tank's DC vct and are AC ground; vtune and the taps vb1..vb4 come from
* sources at the taps' voltages that titlo_tail gives at this corner (the loads deck's operating
* point). The bench adds a 1 A AC probe into each segment's gate node on the p side (the n side is
* its mirror): the gate's voltage gives its admittance to AC ground, and the current into t_p with
* one probe on gives that segment's MIM.
* Set by the bench: vct, tap1..tap4 (V).
vtp t_p 0 dc {vct}
vtn t_n 0 dc {vct}
vt vtune 0 dc 0.9
vb1 vb1 0 dc {tap1}
vb2 vb2 0 dc {tap2}
vb3 vb3 0 dc {tap3}
vb4 vb4 0 dc {tap4}
xvar t_p t_n vtune vb1 vb2 vb3 vb4 titlo_var
