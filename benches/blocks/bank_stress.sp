titlo_bank device stress: every device, both states and both transitions of every bit
* The largest voltage across any two terminals of every device of the bank (bank_vmax_v), over one
* run that steps the code through both states and both transitions of every bit, with the tank's
* swing on. Run at vdd = 1.98 V (the row device_stress) with ff, tt and ss process.
* Tank: t_p and t_n in antiphase at f0, av single-ended, on the tank DC vct (= ct), each through
* 1 Ohm, plus the common-mode ripple that the whole circuit puts on the tank and on ct (acm2 at
* 2 f0, acmh at fh): a scratch run of the whole circuit (benches/top.sp at band 15, tt, 1.98 V,
* 320 ns) had 0.243 V single-ended at 2.30 GHz, ct at 1.366 V, and on the tank and ct a
* common-mode ripple of 9 mV at 2 f0 and 21 mV at 16.4 GHz (35 mV peak), which took the on
* switches' x nodes 31 mV below vss. acmh is set to 30 mV so that this bench's on x node dips as
* far (27 mV, old bank, tt). vct 1.45 V is ct's peak during enable (failure note 5).
* Bit lines: each driven by a kit inverter (sky130_fd_sc_hd__inv_1) at vdd, as in the whole
* circuit, its input stepped through 1 kOhm with 0.2 ns edges.
* Code sequence, 50 ns a step from 20 ns: 0, 15, 0, 8, 7, 15, 7, 15, 14, 15 (all bits on together
* and off together, the MSB on and off alone and against the three LSBs, the LSB off and on alone).
* Figures: bank_vmax_v (worst over the run after 5 ns), bank_vmax_steady_v (worst in the last
* 10 ns of each step), bank_vmax_unit_v and bank_vmax_unit_steady_v (the same over the units'
* devices alone: MIMs, switches, pull-downs, bias resistors; the bias devices between vdd and vss
* see vdd itself, 1.98 V, plus the bit lines' ripple), bank_xon_min_v (lowest on-state x node,
* unit 15, in the last 10 ns of the code-15 steps), bank_vg_v and bank_g3_v (the gate rail and the
* MSB's gates at the end), bank_vg_min_v / bank_vg_max_v (the gate rail over the run); every pair
* above 1.95 V is listed.
* Hand runs of this deck (kit corner files, vdd 1.98 V, each corner's temperature and passives),
* ff_hot / tt / ss_cold:
*   switch gates on the bit line (the bank before the gate rail; this deck with that bank's pairs):
*     bank_vmax_v 2.0034 / 2.0046 / 2.0054 V, gate (b0) to x1n in the steady on state, x 26 to
*     27 mV below vss
*   switch gates on the rail vg (this bank): bank_vmax_unit_v 1.915 / 1.917 / 1.916 V (g0 to vss,
*     x2p to t_p); bank_vmax_v 1.990 / 1.989 / 1.988 V (gb2 to b2: the bit line's own ripple and
*     edges about vdd, as at any gate on vdd); vg droops to 1.39 / 1.47 / 1.53 V when all four bits
*     turn on together and recovers in about 11 ns
* The whole circuit with this bank (biastrim's stress runs from enable at bands 0, 8, 15 and 0.3,
* 1.5 V; signoff sim --samples 0 at tt, ss_cold, ff_hot, 1.98 V): the bank's worst pair 1.986 to
* 1.988 V (b3 to gb3), its units' worst 1.929 to 1.934 V (g3 to vg, band 0).
.param av=0.35 vct=1.45 f0=2.44e9 acm2=0.009 acmh=0.03 fh=16.4e9
.param tedge=0.2n
vss vss 0 0
vdd vdd 0 {vdd}
* tank common mode (vct plus the ripple), then the differential swing on it
vcm0 cm0 0 dc {vct}
vcm2 cm1 cm0 dc 0 sin(0 {acm2} {2*f0})
vcmh cm cm1 dc 0 sin(0 {acmh} {fh})
vsp sp cm dc 0 sin(0 {av} {f0} 0 0 0)
vsn sn cm dc 0 sin(0 {av} {f0} 0 0 180)
rsp sp t_p 1
rsn sn t_n 1
rct cm ct 10
* bit drivers: the source carries the complement of the bit (kit inverter between)
vi3 i3s 0 pwl(0 {vdd} 20n {vdd} {20n+tedge} 0 70n 0 {70n+tedge} {vdd} 120n {vdd} {120n+tedge} 0
+ 170n 0 {170n+tedge} {vdd} 220n {vdd} {220n+tedge} 0 270n 0 {270n+tedge} {vdd} 320n {vdd} {320n+tedge} 0)
vi2 i2s 0 pwl(0 {vdd} 20n {vdd} {20n+tedge} 0 70n 0 {70n+tedge} {vdd} 170n {vdd} {170n+tedge} 0)
vi1 i1s 0 pwl(0 {vdd} 20n {vdd} {20n+tedge} 0 70n 0 {70n+tedge} {vdd} 170n {vdd} {170n+tedge} 0)
vi0 i0s 0 pwl(0 {vdd} 20n {vdd} {20n+tedge} 0 70n 0 {70n+tedge} {vdd} 170n {vdd} {170n+tedge} 0
+ 370n 0 {370n+tedge} {vdd} 420n {vdd} {420n+tedge} 0)
ri3 i3s i3 1k
ri2 i2s i2 1k
ri1 i1s i1 1k
ri0 i0s i0 1k
xd3 i3 vss vss vdd vdd b3 sky130_fd_sc_hd__inv_1
xd2 i2 vss vss vdd vdd b2 sky130_fd_sc_hd__inv_1
xd1 i1 vss vss vdd vdd b1 sky130_fd_sc_hd__inv_1
xd0 i0 vss vss vdd vdd b0 sky130_fd_sc_hd__inv_1
xbank t_p t_n b3 b2 b1 b0 ct vdd vss titlo_bank
.control
set num_threads=1
* Every pair of nets that one device of the bank joins (pa[i], pb[i]): the gate rail's divider and
* decoupling (vdd, vg, vss), then per bit and per unit.
set vg = xbank.vg
set pa = ( vdd vdd $vg )
set pb = ( $vg vss vss )
set qa = ( )
set qb = ( )
let k = 0
while k < 4
  set ks = "$&k"
  set b = b{$ks}
  set bb = xbank.bb{$ks}
  set gb = xbank.gb{$ks}
  set g = xbank.g{$ks}
  set xb = xbank.xb{$ks}
* inverter b -> bb on vdd, inverter b -> gb and driver gb -> g on vg (wells on vg), pull-up
* (ct, bb, xb, vss), pull-down of xb (xb, g, vss, vss), bit-line decoupling (b, vss)
  set pa = ( $pa $bb $bb $b $bb $b $gb $gb $b $gb $g $g $g ct ct ct $bb $xb $xb )
  set pb = ( $pb $b vdd vdd vss vss $b $vg $vg vss $gb $vg vss $bb $xb vss $xb vss $g )
  let u = 2^k
  while u < 2^(k+1)
    set us = "$&u"
    set xp = xbank.x{$us}p
    set xn = xbank.x{$us}n
* MIMs (x, t), switch (xp, g, xn, vss), pull-downs (x, g, vss, vss), resistors (xb, x, vss)
    set qa = ( $qa $xp $xn $xp $xn $xp $xp $xn $xp $xn $g )
    set qb = ( $qb t_p t_n $g $g $xn vss vss $xb $xb vss )
    let u = u + 1
  end
  let k = k + 1
end
echo "bank_stress_pairs $#pa bias, $#qa unit"
save v(vdd) v(vss) v(ct) v(t_p) v(t_n) v(b3) v(b2) v(b1) v(b0) v(xbank.vg)
+ v(xbank.bb0) v(xbank.bb1) v(xbank.bb2) v(xbank.bb3) v(xbank.xb0) v(xbank.xb1) v(xbank.xb2) v(xbank.xb3)
+ v(xbank.gb0) v(xbank.gb1) v(xbank.gb2) v(xbank.gb3) v(xbank.g0) v(xbank.g1) v(xbank.g2) v(xbank.g3)
+ v(xbank.x1p) v(xbank.x1n) v(xbank.x2p) v(xbank.x2n) v(xbank.x3p) v(xbank.x3n) v(xbank.x4p) v(xbank.x4n)
+ v(xbank.x5p) v(xbank.x5n) v(xbank.x6p) v(xbank.x6n) v(xbank.x7p) v(xbank.x7n) v(xbank.x8p) v(xbank.x8n)
+ v(xbank.x9p) v(xbank.x9n) v(xbank.x10p) v(xbank.x10n) v(xbank.x11p) v(xbank.x11n) v(xbank.x12p) v(xbank.x12n)
+ v(xbank.x13p) v(xbank.x13n) v(xbank.x14p) v(xbank.x14n) v(xbank.x15p) v(xbank.x15n)
tran 2p 470n 0 2p
* steady windows: the last 10 ns of each 50 ns step (steps end at 70n, 120n, ... 470n)
let tm = time
let steady = 0 * tm
let j = 1
while j < 10
  let te = 20e-9 + 50e-9 * j
  let steady = steady + (tm gt te - 10e-9) * (tm lt te)
  let j = j + 1
end
let after = tm gt 5e-9
* the bias devices (pa, pb), then the units' devices (qa, qb)
let worst = 0
let wsteady = 0
let wunit = 0
let wunits = 0
set where = none
let i = 1
while i <= $#pa
  set ia = "$&i"
  let d = abs(v($pa[$ia]) - v($pb[$ia]))
  let m = vecmax(d * after)
  let ms = vecmax(d * steady)
  if m > 1.95
    echo "bank_stress_high $pa[$ia] $pb[$ia] $&m"
  end
  if m > worst
    let worst = m
    set where = "$pa[$ia] $pb[$ia]"
  end
  if ms > wsteady
    let wsteady = ms
  end
  let i = i + 1
end
set whereu = none
let i = 1
while i <= $#qa
  set ia = "$&i"
  let d = abs(v($qa[$ia]) - v($qb[$ia]))
  let m = vecmax(d * after)
  let ms = vecmax(d * steady)
  if m > 1.95
    echo "bank_stress_high $qa[$ia] $qb[$ia] $&m"
  end
  if m > wunit
    let wunit = m
    set whereu = "$qa[$ia] $qb[$ia]"
  end
  if ms > wunits
    let wunits = ms
  end
  let i = i + 1
end
if wunit > worst
  let worst = wunit
  set where = "$whereu"
end
if wunits > wsteady
  let wsteady = wunits
end
* the on-state x node of unit 15 in the last 10 ns of the code-15 steps (ending at 70, 270, 370, 470 ns)
let on15 = (tm gt 60e-9) * (tm lt 70e-9) + (tm gt 260e-9) * (tm lt 270e-9) + (tm gt 360e-9) * (tm lt 370e-9)
let on15 = on15 + (tm gt 460e-9) * (tm lt 470e-9)
let xon = vecmin(v(xbank.x15p) * on15 + 9 * (1 - on15))
let vgmin = vecmin(v(xbank.vg) + 9 * (1 - after))
let vgmax = vecmax(v(xbank.vg) * after)
meas tran vgdc avg v(xbank.vg) from=460n to=470n
meas tran g3dc avg v(xbank.g3) from=460n to=470n
echo "bank_stress_worst_pair $where"
echo "bank_vmax_v = $&worst"
echo "bank_vmax_steady_v = $&wsteady"
echo "bank_stress_worst_unit_pair $whereu"
echo "bank_vmax_unit_v = $&wunit"
echo "bank_vmax_unit_steady_v = $&wunits"
echo "bank_xon_min_v = $&xon"
echo "bank_vg_v = $&vgdc"
echo "bank_g3_v = $&g3dc"
echo "bank_vg_min_v = $&vgmin"
echo "bank_vg_max_v = $&vgmax"
.endc
.end
