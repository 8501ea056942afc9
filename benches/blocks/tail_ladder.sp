titlo_tail varactor-bias ladder: taps vb1..vb4 against supply and temperature, and their settling from enable
* The tail alone, loaded as in the core: s into 0.25 V (the pair's common source), the varactor
* titlo_var on vb1..vb4 with its tank nodes held at their 1.2 V DC through 1 ohm and vtune at
* 0.9 V through 100 ohm; bias code 4 (t2 high). Enable rises at 10 ns through 1 kohm with a
* 0.2 ns edge. One transient from enable at each temperature (-40, 27, 85 C); the process,
* resistor and capacitor corner is the header's. The supply holds 1.62 V (the slowest start) to
* 620 ns, then 1.8 V (from 640 ns), then 1.98 V (from 840 ns). The ladder's taps la1..la4 (equal in DC to vb1..vb4,
* which follow them through the tap filters, corner about 0.1 MHz) are averaged over the last
* 50 ns of each supply level; the filtered taps vb1..vb4 at 600 ns are printed beside them.
* Figures: ladder_point lines (taps at each temperature and supply); ladder_settle lines (from
* enable until every filtered tap vb1..vb4 stays within 5 mV of its value at 600 ns);
* tap_vdd_mv_v_max (largest tap move per volt of supply, 1.62 to 1.98 V, any temperature);
* tap_temp_mv_max (largest tap move over -40 to 85 C at any of the three supplies);
* settle_ns_max (slowest settling); vb_ladder_mv_max (largest difference between a filtered tap
* at 600 ns and its ladder node at 1.62 V: what the precharge leaves for the filter to settle).
vsup vdd 0 pwl(0 1.62 620n 1.62 640n 1.8 820n 1.8 840n 1.98)
ven enr 0 pwl(0 0 10n 0 10.2n 1.62 620n 1.62 640n 1.8 820n 1.8 840n 1.98)
ren enr en 1k
vs s 0 dc 0.25
xt s vgb vb1 vb2 vb3 vb4 vbuf nb en vdd 0 0 vdd 0 titlo_tail
vsp sp 0 dc 1.2
vsn sn 0 dc 1.2
rsp sp t_p 1
rsn sn t_n 1
vtn vts 0 dc 0.9
rtn vts vtune 100
xvar t_p t_n vtune vb1 vb2 vb3 vb4 titlo_var
.control
save vb1 vb2 vb3 vb4 xt.la1 xt.la2 xt.la3 xt.la4
set tset = 0
set vlmax = 0
* --- -40 C ---
option temp=-40
tran 0.2n 1000n 0 0.5n
set tw = 0
meas tran f1 find v(vb1) at=600n
let e1 = abs(v(vb1) - f1) * (time lt 600e-9)
meas tran ts1 when e1=5e-3 fall=last
let tsn = (ts1 - 10e-9) * 1e9
if tsn > $tw
  set tw = "$&tsn"
end
meas tran f2 find v(vb2) at=600n
let e2 = abs(v(vb2) - f2) * (time lt 600e-9)
meas tran ts2 when e2=5e-3 fall=last
let tsn = (ts2 - 10e-9) * 1e9
if tsn > $tw
  set tw = "$&tsn"
end
meas tran f3 find v(vb3) at=600n
let e3 = abs(v(vb3) - f3) * (time lt 600e-9)
meas tran ts3 when e3=5e-3 fall=last
let tsn = (ts3 - 10e-9) * 1e9
if tsn > $tw
  set tw = "$&tsn"
end
meas tran f4 find v(vb4) at=600n
let e4 = abs(v(vb4) - f4) * (time lt 600e-9)
meas tran ts4 when e4=5e-3 fall=last
let tsn = (ts4 - 10e-9) * 1e9
if tsn > $tw
  set tw = "$&tsn"
end
meas tran a1 avg v(xt.la1) from=570n to=620n
set p001 = "$&a1"
meas tran a2 avg v(xt.la2) from=570n to=620n
set p002 = "$&a2"
meas tran a3 avg v(xt.la3) from=570n to=620n
set p003 = "$&a3"
meas tran a4 avg v(xt.la4) from=570n to=620n
set p004 = "$&a4"
echo "ladder_point T -40 V 1.62 vb1 $p001 vb2 $p002 vb3 $p003 vb4 $p004"
meas tran a1 avg v(xt.la1) from=770n to=820n
set p011 = "$&a1"
meas tran a2 avg v(xt.la2) from=770n to=820n
set p012 = "$&a2"
meas tran a3 avg v(xt.la3) from=770n to=820n
set p013 = "$&a3"
meas tran a4 avg v(xt.la4) from=770n to=820n
set p014 = "$&a4"
echo "ladder_point T -40 V 1.8 vb1 $p011 vb2 $p012 vb3 $p013 vb4 $p014"
meas tran a1 avg v(xt.la1) from=950n to=1000n
set p021 = "$&a1"
meas tran a2 avg v(xt.la2) from=950n to=1000n
set p022 = "$&a2"
meas tran a3 avg v(xt.la3) from=950n to=1000n
set p023 = "$&a3"
meas tran a4 avg v(xt.la4) from=950n to=1000n
set p024 = "$&a4"
echo "ladder_point T -40 V 1.98 vb1 $p021 vb2 $p022 vb3 $p023 vb4 $p024"
let dl = abs(f1 - $p001) * 1000
if dl > $vlmax
  set vlmax = "$&dl"
end
let dl = abs(f2 - $p002) * 1000
if dl > $vlmax
  set vlmax = "$&dl"
end
let dl = abs(f3 - $p003) * 1000
if dl > $vlmax
  set vlmax = "$&dl"
end
let dl = abs(f4 - $p004) * 1000
if dl > $vlmax
  set vlmax = "$&dl"
end
echo "ladder_settle T -40 settle_ns $tw vb1 $&f1 vb2 $&f2 vb3 $&f3 vb4 $&f4 (filtered, 600 ns)"
let tw = $tw
if tw > $tset
  set tset = "$&tw"
end
destroy all
* --- 27 C ---
option temp=27
tran 0.2n 1000n 0 0.5n
set tw = 0
meas tran f1 find v(vb1) at=600n
let e1 = abs(v(vb1) - f1) * (time lt 600e-9)
meas tran ts1 when e1=5e-3 fall=last
let tsn = (ts1 - 10e-9) * 1e9
if tsn > $tw
  set tw = "$&tsn"
end
meas tran f2 find v(vb2) at=600n
let e2 = abs(v(vb2) - f2) * (time lt 600e-9)
meas tran ts2 when e2=5e-3 fall=last
let tsn = (ts2 - 10e-9) * 1e9
if tsn > $tw
  set tw = "$&tsn"
end
meas tran f3 find v(vb3) at=600n
let e3 = abs(v(vb3) - f3) * (time lt 600e-9)
meas tran ts3 when e3=5e-3 fall=last
let tsn = (ts3 - 10e-9) * 1e9
if tsn > $tw
  set tw = "$&tsn"
end
meas tran f4 find v(vb4) at=600n
let e4 = abs(v(vb4) - f4) * (time lt 600e-9)
meas tran ts4 when e4=5e-3 fall=last
let tsn = (ts4 - 10e-9) * 1e9
if tsn > $tw
  set tw = "$&tsn"
end
meas tran a1 avg v(xt.la1) from=570n to=620n
set p101 = "$&a1"
meas tran a2 avg v(xt.la2) from=570n to=620n
set p102 = "$&a2"
meas tran a3 avg v(xt.la3) from=570n to=620n
set p103 = "$&a3"
meas tran a4 avg v(xt.la4) from=570n to=620n
set p104 = "$&a4"
echo "ladder_point T 27 V 1.62 vb1 $p101 vb2 $p102 vb3 $p103 vb4 $p104"
meas tran a1 avg v(xt.la1) from=770n to=820n
set p111 = "$&a1"
meas tran a2 avg v(xt.la2) from=770n to=820n
set p112 = "$&a2"
meas tran a3 avg v(xt.la3) from=770n to=820n
set p113 = "$&a3"
meas tran a4 avg v(xt.la4) from=770n to=820n
set p114 = "$&a4"
echo "ladder_point T 27 V 1.8 vb1 $p111 vb2 $p112 vb3 $p113 vb4 $p114"
meas tran a1 avg v(xt.la1) from=950n to=1000n
set p121 = "$&a1"
meas tran a2 avg v(xt.la2) from=950n to=1000n
set p122 = "$&a2"
meas tran a3 avg v(xt.la3) from=950n to=1000n
set p123 = "$&a3"
meas tran a4 avg v(xt.la4) from=950n to=1000n
set p124 = "$&a4"
echo "ladder_point T 27 V 1.98 vb1 $p121 vb2 $p122 vb3 $p123 vb4 $p124"
let dl = abs(f1 - $p101) * 1000
if dl > $vlmax
  set vlmax = "$&dl"
end
let dl = abs(f2 - $p102) * 1000
if dl > $vlmax
  set vlmax = "$&dl"
end
let dl = abs(f3 - $p103) * 1000
if dl > $vlmax
  set vlmax = "$&dl"
end
let dl = abs(f4 - $p104) * 1000
if dl > $vlmax
  set vlmax = "$&dl"
end
echo "ladder_settle T 27 settle_ns $tw vb1 $&f1 vb2 $&f2 vb3 $&f3 vb4 $&f4 (filtered, 600 ns)"
let tw = $tw
if tw > $tset
  set tset = "$&tw"
end
destroy all
* --- 85 C ---
option temp=85
tran 0.2n 1000n 0 0.5n
set tw = 0
meas tran f1 find v(vb1) at=600n
let e1 = abs(v(vb1) - f1) * (time lt 600e-9)
meas tran ts1 when e1=5e-3 fall=last
let tsn = (ts1 - 10e-9) * 1e9
if tsn > $tw
  set tw = "$&tsn"
end
meas tran f2 find v(vb2) at=600n
let e2 = abs(v(vb2) - f2) * (time lt 600e-9)
meas tran ts2 when e2=5e-3 fall=last
let tsn = (ts2 - 10e-9) * 1e9
if tsn > $tw
  set tw = "$&tsn"
end
meas tran f3 find v(vb3) at=600n
let e3 = abs(v(vb3) - f3) * (time lt 600e-9)
meas tran ts3 when e3=5e-3 fall=last
let tsn = (ts3 - 10e-9) * 1e9
if tsn > $tw
  set tw = "$&tsn"
end
meas tran f4 find v(vb4) at=600n
let e4 = abs(v(vb4) - f4) * (time lt 600e-9)
meas tran ts4 when e4=5e-3 fall=last
let tsn = (ts4 - 10e-9) * 1e9
if tsn > $tw
  set tw = "$&tsn"
end
meas tran a1 avg v(xt.la1) from=570n to=620n
set p201 = "$&a1"
meas tran a2 avg v(xt.la2) from=570n to=620n
set p202 = "$&a2"
meas tran a3 avg v(xt.la3) from=570n to=620n
set p203 = "$&a3"
meas tran a4 avg v(xt.la4) from=570n to=620n
set p204 = "$&a4"
echo "ladder_point T 85 V 1.62 vb1 $p201 vb2 $p202 vb3 $p203 vb4 $p204"
meas tran a1 avg v(xt.la1) from=770n to=820n
set p211 = "$&a1"
meas tran a2 avg v(xt.la2) from=770n to=820n
set p212 = "$&a2"
meas tran a3 avg v(xt.la3) from=770n to=820n
set p213 = "$&a3"
meas tran a4 avg v(xt.la4) from=770n to=820n
set p214 = "$&a4"
echo "ladder_point T 85 V 1.8 vb1 $p211 vb2 $p212 vb3 $p213 vb4 $p214"
meas tran a1 avg v(xt.la1) from=950n to=1000n
set p221 = "$&a1"
meas tran a2 avg v(xt.la2) from=950n to=1000n
set p222 = "$&a2"
meas tran a3 avg v(xt.la3) from=950n to=1000n
set p223 = "$&a3"
meas tran a4 avg v(xt.la4) from=950n to=1000n
set p224 = "$&a4"
echo "ladder_point T 85 V 1.98 vb1 $p221 vb2 $p222 vb3 $p223 vb4 $p224"
let dl = abs(f1 - $p201) * 1000
if dl > $vlmax
  set vlmax = "$&dl"
end
let dl = abs(f2 - $p202) * 1000
if dl > $vlmax
  set vlmax = "$&dl"
end
let dl = abs(f3 - $p203) * 1000
if dl > $vlmax
  set vlmax = "$&dl"
end
let dl = abs(f4 - $p204) * 1000
if dl > $vlmax
  set vlmax = "$&dl"
end
echo "ladder_settle T 85 settle_ns $tw vb1 $&f1 vb2 $&f2 vb3 $&f3 vb4 $&f4 (filtered, 600 ns)"
let tw = $tw
if tw > $tset
  set tset = "$&tw"
end
destroy all
* Summary: supply levels 0 = 1.62 V, 2 = 1.98 V; temperatures 0, 1, 2 = -40, 27, 85 C.
let sv = 0
let st = 0
let d = abs($p021 - $p001) / 0.36 * 1000
if d > sv
  let sv = d
end
let d = abs($p121 - $p101) / 0.36 * 1000
if d > sv
  let sv = d
end
let d = abs($p221 - $p201) / 0.36 * 1000
if d > sv
  let sv = d
end
let v0 = $p001
let v1 = $p101
let v2 = $p201
let d = abs(v0 - v1)
if abs(v0 - v2) > d
  let d = abs(v0 - v2)
end
if abs(v1 - v2) > d
  let d = abs(v1 - v2)
end
let d = d * 1000
if d > st
  let st = d
end
let v0 = $p011
let v1 = $p111
let v2 = $p211
let d = abs(v0 - v1)
if abs(v0 - v2) > d
  let d = abs(v0 - v2)
end
if abs(v1 - v2) > d
  let d = abs(v1 - v2)
end
let d = d * 1000
if d > st
  let st = d
end
let v0 = $p021
let v1 = $p121
let v2 = $p221
let d = abs(v0 - v1)
if abs(v0 - v2) > d
  let d = abs(v0 - v2)
end
if abs(v1 - v2) > d
  let d = abs(v1 - v2)
end
let d = d * 1000
if d > st
  let st = d
end
let d = abs($p022 - $p002) / 0.36 * 1000
if d > sv
  let sv = d
end
let d = abs($p122 - $p102) / 0.36 * 1000
if d > sv
  let sv = d
end
let d = abs($p222 - $p202) / 0.36 * 1000
if d > sv
  let sv = d
end
let v0 = $p002
let v1 = $p102
let v2 = $p202
let d = abs(v0 - v1)
if abs(v0 - v2) > d
  let d = abs(v0 - v2)
end
if abs(v1 - v2) > d
  let d = abs(v1 - v2)
end
let d = d * 1000
if d > st
  let st = d
end
let v0 = $p012
let v1 = $p112
let v2 = $p212
let d = abs(v0 - v1)
if abs(v0 - v2) > d
  let d = abs(v0 - v2)
end
if abs(v1 - v2) > d
  let d = abs(v1 - v2)
end
let d = d * 1000
if d > st
  let st = d
end
let v0 = $p022
let v1 = $p122
let v2 = $p222
let d = abs(v0 - v1)
if abs(v0 - v2) > d
  let d = abs(v0 - v2)
end
if abs(v1 - v2) > d
  let d = abs(v1 - v2)
end
let d = d * 1000
if d > st
  let st = d
end
let d = abs($p023 - $p003) / 0.36 * 1000
if d > sv
  let sv = d
end
let d = abs($p123 - $p103) / 0.36 * 1000
if d > sv
  let sv = d
end
let d = abs($p223 - $p203) / 0.36 * 1000
if d > sv
  let sv = d
end
let v0 = $p003
let v1 = $p103
let v2 = $p203
let d = abs(v0 - v1)
if abs(v0 - v2) > d
  let d = abs(v0 - v2)
end
if abs(v1 - v2) > d
  let d = abs(v1 - v2)
end
let d = d * 1000
if d > st
  let st = d
end
let v0 = $p013
let v1 = $p113
let v2 = $p213
let d = abs(v0 - v1)
if abs(v0 - v2) > d
  let d = abs(v0 - v2)
end
if abs(v1 - v2) > d
  let d = abs(v1 - v2)
end
let d = d * 1000
if d > st
  let st = d
end
let v0 = $p023
let v1 = $p123
let v2 = $p223
let d = abs(v0 - v1)
if abs(v0 - v2) > d
  let d = abs(v0 - v2)
end
if abs(v1 - v2) > d
  let d = abs(v1 - v2)
end
let d = d * 1000
if d > st
  let st = d
end
let d = abs($p024 - $p004) / 0.36 * 1000
if d > sv
  let sv = d
end
let d = abs($p124 - $p104) / 0.36 * 1000
if d > sv
  let sv = d
end
let d = abs($p224 - $p204) / 0.36 * 1000
if d > sv
  let sv = d
end
let v0 = $p004
let v1 = $p104
let v2 = $p204
let d = abs(v0 - v1)
if abs(v0 - v2) > d
  let d = abs(v0 - v2)
end
if abs(v1 - v2) > d
  let d = abs(v1 - v2)
end
let d = d * 1000
if d > st
  let st = d
end
let v0 = $p014
let v1 = $p114
let v2 = $p214
let d = abs(v0 - v1)
if abs(v0 - v2) > d
  let d = abs(v0 - v2)
end
if abs(v1 - v2) > d
  let d = abs(v1 - v2)
end
let d = d * 1000
if d > st
  let st = d
end
let v0 = $p024
let v1 = $p124
let v2 = $p224
let d = abs(v0 - v1)
if abs(v0 - v2) > d
  let d = abs(v0 - v2)
end
if abs(v1 - v2) > d
  let d = abs(v1 - v2)
end
let d = d * 1000
if d > st
  let st = d
end
echo "tap_vdd_mv_v_max = $&sv"
echo "tap_temp_mv_max = $&st"
echo "settle_ns_max = $tset"
echo "vb_ladder_mv_max = $vlmax"
.endc
.end
