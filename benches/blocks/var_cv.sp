titlo_var large-signal C-V per side: C_eff, Q and local dC/dV against vtune
* Describing function: t_p and t_n driven in antiphase, 0.25 V single-ended at 2.44 GHz on a
* 1.2 V tank DC, each through 1 Ohm; C_eff and Q from the fundamental of v(t_p) and of the
* current into t_p over the last 4 of 40 cycles (the gate bias settles from the op point).
* vtune swept 0.30 to 1.50 V in 60 mV steps; dC/dV by central differences at 0.42 to 1.38 V.
* var_dcdv_ratio is largest over smallest |dC/dV| there when every local dC/dV has one sign
* (either KVCO sign), printed as 999 when they do not (the C-V is then not monotonic there:
* the KVCO stops or changes sign inside the window).
* Taps: the fixed, vss-referenced levels of the R-1 ladder (the same at every corner and supply).
.param vb1v=0.20 vb2v=0.60 vb3v=0.90 vb4v=1.35 av=0.25 vcm=1.2 f0=2.44e9
vsp sp 0 dc {vcm} sin({vcm} {av} {f0} 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} {av} {f0} 0 0 180)
rsp sp t_p 1
rsn sn t_n 1
vt vts 0 dc 0.9
rvt vts vtune 100
vb1 b1 0 dc {vb1v}
vb2 b2 0 dc {vb2v}
vb3 b3 0 dc {vb3v}
vb4 b4 0 dc {vb4v}
rb1 b1 vb1 100
rb2 b2 vb2 100
rb3 b3 vb3 100
rb4 b4 vb4 100
xvar t_p t_n vtune vb1 vb2 vb3 vb4 titlo_var
.control
set num_threads=1
let per = 1/2.44e9
let w0 = 2*pi*2.44e9
let tstop = 40*per
let tstart = 36*per
let tstp = per/100
let npt = 21
let cres = vector(npt)
let qres = vector(npt)
let vres = vector(npt)
* DC current into vtune at its lowest point (0.3 V): the loop filter's load (junction leakage)
alter vt dc = 0.3
op
let ivt = abs(i(vt))*1e9
echo "var_ivtune_na = $&ivt"
destroy all
save v(t_p) i(vsp)
let k = 0
while k < npt
  let vtx = 0.3 + 0.06*k
  alter vt dc = vtx
  tran $&tstp $&tstop $&tstart $&tstp
  linearize v(t_p) i(vsp)
  let np = length(time) - 1
  let tt0 = time[0,np-1] - time[0]
  let vv = v(t_p)[0,np-1]
  let ii = -i(vsp)[0,np-1]
  let cs = cos(w0*tt0)
  let sn = sin(w0*tt0)
  let vc = 2*mean(vv*cs)
  let vs = 2*mean(vv*sn)
  let ic = 2*mean(ii*cs)
  let is = 2*mean(ii*sn)
  let den = vc*vc + vs*vs
  let yr = (ic*vc + is*vs)/den
  let yi = (ic*vs - is*vc)/den
  let const.cres[const.k] = yi/w0*1e15
  let const.qres[const.k] = yi/yr
  let const.vres[const.k] = vtx
  destroy all
  let k = k + 1
end
let d = vector(17)
let j = 0
while j < 17
  let d[j] = (cres[j+3] - cres[j+1])/0.12
  let j = j + 1
end
let dmax = vecmax(d)
let dmin = vecmin(d)
let ratio = 999
if dmin > 0
  let ratio = dmax/dmin
end
if dmax < 0
  let ratio = dmin/dmax
end
let qmin = vecmin(qres)
let dc = cres[20] - cres[0]
let c030 = cres[0]
let c042 = cres[2]
let c060 = cres[5]
let c090 = cres[10]
let c120 = cres[15]
let c138 = cres[18]
let c150 = cres[20]
let q030 = qres[0]
let q090 = qres[10]
let q150 = qres[20]
let k = 0
while k < npt
  let pv = vres[k]
  let pc = cres[k]
  let pq = qres[k]
  echo "var_point vtune $&pv c_ff $&pc q $&pq"
  let k = k + 1
end
echo "var_c030_ff = $&c030"
echo "var_c042_ff = $&c042"
echo "var_c060_ff = $&c060"
echo "var_c090_ff = $&c090"
echo "var_c120_ff = $&c120"
echo "var_c138_ff = $&c138"
echo "var_c150_ff = $&c150"
echo "var_dc_ff = $&dc"
echo "var_dcdv_max_ffpv = $&dmax"
echo "var_dcdv_min_ffpv = $&dmin"
echo "var_dcdv_ratio = $&ratio"
echo "var_q_min = $&qmin"
echo "var_q030 = $&q030"
echo "var_q090 = $&q090"
echo "var_q150 = $&q150"
.endc
.end
