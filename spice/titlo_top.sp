* titlo_top: the macro (hand-written SPICE): the transformer and the centre-tap feed, the core, the
* LO buffer and the tester detector.
* Ports: vdd vss vtune en b3 b2 b1 b0 t2 t1 t0 lo_p lo_n det_p det_n
.subckt titlo_top vdd vss vtune en b3 b2 b1 b0 t2 t1 t0 lo_p lo_n det_p det_n
xfeed vdd ct vss titlo_feed
xxfmr tank_p tank_n ct g_p g_n vgb titlo_xfmr
xcore vdd vss vtune en b3 b2 b1 b0 t2 t1 t0 tank_p tank_n ct g_p g_n vgb s vbuf nb titlo_core
xbuf tank_p tank_n lo_p lo_n vbuf nb en vdd vss titlo_buf
xdet tank_p tank_n det_p det_n vbuf nb en vdd vss titlo_det
* Estimated wire loads of the core, moved here from titlo_core's schematic, which LVS compares with
* the drawn core; they stand until the drawn core's extraction replaces them (signoff/titlo.toml
* then gives titlo_core its layout key, and these lines go): tank nets about 300 um of wide metal
* each side (transformer ports to pair, varactor, bank); gate nets about 150 um; the centre tap
* and the tail node s about 100 um (s is a core port for it: 10 fF there moves fosc by 0.5 MHz).
cwtp tank_p vss 30f
cwtn tank_n vss 30f
cwgp g_p vss 12f
cwgn g_n vss 12f
cws s vss 10f
cwct ct vss 10f
* Estimated wire loads: LO outputs about 200 um to the macro edge; detector outputs about 100 um.
cwlp lo_p vss 20f
cwln lo_n vss 20f
cwdp det_p vss 10f
cwdn det_n vss 10f
.ends titlo_top
