Titlo startup: from enable at bias code 0 (the least tail current), band 8, vtune 0.9 V
* Figures: t90_ns (from enable to 90% of the final core amplitude), amp_diff_v (final peak
* differential amplitude), vtank_max_v (highest tank node voltage over the run, DR-7),
* ct_max_v (highest centre-tap voltage over the run).
.param pctl=0 psr0=1 tsr=1n pen=1 ten=20n pb3=1 pb2=0 pb1=0 pb0=0 pt2=0 pt1=0 pt0=0 pvt=0.9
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
* KLU for the transient (the .noise above refuses it): the same figures, less time (titlo/bench.py).
option klu
tran 10p 420n 0 10p
let d = v(xdut.tank_p) - v(xdut.tank_n)
meas tran dmax max d from=320n to=420n
meas tran dmin min d from=320n to=420n
let amp = (dmax - dmin) / 2
echo "amp_diff_v = $&amp"
let a90 = 0.9 * amp
meas tran t90abs when d=$&a90 rise=1
let t90 = (t90abs - 20e-9) * 1e9
echo "t90_ns = $&t90"
meas tran vtp max v(xdut.tank_p) from=0 to=420n
meas tran vtn max v(xdut.tank_n) from=0 to=420n
let vtm = vtp
if vtn > vtp
  let vtm = vtn
end
echo "vtank_max_v = $&vtm"
meas tran ctm max v(xdut.ct) from=0 to=420n
echo "ct_max_v = $&ctm"
.endc
.end
