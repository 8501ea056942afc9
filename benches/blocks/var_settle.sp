titlo_var bias settling: gate of each segment after a 0.1 V step on vb1..vb4
* Tank nodes held at their 1.2 V DC through 1 Ohm (no swing), vtune through 100 Ohm. vb1..vb4
* step together from their levels by +0.1 V (0.1 ns edge, 100 Ohm source) at 10 ns. The figure
* is the time from the step until the slowest segment's gate stays within 1% (1 mV) of its
* final value, at vtune 1.5 V (every segment inverted: Cv and so R(Cc+Cv) largest) and 0.3 V.
.param vb1v=0 vb2v=0 vb3v=0 vb4v=0.5 vcm=1.2
vdd vdd 0 {vdd}
vsp sp 0 dc {vcm}
vsn sn 0 dc {vcm}
rsp sp t_p 1
rsn sn t_n 1
vt vts 0 dc 1.5
rvt vts vtune 100
vb1 b1 0 dc {vb1v} pwl(0 {vb1v} 10n {vb1v} 10.1n {vb1v+0.1})
vb2 b2 0 dc {vb2v} pwl(0 {vb2v} 10n {vb2v} 10.1n {vb2v+0.1})
vb3 b3 0 dc {vb3v} pwl(0 {vb3v} 10n {vb3v} 10.1n {vb3v+0.1})
vb4 b4 0 dc {vb4v} pwl(0 {vb4v} 10n {vb4v} 10.1n {vb4v+0.1})
rb1 b1 vb1 100
rb2 b2 vb2 100
rb3 b3 vb3 100
rb4 b4 vb4 100
xvar t_p t_n vtune vb1 vb2 vb3 vb4 titlo_var
.control
set num_threads=1
save v(xvar.g1p) v(xvar.g2p) v(xvar.g3p) v(xvar.g4p) v(xvar.g1n)
let worst = 0
foreach vtx 1.5 0.3
  alter vt dc = $vtx
  tran 0.05n 310n 0 0.05n
  let worst_here = 0
  foreach g g1p g2p g3p g4p g1n
    let e = abs(v(xvar.$g) - v(xvar.$g)[length(time)-1])
    meas tran ts when e=1e-3 fall=last
    let tsn = (ts - 10e-9)*1e9
    if tsn > worst_here
      let worst_here = tsn
    end
  end
  echo "var_settle_point vtune $vtx ns $&worst_here"
  if worst_here > const.worst
    let const.worst = worst_here
  end
  destroy all
end
echo "var_settle_ns = $&worst"
.endc
.end
