titlo_pair differential transconductance at the balanced point, biased as in the core
* The drawn pair alone, biased as in titlo_core: each drain at the primary's centre tap (1.2 V)
* through one primary half's DC resistance (3.066 Ohm, titlo_xfmr), each gate at vgb (1.03 V)
* through one secondary half's (3.066 Ohm), the sources on a kit nfet_01v8 current sink whose gate
* is set from a bench source so that it sinks I_tail = 2.2 mA (the core's tail at bias code 4,
* architecture section 5). The gate voltage is found by a secant search on operating points.
* pair_gm_ms = d(I(d_p) - I(d_n)) / d(V(g_n) - V(g_p)) at the balanced point (M1's drain is
* d_p, its gate g_n), from a small-signal run there at 1 kHz: the gm of one half, which the
* start-up budget n gm Rp,diff / 2 >= 2.5 uses (n 0.7, Rp,diff 430 Ohm: gm >= 16.6 mS).
* Also printed: the operating point (pair_id_ma: the sink's current; pair_vs_v: the common source;
* pair_vgs_v: a half's Vgs).
.param vct=1.2 vgb=1.03 itail=2.2e-3 rprim=3.066 rsec=3.066
vct ct 0 dc {vct}
* ammeters (0 V) in each drain's path
vmp ct dpa dc 0
vmn ct dna dc 0
rdp dpa d_p {rprim}
rdn dna d_n {rprim}
* the differential drive for the small-signal run: V(g_n) - V(g_p) = 1 V (ac), about vgb
vgp gp 0 dc {vgb} ac 0.5 180
vgn gn 0 dc {vgb} ac 0.5
rgp gp g_p {rsec}
rgn gn g_n {rsec}
* Current sink: W = 40 um (8 x 5 um), L = 0.5 um. With the common source at 0.17 to 0.30 V its
* gate settles at 1.24 to 1.29 V (signoff run, extracted pair, three corners), in triode: the
* search sets its current all the same, and the differential drive leaves the common source still.
vsg sg 0 dc 0.8
xsink s sg 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpair d_p d_n g_p g_n s 0 titlo_pair
.control
set num_threads=1
* every vector the search keeps is made here, in the const plot, before the first analysis
let itarget = 2.2e-3
let vgbv = 1.03
let i0 = 0
let i1 = 0
let i2 = 0
let vg2 = 0
let vsv = 0
let err = 1
let n = 0
let gmv = 0
* Secant search on the sink's gate voltage for I_tail (the two drains' currents together).
let vg0 = 0.7
let vg1 = 0.9
alter vsg dc = vg0
op
let const.i0 = i(vmp) + i(vmn)
destroy all
alter vsg dc = vg1
op
let const.i1 = i(vmp) + i(vmn)
destroy all
while n < 20
  let const.vg2 = vg1 + (itarget - i1) * (vg1 - vg0) / (i1 - i0)
  if vg2 > 1.8
    let const.vg2 = 1.8
  end
  if vg2 < 0.3
    let const.vg2 = 0.3
  end
  alter vsg dc = vg2
  op
  let const.i2 = i(vmp) + i(vmn)
  let const.vsv = v(s)
  destroy all
  let const.vg0 = vg1
  let const.i0 = i1
  let const.vg1 = vg2
  let const.i1 = i2
  let const.err = abs(i1 - itarget)
  if err < 1e-9
    break
  end
  let const.n = n + 1
end
* Small-signal run at the balanced point found (1 kHz: the drains' currents in phase with the
* drive; an op point pair at +-1 mV would sit inside ngspice's current tolerance).
ac lin 1 1e3 1e3
let const.gmv = real(i(vmp) - i(vmn))
destroy all
let gm = gmv * 1e3
let idma = i1 * 1e3
let vgs = vgbv - vsv
echo "pair_gm_ms = $&gm"
echo "pair_id_ma = $&idma"
echo "pair_vs_v = $&vsv"
echo "pair_vgs_v = $&vgs"
echo "pair_sink_vg_v = $&vg1"
.endc
.end
