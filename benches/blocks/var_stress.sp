titlo_var device stress: largest gate-to-well (= source = drain) voltage with the swing on
* t_p and t_n in antiphase at 2.44 GHz, av single-ended on a 1.2 V tank DC, through 1 Ohm;
* vtune at 0, 0.75 and 1.5 V (100 Ohm). Over the last 10 of 40 cycles, the largest
* |v(gate) - v(vtune)| of any segment (both sides) is var_vgw_max_v; run at 1.98 V (ff_hot).
.param vb1v=0 vb2v=0 vb3v=0 vb4v=0.5 av=0.25 vcm=1.2 f0=2.44e9
vdd vdd 0 {vdd}
vsp sp 0 dc {vcm} sin({vcm} {av} {f0} 0 0 0)
vsn sn 0 dc {vcm} sin({vcm} {av} {f0} 0 0 180)
rsp sp t_p 1
rsn sn t_n 1
vt vts 0 dc 0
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
let tstop = 40*per
let tstart = 30*per
let tstp = per/100
save vtune v(xvar.g1p) v(xvar.g2p) v(xvar.g3p) v(xvar.g4p) v(xvar.g1n) v(xvar.g2n) v(xvar.g3n) v(xvar.g4n)
let worst = 0
foreach vtx 0 0.75 1.5
  alter vt dc = $vtx
  tran $&tstp $&tstop $&tstart $&tstp
  let here = 0
  foreach g g1p g2p g3p g4p g1n g2n g3n g4n
    let m = vecmax(abs(v(xvar.$g) - v(vtune)))
    if m > here
      let here = m
    end
  end
  echo "var_stress_point vtune $vtx vgw_max $&here"
  if here > const.worst
    let const.worst = here
  end
  destroy all
end
echo "var_vgw_max_v = $&worst"
.endc
.end
