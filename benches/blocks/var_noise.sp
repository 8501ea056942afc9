titlo_var noise put on the tank: differential noise current at f0, and each gate's noise at 1 MHz
* Tank nodes held at their 1.2 V DC through noiseless 50 Ohm loads (noisy=0); the input source is
* a 1 A differential current into t_p (out of t_n), so inoise at f0 is the differential noise
* current density that the cell puts on the tank (A/rtHz), the figure to set beside the tank's own
* (about 12 pA/rtHz differential). The part from the gate bias resistors (res_high_po, body and
* head of each) is summed from ngspice's per-element outputs; the rest is the n-well resistance
* estimate and the devices. Taps and vtune come from ideal sources through 100 Ohm: the ladder's
* own noise is the ladder's. A second .noise gives each p-side gate's noise density at 1 MHz
* offset (the baseband noise that the segment turns into FM; R-5).
.param vb1v=0.20 vb2v=0.60 vb3v=0.90 vb4v=1.35 vcm=1.2 f0=2.44e9 vtv=0.9
vcm cm 0 dc {vcm}
rlp t_p cm 50 noisy=0
rln t_n cm 50 noisy=0
iin t_n t_p dc 0 ac 1
vt vts 0 dc {vtv} ac 1
rvt vts vtune 100 noisy=0
vb1 b1 0 dc {vb1v}
vb2 b2 0 dc {vb2v}
vb3 b3 0 dc {vb3v}
vb4 b4 0 dc {vb4v}
rb1 b1 vb1 100 noisy=0
rb2 b2 vb2 100 noisy=0
rb3 b3 vb3 100 noisy=0
rb4 b4 vb4 100 noisy=0
xvar t_p t_n vtune vb1 vb2 vb3 vb4 titlo_var
.control
set num_threads=1
let itot = 0
let ibias = 0
let gmax = 0
foreach vtx 0.3 0.9 1.5
  alter vt dc = $vtx
  noise v(t_p,t_n) iin lin 1 2.44e9 2.44e9 1
  setplot noise1
  let zt = onoise_spectrum/inoise_spectrum
  let sb = onoise_r.xvar.xr1.rbody^2 + onoise_r.xvar.xr1.rhead^2 + onoise_r.xvar.xr2.rbody^2 + onoise_r.xvar.xr2.rhead^2
  let sb = sb + onoise_r.xvar.xr3.rbody^2 + onoise_r.xvar.xr3.rhead^2 + onoise_r.xvar.xr4.rbody^2 + onoise_r.xvar.xr4.rhead^2
  let sb = sb + onoise_r.xvar.xr5.rbody^2 + onoise_r.xvar.xr5.rhead^2 + onoise_r.xvar.xr6.rbody^2 + onoise_r.xvar.xr6.rhead^2
  let ith = inoise_spectrum*1e12
  let ibh = sqrt(sb)/zt*1e12
  echo "var_noise_point vtune $vtx in_total_pa $&ith in_bias_r_pa $&ibh"
  if ith > const.itot
    let const.itot = ith
  end
  if ibh > const.ibias
    let const.ibias = ibh
  end
  destroy all
end
foreach g g2p g3p g4p
  noise v(xvar.$g) vt lin 1 1e6 1e6 1
  let vg = onoise_spectrum*1e9
  echo "var_gate_noise_point $g nv $&vg"
  if vg > const.gmax
    let const.gmax = vg
  end
  destroy all
end
setplot const
echo "var_in_tank_pa = $&const.itot"
echo "var_in_bias_r_pa = $&const.ibias"
echo "var_vg_1mhz_max_nv = $&const.gmax"
.endc
.end
