# Titlo: a trimmed 2.4 GHz LC VCO hard macro on SKY130

Titlo is the local oscillator of a low-power 2.4 GHz transceiver: an LC VCO whose band code and
bias code are set by a production trim, so that 2.400 to 2.4835 GHz lies inside its 0.3 to 1.5 V
tuning range at every corner, with near-constant KVCO and LO swing. Its technique is
coupled-inductor feedback: the cross-coupled NMOS pair's gates are driven from a secondary winding
magnetically coupled to the tank and biased through that winding's centre tap, with no bias
resistor, so the gate swing is not clipped and no resistor adds noise.

Every block is transistors on the kit (sky130A: nfet_01v8, nfet_01v8_lvt, pfet_01v8,
res_high_po, cap_mim_m3_1); the transformer is a lumped model of a symmetric centre-tapped
transformer (all four halves coupled; Q 10 a winding at 2.44 GHz, whole-winding k 0.7, turns ratio
1) outside the drawn core. Supply 1.62 to 1.98 V, -40 to 85 C. Drawn so far: titlo_pair and
titlo_bank (layout/titlo.tcl), each DRC and LVS clean in its own analog configuration; the
varactor, tail and the assembled core are not drawn yet, so the locked rows run on the schematic.

```
 vdd - titlo_feed -+- ct (primary centre tap, 1.9 pF)     en, b3..b0, t2..t0 (kit inverters)
                   |
        +----------+----------+ primary 2 + 2 nH           +---------------------------+
 tank_p |      titlo_xfmr      | tank_n -+- titlo_var (vtune, vb1..vb4: 3 gate segments)|
        |  k 0.7, N = 1        |         +- titlo_bank (b3..b0: 15 MIM units)           |
  g_n  -+      secondary       +- g_p    +- MIM - titlo_buf -> lo_p, lo_n (mixer load)  |
        +----------+----------+          +- MIM - titlo_det -> det_p, det_n (tester)    |
                  vgb (replica, 1.9 pF)                                                 |
 titlo_pair: M1 d = tank_p, g = g_n; M2 d = tank_n, g = g_p; sources on s               |
 titlo_tail: Vgs/R reference + start-up, 3-bit tail DAC, vgb replica, vb1..vb4 from vss, |
             vbuf, nb, enable  <----------------------------------------------------------+
```

## Results

Every figure below names the run that made it; all are **schematic** (nothing is drawn yet:
estimated wire loads, no extraction). "signoff sim, tt" is `signoff sim signoff/titlo.toml BENCH
--corner tt`; the other corners and the mismatch samples are made by CI's `signoff run`, whose
table is `build/signoff/titlo/spec/table.md`. What is not met or not built yet stands in
`signoff/pending`, which CI prints.

| row | limit | figure (worst over the runs) | run | state |
|---|---|---|---|---|
| main_fosc_tt: frequency, band 8, bias 4, 0.9 V | 2400 to 2483.5 MHz | 2444.79 MHz at tt | top, CI signoff run | met |
| main_lo_swing: LO swing into the mixer load, mid codes | >= 400 mVpp | 511.9 mVpp at ss_cold (511.9 to 659.9) | top, CI signoff run | met |
| startup_time: from enable at bias code 0 | <= 1000 ns | 191.8 ns at ss_cold (77.4 to 191.8) | startup, CI signoff run | met |
| bias_startup: 100 us supply ramp | >= 5 uA | 10.65 uA at ss_cold (10.65 to 12.94) | biasup, CI signoff run | met |
| amp_error_mismatch: after bias trim, 12 samples | <= 10% | 6.88% (0.006 to 6.88) on the circuit before failure note 36; 8.51% in the CI run before notes 31 to 35 | biastrim, signoff sim, tt, 12 samples | met |
| device_stress: at 1.98 V, from enable | <= 2.0 V | 2.012 V at ss_cold (2.011 tt, 2.010 ff_hot): a bank switch, gate at vdd, node 30 mV below vss | biastrim, signoff sim at each corner, 1.98 V, this circuit | missed, pending |
| tune_low_edge: lowest frequency, trimmed band | <= 2400 MHz | 2383.5 (tt), 2358.6 (ss_cold), **2408.3 (ff_hot)** | trim, signoff sim at each corner | missed at ff_hot, pending |
| tune_high_edge: highest frequency, trimmed band | >= 2483.5 MHz | 2505.4 (tt), 2503.7 (ss_cold), 2493.7 (ff_hot) | trim, signoff sim at each corner | met |
| kvco_ratio, 0.42 to 1.38 V | <= 3 | 1.35 (tt), 1.40 (ss_cold), 1.47 (ff_hot) | trim, signoff sim at each corner | met |
| lo_swing_min, trimmed band and neighbours | >= 400 mVpp | 544.2 (tt), 550.4 (ss_cold), 619.5 (ff_hot) | trim, signoff sim at each corner | met |
| lo_swing_flatness | <= 3 dB | 0.06 (tt), 0.06 (ss_cold), 0.18 (ff_hot) | trim, signoff sim at each corner | met |
| amp_error at the trimmed codes | <= 10% | 5.14 (tt), 1.35 (ss_cold), 0.87 (ff_hot) | trim, signoff sim at each corner | met |
| supply_current, trimmed codes, tt | <= 8 mA | 2.106 mA | trim, signoff sim, tt | met |
| model_frequency, phase_noise (stretch) | 0.5%, -110 dBc/Hz | not built | model | pending |
| logic rows | 0 failures, slack >= 0 | not built | logic_sim, logic_flow | pending |

"CI signoff run" is the `signoff run` of one `.ci/run` on a clean clone, made before the fixes in
docs/failures.md, notes 30 to 35 (the tail's and bank's enable and decoupling details, the trim
bench's run folder); "signoff sim at each corner" is `signoff sim` of that one bench on a clean
clone after them (the trim runs before notes 31 to 35, which touch only enable transients and
bit-line decoupling). CI's table is `build/signoff/titlo/spec/table.md`. The planted fault (the secondary's ends swapped) was caught
by the same run. The amplitude of the core at every bias code, the detector's error before and
after the fit, and the trimmed codes are printed by biastrim and trim beside their rows.

## Deviations from the specification's block list

- **Varactor mode.** The specification names inversion-mode pfet_01v8 varactors. The cell is
  pfet_01v8 (three gate segments MIM-coupled to the tank and poly-biased from vb2..vb4 = 0.63,
  0.95, 1.35 V; n-wells at vtune; sources and drains on vb1 = 0.20 V), but it works in accumulation,
  gates above the well: inversion over the 0.42 to 1.38 V window needs gate biases below vss
  (second review of the plan, case 1). KVCO is positive. The kit's own accumulation varactor was
  compared and rejected (design review R-3, docs/review.md). Listed in signoff/pending
  (varactor_inversion_mode); it needs the specification owner's agreement.
- **Varactor n-well resistance.** The schematic carries the kit's rnwell model per varactor
  instance (about 97 ohm at tt), the path that the layout's well tap beside every finger leaves;
  capacitance-only extraction would not see it.
- **Reference.** The Vgs/R reference uses a level-shifted diode for its pfet mirror (pfet |Vtp|
  is 1.1 to 1.3 V, and the plain stack does not fit 1.62 V).

## Tools this project needs

- **signoff** (on PATH): the project's sign-off. It runs the benches at the corners and samples,
  and holds each figure to the specification's locked limits. Its last line is the verdict; only
  **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every failure is on the pending list).
- ngspice 45, xschem and the sky130A kit under `$PDK_ROOT`; Python 3 with numpy, pytest,
  matplotlib (installed by `make` / `.ci/run` when missing).

## Use

```
make              # netlists (xschem, into build/sch), then the whole circuit at tt
make test         # the test command: Python tests, the layout, then `signoff run` on every
                  # configuration in signoff/ (titlo.toml, titlo_pair.toml, titlo_bank.toml)
make layout       # draw the drawn cells (layout/titlo.tcl, Magic) into build/layout
make gen          # retype the generated files (varactor, bank, the benches' noise burst)
make convergence  # records, not CI (docs/records.md): the transient step at 10, 5, 2.5 ps
make crossings    # each block's shortest bench at the crossings of the ranges
make sweeps       # every band at both tuning ends and tuning curves, at each corner
```

CI (`.ci/run`) installs what it uses, runs `make test`, prints `signoff/pending` and its own
elapsed and CPU time, and fails on SIGNOFF FAIL or ERROR.

@CICOST@

## Layout of the sources

| path | what |
|---|---|
| cells/*.sch | leaf cells, xschem (titlo_pair, _feed, _tail, _buf, _det hand-written; titlo_var and titlo_bank typed out by cells/gen/gen_var.py and gen_bank.py, and say so) |
| spice/titlo_xfmr.sp | the lumped transformer (hand-written) |
| spice/titlo_core.sp, titlo_top.sp | the levels above the leaves (hand-written, with estimated wire loads) |
| benches/top.sp, startup.sp, biasup.sp | plain decks; benches/fixture.sp and codes.sp hold the shared sources and loads |
| benches/biastrim.py, trim.py | command benches: the production trim stepped inside one transient, stress, tuning sweeps |
| benches/blocks/ | block benches of the varactor, bank, tail ladder, pair, buffer and detector |
| benches/pushing.sp | supply pushing (the project's own row supply_pushing) |
| benches/noise_burst.sp | the seeded tank-noise waveform (generated by benches/gen/noise_burst.py) |
| benches/records/, records/titlo.records.toml | benches and configuration of the records too long for CI (make convergence, crossings, sweeps) |
| layout/titlo.tcl | the one Magic script: titlo_pair and titlo_bank so far (layout/render_png.py renders the PNGs in docs/) |
| titlo/trim.py | the production-trim procedure (bias, then band) on tester readings |
| titlo/measure.py, bench.py, tester.py, stress.py | measurements and the command benches' plumbing |
| tests/ | pytest; cases the project writes in tests/cases/, planted faults in tests/faults/ |
| signoff/ | titlo.toml (cells, benches, faults), titlo.limits.toml (equal copy of the locked limits), titlo_pair.toml and titlo_bank.toml (the drawn cells, kind analog), pending |
| docs/review.md, docs/failures.md, docs/design_review.rst, docs/records.md | review table, design failures, second-review cases, records too long for CI |
