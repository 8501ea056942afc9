titlo_buf: LO swing into the mixer load against tank amplitude and frequency, and supply current
* Drive: each tank side is a sine through 215 ohm (the tank's impedance to AC ground), DC at
* vdd - 0.55 V (the middle of the core's 0.35 to 0.76 V drop), amplitude aa single-ended.
* Load on each output: the gates of two nfet_01v8 20/0.15 with source and drain at a 0.3 V
* mixer common mode (through 100 ohm), plus 50 fF of wire.
* Bench side, outside the block: nb from the project's diode unit (nfet_01v8 1/0.5) fed 10 uA;
* vbuf from a replica of the buffer follower (nfet_01v8_lvt 5/0.15 at 50 uA, one finger of
* the follower at its current density) standing on 0.75 V, through 10 kohm: the recipe this block
* asks of titlo_tail, vbuf = 0.75 V + Vgs(replica). en at vdd through 1 kohm.
* Figures: differential swing (mVpp) over the last 10 cycles of a 30 ns run at amplitudes
* 0.225, 0.30, 0.375 V (0.45, 0.60, 0.75 V peak differential) and 2.30, 2.44, 2.55 GHz;
* the worst spread across amplitudes at one frequency (dB); the smallest swing; the block's
* supply current; the input capacitance and parallel resistance a tank side sees at 0.30 V,
* 2.44 GHz (fundamental; a follower into a capacitive load shows a negative resistance);
* the lowest drain voltage of the p-side sink over all nine runs (its headroom, DR-1).
.param vxb=0.75 aa=0.3 fr=2.44e9 vtk={vdd-0.55}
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
ven ens 0 {vdd}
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
save v(out_p) v(out_n) v(in_p) i(vsp) i(vdd) v(vbuf) v(xbuf.xp)
set flist = ( 2.30e9 2.44e9 2.55e9 )
set ftag = ( f230 f244 f255 )
set alist = ( 0.225 0.3 0.375 )
set atag = ( a045 a060 a075 )
set swmin = 1e9
set vdmin = 9
set vardb = 0
let kf = 1
repeat 3
  set f = $flist[$&kf]
  set ft = $ftag[$&kf]
  set fmin = 1e9
  set fmax = 0
  let ka = 1
  repeat 3
    set a = $alist[$&ka]
    set at = $atag[$&ka]
    alterparam fr=$f
    alterparam aa=$a
    reset
    tran 2p 30n 0 2p
    let t0 = 30n - 10/$f
    set t0s = "$&t0"
    let vd = v(out_p) - v(out_n)
    meas tran dmax max vd from=$&t0 to=30n
    meas tran dmin min vd from=$&t0 to=30n
    let sw = (dmax - dmin)*1e3
    echo "buf_swing_{$at}_{$ft}_mvpp = $&sw"
    if sw < $fmin
      set fmin = "$&sw"
    end
    if sw > $fmax
      set fmax = "$&sw"
    end
    if sw < $swmin
      set swmin = "$&sw"
    end
    meas tran vdk min v(xbuf.xp) from=$&t0 to=30n
    if vdk < $vdmin
      set vdmin = "$&vdk"
    end
    if ka = 2
      if kf = 2
        meas tran idd avg i(vdd) from=$&t0 to=30n
        meas tran vbq avg v(vbuf) from=$&t0 to=30n
        meas tran omin min v(out_p) from=$&t0 to=30n
        let ima = -idd*1e3
        echo "buf_idd_ma = $&ima"
        echo "buf_vbuf_v = $&vbq"
        echo "buf_trough_v = $&omin"
        * input capacitance of one side: fundamental of i and v at in_p over 10 cycles
        linearize v(in_p) i(vsp)
        let tt = time
        let w = 2*pi*$f
        let win = tt ge $t0s
        let vc = mean(win*v(in_p)*cos(w*tt))
        let vs = mean(win*v(in_p)*sin(w*tt))
        let ic = mean(win*(-i(vsp))*cos(w*tt))
        let is = mean(win*(-i(vsp))*sin(w*tt))
        let yim = (ic*vs - is*vc)/(vc*vc + vs*vs)
        let cin = yim/w*1e15
        echo "buf_cin_ff = $&cin"
        let yre = (ic*vc + is*vs)/(vc*vc + vs*vs)
        let rin = 1/yre/1e3
        echo "buf_rin_kohm = $&rin"
      end
    end
    let ka = ka + 1
  end
  let vr = 20*log10($fmax/$fmin)
  echo "buf_var_{$ft}_db = $&vr"
  if vr > $vardb
    set vardb = "$&vr"
  end
  let kf = kf + 1
end
echo "buf_swing_min_mvpp = $swmin"
echo "buf_var_db = $vardb"
echo "buf_sink_vd_min_v = $vdmin"
.endc
.end
