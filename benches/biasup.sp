Titlo biasup: a 100 us supply ramp with enable high; the self-biased reference must start
* Figure: iref_ua, the reference current at the end (5 us after the ramp): the voltage across the
* reference resistor RR over the resistance of a bench copy of the same kit resistor (res_high_po,
* 0.35 x 60 um) at this corner. No noise is injected: ngspice's balanced core does not oscillate here,
* which this bench does not need.
.param psr0=0 tsr=100u pen=1 ten=1n pb3=1 pb2=0 pb1=0 pb0=0 pt2=1 pt1=0 pt0=0 pvt=0.9
.include benches/fixture.sp
vrr rr1 0 1
xrr rr1 0 0 sky130_fd_pr__res_high_po_0p35 l=60 mult=1
.control
* en held high from the start: its inverter's input sits at 0 (venop cancels the source).
op
tran 20n 105u 0 20n
meas tran vx find v(xdut.xcore.xtail.x) at=105u
let rref = 1 / abs(i(vrr)[0])
let iref = vx / rref * 1e6
echo "iref_ua = $&iref"
meas tran vdd_end find v(vdd) at=105u
echo "vdd_end_v = $&vdd_end"
.endc
.end
