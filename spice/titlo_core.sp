* titlo_core: the oscillator core (hand-written SPICE level above the xschem leaf cells), as drawn
* (layout/titlo.tcl, titlo::core): the pair, the varactor, the bank, the tail and the fixed tank MIM.
* Coupled-inductor feedback: the pair's drains sit on the primary (tank_p, tank_n, centre tap ct
* from titlo_feed); its gates sit on the secondary (g_p in phase with tank_p, g_n with tank_n),
* biased through the secondary's centre tap vgb from titlo_tail's replica, with no resistor.
* M1 (drain tank_p) takes its gate from g_n and M2 (drain tank_n) from g_p: cross-coupled.
* The transformer (titlo_xfmr) and the feed (titlo_feed) sit above the core, in titlo_top: the
* primary's and secondary's nets are ports (tank_p, tank_n, ct, g_p, g_n, vgb), and so is the tail
* node s (a probe, and the place of its wire load at the top level). No estimated wire loads here:
* LVS compares this netlist with the drawn core, and the extraction brings the wiring.
.subckt titlo_core vdd vss vtune en b3 b2 b1 b0 t2 t1 t0 tank_p tank_n ct g_p g_n vgb s vbuf nb
xpair tank_p tank_n g_p g_n s vss titlo_pair
xvar tank_p tank_n vtune vb1 vb2 vb3 vb4 titlo_var
xbank tank_p tank_n b3 b2 b1 b0 ct vdd vss titlo_bank
xtail s vgb vb1 vb2 vb3 vb4 vbuf nb en t2 t1 t0 vdd vss titlo_tail
* Fixed tank capacitance, differential (half the area of two single-ended caps): the rest of the
* 1.06 pF differential that 4 nH needs at 2.442 GHz, after the pair, varactor at 0.9 V, bank at
* code 8, buffer and detector inputs and the drawn core's wiring. 11.85 x 11.85 um, about 0.30 pF,
* sized on the extracted core at tt (failure note 82): with the schematic's 14.6 um the extracted
* core read 1156 fF differential at band 8, 0.9 V (core_cdiff) and the whole circuit 2281.1 MHz;
* 11.85 um reads 1002 fF and 2443.9 MHz. The schematic alone, without the extraction's wiring,
* runs about 200 MHz high (2646.7 MHz at tt): titlo_top carries that wiring as a lumped estimate
* (2452.8 MHz at tt on the schematic with it).
xcfix tank_p tank_n sky130_fd_pr__cap_mim_m3_1 W=11.85 L=11.85 MF=1
.ends titlo_core
