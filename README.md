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
1) outside the drawn core. Supply 1.62 to 1.98 V, -40 to 85 C. Drawn: titlo_pair, titlo_bank,
titlo_var, titlo_tail and the assembled titlo_core (layout/titlo.tcl), each DRC and LVS clean in its
own analog configuration; signoff/titlo.toml simulates the extracted core, so the locked rows now
run on it (see "The drawn core" below: so far only the top, startup and pushing benches at tt have
been run on it).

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

Every figure in the table is **schematic** (the core drawn since: see "The drawn core" below, where
the figures on the extracted core stand; the table's rows have not been re-run on it) and comes from one run of `.ci/run` on a clean clone of commit 6c93ee8 ("CI run" below; exit 0;
SIGNOFF PASS for titlo, titlo_bank and titlo_var, SIGNOFF OPEN for titlo_pair; its table is
`build/signoff/titlo/spec/table.md`), unless it names another run. The commits after 6c93ee8 change
docs, signoff/pending's text and one refactor of the trim bench (9d8d79e), which `signoff sim
signoff/titlo.toml trim --corner ss_cold` on a clean clone of it ran with the CI run's figures
(band 2, code 7, 2306.4 / 2592.0 MHz, KVCO ratio 2.021, amp_error 7.821%). What is
not met or not built stands in `signoff/pending`, which CI prints. docs/datasheet.md (generated
from that run by docs/gen/datasheet.py) adds every row's margin, the trim's codes, the detector and
amplitude errors before and after trim, every band's tuning curve, KVCO, LO swing and amplitude
plots, the phase-noise terms, start-up, pushing and the fixed tank capacitance.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| main_fosc_tt (top, band 8, bias 4, 0.9 V, codes loaded through titlo_ctrl; 10 ps corrected by the convergence record's k) | 2400 to 2483.5 MHz | 2433.45 | | | met |
| main_lo_swing (top) | >= 400 mVpp | 527.2 | 467.4 | 628.6 | met |
| startup_time (from enable, bias code 0) | <= 1000 ns | 84.7 | 121.3 | 55.6 | met |
| bias_startup (100 us supply ramp) | >= 5 uA | 11.97 | 10.65 | 12.93 | met |
| amp_error_mismatch (12 samples, tt) | <= 10% | worst 4.93, mean 2.11, sigma 1.59 | | | met |
| device_stress (1.98 V, from enable) | <= 2.0 V | 1.9956 | 1.9972 | 1.9970 | met (the tail's mirror devices, 2.8 to 4.4 mV under) |
| tune_low_edge (trimmed band) | <= 2400 MHz | 2298.9 | 2306.4 | 2330.5 | met |
| tune_high_edge | >= 2483.5 MHz | 2562.9 | 2592.0 | 2561.6 | met |
| kvco_ratio (0.42 to 1.38 V) | <= 3 | 1.592 | 2.021 | 2.200 | met (read on the stepped sweep: trim_sweep_lag, pending) |
| lo_swing_min (trimmed band and neighbours) | >= 400 mVpp | 503.6 | 524.3 | 527.4 | met |
| lo_swing_flatness | <= 3 dB | 0.474 | 0.248 | 0.781 | met |
| amp_error (trimmed codes) | <= 10% | 0.22 | 7.82 | 0.08 | met (ss_cold at the DAC's top code 7) |
| supply_current (trimmed codes, tt) | <= 8 mA | 2.546 | | | met |
| supply_pushing (the project's own row, band 8, 0.9 V, vdd +-3%) | +-10 MHz/V | -2.44 | 3.99 | -0.41 | met |
| model_frequency (the model against the transistors at 0.4, 0.9, 1.4 V in the band the trim picks on the model; model bench) | <= 0.5% | 0.0751 | 0.0751 | 0.0696 | met |
| phase_noise (stretch; a model estimate from .noise, 1 MHz, trimmed band, 0.9 V) | <= -110 dBc/Hz | -114.25 | | | met at tt |
| logic_bench (titlo_ctrl, Icarus bench) | 0 failures | 0 | | | met |
| logic_reset (unknown outputs from reset on) | 0 | 0 | | | met |
| logic_setup_slack (routed, ss -40 C 1.60 V and ff -40 C 1.95 V, 5% derate) | >= 0 ns | 7.266 (ss) | | | met |
| logic_hold_slack (as above) | >= 0 ns | 0.167 (ff) | | | met |
| logic_route (detailed router) | 0 violations | 0 | | | met |
| titlo_pair: pair_gm (drawn pair, extracted) | >= 16.6 mS | 15.42 | 17.37 | 13.90 | missed, pending (a wider pair that met it was not taken: failure note 72) |
| titlo_bank: bank_q15 (drawn bank, extracted) | >= 30 | 51.4 | 43.8 | 60.2 | met |
| titlo_var: var_kvco_ratio (drawn varactor, extracted) | <= 3 | 1.768 | 1.635 | 2.236 | met |
| titlo_tail: tail_span (drawn tail, extracted; `signoff run signoff/titlo_tail.toml` on f149430, not the CI run) | >= 20% | 21.40 | 21.43 | 21.44 | met |

The four planted faults were caught in the CI run: secondary_swapped (the secondary's ends
swapped in the core; main_fosc_tt), bank_bits_swapped (two bank bit lines swapped in the core, which
moves the model's figure against the transistors; the project's tt copy of model_frequency),
logic_falling_sle (titlo_ctrl's output register on the falling sle edge; logic_bench) and, in the
layout, bank_slot_typo (a typo in the bank's row list of the Magic script; titlo_bank's LVS).

The trim picked bias code 4 and band 8 at tt (margin 79.5 MHz, fine range 264.0 MHz, band step
24.5 MHz, mean KVCO 226.1 MHz/V), 7 and 2 at ss_cold (94.0 MHz), 1 and 14 at ff_hot (69.0 MHz).
The mismatch samples' worst, mean and sigma are over the 12 figures of the CI run (0.16 to 4.93%).
The before-and-after figures of R-1 (pushing) and R-3 (the varactor) are in docs/review.md; the
transient step's record (R-7) and the crossings in docs/records.md.

Model against transistors (model bench, CI run; one run a tuning voltage from the enabled
operating point, not from enable, whose taps settle too slowly for the bench's 1.0 us cap:
failure note 64; 10 ps readings corrected by k from the convergence record), MHz. The model
(titlo/model.py) takes every parameter from block simulations that the bench makes at the corner;
the trim on its frequencies picked band 8 at tt, 2 at ss_cold and 14 at ff_hot:

| corner | 0.4 V model / transistors | 0.9 V | 1.4 V | worst error |
|---|---|---|---|---|
| tt, band 8 | 2321.67 / 2323.41 | 2432.01 / 2433.82 | 2554.30 / 2555.56 | 0.075% |
| ss_cold, band 2 | 2315.55 / 2317.01 | 2436.62 / 2438.45 | 2573.84 / 2574.74 | 0.075% |
| ff_hot, band 14 | 2354.84 / 2356.32 | 2457.82 / 2459.53 | 2556.90 / 2557.68 | 0.070% |

Phase noise at 1 MHz at tt (a model estimate from .noise, CI run): Leeson's term -115.91 dBc/Hz
(F 7.24 dB from .noise on the pair and tail averaged over the cycle, 10.16 dB at the balanced point
alone; Ps 0.291 mW; Q_L 9.34), the FM terms of the taps, gate resistors and supply together
-119.23 dBc/Hz (the largest, vb3's tap and its gate resistors, -124.8 and -124.2), sum
-114.25 dBc/Hz.

## The drawn core

titlo_core (layout/titlo.tcl, titlo::core; docs/titlo_core_layout.png) is 292.8 x 340 um (99542 um2): the pair,
the varactor and the bank upside down on the tank's axis under the transformer's pins (tank_p,
tank_n, g_p, g_n, vgb, ct on the top edge), the fixed MIM between the varactor and the bank, the tail
to their left; tank tracks of m4 and m5, 6 um wide; logic pins b3..b0 on the bottom edge, the
tail's pins and the supplies on the left edge. `signoff run signoff/titlo_core.toml`: SIGNOFF PASS
(DRC Magic and KLayout, LVS, pex; core_tank_cdiff, the differential tank capacitance at band 8,
0.9 V, 1002.4 fF at tt against the band plan's 989 to 1029). The core's schematic
(spice/titlo_core.sp) has no estimated wire loads: the transformer and the feed sit in titlo_top,
and the core's ports include tank_p, tank_n, ct, g_p, g_n, vgb and the tail node s.

The extraction added 153 to 156 fF of differential tank capacitance at band 8, 0.9 V (core_cdiff,
three corners), which put the whole circuit at 2281.1 MHz at tt with the schematic's 14.6 um fixed
MIM: the MIM was re-centred to 11.85 um (failure note 82). `signoff sim signoff/titlo.toml BENCH
--corner tt` on the extracted core (commit d340915's tree), against the CI run of 6c93ee8:

| figure | schematic (estimated loads, 14.6 um MIM) | extracted core (11.85 um MIM) |
|---|---|---|
| fosc (main_fosc_tt) | 2433.45 MHz | 2443.93 MHz |
| LO swing (main_lo_swing) | 527.2 mVpp | 551.18 mVpp |
| core amplitude, differential peak | 0.607 V | 0.680 V |
| supply current | 2.657 mA | 3.487 mA (the tail's precharge still on: failure note 83) |
| top bench's run time (one core) | 1.6 min | 17.3 min |
| startup_time (startup bench) | 84.7 ns | 91.96 ns (7.7 min) |
| supply_pushing (pushing bench) | -2.44 MHz/V | 0.70 MHz/V (12.8 min) |

The same top deck run by hand to 800 ns on the extracted core reads 2443.46 MHz, 544.3 mVpp and
2.566 mA from 700 to 800 ns, after the tail's precharge has ended (about 150 ns later than on the
schematic core; failure note 83). The other locked rows, the other corners, the planted faults and
CI have not been run on the extracted core yet (signoff/pending, extracted_core).

## Deviations from the specification's block list

- **Varactor mode.** The specification names inversion-mode pfet_01v8 varactors. The cell is
  pfet_01v8 (three gate segments MIM-coupled to the tank and poly-biased from vb2..vb4 = 0.63,
  0.95, 1.35 V; n-wells at vtune; sources and drains on vb1 = 0.20 V), but it works in accumulation,
  gates above the well: inversion over the 0.42 to 1.38 V window needs gate biases below vss
  (second review of the plan, case 1). KVCO is positive. The kit's own accumulation varactor was
  compared and rejected (design review R-3, docs/review.md). Listed in signoff/pending
  (varactor_inversion_mode); it needs the specification owner's agreement.
- **Varactor n-well resistance.** The schematic carries the kit's rnwell model per varactor
  instance (about 99 ohm at tt), the drawn well's own path from the tap beside every finger (0.30 um
  under the outer source + L/3). It is an estimate, not a device: marked lvs_ignore=short, so LVS
  compares the layout with the netlist that xschem writes with lvs_ignore set
  (build/sch/lvs/titlo_var.spice, the bodies on vtune as drawn), and every simulation of the
  schematic keeps it. The capacitance-only extraction does not see it: the extracted varactor's
  branch Q (36 to 112 at tt) is not the schematic's (21 to 29; 30 to 36 with RW put back by hand),
  and now that the drawn core's extraction replaces the schematic the well's loss has left the
  locked rows (signoff/pending, extracted_core).
- **Reference.** The Vgs/R reference uses a level-shifted diode for its pfet mirror (pfet |Vtp|
  is 1.1 to 1.3 V, and the plain stack does not fit 1.62 V).

## Tools this project needs

- **signoff** (on PATH): the project's sign-off. It runs the benches at the corners and samples,
  and holds each figure to the specification's locked limits. Its last line is the verdict; only
  **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every failure is on the pending list).
- ngspice 45, xschem and the sky130A kit under `$PDK_ROOT`; Python 3 with numpy, pytest,
  matplotlib (installed by `make` / `.ci/run` when missing).
- For the control register: Icarus Verilog (iverilog, vvp) and OpenROAD-flow-scripts under
  `$FLOW_HOME` with openroad, yosys and OpenSTA (sta) on PATH.

## Use

```
make              # netlists (xschem, into build/sch), then the whole circuit at tt
make test         # the test command: Python tests, the layout, then `signoff run` on every
                  # configuration in signoff/ (titlo.toml, titlo_pair.toml, titlo_bank.toml,
                  # titlo_var.toml, titlo_tail.toml, titlo_core.toml)
make layout       # draw the drawn cells (layout/titlo.tcl, Magic) into build/layout
make logic        # the control register: its Icarus bench, then the stock OpenROAD flow and its
                  # timing at slow and fast corners (about 1.5 minutes)
make gen          # retype the generated files (varactor, bank, the benches' noise burst)
make convergence  # records, not CI (docs/records.md): the transient step at 10, 5, 2.5 ps
make crossings    # each block's shortest bench at the crossings of the ranges
make sweeps       # every band at both tuning ends and tuning curves, at each corner
make montecarlo   # the bias trim on 100 mismatch samples at tt, band 8 (R-6; record in docs/records.md)
```

CI (`.ci/run`) installs what it uses, runs `make test`, prints `signoff/pending` and its own
elapsed and CPU time, and fails on SIGNOFF FAIL or ERROR.

### CI cost (R-4)

The CI run of commit 6c93ee8 on a clean clone (8 cores) took 41.6 minutes and 210.8 CPU-minutes
(its own `== CI time` line: 2496.3 s elapsed, 12649.5 s user): still over the 30 minutes and the
about 200 CPU-minutes that CI is budgeted (signoff/pending, ci_budget), and not yet with the
extracted core. Two other ngspice processes of this project's own work ran on the machine
throughout, so the elapsed figure is higher than the machine alone would give; the user figure
counts CI's own processes only. Its spec group took 1971 s, its planted faults 510 s (the top
bench at tt with the swapped secondary took 508 s; the model bench at tt 226 s); the drawn cells'
configurations ran beside it (titlo_var's var_cv at three corners the longest, 400 s). Since the
run of 08e740d (35.6 minutes, 225.6 CPU-minutes): the model fault runs at tt only (a project copy
of the model row), the bias-trim transients read their first code at 320 ns instead of 400 ns,
the trim bench trims the bias again at the band that the first round predicts (one round of
transients fewer at ss_cold and ff_hot), and titlo_var's configuration was added. What remains
most: every band and tuning transient from enable spends 400 ns waiting for the varactor taps
(tap_settling in signoff/pending; failure note 65); the bank's 92 separate devices. titlo_tail's
configuration, added after that run, took 23 s by itself (`signoff run signoff/titlo_tail.toml` on
f149430: DRC, LVS, pex and three tail_dac runs of 3 x 500 ns).

## Layout of the sources

| path | what |
|---|---|
| cells/*.sch | leaf cells, xschem (titlo_pair, _feed, _tail, _buf, _det hand-written; titlo_var and titlo_bank typed out by cells/gen/gen_var.py and gen_bank.py, and say so) |
| spice/titlo_xfmr.sp | the lumped transformer (hand-written) |
| spice/titlo_core.sp, titlo_top.sp | the levels above the leaves (hand-written; the core without estimated wire loads, as LVS needs it; the top with the transformer, the feed and the LO and detector outputs' estimated loads) |
| benches/top.py, ctrl.sp, ctrl_cosim.v | command bench top: the whole circuit from enable, its enable and codes loaded through titlo_ctrl co-simulated in Icarus (d_cosim) |
| benches/startup.sp, biasup.sp | plain decks; benches/fixture.sp and codes.sp hold the shared sources and loads |
| benches/biastrim.py, trim.py | command benches: the production trim stepped inside one transient, stress, tuning sweeps |
| benches/logic_sim.py, logic_flow.sh | command benches of the control register: its Icarus bench; the stock OpenROAD flow, then OpenSTA at slow and fast corners |
| rtl/titlo_ctrl.sv | the control register, synthesisable SystemVerilog (3-wire serial frame, reset to en 0, band 8, bias 4) |
| tb/titlo_ctrl_tb.sv | its self-checking Icarus bench around a reference model, directed and seeded random frames |
| flow/ | config.mk and titlo_ctrl.sdc for the stock OpenROAD-flow-scripts flow (sky130hd, sclk 20 MHz); docs/titlo_ctrl_layout.png is the flow's own picture of the routed register, scaled down |
| benches/blocks/ | block benches of the varactor, bank, tail ladder, pair, buffer and detector, and the drawn core's tank capacitance (core_cdiff) |
| benches/pushing.sp | supply pushing (the project's own row supply_pushing) |
| benches/noise_burst.sp | the seeded tank-noise waveform (generated by benches/gen/noise_burst.py) |
| benches/records/, records/titlo.records.toml | benches and configuration of the records too long for CI (make convergence, crossings, sweeps, montecarlo) |
| layout/titlo.tcl | the one Magic script: titlo_pair, titlo_bank, titlo_var, titlo_tail and titlo_core (layout/render_png.py renders the PNGs in docs/) |
| titlo/trim.py | the production-trim procedure (bias, then band) on tester readings |
| titlo/model.py | the model: frequency (the transformer loop's phase condition), KVCO, amplitude, Leeson's phase noise and the FM terms, one function an equation |
| benches/model.py, benches/model/ | the model bench (command bench model, rows model_frequency and phase_noise) and its block decks |
| titlo/measure.py, bench.py, tester.py, stress.py | measurements and the command benches' plumbing |
| tests/ | pytest; cases the project writes in tests/cases/, planted faults in tests/faults/ |
| signoff/ | titlo.toml (cells, benches, faults), titlo.limits.toml (equal copy of the locked limits), titlo_pair.toml, titlo_bank.toml, titlo_var.toml, titlo_tail.toml and titlo_core.toml (the drawn cells, kind analog), pending |
| docs/datasheet.md, docs/datasheet_tuning.png | the datasheet, generated from a CI run's folder by docs/gen/datasheet.py (`python3 docs/gen/datasheet.py build/signoff/titlo "RUN"`) |
| docs/review.md, docs/failures.md, docs/design_review.rst, docs/records.md | review table, design failures, second-review cases, records too long for CI |
