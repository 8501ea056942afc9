Titlo pushing: the whole macro from enable, band 8, bias 4, vtune 0.9 V, supply stepped vdd -3% to +3%
* Figures: pushing_mhz_v (frequency change over supply change, MHz/V), f_low_mhz (at 0.97 vdd),
* f_high_mhz (at 1.03 vdd), vb1_low_v, vb4_low_v, vb1_high_v, vb4_high_v (varactor bias taps in
* each window), amp_low_v, amp_high_v (core peak differential amplitude in each window), ct_low_v,
* ct_high_v (primary centre tap), tank_noise_pa_rthz (the injected noise's density).
* One transient from enable (ten = 10 ns): the supply holds at 0.97 vdd until the oscillation and
* the biases have settled (the tail's tap filters are bypassed by the precharge until about 0.25 us
* after enable at tt and 0.35 us at ss_cold), the frequency is counted over 125 periods (about
* 51 ns) from 450 ns, the supply ramps over 30 ns from 510 ns to 1.03 vdd, and after 50 ns of
* settling the frequency is counted again from 590 ns. At constant supply the count moves 0.23 MHz
* between the two windows at ss_cold (scratch run of this deck), about 2 MHz/V of the figure.
* The taps' filters (corner about 90 kHz) hold them through the step: the tank's common mode
* (ct follows vdd) reaches them through the varactor's MIMs, about 6 mV here, and that part of
* the figure would decay over microseconds in a slower supply change.
* Cost: 650 ns of whole-circuit transient, about 3.5 minutes on one core. The supply source is the
* fixture's vsup, reshaped by alter in the control block. Frequencies are read at the 10 ps step,
* which reads an LC low by about 0.2%; the same error stands in both windows and drops out of the
* difference.
.param pctl=0 psr0=1 tsr=1n pen=1 ten=10n pb3=1 pb2=0 pb1=0 pb0=0 pt2=1 pt1=0 pt0=0 pvt=0.9
.include benches/fixture.sp
.include benches/codes.sp
.control
* The noise: at the enabled operating point, the tank's noise current density is the differential
* noise voltage over the tank impedance (1 A AC into the tank), both at 2.44 GHz.
* The supply value of this corner, from an operating point with en low.
op
let vddv = v(vsup)
let vlo = 0.97 * vddv
let vhi = 1.03 * vddv
set vlos = "$&vlo"
set vhis = "$&vhi"
let dvdd = 0.06 * vddv
set dvdds = "$&dvdd"
let venval = -1 * vddv
alter venop dc = $&venval
op
ac lin 1 2.44e9 2.44e9
let zt = mag(v(xdut.tank_p) - v(xdut.tank_n))
set ztv = "$&zt"
noise v(xdut.tank_p, xdut.tank_n) iac lin 2 2.43e9 2.45e9
setplot previous
let vn0 = onoise_spectrum[0]
let in0 = vn0 / $ztv
let sig = in0 / sqrt(2 * 50e-12)
set sigv = "$&sig"
let inpa = in0 * 1e12
echo "tank_noise_pa_rthz = $&inpa"
* The run from enable: 0.97 vdd to 510 ns, a 30 ns ramp to 1.03 vdd, end at 650 ns.
alter venop dc = 0
alter gnz gain = $sigv
alter @vsup[pwl] = [ 0 $vlos 510n $vlos 540n $vhis ]
save xdut.tank_p xdut.tank_n xdut.xcore.vb1 xdut.xcore.vb4 xdut.ct vsup
* KLU for the transient (the .noise above refuses it): the same figures, less time (titlo/bench.py).
option klu
tran 10p 650n 0 10p
let d = v(xdut.tank_p) - v(xdut.tank_n)
meas tran tl0 when d=0 rise=1 td=450n
meas tran tl1 when d=0 rise=126 td=450n
meas tran th0 when d=0 rise=1 td=590n
meas tran th1 when d=0 rise=126 td=590n
let flo = 125 / (tl1 - tl0) / 1e6
let fhi = 125 / (th1 - th0) / 1e6
let push = (fhi - flo) / $dvdds
echo "f_low_mhz = $&flo"
echo "f_high_mhz = $&fhi"
echo "pushing_mhz_v = $&push"
meas tran vb1l avg v(xdut.xcore.vb1) from=450n to=500n
meas tran vb4l avg v(xdut.xcore.vb4) from=450n to=500n
meas tran vb1h avg v(xdut.xcore.vb1) from=590n to=640n
meas tran vb4h avg v(xdut.xcore.vb4) from=590n to=640n
meas tran vsl avg v(vsup) from=450n to=500n
meas tran vsh avg v(vsup) from=590n to=640n
echo "vb1_low_v = $&vb1l"
echo "vb4_low_v = $&vb4l"
echo "vb1_high_v = $&vb1h"
echo "vb4_high_v = $&vb4h"
echo "vsup_low_v = $&vsl"
echo "vsup_high_v = $&vsh"
meas tran dxl max d from=450n to=500n
meas tran dnl min d from=450n to=500n
meas tran dxh max d from=590n to=640n
meas tran dnh min d from=590n to=640n
let ampl = (dxl - dnl) / 2
let amph = (dxh - dnh) / 2
echo "amp_low_v = $&ampl"
echo "amp_high_v = $&amph"
meas tran ctl avg v(xdut.ct) from=450n to=500n
meas tran cth avg v(xdut.ct) from=590n to=640n
echo "ct_low_v = $&ctl"
echo "ct_high_v = $&cth"
.endc
.end
