# Titlo: records too long for CI

Runs made by the make targets below, outside CI, with their figures. Each names the commit of the
circuit it ran on. "tt", "ss_cold", "ff_hot" are the corners of the locked limits (signoff/
titlo.limits.toml); the crossings are the records configuration's own corners
(records/titlo.records.toml).

## The transient step (design review R-7): `make convergence`

The top bench's run from enable (band 8, bias 4, 0.9 V), its frequency over 200 cycles from
210 ns, at three steps (benches/records/convergence.sp, `signoff sim records/titlo.records.toml
convergence --corner tt`), before and after the transformer's halves were coupled (R-2):

| step | transformer before R-2 (commit 296ee5d) | after R-2 |
|---|---|---|
| 10 ps | 2437.8 MHz | 2429.9 MHz |
| 5 ps | 2446.8 MHz | 2432.9 MHz |
| 2.5 ps | 2451.3 MHz | 2433.7 MHz |
| apparent order of the error in the step | 0.98 | 1.87 |
| f(5) + (f(5) - f(10)) / 3 (zero step, second order) | 2449.8 MHz | 2433.9 MHz |
| f(2.5) + (f(2.5) - f(5)) / 3 | 2452.8 MHz | 2434.0 MHz |
| 2 f(5) - f(10) (zero step, first order) | 2455.8 MHz | 2435.8 MHz |
| 2 f(2.5) - f(5) | 2455.9 MHz | 2434.5 MHz |

With the halves of each winding uncoupled, the error fell only in proportion to the step: a 10 ps
run read about 18 MHz (0.74%) low, and even 2.5 ps read 4.6 MHz low. With the symmetric
centre-tapped transformer the error falls as the square of the step, as the trapezoidal rule's
(w h)^2 / 12 = 0.19% predicts for an LC: 10 ps reads 4.1 MHz (0.17%) low, 5 ps 1.1 MHz,
2.5 ps 0.3 MHz, and the two second-order extrapolations agree within 0.1 MHz. So every frequency
that a row reads comes from a pair of runs at 10 ps and 5 ps extrapolated as f(5) + (f(5) - f(10))
/ 3 (the top bench), or from a 10 ps reading times (1 + k f^2) with k measured in the same bench
from such a pair at band 8 (the trim bench, titlo.tester.step_correction); its error is about
0.1 MHz, under a tenth of any band-edge margin above 1 MHz, for three times the cost of a 10 ps run
where a 2.5 ps run alone would cost four and still read 0.3 MHz low.

Side runs, hand runs of the top deck of commit 296ee5d with the step or an option changed and
signoff's start-up lines: a bare LC with the same tank converges exactly as (w h)^2 / 12 predicts
(2436.9, 2440.5, 2441.4 MHz against 2441.7 MHz), and so does the lumped transformer (before R-2)
with a smooth negative resistance (4.6, 1.2, 0.3 MHz low); ngspice rejected 13% of the 10 ps steps
of the whole circuit on its truncation-error test, and fewer rejections (trtol = 20) or Gear's
method did not restore the square law (10 / 5 ps: 2434.2 / 2447.3 MHz; Gear 2411.7 / 2432.0 MHz).
So the first-order error came with the uncoupled halves; it is gone with R-2's transformer.

Runs: commit 296ee5d (before R-2) and the commit that coupled the halves, tt, schematic.

### On the circuit of commit fa8c1a9

`make convergence` on the circuit of the results table (the new varactor, bank and taps, the
detector's divider), commit fa8c1a9, schematic: the same deck, measured over 200 cycles from 360 ns.

| step | tt | ff_hot |
|---|---|---|
| 10 ps | 2430.7 MHz | 2590.7 MHz |
| 5 ps | 2434.3 MHz | 2595.3 MHz |
| 2.5 ps | 2435.2 MHz | 2596.4 MHz |
| apparent order of the error in the step | 2.008 | 1.997 |
| f(5) + (f(5) - f(10)) / 3 | 2435.5 MHz | 2596.8 MHz |
| f(2.5) + (f(2.5) - f(5)) / 3 | 2435.5 MHz | 2596.8 MHz |
| 2 f(5) - f(10) (first order) | 2437.9 MHz | 2599.9 MHz |
| 10 ps reading's error against the extrapolation | -0.197% | -0.236% |

The error is second order in the step at both corners, and the two extrapolations agree to
0.05 MHz. The correction f (1 + k f^2) of a 10 ps reading (f in MHz), by measure.step_correction
over both corners' 10 and 5 ps figures: k = 3.45e-10 (tt alone 3.34e-10, ff_hot alone 3.53e-10;
the trapezoidal rule's (2 pi h)^2 / 12 for h = 10 ps is 3.29e-10). Corrected, the 10 ps readings
land at 2435.65 and 2596.69 MHz, within 0.15 MHz (0.006%) of the extrapolations. The model bench
(benches/model.py, row model_frequency) corrects its 10 ps readings with this k.

Runs: `make convergence` (signoff sim records/titlo.records.toml convergence at tt, then ff_hot),
25 minutes for the two corners, one after the other on one core, while other runs shared the machine.

## The crossings: `make crossings`

Not run yet. The target runs each block's shortest bench (top, var_cv, bank_cv, buf_swing,
det_step, tail_ladder) at ss -40 C 1.98 V, ss 85 C 1.62 V, ff -40 C 1.98 V, ff 85 C 1.62 V and
tt with the passives high and low (the records configuration's corners). Listed in
signoff/pending (crossings) until it is run and written down here.

## Sweeps: `make sweeps`

Not run yet (listed in signoff/pending as records_sweeps).
