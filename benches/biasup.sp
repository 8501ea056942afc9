Titlo biasup: a 100 us supply ramp with enable high; the self-biased reference must start
* Figure: iref_ua, the reference current 5 us after the ramp: the voltage across the reference
* resistor RR over the resistance of a bench copy of the same kit resistor (res_high_po 0.35 x 60 um)
* at this corner. Every block of the macro is here as transistors with its next stage as load,
* but the transformer's windings are replaced by their DC path (the centre taps shorted to their
* ends): with the windings in, ngspice's core oscillates from numerical asymmetry during the ramp
* and 100 us of 2.4 GHz cannot be simulated here; the reference's start-up is a slow, DC matter.
* Band 8, bias 4, vtune 0.9 V.
vsup vsup 0 pwl(0 0 100u {vdd})
rsup vsup vdd 0.1
vss vss 0 0
* en: a kit inverter whose input is held at vss, so en follows the supply up.
xien vss vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xib3 vss vss vss vdd vdd b3 sky130_fd_sc_hd__inv_1
xib2 vdd vss vss vdd vdd b2 sky130_fd_sc_hd__inv_1
xib1 vdd vss vss vdd vdd b1 sky130_fd_sc_hd__inv_1
xib0 vdd vss vss vdd vdd b0 sky130_fd_sc_hd__inv_1
xit2 vss vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
xit1 vdd vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1
xit0 vdd vss vss vdd vdd t0 sky130_fd_sc_hd__inv_1
vtun vtsrc 0 0.9
rlf vtsrc vtune 5k
clf vtune 0 5p
* The core's blocks (as in spice/titlo_core.sp), windings shorted: tank nodes at ct, gates at vgb.
xfeed vdd ct vss titlo_feed
vwp tank_p ct 0
vwn tank_n ct 0
vgp g_p vgb 0
vgn g_n vgb 0
xpair tank_p tank_n g_p g_n s vss titlo_pair
xvar tank_p tank_n vtune vb1 vb2 vb3 vb4 titlo_var
xbank tank_p tank_n b3 b2 b1 b0 ct vdd vss titlo_bank
xtail s vgb vb1 vb2 vb3 vb4 vbuf nb en t2 t1 t0 vdd vss titlo_tail
xbuf tank_p tank_n lo_p lo_n vbuf nb en vdd vss titlo_buf
xdet tank_p tank_n det_p det_n vbuf nb en vdd vss titlo_det
* Loads: the mixer's LO inputs and the tester, as in benches/fixture.sp.
vcm vcms 0 0.3
rcm vcms vcm 100
xmlp1 vcm lo_p vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.74 as=2.9 pd=12.3 ps=15.8
xmlp2 vcm lo_p vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.74 as=2.9 pd=12.3 ps=15.8
xmln1 vcm lo_n vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.74 as=2.9 pd=12.3 ps=15.8
xmln2 vcm lo_n vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.74 as=2.9 pd=12.3 ps=15.8
clwp lo_p 0 50f
clwn lo_n 0 50f
rtp det_p 0 1meg
ctp det_p 0 10p
rtn det_n 0 1meg
ctn det_n 0 10p
vrr rr1 0 1
xrr rr1 0 0 sky130_fd_pr__res_high_po_0p35 l=60 mult=1
.control
tran 20n 105u 0 20n
meas tran vx find v(xtail.x) at=105u
meas tran irr find i(vrr) at=105u
let iref = vx * abs(irr) * 1e6
echo "iref_ua = $&iref"
meas tran vend find v(vdd) at=105u
echo "vdd_end_v = $&vend"
meas tran itail find i(vwp) at=105u
.endc
.end
