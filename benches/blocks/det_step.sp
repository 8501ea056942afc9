titlo_det: detector reading against tank amplitude, its gain and offset, and settling after code steps
* Drive: each tank side is a sine through 215 ohm at 2.44 GHz, DC at vdd - 0.55 V. The
* single-ended amplitude A steps inside one transient, as the bias trim steps its codes:
* 0.20, 0.25, 0.30, 0.35, 0.40 V, then back to 0.20 V, 300 ns a level (each step sits on
* a whole period, so the phase is continuous).
* Load on det_p and det_n: a tester input, 1 Mohm || 10 pF to vss.
* Bench side, outside the block: nb from the project's diode unit (nfet_01v8 1/0.5) fed 10 uA;
* vbuf from the follower replica of titlo_tail's recipe (nfet_01v8_lvt 5/0.15 at 50 uA on
* 0.75 V) through 10 kohm; en at vdd through 1 kohm.
* Figures: the reading det_p - det_n at each level (mean over its last 50 ns); the least-squares
* line reading = g A - b over the five rising levels (g, b, largest residual); settling to
* within 1 mV of each level's final reading, worst rising step and the falling 0.40 to 0.20 V
* step; the block's supply current; the input capacitance and parallel resistance a tank side
* sees (fundamental, A = 0.30 V, from a separate 30 ns run).
.param vxb=0.75 fr=2.44e9 vtk={vdd-0.55} per={1/fr}
.param t1={floor(300n*fr+0.5)/fr} t2={floor(600n*fr+0.5)/fr} t3={floor(900n*fr+0.5)/fr}
.param t4={floor(1200n*fr+0.5)/fr} t5={floor(1500n*fr+0.5)/fr}
.param a0=0.2 da=0.05 dn=-0.2
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vss vss 0 0
* tank p side: a0 from t = 0, one more da at each of t1..t4, dn at t5
vp0 p1 0 dc {vtk} sin({vtk} {a0} {fr} 0 0 0)
vp1 p2 p1 dc 0 sin(0 {da} {fr} {t1} 0 0)
vp2 p3 p2 dc 0 sin(0 {da} {fr} {t2} 0 0)
vp3 p4 p3 dc 0 sin(0 {da} {fr} {t3} 0 0)
vp4 p5 p4 dc 0 sin(0 {da} {fr} {t4} 0 0)
vp5 p6 p5 dc 0 sin(0 {dn} {fr} {t5} 0 0)
rsp p6 in_p 215
* tank n side: the same, opposite phase
vn0 n1 0 dc {vtk} sin({vtk} {-a0} {fr} 0 0 0)
vn1 n2 n1 dc 0 sin(0 {-da} {fr} {t1} 0 0)
vn2 n3 n2 dc 0 sin(0 {-da} {fr} {t2} 0 0)
vn3 n4 n3 dc 0 sin(0 {-da} {fr} {t3} 0 0)
vn4 n5 n4 dc 0 sin(0 {-da} {fr} {t4} 0 0)
vn5 n6 n5 dc 0 sin(0 {-dn} {fr} {t5} 0 0)
rsn n6 in_n 215
ib vddb nb 10u
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibr vddb vbr 50u
xrep vbr vbr vx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vx vx 0 {vxb}
rvb vbr vbuf 10k
ven ens 0 {vdd}
ren ens en 1k
xdet in_p in_n det_p det_n vbuf nb en vdd vss titlo_det
rtp det_p vss 1meg
ctp det_p vss 10p
rtn det_n vss 1meg
ctn det_n vss 10p
.control
set num_threads=1
save v(det_p) v(det_n) i(vdd)
tran 20p 1.8u 0 20p
let dd = v(det_p) - v(det_n)
let tl = 300n
let tw = 50n
* level k ends at (k+1)*300 ns
meas tran r0 avg dd from=250n to=300n
meas tran r1 avg dd from=550n to=600n
meas tran r2 avg dd from=850n to=900n
meas tran r3 avg dd from=1150n to=1200n
meas tran r4 avg dd from=1450n to=1500n
meas tran r5 avg dd from=1750n to=1800n
meas tran dn0 avg v(det_n) from=850n to=900n
meas tran idd avg i(vdd) from=850n to=900n
let r0m = r0*1e3
let r1m = r1*1e3
let r2m = r2*1e3
let r3m = r3*1e3
let r4m = r4*1e3
let r5m = r5*1e3
echo "det_read_a020_mv = $&r0m"
echo "det_read_a025_mv = $&r1m"
echo "det_read_a030_mv = $&r2m"
echo "det_read_a035_mv = $&r3m"
echo "det_read_a040_mv = $&r4m"
echo "det_read_back_a020_mv = $&r5m"
echo "det_detn_v = $&dn0"
let ida = -idd*1e6
echo "det_idd_ua = $&ida"
* least squares over A = 0.20 .. 0.40
let sx = 0.2 + 0.25 + 0.3 + 0.35 + 0.4
let sxx = 0.04 + 0.0625 + 0.09 + 0.1225 + 0.16
let sy = r0 + r1 + r2 + r3 + r4
let sxy = 0.2*r0 + 0.25*r1 + 0.3*r2 + 0.35*r3 + 0.4*r4
let g = (5*sxy - sx*sy)/(5*sxx - sx*sx)
let b = g*sx/5 - sy/5
let e0 = abs(r0 - (0.2*g - b))
let e1 = abs(r1 - (0.25*g - b))
let e2 = abs(r2 - (0.3*g - b))
let e3 = abs(r3 - (0.35*g - b))
let e4 = abs(r4 - (0.4*g - b))
let emax = e0
if e1 > emax
  let emax = e1
end
if e2 > emax
  let emax = e2
end
if e3 > emax
  let emax = e3
end
if e4 > emax
  let emax = e4
end
let bm = b*1e3
let em = emax*1e3
echo "det_gain = $&g"
echo "det_offset_mv = $&bm"
echo "det_fit_resid_mv = $&em"
* settling: the last instant, inside each level, at which the reading is more than 1 mV
* from that level's final reading (t is the time axis; each term is 0 outside its level)
let t = time
let s1 = maximum(t*(t gt 300n)*(t lt 600n)*(abs(dd - r1) gt 1m)) - 300n
let s2 = maximum(t*(t gt 600n)*(t lt 900n)*(abs(dd - r2) gt 1m)) - 600n
let s3 = maximum(t*(t gt 900n)*(t lt 1200n)*(abs(dd - r3) gt 1m)) - 900n
let s4 = maximum(t*(t gt 1200n)*(t lt 1500n)*(abs(dd - r4) gt 1m)) - 1200n
let s5 = maximum(t*(t gt 1500n)*(t lt 1800n)*(abs(dd - r5) gt 1m)) - 1500n
let sup = s1
if s2 > sup
  let sup = s2
end
if s3 > sup
  let sup = s3
end
if s4 > sup
  let sup = s4
end
let supn = sup*1e9
let sdn = s5*1e9
echo "det_settle_up_ns = $&supn"
echo "det_settle_down_ns = $&sdn"
* input capacitance of one side at A = 0.30 V: a separate short run, fundamental of i and v
alterparam a0=0.3
alterparam da=0
alterparam dn=0
reset
save v(in_p) v(p6)
tran 2p 30n 0 2p
linearize v(in_p) v(p6)
let tt = time
let w = 2*pi*2.44e9
let win = tt ge 25.9n
let vc = mean(win*v(in_p)*cos(w*tt))
let vs = mean(win*v(in_p)*sin(w*tt))
let ic = mean(win*(v(p6) - v(in_p))/215*cos(w*tt))
let is = mean(win*(v(p6) - v(in_p))/215*sin(w*tt))
let yim = (ic*vs - is*vc)/(vc*vc + vs*vs)
let cin = yim/w*1e15
echo "det_cin_ff = $&cin"
let yre = (ic*vc + is*vs)/(vc*vc + vs*vs)
let rin = 1/yre/1e3
echo "det_rin_kohm = $&rin"
.endc
.end
