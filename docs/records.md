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

Each block's shortest bench at the records configuration's crossing corners (ss -40 C 1.98 V,
ss 85 C 1.62 V, ff -40 C 1.98 V, ff 85 C 1.62 V, and tt with the passives high and with them low),
run with `signoff sim records/titlo.records.toml BENCH --corner C` as `make crossings` does: the
varactor, bank and detector benches on commit 955f9ca (the bank's and detector's cells are
unchanged since; the varactor's n-well estimate RW is 0.01 um longer since, failure note 67, which
lowers its Q 0.2 to 1.5% at the locked corners), the buffer, tail-ladder and top benches on commit
6c93ee8. All on the schematic. Printed figures:

| corner | var_cv C at 0.3 / 0.9 / 1.5 V fF, KVCO ratio, Q min | bank_cv C0 / C15 fF, LSB fF, Q15 | det_step gain, offset mV, fit residual mV, settle ns | buf_swing at 0.6 V, 2.44 GHz mVpp, spread dB, mA |
|---|---|---|---|---|
| ss_cold_hv | 902 / 638 / 391, 1.61, 21.8 | 187 / 920, 48.8, 45.6 | 0.559, 16.8, 1.03, 54 | 618.6, 2.23, 0.415 |
| ss_hot_lv | 821 / 563 / 350, 2.12, 20.5 | 192 / 919, 48.5, 28.1 | 0.526, 10.3, 1.32, 64 | 586.9, 2.72, 0.407 |
| ff_cold_hv | 795 / 572 / 364, 1.57, 21.2 | 147 / 682, 35.7, 74.8 | 0.555, 17.2, 0.96, 51 | 560.5, 2.01, 0.369 |
| ff_hot_lv | 723 / 507 / 330, 2.17, 19.7 | 149 / 682, 35.5, 45.3 | 0.522, 11.1, 1.26, 61 | 532.9, 2.55, 0.374 |
| tt_rc_high | 861 / 595 / 365, 1.75, 21.6 | 180 / 920, 49.3, 38.6 | 0.545, 14.4, 1.15, 58 | 578.0, 2.24, 0.393 |
| tt_rc_low | 767 / 544 / 346, 1.71, 19.8 | 157 / 682, 35.0, 52.1 | 0.538, 14.1, 1.17, 56 | 561.1, 2.46, 0.393 |

The tail-ladder bench sweeps the supply (1.62 / 1.8 / 1.98 V) and the temperature (-40 / 27 /
85 C) itself at the corner's process and passives, so its ss and ff rows repeat:

| corner | tap supply sensitivity, worst mV/V | tap change over temperature, worst mV | settle to 5 mV, worst ns |
|---|---|---|---|
| ss_cold_hv | 120.9 | 19.7 | 353 |
| ss_hot_lv | 120.9 | 19.7 | 353 |
| ff_cold_hv | 55.1 | 7.7 | 358 |
| ff_hot_lv | 55.1 | 7.7 | 358 |
| tt_rc_high | 16.5 | 30.7 | 406 |
| tt_rc_low | 545.4 | 247.7 | 242 |

The whole circuit (top bench: band 8, bias 4, 0.9 V, untrimmed, its codes loaded through
titlo_ctrl), at the corner's supply and temperature:

| corner | fosc MHz | LO swing mVpp | core amplitude V | supply mA | vb4 V |
|---|---|---|---|---|---|
| ss_cold_hv | 2294.2 | 561.2 | 0.536 | 3.180 | 1.382 |
| ss_hot_lv | 2317.1 | 389.8 | 0.414 | 2.993 | 1.410 |
| ff_cold_hv | 2551.4 | 636.8 | 0.829 | 3.058 | 1.343 |
| ff_hot_lv | 2573.0 | 505.1 | 0.683 | 2.587 | 1.392 |
| tt_rc_high | 2322.5 | 435.1 | 0.457 | 2.946 | 1.314 |
| tt_rc_low | 2552.4 | 635.8 | 0.820 | 3.040 | 1.410 |

Findings (listed in signoff/pending under crossings until mended):
- tt with the passives low: the tail ladder's taps leave their value at one of the swept supply and
  temperature points (a1 up to 0.244 V against 0.210, a2 up to 0.760 V against 0.655: 545 mV/V
  and 248 mV worst, against 17 to 121 mV/V and 8 to 31 mV at the other crossings). The bench
  prints ranges only, so the point is not named; it looks like the loop's second, high state that
  failure note 65 found at 1.62 V, 85 C (not confirmed by a run). Taps off by that much would move
  the varactor's bias and the band plan.
  **Checked on commit b3ef128** (`signoff sim records/titlo.records.toml tail_ladder --corner
  tt_rc_low`, then two scratch transients of its deck at 27 C to 3 us): the high readings are the
  points read 130 to 180 ns after the bench's supply steps (27 C at 1.8 V; 85 C at 1.8 and 1.98 V),
  and the loop is not bistable: after the 20 ns step from 1.62 to 1.8 V the replica tap lr3 reads
  1.152 V at 60 ns, 1.135 V at 160 ns and 0.995 V at 360 ns, against 0.991 V in a run held at 1.8 V
  from the start (lp 0.492 V, ly 0.871 V at the end of both). The cause is the loop's headroom at
  1.62 V: there lp sits at 0.259 V (MLD's |Vgs| about 1.36 V with the passives low), so MLB, whose
  drain is lp, is out of saturation and its gate ly stands at 1.367 V; the supply step must then
  slew ly down 0.5 V on CLY (1.9 pF, the loop's dominant pole) before the loop regains its gain.
  The held taps vb1..vb4 follow the ladder through their 1.6 us filters, so such a step moves them
  by a fraction of that. Not mended (the ladder's nfet needs more headroom at 1.62 V: MLD's |Vgs|
  is set by the kit pfet's threshold).
- ss 85 C 1.62 V: the untrimmed whole circuit's LO swing is 389.8 mVpp at bias code 4, under the
  main_lo_swing row's 400 mVpp (judged at the locked corners only); the bias trim raises the code
  there, which this record did not run.
  **The trim there, run on commit b3ef128** (`signoff sim records/titlo.records.toml trim --corner
  ss_hot_lv`, CI's trim bench): bias code 5 (trimmed again at band 3), band 3 with 95 MHz of
  margin, 2305.1 to 2586.9 MHz, KVCO ratio 1.718, LO swing at least 402.9 mVpp (met, 2.9 mVpp
  over), flatness 1.173 dB, 2.257 mA; amp_error 10.536%, over the 10% of the locked row. Two
  causes: the DAC's top code gives only 0.527 V at band 8 there (amp_code7_v; the target is 0.60 V),
  and the trim's second pass, at band 3, read only codes 5, 6, 7 (132, 140, 154 mV), too short a
  lever for its fit (failure note 78), which picked code 5.
  **After the fix** (the second pass reads the DAC's span, codes 0, 2, 5, 7; same command on the
  commit after b3ef128): bias code 6, band 3 with 93 MHz of margin, 2306.6 to 2587.7 MHz, KVCO
  ratio 1.73, LO swing at least 426 mVpp, flatness 0.869 dB, 2.353 mA, amp_error 3.66%: every
  trimmed row met at this crossing. The same change left ss_cold as it was (code 7, band 2,
  amp_error 7.821%; `signoff sim signoff/titlo.toml trim --corner ss_cold`).
- tt with the passives high: the taps settle to 5 mV in 406 ns, later than the 360 to 400 ns after
  which the benches measure at the locked corners.
- main_fosc_tt prints as missed at the crossings: it is the untrimmed frequency, judged at the
  locked tt corner only.

## Monte Carlo: `make montecarlo`

The bias-trim bench (CI's biastrim) at tt, band 8, on 100 mismatch samples with signoff's fixed
seeds (`signoff sim records/titlo.records.toml biastrim --corner tt --samples 100`, as `make
montecarlo` runs it), on commit b3ef128, schematic, pinned to four cores (taskset): about 75
minutes. Band 8 is the band that the production trim picks at tt (the trim bench at tt, CI runs),
so each sample is trimmed and measured at its final codes, bias and band (the second review of the
plan, case 3); the samples' own frequency shifts were not band-trimmed per sample. Each sample
reads the detector at codes 2, 4, 6 (one transient), trims, and measures the core's amplitude at
its chosen code. Figures over the 100 samples, from their command.log:
- amp_error_mismatch (the locked row, at most 10% every sample): met, 0.008% to 9.764% (sample 63
  the worst); mean 3.971%, sigma 2.538%; 38 samples over 5%, 4 over 8%, none over 10%.
- Chosen codes: 3 (6 samples), 4 (49), 5 (40), 6 (5).
- Before trim (code 4): mean 3.836%, sigma 3.497%, worst 17.860%. The trim cuts the worst case
  from 17.9% to 9.8% but not the mean: the detector's own mismatch is of the same size as the
  amplitude's. Its estimate of the amplitude at the chosen code (after the fit) is off by 3.319%
  on average and 7.719% at worst (det_err_pct; with the nominal offset instead of the fit, 3.661%
  and 17.135%: det_err_raw_pct).
- The 1.98 V run of the same command (device_stress): 1.9956 V, met.
- The 12 samples of CI (the same seeds 1 to 12) are the first 12 of these.

## Sweeps: `make sweeps`

Not run yet (listed in signoff/pending as records_sweeps).

## Run cost: the solver and the detector readings' step

Hand runs of decks that the trim bench wrote in the CI run of commit 6c93ee8 (its folders
build/signoff/titlo/spec/trim/CORNER), on this machine, one ngspice thread each:
- **KLU against the default solver** (`option klu` before the tran): bias_b8_c57 at tt (codes 5
  and 7, 430 ns at 10 ps), the two solvers run side by side: 117 s and 97 s. The detector (160.2986
  and 184.2675 mV), the core amplitude (0.65294 and 0.74329 V), the LO swing and the supply current
  read the same to every printed digit. ngspice's .noise refuses KLU, so only transients use it.
- **The bias trim's detector readings at 20 ps against 10 ps** (bias_b8_c02 and bias_b8_c57 at
  each corner, codes 0, 2, 5, 7 at band 8; the 10 ps figures are the CI run's own files, the
  20 ps runs were made with KLU, three at a time: 57 to 79 s each):

| corner | code | detector 10 ps / 20 ps (mV) | core amplitude 10 ps / 20 ps (V) |
|---|---|---|---|
| tt | 0 | 98.549 / 98.809 | 0.4159 / 0.4173 (+0.33%) |
| tt | 2 | 122.343 / 122.704 | 0.5129 / 0.5146 (+0.34%) |
| tt | 5 | 160.299 / 160.285 | 0.6528 / 0.6538 (+0.15%) |
| tt | 7 | 184.268 / 183.511 | 0.7432 / 0.7412 (-0.27%) |
| ss_cold | 0 | 72.185 / 72.310 | 0.3030 / 0.3036 (+0.20%) |
| ss_cold | 2 | 86.115 / 86.291 | 0.3685 / 0.3692 (+0.17%) |
| ss_cold | 5 | 115.401 / 115.500 | 0.4779 / 0.4783 (+0.08%) |
| ss_cold | 7 | 127.542 / 127.652 | 0.5315 / 0.5315 (-0.01%) |
| ff_hot | 0 | 150.179 / 150.911 | 0.6315 / 0.6350 (+0.55%) |
| ff_hot | 2 | 185.065 / 186.210 | 0.7642 / 0.7692 (+0.65%) |
| ff_hot | 5 | 239.035 / 240.471 | 0.9572 / 0.9645 (+0.76%) |
| ff_hot | 7 | 274.444 / 276.461 | 1.0833 / 1.0922 (+0.82%) |

  The detector and the amplitude move by at most 0.8% (ff_hot), mostly in the same direction;
  the amplitude rows' limits are 10%. The bias readings (tester.bias_steps, settled_step) therefore run at 20 ps
  (bench.DET_STEP); every frequency and every stress run stays at 10 ps.
