* titlo_top: the macro (hand-written SPICE): the transformer and the centre-tap feed, the core, the
* LO buffer and the tester detector.
* Ports: vdd vss vtune en b3 b2 b1 b0 t2 t1 t0 lo_p lo_n det_p det_n
.subckt titlo_top vdd vss vtune en b3 b2 b1 b0 t2 t1 t0 lo_p lo_n det_p det_n
xfeed vdd ct vss titlo_feed
xxfmr tank_p tank_n ct g_p g_n vgb titlo_xfmr
xcore vdd vss vtune en b3 b2 b1 b0 t2 t1 t0 tank_p tank_n ct g_p g_n vgb s vbuf nb titlo_core
xbuf tank_p tank_n lo_p lo_n vbuf nb en vdd vss titlo_buf
xdet tank_p tank_n det_p det_n vbuf nb en vdd vss titlo_det
* The drawn core's tank wiring, as a lumped estimate: the core's extraction reads 150.0 / 150.7 /
* 148.2 fF more differential tank capacitance than its schematic at band 8, 0.9 V, at tt / ss_cold /
* ff_hot (core_cdiff of signoff/titlo_core.toml, extracted 1004.0 / 1124.8 / 894.64 fF against
* 854.03 / 974.14 / 746.46 with --schematic); 299 fF from each tank net to vss is 149.5 fF
* differential. The locked rows run on the schematic with it until they run on the extraction
* (signoff/pending, extracted_core). The rest of the core's wiring (gates, tail, taps) is not
* estimated here.
cwtp tank_p vss 299f
cwtn tank_n vss 299f
* Estimated wire loads: LO outputs about 200 um to the macro edge; detector outputs about 100 um.
cwlp lo_p vss 20f
cwln lo_n vss 20f
cwdp det_p vss 10f
cwdn det_n vss 10f
.ends titlo_top
