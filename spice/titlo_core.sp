* titlo_core: the oscillator core (hand-written SPICE level above the xschem leaf cells).
* Coupled-inductor feedback: the pair's drains sit on the primary (tank_p, tank_n, centre tap ct
* from titlo_feed); its gates sit on the secondary (g_p in phase with tank_p, g_n with tank_n),
* biased through the secondary's centre tap vgb from titlo_tail's replica, with no resistor.
* M1 (drain tank_p) takes its gate from g_n and M2 (drain tank_n) from g_p: cross-coupled.
.subckt titlo_core vdd vss vtune en b3 b2 b1 b0 t2 t1 t0 tank_p tank_n vbuf nb
xfeed vdd ct vss titlo_feed
xxfmr tank_p tank_n ct g_p g_n vgb titlo_xfmr
xpair tank_p tank_n g_p g_n s vss titlo_pair
xvar tank_p tank_n vtune vb1 vb2 vb3 vb4 titlo_var
xbank tank_p tank_n b3 b2 b1 b0 ct vdd vss titlo_bank
xtail s vgb vb1 vb2 vb3 vb4 vbuf nb en t2 t1 t0 vdd vss titlo_tail
* Fixed tank capacitance, differential (half the area of two single-ended caps): the rest of the
* 1.06 pF differential that 4 nH needs at 2.442 GHz, after the pair, varactor at 0.9 V, bank at
* code 8, buffer and detector inputs and wiring: 14.6 x 14.6 um, about 0.44 pF, sized from the top
* bench at tt: 15.9 um read 2356 MHz once the varactor (three segments, vss-referenced taps) and
* the bank (5 um units) had grown by about 140 fF a side; 14.6 um takes 155 fF a side off.
xcfix tank_p tank_n sky130_fd_pr__cap_mim_m3_1 W=14.6 L=14.6 MF=1
* Estimated wire loads (schematic only; a drawn core replaces them with extracted capacitance):
* tank nets about 300 um of wide metal each side (transformer ports to pair, varactor, bank);
* gate nets about 150 um; tail and centre-tap nets about 100 um.
cwtp tank_p vss 30f
cwtn tank_n vss 30f
cwgp g_p vss 12f
cwgn g_n vss 12f
cws s vss 10f
cwct ct vss 10f
.ends titlo_core
