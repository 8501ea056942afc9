titlo_det: enable, off current, reading settled from enable, node voltages (stress)
* As det_step (the same drive, bench-side nb and vbuf, tester load), with the tank at its
* highest DC, vdd - 0.35 V, and the target amplitude 0.30 V single-ended (peak vdd - 0.05 V).
* en is low for 50 ns, rises through 1 kohm with a 0.1 ns edge, and falls again at 700 ns;
* the tank starts to swing at the edge (the core is off while en is low).
* Figures: supply current with en low (magnitude; the followers still feed the tester's
* 1 Mohm loads); the reading det_p - det_n 550 to 600 ns after the edge; the time from the
* edge until the reading stays within 1 mV of that; supply current with en high; the highest
* and the lowest voltage on any node of the block over the whole run, both edges included
* (their difference bounds any terminal-to-terminal voltage).
.param vxb=0.75 aa=0.3 fr=2.44e9 vtk={vdd-0.35}
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vss vss 0 0
vsp sp 0 dc {vtk} sin({vtk} {aa} {fr} 50n 0 0)
vsn sn 0 dc {vtk} sin({vtk} {aa} {fr} 50n 0 180)
rsp sp in_p 215
rsn sn in_n 215
ib vddb nb 10u
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibr vddb vbr 50u
xrep vbr vbr vx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vx vx 0 {vxb}
rvb vbr vbuf 10k
ven ens 0 pulse(0 {vdd} 50n 0.1n 0.1n 650n 2u)
ren ens en 1k
xdet in_p in_n det_p det_n vbuf nb en vdd vss titlo_det
rtp det_p vss 1meg
ctp det_p vss 10p
rtn det_n vss 1meg
ctn det_n vss 10p
.control
set num_threads=1
save v(in_p) v(in_n) v(det_p) v(det_n) v(vbuf) v(nb) v(en) v(vdd) i(vdd) v(xdet.gp) v(xdet.gn) v(xdet.gr) v(xdet.xp) v(xdet.xr)
tran 20p 750n 0 20p
meas tran ioff avg i(vdd) from=30n to=50n
meas tran ion avg i(vdd) from=600n to=650n
let dd = v(det_p) - v(det_n)
meas tran rd avg dd from=600n to=650n
let t = time
let ts = maximum(t*(t gt 50n)*(t lt 650n)*(abs(dd - rd) gt 1m))
let tsn = (ts - 50n)*1e9
let rdm = rd*1e3
let ioffu = abs(ioff)*1e6
let ionu = -ion*1e6
let hi = v(in_p)
let lo = v(in_p)
let hi = hi + (v(in_n) - hi)*(v(in_n) gt hi)
let lo = lo + (v(in_n) - lo)*(v(in_n) lt lo)
let hi = hi + (v(det_p) - hi)*(v(det_p) gt hi)
let lo = lo + (v(det_p) - lo)*(v(det_p) lt lo)
let hi = hi + (v(det_n) - hi)*(v(det_n) gt hi)
let lo = lo + (v(det_n) - lo)*(v(det_n) lt lo)
let hi = hi + (v(xdet.gp) - hi)*(v(xdet.gp) gt hi)
let lo = lo + (v(xdet.gp) - lo)*(v(xdet.gp) lt lo)
let hi = hi + (v(xdet.gn) - hi)*(v(xdet.gn) gt hi)
let lo = lo + (v(xdet.gn) - lo)*(v(xdet.gn) lt lo)
let hi = hi + (v(xdet.gr) - hi)*(v(xdet.gr) gt hi)
let lo = lo + (v(xdet.gr) - lo)*(v(xdet.gr) lt lo)
let hi = hi + (v(xdet.xp) - hi)*(v(xdet.xp) gt hi)
let lo = lo + (v(xdet.xp) - lo)*(v(xdet.xp) lt lo)
let hi = hi + (v(xdet.xr) - hi)*(v(xdet.xr) gt hi)
let lo = lo + (v(xdet.xr) - lo)*(v(xdet.xr) lt lo)
let hi = hi + (v(vbuf) - hi)*(v(vbuf) gt hi)
let lo = lo + (v(vbuf) - lo)*(v(vbuf) lt lo)
let hi = hi + (v(nb) - hi)*(v(nb) gt hi)
let lo = lo + (v(nb) - lo)*(v(nb) lt lo)
let hi = hi + (v(en) - hi)*(v(en) gt hi)
let lo = lo + (v(en) - lo)*(v(en) lt lo)
let hi = hi + (v(vdd) - hi)*(v(vdd) gt hi)
let lo = lo*(lo lt 0)
let vmax = maximum(hi)
let vmin = minimum(lo)
let vspan = vmax - vmin
echo "det_idd_off_ua = $&ioffu"
echo "det_idd_on_ua = $&ionu"
echo "det_read_en_mv = $&rdm"
echo "det_ton_ns = $&tsn"
echo "det_node_max_v = $&vmax"
echo "det_node_min_v = $&vmin"
echo "det_node_span_v = $&vspan"
.endc
.end
