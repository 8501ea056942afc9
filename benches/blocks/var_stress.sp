titlo_var device stress: largest voltage across any two terminals of the pfets with the swing on
* t_p and t_n in antiphase at 2.44 GHz, av single-ended on a 1.2 V tank DC, through 1 Ohm; vtune
* at 0, 0.75 and 1.5 V (100 Ohm); taps at their fixed levels. Each pfet has its segment's gate g,
* sources and drains at vb1 and its n-well at vtune (through the well resistance), so over the last 10 of 40
* cycles the figure var_vmos_max_v is the largest of |v(g) - v(vtune)| (gate to well),
* |v(g) - v(vb1)| (gate to source and drain) and |v(vb1) - v(vtune)| (junction) over every gate
* of both sides; var_vgw_max_v is the gate-to-well part alone. The cell has no supply pin: its
* stress depends on the taps, vtune and the swing, not on vdd (run at 1.98 V by the corners).
.param vb1v=0.20 vb2v=0.60 vb3v=0.90 vb4v=1.35 av=0.3 vcm=1.2 f0=2.44e9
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
save vtune vb1 v(xvar.g2p) v(xvar.g3p) v(xvar.g4p) v(xvar.g2n) v(xvar.g3n) v(xvar.g4n)
let worst = 0
let worst_gw = 0
foreach vtx 0 0.75 1.5
  alter vt dc = $vtx
  tran $&tstp $&tstop $&tstart $&tstp
  let here = vecmax(abs(v(vb1) - v(vtune)))
  let here_gw = 0
  foreach g g2p g3p g4p g2n g3n g4n
    let mgw = vecmax(abs(v(xvar.$g) - v(vtune)))
    let mgs = vecmax(abs(v(xvar.$g) - v(vb1)))
    if mgw > here_gw
      let here_gw = mgw
    end
    if mgw > here
      let here = mgw
    end
    if mgs > here
      let here = mgs
    end
  end
  echo "var_stress_point vtune $vtx vmos_max $&here vgw_max $&here_gw"
  if here > const.worst
    let const.worst = here
  end
  if here_gw > const.worst_gw
    let const.worst_gw = here_gw
  end
  destroy all
end
echo "var_vmos_max_v = $&worst"
echo "var_vgw_max_v = $&worst_gw"
.endc
.end
