titlo_bank C and Q per side against code, with the tank swing on
* t_p and t_n in antiphase at 2.44 GHz, av single-ended on the tank DC vct, each through
* 1 Ohm; ct at vct through 10 Ohm; b3..b0 at 0 or vdd through 1 kOhm. For each code 0..15:
* C and Q from the fundamental of v(t_p) and of the current into t_p over the last 4 of 30
* cycles. bank_step_min/max_ff are the smallest and largest steps between neighbour codes.
* Per unit: C on and off a side (bank_unit_con_ff, bank_unit_coff_ff: code 15 and code 0 over 15;
* nothing but the units' MIMs touches t_p). bank_ron_ohm: unit 1's on resistance from x_p to x_n
* (switch pair and pull-downs together), from a 10 uA step at code 15 (iron, 0 in the sweep).
* Hand runs of this deck (kit corner files; tt 1.8 V 27 C, ss_cold 1.62 V -40 C cap high,
* ff_hot 1.98 V 85 C cap low), 5.0 um units, gates on vg:
*   corner   C0    C8    C15 (fF a side)  LSB   C on  C off  Q0    Q8    Q15   Ron
*   tt      168.1 502.7  795.4           41.8  53.0  11.2   52.1  45.7  44.6  54.9 Ohm
*   ss_cold 192.2 580.1  919.7           48.5  61.3  12.8   61.9  40.5  38.1  55.6 Ohm
*   ff_hot  148.3 433.1  682.2           35.6  45.5   9.9   43.2  50.6  52.4  54.6 Ohm
* The same at tt with 4.8 um units and the gates on vdd: 165.2, 469.1, 734.9 fF, LSB 38.0 fF,
* Q15 50.0; 5.0 um units with the gates on vdd: Q15 46.2 (tt), 40.0 (ss_cold), Ron 53.1, 52.9 Ohm.
.param av=0.3 vct=1.2 f0=2.44e9
vdd vdd 0 {vdd}
vsp sp 0 dc {vct} sin({vct} {av} {f0} 0 0 0)
vsn sn 0 dc {vct} sin({vct} {av} {f0} 0 0 180)
rsp sp t_p 1
rsn sn t_n 1
vct cts 0 dc {vct}
rct cts ct 10
vb3 s3 0 dc 0
vb2 s2 0 dc 0
vb1 s1 0 dc 0
vb0 s0 0 dc 0
rb3 s3 b3 1k
rb2 s2 b2 1k
rb1 s1 b1 1k
rb0 s0 b0 1k
xbank t_p t_n b3 b2 b1 b0 ct vdd 0 titlo_bank
iron xbank.x1p xbank.x1n dc 0
.control
set num_threads=1
let vddv = 0
op
let const.vddv = v(vdd)
destroy all
let per = 1/2.44e9
let w0 = 2*pi*2.44e9
let tstop = 30*per
let tstart = 26*per
let tstp = per/100
let cres = vector(16)
let qres = vector(16)
let ronv = 0
save v(t_p) i(vsp) v(xbank.x1p) v(xbank.x1n)
let code = 0
while code < 16
  let r = code
  let k = 0
  while k < 4
    let bit = r - 2*floor(r/2)
    let r = floor(r/2)
    let lvl = bit*vddv
    if k = 0
      alter vb0 dc = lvl
    end
    if k = 1
      alter vb1 dc = lvl
    end
    if k = 2
      alter vb2 dc = lvl
    end
    if k = 3
      alter vb3 dc = lvl
    end
    let k = k + 1
  end
  tran $&tstp $&tstop $&tstart $&tstp
  linearize v(t_p) i(vsp)
  let np = length(time) - 1
  let tt0 = time[0,np-1] - time[0]
  let vv = v(t_p)[0,np-1]
  let ii = -i(vsp)[0,np-1]
  let cs = cos(w0*tt0)
  let sn = sin(w0*tt0)
  let vc = 2*mean(vv*cs)
  let vs = 2*mean(vv*sn)
  let ic = 2*mean(ii*cs)
  let is = 2*mean(ii*sn)
  let den = vc*vc + vs*vs
  let yr = (ic*vc + is*vs)/den
  let yi = (ic*vs - is*vc)/den
  let const.cres[const.code] = yi/w0*1e15
  let const.qres[const.code] = yi/yr
  destroy all
  let code = code + 1
end
let steps = vector(15)
let j = 0
while j < 15
  let steps[j] = cres[j+1] - cres[j]
  let j = j + 1
end
let smin = vecmin(steps)
let smax = vecmax(steps)
let lsb = (cres[15] - cres[0])/15
let c0 = cres[0]
let c8 = cres[8]
let c15 = cres[15]
let c8m0 = cres[8] - cres[0]
let q0 = qres[0]
let q8 = qres[8]
let q15 = qres[15]
let con = cres[15]/15
let coff = cres[0]/15
alter iron dc = 10u
op
let const.ronv = (v(xbank.x1n) - v(xbank.x1p)) / 1e-5
setplot const
let k = 0
while k < 16
  let pc = cres[k]
  let pq = qres[k]
  echo "bank_point code $&k c_ff $&pc q $&pq"
  let k = k + 1
end
echo "bank_c0_ff = $&c0"
echo "bank_c8_ff = $&c8"
echo "bank_c15_ff = $&c15"
echo "bank_c8_minus_c0_ff = $&c8m0"
echo "bank_lsb_ff = $&lsb"
echo "bank_step_min_ff = $&smin"
echo "bank_step_max_ff = $&smax"
echo "bank_q0 = $&q0"
echo "bank_q8 = $&q8"
echo "bank_q15 = $&q15"
echo "bank_unit_con_ff = $&con"
echo "bank_unit_coff_ff = $&coff"
echo "bank_ron_ohm = $&ronv"
.endc
.end
