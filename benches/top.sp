Titlo top: the whole macro from enable, band 8, bias 4, vtune 0.9 V
* Figures: fosc_mhz (oscillation frequency), lo_swing_mvpp (LO differential swing into the mixer
* load), amp_diff_v (core peak differential amplitude), idd_ma (supply current, from the
* transient), ct_v, vtail_v, vbuf_v, vgb_v, vb1_v, vb4_v (DC points), tank_noise_pa_rthz (the
* injected noise's density), fosc_10ps_mhz (the uncorrected reading).
* The transient step (design review R-7): the whole circuit's frequency reads low by about 0.17% at
* a 10 ps step, an error that falls as the square of the step. The convergence record (make
* convergence: 10, 5 and 2.5 ps at tt and ff_hot on this circuit, docs/records.md) gives the
* correction f (1 + k f^2), k = 3.45e-10 per MHz^2 (f in MHz), which brings the 10 ps reading within
* 0.006% of the zero-step extrapolation at both corners; fosc_mhz is the corrected reading. A 5 ps
* twin run in this deck, which measured it in each run before, cost twice the 10 ps run at every
* corner (CI's budget, R-4).
.param psr0=1 tsr=1n pen=1 ten=20n pb3=1 pb2=0 pb1=0 pb0=0 pt2=1 pt1=0 pt0=0 pvt=0.9
.include benches/fixture.sp
.include benches/codes.sp
.control
* The noise: at the enabled operating point, the tank's noise current density is the differential
* noise voltage over the tank impedance (1 A AC into the tank), both at 2.44 GHz.
* The supply value of this corner, from an operating point with en low.
op
let venval = -1 * v(vsup)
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
* The runs from enable (ten = 20 ns); measured over 200 cycles from 360 ns, after the varactor taps
* settle (their precharge ends 0.25 to 0.35 us after enable: tail_ladder block bench).
alter venop dc = 0
alter gnz gain = $sigv
save v(xdut.tank_p) v(xdut.tank_n) v(lo_p) v(lo_n) i(vsup) v(xdut.xcore.ct) v(xdut.xcore.s) v(xdut.vbuf) v(xdut.xcore.vgb) v(xdut.xcore.vb1) v(xdut.xcore.vb4)
tran 10p 460n 0 10p
let d = v(xdut.tank_p) - v(xdut.tank_n)
let dlo = v(lo_p) - v(lo_n)
meas tran ta when d=0 rise=1 td=360n
meas tran tb when d=0 rise=201 td=360n
let f10 = 200 / (tb - ta) / 1e6
echo "fosc_10ps_mhz = $&f10"
let fosc = f10 * (1 + 3.45e-10 * f10 * f10)
echo "fosc_mhz = $&fosc"
meas tran lmax max dlo from=360n to=460n
meas tran lmin min dlo from=360n to=460n
let lsw = (lmax - lmin) * 1000
echo "lo_swing_mvpp = $&lsw"
meas tran dmax max d from=360n to=460n
meas tran dmin min d from=360n to=460n
let amp = (dmax - dmin) / 2
echo "amp_diff_v = $&amp"
meas tran isup avg i(vsup) from=360n to=460n
let idd = -isup * 1000
echo "idd_ma = $&idd"
meas tran vct avg v(xdut.xcore.ct) from=360n to=460n
meas tran vtl avg v(xdut.xcore.s) from=360n to=460n
echo "ct_v = $&vct"
echo "vtail_v = $&vtl"
meas tran vbf avg v(xdut.vbuf) from=360n to=460n
meas tran vgbv avg v(xdut.xcore.vgb) from=360n to=460n
meas tran vb1v avg v(xdut.xcore.vb1) from=360n to=460n
meas tran vb4v avg v(xdut.xcore.vb4) from=360n to=460n
echo "vbuf_v = $&vbf"
echo "vgb_v = $&vgbv"
echo "vb1_v = $&vb1v"
echo "vb4_v = $&vb4v"
.endc
.end
