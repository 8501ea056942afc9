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
own analog configuration; tests/test_layout_shorts.py extracts each one's GDS with KLayout with the
silicide counted (a butted p+/n+ edge conducts, a well joins its taps) and finds no two named nets
(ports and the nets the script labels) on one net, a short that Magic's extraction, and so LVS,
does not see. The locked rows still run on the schematic core, with the drawn core's tank wiring
as a lumped estimate taken from its extraction (see "The drawn core" below: a whole-circuit
transient on the extraction takes about ten times as long, which CI cannot hold).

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

Every figure in the table is **schematic** (the core with its extraction's tank capacitance as a
lumped estimate in titlo_top; the drawn blocks' own rows are on their extractions) and comes from
one run of `.ci/run` on a clean clone of commit 2fa3828 ("CI run" below; SIGNOFF PASS for titlo,
with its three planted faults caught, titlo_bank, titlo_core, titlo_tail and titlo_var, SIGNOFF
OPEN for titlo_pair, whose pair_gm row is pending; 272 Python tests passed; its table is
`build/signoff/titlo/spec/table.md`), unless it names another run. The trim bench in that run runs
the production trim's whole walk (titlo/trim.py); at the three corners it picks the same codes as
the earlier runs. What
is not met or not built stands in `signoff/pending`, which CI prints. docs/datasheet.md (generated
from that run by docs/gen/datasheet.py) adds every row's margin, the trim's codes, the detector and
amplitude errors before and after trim, every band's tuning curve, KVCO, LO swing and amplitude
plots, the phase-noise terms, start-up, supply pushing (50 ns after a supply step) and the fixed
tank capacitance.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| main_fosc_tt (top, band 8, bias 4, 0.9 V, codes loaded through titlo_ctrl; 10 ps corrected by the convergence record's k) | 2400 to 2483.5 MHz | 2451.13 | | | met |
| main_lo_swing (top) | >= 400 mVpp | 519.2 | 459.4 | 624.1 | met |
| startup_time (from enable, bias code 0) | <= 1000 ns | 84.5 | 119.8 | 55.2 | met |
| bias_startup (100 us supply ramp) | >= 5 uA | 11.97 | 10.65 | 12.93 | met |
| amp_error_mismatch (12 samples, tt) | <= 10% | worst 5.226, mean 2.519, sample sigma 1.788 | | | met (100 samples: docs/records.md) |
| device_stress (1.98 V, from enable) | <= 2.0 V | 1.9956 | 1.9972 | 1.9970 | met on the schematic (the tail's mirror devices, 2.8 to 4.4 mV under); fails on the extracted core: the tail's delay-chain node e1 is pushed above vdd by its wiring at the end of the precharge, 2.140 V at tt (pending: extracted_stress) |
| tune_low_edge (trimmed band) | <= 2400 MHz | 2313.6 | 2289.3 | 2328.7 | met |
| tune_high_edge | >= 2483.5 MHz | 2583.5 | 2572.6 | 2559.2 | met |
| kvco_ratio (0.42 to 1.38 V) | <= 3 | 1.583 | 1.887 | 2.209 | met (read on the stepped sweep: trim_sweep_lag, pending) |
| lo_swing_min (trimmed band and neighbours) | >= 400 mVpp | 487.2 | 497.9 | 512.3 | met |
| lo_swing_flatness | <= 3 dB | 0.688 | 0.585 | 0.960 | met |
| amp_error (trimmed codes) | <= 10% | 1.973 | 0.069 | 2.853 | met (ss_cold at the DAC's top code 7) |
| supply_current (trimmed codes, tt) | <= 8 mA | 2.545 | | | met |
| supply_pushing (the project's own row, band 8, 0.9 V: the frequency 50 ns after a 30 ns supply step from 0.97 to 1.03 vdd, a step response, not the static figure) | +-10 MHz/V | -2.66 | 3.62 | -0.36 | met |
| model_frequency (the model against the transistors at 0.4, 0.9, 1.4 V in the band the trim picks on the model; model bench) | <= 0.5% | 0.0385 | 0.0335 | 0.0437 | met |
| phase_noise (stretch; a model estimate from .noise, 1 MHz, trimmed band, 0.9 V) | <= -110 dBc/Hz | -114.03 | | | met at tt |
| logic_bench (titlo_ctrl, Icarus bench) | 0 failures | 0 | | | met |
| logic_reset (unknown outputs from reset on) | 0 | 0 | | | met |
| logic_setup_slack (routed, ss -40 C 1.60 V and ff -40 C 1.95 V, 5% derate) | >= 0 ns | 7.266 (ss) | | | met |
| logic_hold_slack (as above) | >= 0 ns | 0.167 (ff) | | | met |
| logic_route (detailed router) | 0 violations | 0 | | | met |
| titlo_pair: pair_gm (drawn pair, extracted) | >= 16.6 mS | 15.42 | 17.37 | 13.90 | missed, pending (a wider pair that met it was not taken: failure note 72) |
| titlo_bank: bank_q15 (drawn bank, extracted) | >= 30 | 51.4 | 43.8 | 60.2 | met |
| titlo_var: var_kvco_ratio (drawn varactor, extracted) | <= 3 | 1.769 | 1.636 | 2.237 | met |
| titlo_tail: tail_span (drawn tail, extracted) | >= 20% | 21.40 | 21.43 | 21.44 | met |
| titlo_core: core_tank_cdiff (drawn core, extracted; band 8, 0.9 V; tt only, the band plan's corner) | 989 to 1029 fF | 1003.98 | | | met |

The four planted faults were caught in the CI run: secondary_swapped (the secondary's ends
swapped at the top level; main_fosc_tt), bank_bus_shifted (the core's bank bit lines shifted by one
where titlo_top instances it, which moves the model's figure against the transistors: the project's
tt copy of model_frequency), logic_falling_sle (titlo_ctrl's output register on the falling sle
edge; logic_bench) and, in the layout, bank_slot_typo (a typo in the bank's row list of the Magic
script; titlo_bank's LVS).

The trim picked bias code 4 and band 8 at tt in one pass (margin 86.0 MHz, fine range 269.9 MHz,
band step 25.2 MHz, mean KVCO 231.0 MHz/V), 7 and 4 at ss_cold in three passes (89.5 MHz), 1 and 14
at ff_hot in two (71.0 MHz).
The mismatch samples' worst, mean and sigma are over the 12 figures of the CI run (0.14 to 5.23%);
`make montecarlo` on 100 samples (commit b3ef128, docs/records.md): worst 9.764%, mean 3.971%,
sigma 2.538%. The before-and-after figures of R-1 (pushing) and R-3 (the varactor) are in
docs/review.md; the transient step's record (R-7), the crossings, the Monte Carlo and the sweeps
in docs/records.md.

Model against transistors (model bench, CI run; one run a tuning voltage from the enabled
operating point, not from enable, whose taps settle too slowly for the bench's 1.0 us cap:
failure note 64; 10 ps readings corrected by k from the convergence record), MHz. The model
(titlo/model.py) takes every parameter from block simulations that the bench makes at the corner;
the trim on its frequencies picked band 8 at tt (as the transistors' trim did), 4 at ss_cold and
14 at ff_hot:

| corner | 0.4 V model / transistors | 0.9 V | 1.4 V | worst error |
|---|---|---|---|---|
| tt, band 8 | 2338.04 / 2338.82 | 2450.55 / 2451.50 | 2575.46 / 2575.98 | 0.039% |
| ss_cold, band 4 | 2301.72 / 2301.88 | 2420.55 / 2421.36 | 2554.78 / 2555.14 | 0.034% |
| ff_hot, band 14 | 2353.82 / 2354.53 | 2456.30 / 2457.37 | 2555.16 / 2555.44 | 0.044% |

Phase noise at 1 MHz at tt (a model estimate from .noise, CI run): Leeson's term -115.65 dBc/Hz
(F 7.19 dB from .noise on the pair and tail averaged over the cycle, 10.11 dB at the balanced point
alone; Ps 0.287 mW; Q_L 9.15), the FM terms of the taps, gate resistors and supply together
-119.08 dBc/Hz (the largest, vb3's tap and its gate resistors, -124.66 and -124.02), sum
-114.03 dBc/Hz.

## Production trim

titlo/trim.py is the tester's procedure. It sets the bias code from detector readings (det_p -
det_n at codes 0, 2, 5, 7, 0.9 V), then the band code from counter readings at that code (0.3 and
1.5 V, only the bands its search needs). At one bias code the core's amplitude depends on the band
(about 3% a band), so when the band search leads away from the band at which the bias was
trimmed (band 8 first), the procedure trims the bias again at that band and searches again from
there; it ends when the search at a code picks the band where that code was trimmed. The tester
keeps one log of readings and asks the procedure what to read next:

```
python3 -m titlo.trim next LOG --temp T    # the readings to take next ('det 8 0', 'freq 7 4 0.3'), or 'done'
python3 -m titlo.trim codes LOG --temp T   # bias_code, band_code and the trim's figures
```

The after-trim rows hold with the codes (the bias code above all) trimmed at the supply and
temperature of use: the tail current, hence the amplitude, follows the supply, and codes held
from a trim at other conditions are not covered by them. The trim bench runs this procedure as it
ships, taking the readings that it asks for and nothing else. `make trimcrossings` runs the trim
bench at ss -40 C 1.98 V (passives high) and ff 85 C 1.62 V (passives low), the crossings where
the trimmed band lies farthest from band 8 (records rows amp_error_trim_crossings,
lo_swing_trim_crossings); on commit aa8fac1: amp_error 2.11% and 3.13%, LO swing 546.8 and
467.2 mVpp, bias 4 and band 4, bias 4 and band 14 (docs/records.md).

## The drawn core

titlo_core (layout/titlo.tcl, titlo::core; docs/titlo_core_layout.png) is 292.8 x 340 um (99542 um2): the pair,
the varactor and the bank upside down on the tank's axis under the transformer's pins (tank_p,
tank_n, g_p, g_n, vgb, ct on the top edge), the fixed MIM between the varactor and the bank, the tail
to their left; tank tracks of m4 and m5, 6 um wide; logic pins b3..b0 on the bottom edge, the
tail's pins and the supplies on the left edge. `signoff run signoff/titlo_core.toml`: SIGNOFF PASS
(DRC Magic and KLayout, LVS, pex; core_tank_cdiff, the differential tank capacitance at band 8,
0.9 V, 1003.98 fF at tt against the band plan's 989 to 1029). The core's schematic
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
| supply_pushing (pushing bench: 50 ns after a supply step) | -2.44 MHz/V | 0.70 MHz/V (12.8 min) |

The same top deck run by hand to 800 ns on the extracted core reads 2443.46 MHz, 544.3 mVpp and
2.566 mA from 700 to 800 ns, after the tail's precharge has ended (about 150 ns later than on the
schematic core; failure note 83).

On the extraction a whole-circuit transient takes about ten times as long (Magic splits the
fingers: 648 transistors against about 200, and 2046 capacitors), which CI's budget cannot hold, so
signoff/titlo.toml runs the locked rows on the schematic core, and titlo_top carries the
extraction's tank capacitance as a lumped estimate: 299 fF from each tank net to vss, the 148.2 to
150.7 fF of differential capacitance that the extraction adds at band 8, 0.9 V at the three
corners (core_cdiff, extracted against `--schematic`). With it the schematic reads 2451.1 MHz at
tt (CI run; the extraction of commit d340915's tree read 2443.9). The other locked rows, the other corners and the planted faults have
not run on the extraction; the project's own extraction with the fingers merged (signoff's
`extracted`) is the next step (signoff/pending, extracted_core).

## Deviations from the specification's block list

- **Varactor mode.** The specification names inversion-mode pfet_01v8 varactors. The cell is
  pfet_01v8 (three gate segments MIM-coupled to the tank and poly-biased from vb2..vb4 = 0.63,
  0.95, 1.35 V; n-wells at vtune; sources and drains on vb1 = 0.20 V), but it works in accumulation,
  gates above the well: inversion over the 0.42 to 1.38 V window needs gate biases below vss
  (second review of the plan, case 1). KVCO is positive. The kit's own accumulation varactor was
  compared and rejected (design review R-3, docs/review.md). Listed in signoff/pending
  (varactor_inversion_mode); it needs the specification owner's agreement.
- **Varactor n-well resistance.** The schematic carries the kit's rnwell model per varactor
  instance (about 154 ohm at tt), the drawn well's own path from the tap beside every finger (0.29 um
  under the outer source, the 0.27 um gap to the tap, + L/3; the tap is not butted on the source,
  which is on vb1: the silicide would join the two). It is an estimate, not a device: marked
  lvs_ignore=short, so LVS
  compares the layout with the netlist that xschem writes with lvs_ignore set
  (build/sch/lvs/titlo_var.spice, the bodies on vtune as drawn), and every simulation of the
  schematic keeps it. The capacitance-only extraction does not see it: the extracted varactor's
  branch Q (36 to 113 at tt) is not the schematic's (19 to 22 at tt, 18 to 26 over the three
  corners).
  The locked rows run on the schematic and keep it; signoff/titlo_core.toml, whose LVS needs the
  netlist without it, simulates its one row without it (signoff/pending, extracted_core).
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
make trimcrossings # the production trim at ss -40 C 1.98 V and ff 85 C 1.62 V (records rows)
```

CI (`.ci/run`) installs what it uses, runs `make test`, prints `signoff/pending` and its own
elapsed and CPU time, and fails on SIGNOFF FAIL or ERROR.

### CI cost (R-4)

The CI run of commit 2fa3828 on a clean clone (8 cores, nothing else running) took 27.2 minutes
and 162.2 CPU-minutes (its own `== CI time` line: 1631.3 s elapsed, 9732.6 s user), inside the 30
minutes and about 200 CPU-minutes that CI is budgeted; on 2 cores the same work needs at least
81 minutes (162 CPU-minutes over two; not run on 2 cores). Its spec group took 1051 s, its three
planted faults 553 s; the trim bench at ss_cold made three passes there (the bench alone at
ss_cold, `signoff sim` on the same tree: 10.1 minutes, 19.2 CPU-minutes). The CI run of commit
f2b5450: 22.9 minutes, 136.4 CPU-minutes, spec 872 s, faults 482 s (the top bench at tt with the
swapped secondary, whose tank rings at about 9 GHz, the longest fault); the drawn cells' configurations start when the faults
do and ran in their shadow (titlo_var's var_cv at three corners the longest, 207 s in the run of
2fa3828). Since the run of 6c93ee8 (41.6 minutes, 210.8 CPU-minutes, with two other ngspice
processes beside it): every whole-circuit transient runs on KLU, ngspice's sparse solver (the same
figures, 17% less time); the bias trim's detector readings run at a 20 ps step, every frequency
and stress run at 10 ps (docs/records.md, run cost); the model bench's three whole-circuit runs run
side by side; the mismatch and stress runs yield the cores to the trim bench (nice), whose chain
of rounds is the longest; and the drawn cells' configurations start with the planted faults
instead of with the spec group. What remains most: every band and tuning transient from enable
spends 400 ns waiting for the varactor taps (tap_settling in signoff/pending); and the locked rows
on the core's extraction would cost about ten times as much (extracted_core).

## Layout of the sources

| path | what |
|---|---|
| cells/*.sch | leaf cells, xschem (titlo_pair, _feed, _tail, _buf, _det hand-written; titlo_var and titlo_bank typed out by cells/gen/gen_var.py and gen_bank.py, and say so) |
| spice/titlo_xfmr.sp | the lumped transformer (hand-written) |
| spice/titlo_core.sp, titlo_top.sp | the levels above the leaves (hand-written; the core without estimated wire loads, as LVS needs it; the top with the transformer, the feed and the LO and detector outputs' estimated loads) |
| benches/top.py, ctrl.sp, ctrl_cosim.v | command bench top: the whole circuit from enable, its enable and codes loaded through titlo_ctrl co-simulated in Icarus (d_cosim) |
| benches/startup.sp, biasup.sp | plain decks; benches/fixture.sp and codes.sp hold the shared sources and loads |
| benches/biastrim.py, trim.py | command benches: the production trim's readings stepped inside transients (trim: the whole procedure; biastrim: its bias step at band 8), stress, tuning sweeps |
| benches/logic_sim.py, logic_flow.sh | command benches of the control register: its Icarus bench; the stock OpenROAD flow, then OpenSTA at slow and fast corners |
| rtl/titlo_ctrl.sv | the control register, synthesisable SystemVerilog (3-wire serial frame, reset to en 0, band 8, bias 4) |
| tb/titlo_ctrl_tb.sv | its self-checking Icarus bench around a reference model, directed and seeded random frames |
| flow/ | config.mk and titlo_ctrl.sdc for the stock OpenROAD-flow-scripts flow (sky130hd, sclk 20 MHz); docs/titlo_ctrl_layout.png is the flow's own picture of the routed register, scaled down |
| benches/blocks/ | block benches of the varactor, bank, tail ladder, pair, buffer and detector, and the drawn core's tank capacitance (core_cdiff) |
| benches/pushing.sp | supply pushing, the frequency 50 ns after a 30 ns supply step (the project's own row supply_pushing) |
| benches/noise_burst.sp | the seeded tank-noise waveform (generated by benches/gen/noise_burst.py) |
| benches/records/, records/titlo.records.toml | benches and configuration of the records too long for CI (make convergence, crossings, sweeps, montecarlo) |
| layout/titlo.tcl | the one Magic script: titlo_pair, titlo_bank, titlo_var, titlo_tail and titlo_core (layout/render_png.py renders the PNGs in docs/) |
| titlo/trim.py | the production-trim procedure (bias, then band, the bias again at the band the search leads to) on a tester log, and its command line |
| titlo/model.py | the model: frequency (the transformer loop's phase condition), KVCO, amplitude, Leeson's phase noise and the FM terms, one function an equation |
| benches/model.py, benches/model/ | the model bench (command bench model, rows model_frequency and phase_noise) and its block decks |
| titlo/measure.py, bench.py, tester.py, stress.py | measurements and the command benches' plumbing |
| tests/ | pytest; cases the project writes in tests/cases/, planted faults in tests/faults/ |
| signoff/ | titlo.toml (cells, benches, faults), titlo.limits.toml (equal copy of the locked limits), titlo_pair.toml, titlo_bank.toml, titlo_var.toml, titlo_tail.toml and titlo_core.toml (the drawn cells, kind analog), pending |
| docs/datasheet.md, docs/datasheet_tuning.png | the datasheet, generated from a CI run's folder by docs/gen/datasheet.py (`python3 docs/gen/datasheet.py build/signoff/titlo "RUN"`) |
| docs/review.md, docs/failures.md, docs/design_review.rst, docs/records.md | review table, design failures, second-review cases, records too long for CI |
