* Titlo bench fixture: the macro with its sources and loads, shared by the plain decks.
* The deck sets, before including this file: pctl (0: enable from the source ven below, 1: from the
* co-simulated control register), pen (1: enable rises at ten, 0: held low), ten (enable time),
* psr0 and tsr (the supply starts at psr0*vdd and ramps to vdd by tsr); and it drives the code
* inverters' inputs ib3..ib0, it2..it0 and the tuning source vtun (node vtsrc), static from
* benches/codes.sp, stepped by a command bench, or from the register (pctl = 1).
* titlo_core comes with the cells from signoff (a listed cell: its schematic, or the drawn core's
* extraction once it has a layout); the top level above it is hand-written.
.include spice/titlo_top.sp
* Supply: the bench source through 0.1 ohm of package and grid.
vsup vsup 0 pwl(0 {vdd*psr0} {tsr} {vdd})
rsup vsup vdd 0.1
vss vss 0 0
* Logic pins, each driven by a kit inverter whose input is the pin's complement; enable's inverter
* input steps down at ten through 1 kohm with a 0.2 ns edge. venop holds en high for an operating
* point (a deck sets it to 0 before its run from enable). With pctl = 1 the deck drives enable's
* and the codes' inverter inputs (ib3..ib0, it2..it0) from the control register titlo_ctrl
* co-simulated in Icarus (benches/ctrl.sp, onto node enctl) instead: ven is then 0 and ectl passes
* enctl on.
ven enin0 enmid pwl(0 {vdd*(1-pctl)} {ten} {vdd*(1-pctl)} {ten+0.2n} {vdd*(1-pen)*(1-pctl)})
ectl enmid 0 enctl 0 {pctl}
rctl enctl 0 1g
venop enin enin0 dc 0
ren enin eni 1k
xien eni vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xib3 ib3 vss vss vdd vdd b3 sky130_fd_sc_hd__inv_1
xib2 ib2 vss vss vdd vdd b2 sky130_fd_sc_hd__inv_1
xib1 ib1 vss vss vdd vdd b1 sky130_fd_sc_hd__inv_1
xib0 ib0 vss vss vdd vdd b0 sky130_fd_sc_hd__inv_1
xit2 it2 vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
xit1 it1 vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1
xit0 it0 vss vss vdd vdd t0 sky130_fd_sc_hd__inv_1
* Tuning input: a loop-filter-like source (vtun, at node vtsrc) through 5 kohm into 5 pF at the pin.
rlf vtsrc vtune 5k
clf vtune 0 5p
xdut vdd vss vtune en b3 b2 b1 b0 t2 t1 t0 lo_p lo_n det_p det_n titlo_top
* Mixer load on each LO output: the gates of two nfet_01v8 W 20 L 0.15 with sources and drains at
* the mixer common mode (0.3 V through 100 ohm), plus 50 fF of wire.
vcm vcms 0 0.3
rcm vcms vcm 100
xmlp1 vcm lo_p vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.74 as=2.9 pd=12.3 ps=15.8
xmlp2 vcm lo_p vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.74 as=2.9 pd=12.3 ps=15.8
xmln1 vcm lo_n vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.74 as=2.9 pd=12.3 ps=15.8
xmln2 vcm lo_n vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.74 as=2.9 pd=12.3 ps=15.8
clwp lo_p 0 50f
clwn lo_n 0 50f
* Tester input on each detector output: 1 Mohm || 10 pF.
rtp det_p 0 1meg
ctp det_p 0 10p
rtn det_n 0 1meg
ctn det_n 0 10p
* The tank's own noise, which ngspice's devices do not make in a transient: a seeded gaussian
* current across the tank, 50 ps samples joined by lines for the first 260 ns (the start-up; the
* source's corners stop there, so the rest of the run is pure trapezoidal integration), its gain set
* by the deck from a .noise run of this circuit. iac (0 in the run) is the 1 A AC probe for the tank
* impedance.
.include benches/noise_burst.sp
gnz xdut.tank_n xdut.tank_p nrand 0 0
iac xdut.tank_n xdut.tank_p dc 0 ac 1
