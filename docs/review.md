# Titlo: review table

One line for each finding of the design review: of the plan (DR-1 to DR-8) and of the first
landing (R-1 to R-7), naming the run or test that answers it and its state. A finding is closed
only by a recorded run. "CI run" is the `signoff run` of one `.ci/run` on a clean clone of the
commit named in the README's results; its table is build/signoff/titlo/spec/table.md. "tt" alone
means `signoff sim ... --corner tt` while working. Block benches are in benches/blocks, records
in docs/records.md, the second review's cases in docs/design_review.rst.

| finding | what the design does | answered by | state |
|---|---|---|---|
| DR-1 buffer and detector DC-coupled to a low ct | MIM-coupled inputs; gates biased from vbuf = 0.79 V + Vgs of an lvt slice of the follower, through poly R; the detector's reference follower on the same vbuf | top bench main_lo_swing and trim bench lo_swing_min, lo_swing_flatness at every corner | main_lo_swing 569.1 / 526.1 / 657.2 mVpp at tt / ss_cold / ff_hot; lo_swing_min 557.0 mVpp and flatness 0.21 dB at tt (CI run); the trim bench at the other two corners had no value in that run |
| DR-2 pair headroom with the source riding up | ct from an nfet_01v8_lvt follower (drop 0.57 / 0.64 / 0.71 V at ff_hot / tt / ss_cold, feed alone at 2.2 mA); target 0.60 V peak differential | biastrim's amplitude at every code read, at each corner; trim's amp_error at ss_cold | code 4 gives 0.607 V at tt, 0.448 V at ss_cold, 0.893 V at ff_hot (top bench, CI run of 6c93ee8); amp_error 0.22 / 7.82 / 0.08% at tt / ss_cold / ff_hot (CI run of 6c93ee8): met, ss_cold at the DAC's top code 7 |
| DR-3 DAC range, step and centre | tail current I_unit (10 + code), code 4 at target: steps 7 to 10%, span 1.7x; the core's amplitude follows (8.5 + code), which the trim now uses (failure note 41) | biastrim's amplitude table; rows amp_error, amp_error_mismatch; tests/test_trim.py (the amplitude law's known-answer cases) | tt trims to code 4 (amp_error 0.22%), ss_cold to 7 (7.82%), ff_hot to 1 (0.08%) (CI run of 6c93ee8): met; the amplitude spread over the corners fills the 3-bit span (note 52; a wider pair would exceed it: note 72): open |
| DR-4 varactor gate to n-well | wells at vtune, sources and drains on vb1 = 0.20 V, gates 0.63 to 1.35 V: accumulation, no body effect | row device_stress (every terminal pair of every kit device of the macro, varactors included); block bench var_stress: 1.48 V at ff_hot and 1.50 V at ss_cold process, 1.98 V | device_stress met on the schematic at every corner, 1.9956 / 1.9972 / 1.9970 V (CI run of 6c93ee8), the worst at the tail, not the varactor; on the extracted core the row fails at the tail's delay-chain node e1, not the varactor (signoff/pending, extracted_stress): closed for the varactor |
| DR-5 KVCO ratio | three gate segments on fixed taps 0.63, 0.95, 1.35 V (vss-referenced) | row kvco_ratio (trim bench) at every corner; block bench var_cv: 1.73 / 1.61 / 2.17 at tt / ss_cold / ff_hot, worst 2.45 with the taps 50 mV off | kvco_ratio 1.592 / 2.021 / 2.200 at tt / ss_cold / ff_hot (CI run of 6c93ee8), read on the stepped sweep (trim_sweep_lag, pending): met |
| DR-6 band trim sign and order | readings keyed by (band, vtune); f_low, f_high each band's min and max; the band search reads only the bands it needs | tests/test_trim.py and tests/test_band_search.py: shuffled and reversed readings, both KVCO signs, missing, duplicate, garbled and incomplete readings | closed by the tests (pass) |
| DR-7 enable overstress and varactor kick | tail current ramps with vgb; ct bleed; taps precharged then filtered; decoupling on the DAC gates, z, the bit lines and the bank's gate rail; the detector's gates on a 4 : 1 capacitive divider | row device_stress over two runs from enable at 1.98 V (biastrim): band 0 at 1.5 V switched to band 15, and band 15 at 0.3 V switched to band 0, 520 ns each | 1.9956 / 1.9972 / 1.9970 V at tt / ss_cold / ff_hot (CI run of 6c93ee8): met on the schematic; the LO buffer's gates on an 8 : 1 divider (failure note 71); the tail's mirror devices now set it, 2.8 to 4.4 mV under; on the extracted core it fails: e1 reaches 2.140 V at tt at the end of the precharge (signoff/pending, extracted_stress): open |
| DR-8 detector offset drift | the bias trim fits reading = g A4 r(code) - b over the codes read (2, 4, 6 in biastrim; 0, 2, 5, 7 at each band where the production trim trims the bias), so b drops out; g(T) from the detector's block bench | biastrim's det_err_pct (after the fit) and det_err_raw_pct (nominal offset) at each corner; amp_error_mismatch (12 samples, tt) | amp_error_mismatch worst 4.93%, mean 2.11%, sigma 1.59% over 12 samples (CI run of 6c93ee8); detector errors before and after the fit in docs/datasheet.md |
| R-1 varactor biases hung from vdd | taps vb_i = I_L R_i from vss, I_L from a self-biased loop holding lr3 at Vgs of a sense device near its zero-temperature-coefficient point; 160 kohm / 10 pF filters with a precharge bypass | pushing bench (row supply_pushing, project's own, +-10 MHz/V: the frequency 50 ns after a 30 ns supply step, not the static figure) at every corner, before and after; tail_ladder block bench (taps against vdd and temperature) | pushing before: -75.5 / -54.3 / -36.8 MHz/V at tt / ss_cold / ff_hot; after (taps 0.35 to 1.25 V): -4.9 / -23.8 / -6.8; on today's taps -2.44 / 3.99 / -0.41 MHz/V (CI run of 6c93ee8): met; taps settle in 0.21 to 0.35 us, not the plan's 0.1 us (tap_settling, pending) |
| R-2 transformer halves uncoupled | all four halves coupled: k_w 0.4 within a winding, 0.68 same side, 0.30 opposite sides; L_diff 4.000 nH, Q 10.0, open-circuit ratio 0.70 (AC check of spice/titlo_xfmr.sp); the common mode 0.43 nH, resonance near 5.6 GHz | top, startup and stress rerun (CI run); convergence record | closed: the whole circuit's step error became second order (docs/records.md); top at tt moved 2455.8 to 2435.8 MHz before re-centring |
| R-3 varactor device | kept pfet_01v8 with the n-well resistance per instance in the schematic (kit rnwell model, about 154 ohm at tt, 184 at ss_cold, from sheet 1700 ohm/sq and a tap beside every finger 0.27 um from its outer source, 0.29 + 0.27 um + L/3 from the gate's centroid; not butted, since the silicide would join the sources' vb1 to the taps' vtune); the kit's cap_var_lvt rejected; drawn with that tap (layout/titlo.tcl; tests/test_layout_shorts.py asks that no two named nets share a conductor with the silicide counted), RW an estimate marked lvs_ignore=short | block bench var_cv at tt and ss_cold, the three variants (table below); signoff/titlo_var.toml (DRC, LVS, var_cv on the extraction) | closed for the schematic; drawn: SIGNOFF PASS, KVCO ratio 1.77 / 1.64 / 2.24 extracted (schematic 1.73 / 1.61 / 2.17); the extraction carries no well resistance (failure note 66) |
| R-4 CI time | band search (band_next, band 8 and its neighbours first) instead of all 16 bands; varactor instances grouped; stress in two stepped runs; top without its 5 ps twin; noise burst instead of trrandom; no bench above 30 minutes; records as make targets; KLU for every whole-circuit transient; the bias readings at 20 ps; the mismatch and stress runs yield to the trim; the drawn cells' configurations beside the planted faults | .ci/run prints its time | the CI run of 5e99998: 23.6 minutes, 140.0 CPU-minutes on 8 cores, every bench inside its 30 minutes: closed on the schematic (the locked rows on the core's extraction would cost about ten times as much: signoff/pending, extracted_core) |
| R-5 FM noise of the varactor biases | taps filtered (160 kohm / 10 pF, corner about 0.1 MHz); bias resistors' noise on the tank 1.1 to 1.5 pA/rtHz against the tank's 12 (var_noise block bench) | the model bench's FM terms beside Leeson's (benches/model.py): for each tap and vdd, and each segment's gate resistors, (df/dv) v_n at 1 MHz from .noise on the tail with the varactor on its taps, df/dv from the model | run (model bench, three corners): at tt the taps give 5.1 to 11.2 nV/rtHz and the gate resistors 10 to 14 nV/rtHz of their own at 1 MHz, with df/dv of -59.8, -88.0, -59.0 MHz/V on vb2..vb4: FM terms -124.2 to -131.1 dBc/Hz each, -119.2 together, against Leeson's -115.9; total -114.25 dBc/Hz at tt, -113.53 at ss_cold, -113.07 at ff_hot (stretch row -110): closed by the model bench runs |
| R-6 mismatch and detector thin | README gives worst and mean of the CI samples | amp_error_mismatch (12 samples), make montecarlo | worst 4.93%, mean 2.11%, sigma 1.59% (CI run of 6c93ee8); make montecarlo on 100 samples at tt, band 8 (commit b3ef128): worst 9.764%, mean 3.971%, sigma 2.538%, all met; the trim cuts the worst case (17.9% untrimmed) but not the mean, the detector's own mismatch being of the amplitude's size (docs/records.md): answered |
| R-7 transient step error | 10 ps readings corrected by k from the convergence record (top and model benches); the trim bench reads at 10 ps uncorrected, 0.2% against band-edge margins of 60 to 100 MHz | make convergence (docs/records.md), repeated on the circuit of commit fa8c1a9 at tt and ff_hot | closed: error about 0.1 MHz after extrapolation, against 4.1 MHz at 10 ps alone; on fa8c1a9 the 10 ps readings are 0.197% (tt) and 0.236% (ff_hot) low, second order, and k = 3.45e-10 corrects them to within 0.15 MHz (0.006%), the model bench's correction |
| Bias trimmed at band 8 only | the bias trimmed again at the band the search leads to | make trimcrossings; tests/test_trim_procedure.py | amp_error 2.11 / 3.13% at ss_cold_hv / ff_hot_lv (commit aa8fac1; before 16.85 / 19.11%): closed |

R-3, block bench var_cv, per side, 0.25 V swing, the taps of the old circuit (hand runs with
signoff's corner header):

| variant | corner | C at 0.3 / 0.9 / 1.5 V (fF) | Q at 0.3 / 0.9 / 1.5 V | KVCO ratio |
|---|---|---|---|---|
| pfet_01v8, as it was | tt | 575 / 465 / 351 | 104 / 83 / 64 | 1.37 |
| pfet_01v8, as it was | ss_cold | 605 / 476 / 356 | 100 / 80 / 63 | 1.57 |
| with the n-well resistance | tt | 575 / 465 / 351 | 32 / 33 / 42 | 1.37 |
| with the n-well resistance | ss_cold | 604 / 475 / 356 | 27 / 28 / 40 | 1.57 |
| cap_var_lvt of equal C | tt | 571 / 459 / 298 | 16 / 14 / 20 | 2.22 |
| cap_var_lvt of equal C | ss_cold | 514 / 386 / 260 | 17 / 12 / 34 | 5.20 |

The well resistance lowers Q but leaves C and the KVCO ratio as they were; the kit's varactor
holds neither its Q nor its ratio at ss_cold. The new cell (three segments, sources and drains on
vb1) with the well resistance in: C 816 / 571 / 356 fF, Q 29.7 / 27.1 / 21.0 at tt.
