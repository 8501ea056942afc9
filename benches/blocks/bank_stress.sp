titlo_bank device stress with the tank swing on, codes 0 and 9
* t_p and t_n in antiphase at 2.44 GHz, av single-ended on the tank DC vct (= ct), through
* 1 Ohm; b3..b0 through 1 kOhm. Over the last 10 of 40 cycles, the largest voltage across any
* two terminals of the LSB unit (unit 1, bit 0) and of one MSB unit (unit 15, bit 3) and of
* their bias devices: switch, pull-downs, bias resistors, MIM, inverter, pull-up, pull-down.
* bank_vmax_v is the largest over both codes; run at 1.98 V (ff_hot).
* Codes: b3..b0 = 0000, then b3 = b0 = 1 with b2 = b1 = 0 (code 9: units 1 and 15 both on).
.param av=0.3 vct=1.45 f0=2.44e9
vdd vdd 0 {vdd}
vsp sp 0 dc {vct} sin({vct} {av} {f0} 0 0 0)
vsn sn 0 dc {vct} sin({vct} {av} {f0} 0 0 180)
rsp sp t_p 1
rsn sn t_n 1
vct cts 0 dc {vct}
rct cts ct 10
vb3 s3 0 dc 0
vb0 s0 0 dc 0
rb3 s3 b3 1k
rb2 0 b2 1k
rb1 0 b1 1k
rb0 s0 b0 1k
xbank t_p t_n b3 b2 b1 b0 ct vdd 0 titlo_bank
.control
set num_threads=1
let vddv = 0
op
let const.vddv = v(vdd)
destroy all
let per = 1/2.44e9
let tstop = 40*per
let tstart = 30*per
let tstp = per/100
let worst = 0
save v(b0) v(b3) v(ct) v(t_n) v(t_p) v(vdd) v(xbank.bb0) v(xbank.bb3) v(xbank.x15n) v(xbank.x15p) v(xbank.x1n) v(xbank.x1p) v(xbank.xb0) v(xbank.xb3)
foreach lv 0 1
  let lvl = $lv*vddv
  alter vb0 dc = lvl
  alter vb3 dc = lvl
  tran $&tstp $&tstop $&tstart $&tstp
  let here = 0
  let m = vecmax(abs(v(xbank.x1p) - v(b0)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x1n) - v(b0)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x1p) - v(xbank.x1n)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x1p)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x1n)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x1p) - v(t_p)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x1n) - v(t_n)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x1p) - v(xbank.xb0)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x1n) - v(xbank.xb0)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.xb0)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.bb0) - v(ct)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.bb0) - v(xbank.xb0)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(ct) - v(xbank.xb0)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.bb0)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(vdd) - v(xbank.bb0)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(vdd) - v(b0)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(b0)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(b0) - v(xbank.bb0)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x15p) - v(b3)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x15n) - v(b3)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x15p) - v(xbank.x15n)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x15p)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x15n)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x15p) - v(t_p)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x15n) - v(t_n)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x15p) - v(xbank.xb3)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.x15n) - v(xbank.xb3)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.xb3)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.bb3) - v(ct)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.bb3) - v(xbank.xb3)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(ct) - v(xbank.xb3)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(xbank.bb3)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(vdd) - v(xbank.bb3)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(vdd) - v(b3)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(b3)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(b3) - v(xbank.bb3)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(ct)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(t_p)))
  if m > here
    let here = m
  end
  let m = vecmax(abs(v(t_n)))
  if m > here
    let here = m
  end
  echo "bank_stress_point code_all_bits_$lv vmax $&here"
  if here > const.worst
    let const.worst = here
  end
  destroy all
end
echo "bank_vmax_v = $&worst"
.endc
.end
