Titlo top: the whole macro from enable, band 8, bias 4, vtune 0.9 V
* Figures: fosc_mhz (oscillation frequency), lo_swing_mvpp (LO differential swing into the mixer
* load), amp_diff_v (core peak differential amplitude), idd_ma (supply current, from the
* transient), ct_v, vtail_v, vbuf_v, vgb_v, vb1_v, vb4_v (DC points), tank_noise_pa_rthz (the
* injected noise's density).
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
* The run from enable (ten = 20 ns).
alter venop dc = 0
alter gnz gain = $sigv
tran 10p 520n 0 10p
let d = v(xdut.tank_p) - v(xdut.tank_n)
let dlo = v(lo_p) - v(lo_n)
meas tran ta when d=0 rise=1 td=420n
meas tran tb when d=0 rise=201 td=420n
let fosc = 200 / (tb - ta) / 1e6
echo "fosc_mhz = $&fosc"
meas tran lmax max dlo from=420n to=520n
meas tran lmin min dlo from=420n to=520n
let lsw = (lmax - lmin) * 1000
echo "lo_swing_mvpp = $&lsw"
meas tran dmax max d from=420n to=520n
meas tran dmin min d from=420n to=520n
let amp = (dmax - dmin) / 2
echo "amp_diff_v = $&amp"
meas tran isup avg i(vsup) from=420n to=520n
let idd = -isup * 1000
echo "idd_ma = $&idd"
meas tran vct avg v(xdut.xcore.ct) from=420n to=520n
meas tran vtl avg v(xdut.xcore.s) from=420n to=520n
echo "ct_v = $&vct"
echo "vtail_v = $&vtl"
meas tran vbf avg v(xdut.vbuf) from=420n to=520n
meas tran vgbv avg v(xdut.xcore.vgb) from=420n to=520n
meas tran vb1v avg v(xdut.xcore.vb1) from=420n to=520n
meas tran vb4v avg v(xdut.xcore.vb4) from=420n to=520n
echo "vbuf_v = $&vbf"
echo "vgb_v = $&vgbv"
echo "vb1_v = $&vb1v"
echo "vb4_v = $&vb4v"
.endc
.end
