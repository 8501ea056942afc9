titlo_buf: enable, off current and node voltages (stress) from enable
* As buf_swing (the same drive, bench-side nb and vbuf, mixer load), with the tank at its
* highest DC, vdd - 0.35 V, and the target amplitude 0.30 V single-ended (tank peak vdd - 0.05 V).
* en is low for 20 ns, rises through 1 kohm with a 0.1 ns edge, and falls again at 80 ns.
* Figures: supply current with en low (magnitude); time from the en edge until the
* differential output first reaches 90% of its final peak; the final swing; supply current
* with en high; the highest and the lowest voltage on any node of the block over the whole
* run, both edges included (every device terminal lies between them, so their difference
* bounds any terminal-to-terminal voltage).
.param vxb=0.75 aa=0.3 fr=2.44e9 vtk={vdd-0.35}
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vss vss 0 0
vsp sp 0 dc {vtk} sin({vtk} {aa} {fr} 0 0 0)
vsn sn 0 dc {vtk} sin({vtk} {aa} {fr} 0 0 180)
rsp sp in_p 215
rsn sn in_n 215
ib vddb nb 10u
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibr vddb vbr 50u
xrep vbr vbr vx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vx vx 0 {vxb}
rvb vbr vbuf 10k
ven ens 0 pulse(0 {vdd} 20n 0.1n 0.1n 60n 200n)
ren ens en 1k
xbuf in_p in_n out_p out_n vbuf nb en vdd vss titlo_buf
xl1 cmp out_p cmp cmp sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xl2 cmp out_p cmp cmp sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xl3 cmn out_n cmn cmn sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xl4 cmn out_n cmn cmn sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cwp out_p vss 50f
cwn out_n vss 50f
vcm cms 0 0.3
rcmp cms cmp 100
rcmn cms cmn 100
.control
set num_threads=1
save v(in_p) v(in_n) v(out_p) v(out_n) v(vbuf) v(nb) v(en) v(vdd) i(vdd) v(xbuf.gp) v(xbuf.gn) v(xbuf.xp) v(xbuf.xn) v(xbuf.enf)
tran 2p 100n 0 2p
meas tran ioff avg i(vdd) from=10n to=20n
meas tran ion avg i(vdd) from=70n to=80n
let vd = v(out_p) - v(out_n)
meas tran dmax max vd from=70n to=80n
meas tran dmin min vd from=70n to=80n
let sw = (dmax - dmin)*1e3
let th = 0.9*dmax
meas tran ton when vd=$&th cross=1 from=20n to=80n
let tonn = (ton - 20n)*1e9
let ioffu = abs(ioff)*1e6
let ionm = -ion*1e3
* highest and lowest node voltage of the block
let hi = v(in_p)
let lo = v(in_p)
let hi = hi + (v(in_n) - hi)*(v(in_n) gt hi)
let lo = lo + (v(in_n) - lo)*(v(in_n) lt lo)
let hi = hi + (v(out_p) - hi)*(v(out_p) gt hi)
let lo = lo + (v(out_p) - lo)*(v(out_p) lt lo)
let hi = hi + (v(out_n) - hi)*(v(out_n) gt hi)
let lo = lo + (v(out_n) - lo)*(v(out_n) lt lo)
let hi = hi + (v(xbuf.gp) - hi)*(v(xbuf.gp) gt hi)
let lo = lo + (v(xbuf.gp) - lo)*(v(xbuf.gp) lt lo)
let hi = hi + (v(xbuf.gn) - hi)*(v(xbuf.gn) gt hi)
let lo = lo + (v(xbuf.gn) - lo)*(v(xbuf.gn) lt lo)
let hi = hi + (v(xbuf.xp) - hi)*(v(xbuf.xp) gt hi)
let lo = lo + (v(xbuf.xp) - lo)*(v(xbuf.xp) lt lo)
let hi = hi + (v(xbuf.xn) - hi)*(v(xbuf.xn) gt hi)
let lo = lo + (v(xbuf.xn) - lo)*(v(xbuf.xn) lt lo)
let hi = hi + (v(xbuf.enf) - hi)*(v(xbuf.enf) gt hi)
let lo = lo + (v(xbuf.enf) - lo)*(v(xbuf.enf) lt lo)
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
echo "buf_idd_off_ua = $&ioffu"
echo "buf_idd_on_ma = $&ionm"
echo "buf_ton_ns = $&tonn"
echo "buf_swing_en_mvpp = $&sw"
echo "buf_node_max_v = $&vmax"
echo "buf_node_min_v = $&vmin"
echo "buf_node_span_v = $&vspan"
.endc
.end
