titlo_var bias settling: each segment's gate after a 0.1 V step, and after enable (taps from 0 V)
* Tank nodes held at their 1.2 V DC through 1 Ohm (no swing), vtune through 100 Ohm. Case step
* (en=0): vb1..vb4 step together from their levels by +0.1 V at 10 ns (1 ns edge, 100 Ohm source).
* Case enable (en=1): vb1..vb4 rise together from 0 V to their levels at 10 ns (1 ns edge, 100 Ohm
* source; the ladder's own rise and impedance belong to its bench). The figure is the time from the
* step until the slowest gate (both sides of the vb2 segment, p side of the others) stays within 1 mV of
* its final value, at vtune 1.5 V (every segment depleted) and 0.3 V (every segment accumulated:
* Cv and so R(Cc+Cv) largest).
.param vb1v=0.20 vb2v=0.60 vb3v=0.90 vb4v=1.35 vcm=1.2 en=0
.param dv1={en*vb1v+(1-en)*0.1} dv2={en*vb2v+(1-en)*0.1} dv3={en*vb3v+(1-en)*0.1} dv4={en*vb4v+(1-en)*0.1}
vsp sp 0 dc {vcm}
vsn sn 0 dc {vcm}
rsp sp t_p 1
rsn sn t_n 1
vt vts 0 dc 1.5
rvt vts vtune 100
vb1 b1 0 dc {vb1v-dv1} pwl(0 {vb1v-dv1} 10n {vb1v-dv1} 11n {vb1v})
vb2 b2 0 dc {vb2v-dv2} pwl(0 {vb2v-dv2} 10n {vb2v-dv2} 11n {vb2v})
vb3 b3 0 dc {vb3v-dv3} pwl(0 {vb3v-dv3} 10n {vb3v-dv3} 11n {vb3v})
vb4 b4 0 dc {vb4v-dv4} pwl(0 {vb4v-dv4} 10n {vb4v-dv4} 11n {vb4v})
rb1 b1 vb1 100
rb2 b2 vb2 100
rb3 b3 vb3 100
rb4 b4 vb4 100
xvar t_p t_n vtune vb1 vb2 vb3 vb4 titlo_var
.control
set num_threads=1
let worst = 0
let worst_en = 0
foreach enx 0 1
  alterparam en = $enx
  reset
  foreach vtx 1.5 0.3
    alter vt dc = $vtx
    save v(xvar.g2p) v(xvar.g3p) v(xvar.g4p) v(xvar.g2n)
    tran 0.05n 310n 0 0.05n
    let worst_here = 0
    foreach g g2p g3p g4p g2n
      let e = abs(v(xvar.$g) - v(xvar.$g)[length(time)-1])
      meas tran ts when e=1e-3 fall=last
      let tsn = (ts - 10e-9)*1e9
      if tsn > worst_here
        let worst_here = tsn
      end
    end
    echo "var_settle_point en $enx vtune $vtx ns $&worst_here"
    if $enx = 0
      if worst_here > const.worst
        let const.worst = worst_here
      end
    else
      if worst_here > const.worst_en
        let const.worst_en = worst_here
      end
    end
    destroy all
  end
end
echo "var_settle_ns = $&worst"
echo "var_enable_settle_ns = $&worst_en"
.endc
.end
