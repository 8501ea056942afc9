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

## The production trim at the crossings: `make trimcrossings`

The trim bench (CI's, which runs titlo/trim.py's procedure as it ships and takes only the readings
that it asks for) at the crossings, schematic, from the records configuration. `make
trimcrossings` runs ss_cold_hv and ff_hot_lv, the crossings where the trimmed band lies farthest
from band 8 (its rows amp_error_trim_crossings and lo_swing_trim_crossings); the other four ran
once by hand with the same bench (`signoff sim records/titlo.records.toml trim --corner
ss_hot_lv,ff_cold_hv,tt_rc_high,tt_rc_low`, commit aa8fac1's procedure). Bias code (with the band
at which it was trimmed), band, passes, amp_error (limit 10%) and the least LO swing over the
trimmed band and its neighbours (limit 400 mVpp):

| corner | procedure | bias (trimmed at band) | band | passes | amp_error % | LO swing min mVpp |
|---|---|---|---|---|---|---|
| ss_cold_hv | as shipped, band 8 only (commit 16e44ce) | 6 (8) | 4 | 1 | 16.846 (missed) | 584.0 |
| ff_hot_lv | as shipped, band 8 only (commit 16e44ce) | 2 (8) | 14 | 1 | 19.113 (missed) | 405.0 |
| ss_cold_hv | trims again at the band (commit aa8fac1) | 4 (4) | 4 | 2 | 2.106 | 546.8 |
| ff_hot_lv | trims again at the band (commit aa8fac1) | 4 (14) | 14 | 3 | 3.128 | 467.2 |
| ss_hot_lv | commit aa8fac1 | 7 (5) | 5 | 2 | 1.490 | 437.1 |
| ff_cold_hv | commit aa8fac1 | 2 (13) | 13 | 2 | 4.779 | 584.1 |
| tt_rc_high | commit aa8fac1 | 6 (5) | 5 | 2 | 1.827 | 452.8 |
| tt_rc_low | commit aa8fac1 | 2 (13) | 13 | 2 | 2.899 | 557.2 |

Every other row of the bench (band edges, KVCO ratio, LO swing flatness, supply current) was met at
all six crossings in the runs of commit aa8fac1. Cost on 8 cores: make trimcrossings 9.9 minutes,
33.9 core-minutes (26 core-minutes before the change); the four other crossings 8.8 minutes,
62.3 core-minutes. Not run on the extracted core.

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

The sweeps bench (benches/records/sweeps.py) at each locked corner, `signoff sim
records/titlo.records.toml sweeps --corner C`, as `make sweeps` runs it, on commit 76bbac2 (the
circuit of the CI run of 5e99998: schematic, the drawn core's tank wiring as a lumped estimate),
the three corners side by side in three clean clones. It trims the bias at band 8, measures the
counter's step correction k at band 8 (10 ps against 5 ps), reads all sixteen bands at 0.3 and
1.5 V (corrected readings), and sweeps bands 0, 4, 8, 12 and 15 from 0.3 to 1.5 V in 0.12 V steps
inside one transient a half (those points lag their steps: signoff/pending, trim_sweep_lag).
Figures from each run's command.log:

| band | tt 0.3 / 1.5 V (MHz), fine range | ss_cold 0.3 / 1.5 V (MHz), fine range | ff_hot 0.3 / 1.5 V (MHz), fine range |
|---|---|---|---|
| 0 | 2507.5 / 2853.4, 345.0 | 2396.3 / 2715.2, 319.0 | 2636.6 / 2980.6, 344.0 |
| 1 | 2481.3 / 2816.7, 336.0 | 2370.1 / 2680.1, 310.0 | 2610.8 / 2944.5, 333.0 |
| 2 | 2455.9 / 2780.9, 325.0 | 2344.6 / 2645.2, 300.0 | 2585.8 / 2909.5, 324.0 |
| 3 | 2431.6 / 2746.9, 315.0 | 2320.4 / 2612.1, 292.0 | 2561.6 / 2876.0, 314.0 |
| 4 | 2407.3 / 2713.1, 306.0 | 2296.0 / 2578.7, 283.0 | 2537.7 / 2842.9, 305.0 |
| 5 | 2384.6 / 2681.5, 296.0 | 2272.7 / 2547.9, 275.0 | 2515.0 / 2811.5, 297.0 |
| 6 | 2362.2 / 2650.4, 288.0 | 2248.8 / 2517.4, 268.0 | 2492.6 / 2780.9, 288.0 |
| 7 | 2340.6 / 2620.6, 280.0 | 2227.2 / 2488.1, 261.0 | 2470.9 / 2751.3, 280.0 |
| 8 | 2318.2 / 2589.8, 272.0 | 2204.4 / 2457.6, 254.0 | 2448.9 / 2721.4, 272.0 |
| 9 | 2298.3 / 2562.6, 265.0 | 2184.7 / 2431.0, 246.0 | 2428.7 / 2694.0, 265.0 |
| 10 | 2277.3 / 2535.4, 258.0 | 2164.6 / 2404.4, 239.0 | 2408.6 / 2667.0, 258.0 |
| 11 | 2257.6 / 2509.2, 251.0 | 2145.4 / 2378.7, 234.0 | 2389.0 / 2640.7, 252.0 |
| 12 | 2238.1 / 2483.2, 245.0 | 2126.0 / 2353.1, 227.0 | 2369.7 / 2614.9, 245.0 |
| 13 | 2219.6 / 2458.6, 239.0 | 2107.8 / 2329.1, 221.0 | 2351.1 / 2590.2, 239.0 |
| 14 | 2201.4 / 2434.4, 233.0 | 2089.8 / 2305.4, 215.0 | 2332.8 / 2565.9, 233.0 |
| 15 | 2183.7 / 2411.0, 227.0 | 2072.3 / 2282.0, 210.0 | 2314.9 / 2542.4, 227.0 |

- tt: bias code 4; best band 8 (margin 82.0 MHz); mean band step 25.45 MHz; LO swing over the bands at 0.3 V 463.5 to 527.1 mVpp, at 1.5 V 514.8 to 528.8; KVCO ratio of the curves (bands 0, 4, 8, 12, 15): 1.629, 1.544, 1.484, 1.450, 1.443
- ss_cold: bias code 7; best band 4 (margin 95.5 MHz); mean band step 25.18 MHz; LO swing over the bands at 0.3 V 445.3 to 528.1 mVpp, at 1.5 V 522.4 to 535.2; KVCO ratio of the curves (bands 0, 4, 8, 12, 15): 1.981, 1.979, 1.945, 1.975, 2.008
- ff_hot: bias code 0; best band 14 (margin 67.0 MHz); mean band step 25.25 MHz; LO swing over the bands at 0.3 V 479.9 to 555.7 mVpp, at 1.5 V 537.4 to 563.3; KVCO ratio of the curves (bands 0, 4, 8, 12, 15): 2.105, 2.185, 2.256, 2.319, 2.355

| corner, band | 0.30 V | 0.42 V | 0.54 V | 0.66 V | 0.78 V | 0.90 V | 1.02 V | 1.14 V | 1.26 V | 1.38 V | 1.50 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0 | 2507.5 | 2529.9 | 2560.6 | 2594.5 | 2628.2 | 2660.1 | 2710.1 | 2745.8 | 2784.4 | 2819.3 | 2847.8 |
| tt, 4 | 2408.2 | 2428.5 | 2456.3 | 2486.2 | 2516.2 | 2544.3 | 2587.2 | 2619.2 | 2654.2 | 2685.1 | 2709.4 |
| tt, 8 | 2319.9 | 2338.4 | 2363.7 | 2390.2 | 2417.0 | 2442.1 | 2479.3 | 2507.9 | 2539.6 | 2566.9 | 2587.8 |
| tt, 12 | 2238.9 | 2256.2 | 2279.7 | 2303.9 | 2328.5 | 2350.9 | 2383.5 | 2409.3 | 2438.1 | 2462.4 | 2480.5 |
| tt, 15 | 2184.1 | 2200.2 | 2222.1 | 2244.0 | 2266.8 | 2287.9 | 2318.5 | 2342.4 | 2369.2 | 2391.5 | 2408.0 |
| ss_cold, 0 | 2396.3 | 2406.0 | 2428.3 | 2458.6 | 2491.9 | 2525.7 | 2570.0 | 2597.5 | 2633.1 | 2671.0 | 2705.8 |
| ss_cold, 4 | 2296.9 | 2304.8 | 2324.6 | 2352.4 | 2381.7 | 2411.3 | 2450.4 | 2473.5 | 2504.5 | 2539.2 | 2572.0 |
| ss_cold, 8 | 2206.2 | 2212.8 | 2230.8 | 2256.7 | 2283.9 | 2310.6 | 2345.5 | 2365.0 | 2391.8 | 2423.5 | 2453.0 |
| ss_cold, 12 | 2126.7 | 2132.3 | 2148.3 | 2172.3 | 2195.3 | 2218.6 | 2250.4 | 2267.2 | 2292.5 | 2321.6 | 2348.1 |
| ss_cold, 15 | 2072.5 | 2077.4 | 2092.1 | 2114.9 | 2135.9 | 2157.3 | 2186.7 | 2201.7 | 2223.2 | 2250.6 | 2275.3 |
| ff_hot, 0 | 2636.6 | 2664.1 | 2697.4 | 2731.3 | 2764.0 | 2798.0 | 2856.7 | 2892.7 | 2926.9 | 2954.8 | 2976.9 |
| ff_hot, 4 | 2538.3 | 2563.2 | 2592.9 | 2623.3 | 2652.3 | 2681.8 | 2734.4 | 2767.0 | 2797.3 | 2821.3 | 2840.2 |
| ff_hot, 8 | 2450.1 | 2472.8 | 2499.5 | 2526.8 | 2552.8 | 2578.7 | 2626.1 | 2655.5 | 2682.4 | 2703.4 | 2719.8 |
| ff_hot, 12 | 2370.4 | 2391.1 | 2415.1 | 2440.0 | 2463.3 | 2486.3 | 2529.2 | 2555.9 | 2579.9 | 2598.4 | 2612.8 |
| ff_hot, 15 | 2315.4 | 2334.7 | 2357.1 | 2380.3 | 2401.9 | 2423.0 | 2463.0 | 2487.9 | 2510.0 | 2526.9 | 2540.1 |

Findings:
- Every band's fine range (210 to 346 MHz) is many band steps (about 25 MHz) wide, so several
  bands cover 2400 to 2483.5 MHz between their 0.3 and 1.5 V readings at each corner: bands 5 to
  11 at tt, 0 to 7 at ss_cold (band 0 only just: 2396.3 MHz at 0.3 V) and 11 to 15 at ff_hot.
- At ff_hot the covering bands reach the DAC's last band code (15), so the coarse span has no code
  spare beyond them at the low-capacitance corner, short of the two codes spare at each
  end that the architecture asks for (section 4, frequency plan; listed in signoff/pending,
  band_plan_spare). At ss_cold the
  covering bands start at band 0 with the same shortfall at the other end. Both are inside the
  trim's reach today (the best bands, 4 at ss_cold and 14 at ff_hot, have 95.5 and 67.0 MHz of
  margin), but leave no room for a real transformer's own capacitance or the extraction's spread.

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
