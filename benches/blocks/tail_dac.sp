titlo_tail tail DAC from enable: the tail current at bias codes 4, 7 and 0, and the DAC's span
* The tail alone, s held at 0.25 V (the pair's common source in the core), vgb, the taps, vbuf and
* nb unloaded. Enable rises at 10 ns through 1 kohm with a 0.2 ns edge; the reference, the tail
* mirror and ng start as in the core. One transient from enable a code, 4, then 7, then 0 (the
* bits held all the way), the tail current averaged over 460 to 500 ns. At ss_cold the current
* starts about 140 ns after enable and is within 0.5% of its level from about 400 ns. A code
* stepped inside one transient was read wrongly: a bit switched on shares its gate line's 0.2 pF
* and wiring with ng (1.9 pF), one switched off kicks it, and ng then takes about 50 ns (tau) to
* come back at ss_cold (block bench, scratch run: code 7 read 5% under code 4 on the schematic
* 20 ns after the step).
* Figures: tail_i4_ma, tail_i7_ma, tail_i0_ma (mA); tail_span_pct, the smaller of the DAC's reach
* up (I7 / I4 - 1) and down (1 - I0 / I4) from code 4, in per cent (architecture section 5: the
* span must cover the untrimmed spread of I_ref Rp, +-20%; by design 17/14 and 10/14 of code 4).
.param c2=1 c1=0 c0=0
vsup vdd 0 dc {vdd}
ven enr 0 pwl(0 0 10n 0 10.2n {vdd})
ren enr en 1k
vt2 t2 0 dc {c2 * vdd}
vt1 t1 0 dc {c1 * vdd}
vt0 t0 0 dc {c0 * vdd}
vs s 0 dc 0.25
xt s vgb vb1 vb2 vb3 vb4 vbuf nb en t2 t1 t0 vdd 0 titlo_tail
.control
set num_threads=1
save i(vs)
tran 0.2n 500n 0 0.5n
meas tran i4 avg i(vs) from=460n to=500n
let i4m = -i4 * 1000
set i4s = "$&i4m"
destroy all
alterparam c1 = 1
alterparam c0 = 1
reset
tran 0.2n 500n 0 0.5n
meas tran i7 avg i(vs) from=460n to=500n
let i7m = -i7 * 1000
set i7s = "$&i7m"
destroy all
alterparam c2 = 0
alterparam c1 = 0
alterparam c0 = 0
reset
tran 0.2n 500n 0 0.5n
meas tran i0 avg i(vs) from=460n to=500n
let i0m = -i0 * 1000
let i4m = $i4s
let i7m = $i7s
let up = (i7m / i4m - 1) * 100
let dn = (1 - i0m / i4m) * 100
let span = up
if dn < up
  let span = dn
end
echo "tail_i4_ma = $&i4m"
echo "tail_i7_ma = $&i7m"
echo "tail_i0_ma = $&i0m"
echo "tail_span_up_pct = $&up"
echo "tail_span_down_pct = $&dn"
echo "tail_span_pct = $&span"
.endc
.end
