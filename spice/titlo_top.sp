* titlo_top: the macro (hand-written SPICE): the transformer and the centre-tap feed, the core, the
* LO buffer and the tester detector.
* Ports: vdd vss vtune en b3 b2 b1 b0 t2 t1 t0 lo_p lo_n det_p det_n
.subckt titlo_top vdd vss vtune en b3 b2 b1 b0 t2 t1 t0 lo_p lo_n det_p det_n
xfeed vdd ct vss titlo_feed
xxfmr tank_p tank_n ct g_p g_n vgb titlo_xfmr
xcore vdd vss vtune en b3 b2 b1 b0 t2 t1 t0 tank_p tank_n ct g_p g_n vgb s vbuf nb titlo_core
xbuf tank_p tank_n lo_p lo_n vbuf nb en vdd vss titlo_buf
xdet tank_p tank_n det_p det_n vbuf nb en vdd vss titlo_det
* The core's wiring comes from its extraction (the drawn core, signoff/titlo.toml): no estimated
* loads on its nets here.
* Estimated wire loads: LO outputs about 200 um to the macro edge; detector outputs about 100 um.
cwlp lo_p vss 20f
cwln lo_n vss 20f
cwdp det_p vss 10f
cwdn det_n vss 10f
.ends titlo_top
