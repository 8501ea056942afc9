# Titlo: design failures met, with cause and fix

Each entry was met in a simulation of this project (scratch runs of a block or of the whole
circuit, hand-run ngspice with the kit's corner models, or `signoff sim`) or in a test.

## Core, tail and feed

1. **The plain Vgs/R reference did not fit 1.62 V.** First cut: pfet diode over MR2 over the
   sensed Vgs. pfet_01v8 |Vtp| is 1.1 to 1.3 V at L >= 0.5 um (1.26 V at 10 uA, W 4, L 1, tt;
   1.35 V at ss_cold), so the stack needed about 1.9 V; at tt the reference sat with x at 0.45 V
   and its start-up device stuck on. Fix: a level-shifted diode (MZ holds the mirror gate one Vgs
   below MR2's drain). Scratch run of the reference alone: 11.5 / 13.5 / 16.9 uA at ss_cold / tt /
   ff_hot, start-up released.
2. **Start-up device too strong.** With MS1 at W 0.42, L 1 it sank more than the reference's own
   current and held the loop away from its operating point (x 0.45 V, w stuck high). Fix: MS1 at
   L 4, MSD at W 4, MSW at L 20.
3. **Tail current far above the amplitude target.** The first DAC unit (160 uA, 2.2 mA at code 4)
   gave 1.16 V peak differential (with tank stand-ins) and 0.92 V with the real cells: the tail
   node's capacitance lets the pair draw current in pulses, so the fundamental exceeds (2/pi) I.
   Fix: unit 105 uA (two pfet units into the tail diode): 0.598 V at code 4, tt (top bench).
4. **Slow vgb and vbuf moved the frequency for 300 ns after enable.** One 13 uA pfet unit charged
   1.9 pF on vgb; 82 kohm with 0.8 pF on vbuf. Frequency drifted 2604 to 2691 MHz between 150 and
   400 ns (scratch run with tank stand-ins). Fix: three units (40 uA) into each replica, resistors
   scaled down.
5. **ct rose 0.1 V above vdd while enable ramped the bias nodes** (1.894 V at 1.8 V supply,
   startup bench at tt). The lvt follower only sources; the buffer and detector coupling caps and
   the pair's Cgd pushed charge onto ct before the tail conducted (DR-7). At 1.98 V this would put
   2.08 V on the pair's drain junctions. Fix: a 10 uA poly bleed from ct to vss in titlo_feed;
   ct then peaks at 1.45 V at tt.
6. **The varactor ladder took 500 ns to settle.** 7.5 uA slewed about 1 pF of varactor gates on
   each tap, and the first ladder taps sat 0.25 V high (the sink carried 7.5 uA, not 10). Fix:
   a 41 uA sink (four nb units), resistors re-sized from the operating point: taps within 50 mV of
   their targets (0.62 / 1.06 / 1.45 / 1.63 V at tt).
7. **Inversion-mode varactor biases would need to be below vss** (second review of the plan,
   case 1, confirmed: |Vtp| 0.89 V at tt and 1.01 V at ss_cold as the large-signal C midpoint; the
   low segments need about -0.3 to -0.42 V). With every bias at or above vss the C-V is not even
   monotonic over 0.42 to 1.38 V (var_cv at tt). Fix: the same cell (pfet_01v8, sources, drains and
   wells at vtune, gates MIM-coupled and poly-biased) biased with its gates above the well, so the
   segments work in accumulation: ratio 1.36 / 1.59 / 1.38 at tt / ss_cold / ff_hot in the block
   bench, KVCO positive. This departs from the specification's word "inversion-mode"; see the
   README.
8. **vbuf too low for DR-1.** The first vbuf (I * R, about 1.08 V) is DR-1's failing case.
   Fix: vbuf = 0.79 V + Vgs of an nfet_01v8_lvt slice of the buffer's follower, 1.42 V at tt
   (top bench).

## Buffer and detector (block benches in benches/blocks)

9. **Buffer sink ratio off by 17%:** 10 um fingers mirrored from a 1 um unit gave 1.29 mA for
   1.1 mA (narrow-width effect). Fix: 1 um fingers, nf = W.
10. **Buffer enable stalled at ss_cold:** a transmission gate on the sink gates was nearly off by
    body effect (nb 0.88 V at 1.62 V), 362 mVpp 50 ns after enable. Fix: the switch moved into the
    sink's drain, gate on en.
11. **The buffer's local inverter overshot to 2.04 V at ff_hot** (gate-drain coupling into a
    light node). Fix: inverter removed with fix 10.
12. **A wide standard switch cost swing** (513 to 430 mVpp) and lifted en to 2.002 V. Fix: lvt
    W 8 switch and a 10 kohm / 53 fF filter on en (en peaks at 1.990 V).
13. Bench slips in the detector decks: a settling measure on the last threshold crossing failed
    when approached from the other side (now: last time the error exceeded 1 mV); the en-low
    current read 13.7 uA because the tank swung while en was low (the tank now starts at the edge).

## Varactor and bank (block benches)

14. **C fit sign error** in the first C-V deck (C = -69 fF). Fix: corrected, checked against a
    series RC of known C and Q (99.0 fF, Q 10.00).
15. **Bias resistor loading the varactor gate:** 21 kohm with a large MIM gave branch Q 22. Fix:
    MIM about the segment's largest C, R for a 20 ns time constant (29 kohm).
16. **One multi-finger varactor instance had Q 12:** the model's 50 ohm body network is per
    instance. Fix: repeated W 8 nf 2 instances.
17. **An equal-step inversion ladder would overstress the oxide** (2.4 V at vtune 1.5 V). Led to
    fix 7.
18. **Low-threshold narrow pfets for the bottom segments** reached ratio 2.8 at tt but failed at
    ss_cold (threshold spread twice as wide). Rejected.
19. **Bank switch W 8 gave Q 28** (Ron * W about 900 ohm um at L 0.15). Fix: W 16 as two reversed
    nf 2 devices.
20. **Bank off-state bias resistor of 100 kohm gave unit Q about 8.** Fix: 200 kohm.
21. Deck bug: a vector made after `op` vanished with `destroy all`, so the logic levels were
    never set. Fix: made in the const plot first.

## Benches and ngspice

22. **"Timestep too small" at the enable edge** once the trrandom noise was in: its 10 ps
    breakpoints fell on the PWL edge at 20 ns. Fix: the noise steps start 3.7 ps off the grid.
    With 10 ps steps the top bench took 5.4 minutes; 50 ps steps (flat to 0.5 dB at 2.44 GHz,
    sized for their own step) took 2 to 3 minutes.
23. **ngspice plot names moved** (noise1, ac1 not found after two operating points): vectors are
    now read right after each analysis and carried in `set` variables.
24. **The supply ramp of biasup did not finish:** with the windings in, ngspice's core oscillated
    from numerical asymmetry during the ramp and 3 us had not finished in 10 minutes. Fix: biasup
    replaces the windings by their DC path (the reference's start-up is a DC matter); 6 s.
25. **A command bench could not import the project's Python package** (signoff starts it in the
    project's root without it on the path). Fix: the command sets PYTHONPATH=.
26. **A wrdata column check expected the scale's name** among the vector names; ngspice writes
    only the vectors' names. Fix: the check reads the last four names.

## Tests

27. A t90 test could not tell 90% of the mean from 90% of the maximum (flat final window). Fix:
    a final window with a 5% ripple.
28. A duplicate-reading test expected the error on the wrong line. Fix: the duplicate is appended
    and that line is checked.
29. An unequal-cycles swing test had a wrong expected value for the cycle holding the step. Fix:
    the step is placed on a crossing.

## Found by the first whole CI run (signoff run on a clean clone)

30. **The trim bench failed at tt: "Could not find include file benches/fixture.sp".** Two
    ngspice runs of one bench start at once in one folder, and each rewrote the folder's
    .spiceinit; one read it half-written and lost its source path. Fix: .spiceinit is written once
    per run folder, atomically, and the fixture is included by its absolute path.
31. **device_stress 2.06 to 2.07 V at 1.98 V** (tt, ss_cold, ff_hot): at enable the reference's
    node y dipped about 80 mV below vss (the enb edge through MNE's gate-drain capacitance onto
    about 10 fF), putting 2.06 V across MP1; and z, which floated while disabled, dipped below vss,
    2.07 V across MP2 at ff_hot. Fix: MNE at minimum width, 50 fF MIM on y and on z, and a minimum
    pfet (gate en) holding z at vdd while disabled.
32. **The trim bench at ss_cold ran past its 40 minute limit** with sixteen other runs sharing the
    eight cores. Fix: the command benches may take 110 minutes.
33. **device_stress 2.04 to 2.05 V across RZ** (its body at vss) after fix 31: the node between
    RZ and its enable switch MRZ rested at vdd while disabled and the enable edge lifted it above
    vdd through MRZ's gate. Fix: MRZ above RZ, so that node rests at vss.
34. **device_stress 2.02 V across the tail's enable inverter** (ss_cold): the en edge kicked enb
    40 mV above vdd through the inverter's gate-drain capacitance. Fix: 50 fF MIM on enb.
35. **device_stress 2.02 to 2.03 V in the bank at band 0** (tt, ff_hot): with the switches off the
    tank's swing on their nodes reached the b3 gates and rippled the bit line 40 mV below vss
    against the kit inverter driving it. Fix: a 0.2 pF MIM from each bit line to vss in the bank.
36. **The reference did not start at ss_cold after fix 31** (top bench, CI run on the final
    commit before this note: 0.02 mVpp LO swing, 25 uA supply current). Holding z at vdd while
    disabled made MZ drive zg high at enable; every pfet stayed off, y stayed low, and nothing
    discharged z; the weak start-up device cannot overcome MZ, and at tt the pfets' leakage had hidden
    it. biasup does not see this (its enable is high from the start of the ramp). Fix: z is held at
    vss while disabled (a minimum nfet on enb). Scratch run of the top deck at ss_cold, 260 ns:
    505.9 mVpp, 0.436 V peak differential.

## Second round: CI time, the transient step, the transformer, the varactor and the bank

37. **Frequencies read 0.74% low at the 10 ps step, with an error falling only as the step**
    (R-7): the top bench at tt read 2437.8 / 2446.8 / 2451.3 MHz at 10 / 5 / 2.5 ps with the
    transformer's halves uncoupled; a bare LC converges as the trapezoidal rule's square law.
    Fix: R-2's coupled halves brought the square law back (2429.9 / 2432.9 / 2433.7 MHz); every
    frequency a row reads now comes from a 10 ps and 5 ps pair extrapolated to a zero step, or a
    10 ps reading corrected by k from such a pair in the same bench (docs/records.md).
38. **The trrandom noise source kept ngspice at first order and cost 30% of the run time:**
    every one of its 50 ps steps is a breakpoint, where the integration restarts with a
    first-order step. Fix: a seeded noise burst (benches/noise_burst.sp, generated) that ends at
    260 ns, after the slowest start-up.
39. **A hand run of a signoff deck simulated another circuit:** run without signoff's start-up
    lines (`set ngbehavior=hsa` above all), the top deck settled the varactor taps at 0.84 V
    instead of 0.62 V and read 2417 MHz instead of 2445 MHz. Fix: hand runs use signoff's
    start-up lines (num_threads, ng_nomodcheck, norefvalue, numdgt, ngbehavior=hsa).
40. **A 1.2 V tuning step inside a run had not settled 70 ns later** (band rounds reading
    0.3 and 1.5 V in one transient, tt: still about 25 MHz short), through the loop filter and
    the varactor gates' coupling into their bias taps. Fix: one tuning voltage a band-search
    transient (both in parallel); the sweep's 0.12 V steps get 100 ns, and the band's edges are
    its settled band-search readings.
41. **The bias trim landed 12.7% low in amplitude at tt** (trim bench, after R-2): the fit
    assumed the amplitude proportional to the tail current, (10 + code) / 14, but the pair
    switches softly at this amplitude and about 1.5 DAC units give no fundamental: the
    amplitudes at codes 2 to 6 (0.4745 to 0.6563 V) fit (8.4 + code) at tt, so the fit read the
    part 11% large and picked code 3. Fix: the trim's amplitude law has a characterised base
    (titlo.trim.AMP_LAW_BASE); the detector's offset still drops out of the fit. With 14% more
    tail current (MTD W 3.5, note 52) the base moved to 9.19 at tt, and the 8.5 of the first fix
    trimmed tt to code 5 (8.6% high, trim bench) and three of the twelve mismatch samples over 10%
    (10.8, 11.9, 10.8%; CI run): re-characterised at 9.2.
52. **Code 4 gave 0.517 V at tt and the trim ran to code 7** once the varactor's n-well
    resistance and the larger bank lowered the tank's Q (top bench, CI run; ss_cold 0.377 V,
    ff_hot 0.774 V). Fix: MTD W 4 to 3.5, 14% more tail current: code 4 gives 0.612 V at tt.
    The amplitude now spreads 0.45 to 0.90 V over the corners at code 4, about a factor 2, more
    than the DAC's span in amplitude (about 1.7).

The varactor (block benches in benches/blocks, hand runs with signoff's corner header):

42. **Sources and drains at vtune with fixed taps at or below 1.35 V** (R-1 caps the taps): the
    channel inverts once vtune passes a gate tap by 0.3 to 0.6 V, so C-V turned back up. Fix:
    sources and drains on the lowest tap.
43. **Sources and drains on vb1 = 0.55 V** leaked 88 nA into vtune at 0.3 V and 110 uA at
    vtune 0 (ff_hot, operating point). Fix: vb1 = 0.20 V, for sources and drains only, with three
    gate segments on vb2 to vb4.
44. **Bias resistors scaled from 28.5 um** took 146 ns to settle to 1 mV after enable at
    ss_cold. Fix: 16.5 um x 9 / n: 91 ns, at a cost in branch Q at 1.5 V (30 to 21).
45. **The kit's cap_var_lvt as 472 separate instances** did not finish its transient. Fix: the
    kit's VM multiplier for the comparison run only (the comparison is in docs/review.md, R-3).
46. Noise-deck slips: `${k}` is not substituted inside vector names; `.noise` aborts with an input
    source that has no AC value; a `let` inside the noise plot overwrote a vector of the same
    name. Fixed in var_noise.sp.
47. **A smaller top-segment MIM to lift ff_hot's slope near 1.38 V** made the KVCO ratio worse
    (2.76 against 2.45). Rejected.

The bank (block bench bank_stress.sp, hand runs at 1.98 V; whole circuit with the old transformer):

48. **The on-switch node biased above vss** (pull-downs and xb returned to a 74 mV divider node,
    1.6 pF) met the steady on-state stress, but switching bits on dumped the x nodes' charge into
    that node: it rose to 0.84 V and lifted b2 to 2.034 V. Fix: dropped for a gate rail vg of
    0.955 vdd (poly divider, 1.6 pF), whose charge draw only makes vg droop.
49. **A vg-level gate driver fed from the vdd-level bb, its pfet well on vdd,** let g ripple about
    40 mV below vss with the bit off (about 2.02 V well to g). Fix: a separate minimum inverter on
    vg drives the driver, and both wells are on vg.
50. **The block stress bench with a purely differential tank read 1.985 V and missed the
    whole circuit's 2.011 V:** the whole circuit puts common-mode ripple on the tank and ct (9 mV
    at 2 f0, 21 mV at 16.4 GHz). Fix: the bench adds those tones.
51. Bench slips: `>` and `<` in an ngspice `let` redirect output (use gt, lt); a `save` list also
    limits what `op` keeps; a `let const.name` vector must already exist in the const plot.
53. **The trim bench ran past its 30 minutes at ss_cold and ff_hot** (CI run of commit 8c6daab, 8
    cores under full load: about 3 ns of transient a second a run): the 5 ps calibration run
    (6 minutes alone), a fallback run for a bias code outside those read, a second trim pass and a
    1.4 us sweep in one transient. Fix: no calibration run (the 10 ps readings' 0.17% is under a
    tenth of the band-edge margins), every bias code read in two transients side by side, the
    sweep likewise.
54. **device_stress 2.0175 V at ss_cold across the detector's input bias resistor** (CI run of
    commit 8c6daab; gp 2.045 V in a scratch run of the whole circuit at 1.98 V, band 0, bias code
    7, 1.5 V): the 7x7 um CC coupled 0.95 of the tank swing (0.49 V) onto gp, which sits at vbuf
    (1.56 V there), so gp peaked above 2 V against vss, MFP's body and RBP's. Fix: a capacitive
    divider on each follower gate, CC as 4 units of 3x3 um and 1 unit from the gate to vss (gr
    too): the gate swings 0.76 of the tank and the node keeps its total C, so R x C and the
    follower's share of the node stay as before. Same run: gp and gn 1.944 V, gr 1.559 V. A MIM of
    a fifth of CC under the 7x7 CC cut the swing by a sixth, not a fifth (0.95 to 0.79 in det_step;
    gp 1.958 V in the whole circuit, 2 mV inside the 1.96 V aimed at) and put 21 fF on each tank
    side; 2x2 um units put 10.7 fF but left g up to 3.4% off its temperature law at the crossing
    corners (det_step hand runs; 1.0% with 3x3 units, 0.9% before). The gain fell from 0.711 to
    0.542 (tt) and the offset from 22.5 to 14.3 mV: titlo.trim's detector constants and biastrim's
    nominal offset re-characterised (det_step at tt, ss_cold, ff_hot). A tank side now sees
    19.4 fF and 161 kohm (5.4 fF, 110 kohm before): the top bench at tt reads 2435.5 MHz (2443.6 in
    the CI run), a third of a band step that the band trim takes up, and 569.9 mVpp (569.1). A lower
    DC bias for the gates was not taken: with no DC current from vbuf it needs a divider from vdd,
    which draws current and follows vdd instead of the followers' Vgs (as vbuf does), so det_p and
    det_n would lose the sinks' headroom at 1.62 V.

## Third round: CI time again, and the detector's gates

55. **The trim bench at ff_hot ran past its 30 minutes with nothing else running** (`signoff sim
    signoff/titlo.toml trim --corner ff_hot` on the commit of the CI run that failed, 8 idle cores):
    ff_hot trims to bias code 0 and band 14, so it needed three band rounds and a second trim pass,
    every transient starting with 400 ns of settling, at about 120 ns of transient a minute (ff_hot's
    swing cuts the step more often than tt's). The CI run failed on it. Fixes: the varactor groups
    as one instance each (note 56); the first bias trim reads codes 0, 2, 5 and 7 only (the DAC's
    span), the second the three codes around the first result; the band search starts with band 8
    and both neighbours, so that a typical part ends after one round and a corner part after two;
    the sweep covers 0.42 to 1.38 V (the band's ends come from the search's settled readings).
56. **The varactor's 108 pfets as separate instances set the simulation's speed**: the whole
    circuit simulated about 125 ns of transient a minute at tt. The segments' instances are
    identical and in parallel (each with its own n-well resistance to vtune), so one instance a
    segment and side with mult = n, and one n-well resistance n times as wide, is the same circuit
    (the kit scales mismatch by 1/sqrt(W L mult)): 2443.39 against 2443.39 MHz and 0.6136 against
    0.6137 V at tt (300 ns hand runs of the whole circuit), 1.5 times faster.
57. **Three adjacent bias codes gave the bias trim's fit too short a lever**: codes 3, 4, 5 at tt,
    1.98 V read 186, 202 and 219 mV, and with 1 mV readings the fit's slope, hence the amplitude
    estimate, was 4.9% off (biastrim at tt, 1.98 V): it chose code 4, 7.3% high, where code 3 was
    0.8% off. Fix: codes 2, 4 and 6 (twice the lever) for the mismatch samples.

## Control logic (titlo_ctrl)

58. **Recovery slack -15.3 ns at the output register, and the flow gave up** (RSZ-0062 after 27
    inserted buffers, in the flow's repair log of its first run). rst_n was constrained as an input timed
    by sclk, arriving 40 ns after an sclk edge, while sle's edge comes 25 ns after sclk's: the
    release was timed against the wrong edge. Fix: rst_n constrained as what it is, an
    asynchronous input that the tester releases with both clocks idle and half a period before
    their next edge: a 10 ns bound from the pin (set_max_delay -ignore_clock_latency) and no
    removal check. Worst setup slack then 7.27 ns at ss -40 C, 1.60 V.
59. **Seven hold buffers in the shift chain** (40 cells): the tester's 0.25 ns of jitter was set as
    uncertainty on hold too, where one edge is compared with itself and jitter drops out. Fix: hold
    uncertainty 0.05 ns (the flow's parasitics against the final extraction), setup 0.25 ns: 33
    cells, hold slack 0.167 ns at ff -40 C, 1.95 V.
60. **The bench passed a register that sampled sdi on the falling sclk edge** (0 failures, 0
    unknown outputs): it held sdi for the whole bit, so both edges saw the same value. Fix: sdi valid
    only 10 ns either side of the rising sclk edge and X elsewhere: that register now gives 56257
    unknown output bits (tests/test_logic_bench.py keeps it as a wrong register).

## The model (titlo/model.py, benches/model.py)

61. **The first model read 0.54% low**, over half the row model_frequency's 0.5%: 2422.4 MHz at
    tt, band 8, 0.9 V against the transistors' 2435.5 MHz (top bench, extrapolated to a zero
    step). It took the pair's current as following the drains' voltage, so the winding's series
    resistance pulled the frequency down by about 1 / (2 Q^2). Cause: the gates hang on the
    secondary, whose voltage follows the primary winding's current (jwM i_L) and leads the drains
    by about R / (wL), 0.09 rad; with the pair's current following the gates, the winding's R no
    longer pulls the frequency. Fix: the frequency is the loop's phase condition,
    Im[(1 / Z_in + Y1) / T] = 0 with T = v2 / v1 (titlo.model.oscillation_frequency): 2434.0 MHz
    on the same block figures (scratch run); the bench's error at 0.9 V is now -0.076%.
62. **Tuning steps inside one transient read up to 0.7% low for microseconds** (band 8, tt,
    bias 4: 0.3, 0.4, 0.6, 0.9, 1.2, 1.4, 1.5 V in one run, 100 ns a step, 10 ps): 2417.5 MHz at
    0.9 V and 2534.5 MHz at 1.4 V, against 2430.7 and 2551.5 MHz in runs from enable at those
    voltages, and the amplitude 1.4% low. Cause: each vtune step moves the varactor's gates through
    their MOS capacitance; the charge goes through the bias resistors into the taps' 10 pF filters
    and leaves through their 160 kohm (1.6 us), so the taps stand off for microseconds (note 40
    saw the first 70 ns of it); a synthesizer loop would see the same slow tail in the tuning
    response. Fix in the model bench: one run from enable for each of 0.4, 0.9 and 1.4 V
    (3 x 333 ns, the 1.0 us cap); read at 333 ns, a run sits 0.5 MHz (0.02%) above its reading at
    400 ns. Not fixed: the trim bench's sweep (0.12 V steps, 100 ns each) reads kvco_ratio through
    the same lag (signoff/pending, trim_sweep_lag).
63. Noise-deck slip: `noise ... lin 1 f f` leaves its spectrum plot current (there is no summary
    plot to step back to with `setplot previous`), and its one-point vectors cannot be indexed
    (`onoise_spectrum[0]`: "indexing a scalar"); the vector itself is the figure. Fixed in the
    model bench's noise decks.
64. **Runs from enable had not settled in the 333 ns a run that the model bench's cost cap allows**
    (three runs, 1.0 us of 10 ps transient a corner): at ss_cold, 0.9 V, band 2, a run from
    enable read 2438.46 MHz over 313 to 333 ns, 2436.17 MHz at 393 ns and 2435.65 MHz at 600 ns,
    0.115% and then 0.05% off the steady state (at tt 0.02%). Cause: the enable step kicks vtune
    through the varactor's gates while the taps rise through their precharge (vtune 7.7 mV high at
    333 ns at ss_cold, relaxing with about 40 ns), and the precharge leaves the taps at the joined
    strings' value, 1 to 3 mV off the ladder's, to relax through the filters over 1.6 us. Fix: the
    model bench runs each tuning voltage from the enabled operating point (enable high through the
    operating point), where the taps and vtune start at their DC: the frequency settles within
    0.04 MHz by 280 ns, 20 ns after the fixture's noise burst ends (2436.97 MHz at ss_cold, 2431.08
    MHz at tt, 10 ps).

## The varactor taps' settling (tap_settling in signoff/pending)

65. **A tap ladder that settled in 67 to 94 ns was not taken** (tail_ladder block bench at tt,
    ss_cold and ff_hot; the taps within 1 mV of today's values): a faster ladder loop (MLD doubled,
    MLB a regular nfet with a third of the degeneration, CLY behind a resistor) and a precharge
    through the nine-copy ladder, held to the replica by a servo and ending about 90 ns after
    enable. Two faults stopped it: the mirror pfets MLR and MLT saw 2.014 V at the enable edge
    (tail and varactor from enable at 1.98 V, ff_hot, 85 C, 0.05 ns step; 2.001 V for today's
    circuit in the same check); and in the whole circuit at tt the precharge ended before the
    oscillation started, whose swing then moved vb4 28 mV low through the varactor's gates, to
    relax over the filters' 1.6 us, 4 MHz of frequency (scratch runs). The same work found a second,
    high operating state of the ladder loop at 1.62 V, 85 C, in today's circuit too, which a
    32 um resistor under MLY removes. To come: a precharge that outlasts the start-up, and a slower
    enable edge on the mirror.

## The drawn varactor (titlo_var, layout/titlo.tcl)

66. **LVS refused the schematic's well resistance** (`signoff run signoff/titlo_var.toml`: "the
    schematic holds ideal elements, which can't be drawn: RW1 ... RW6"). Cause: RW is the kit's
    rnwell sheet model on a plain resistor, an estimate of the drawn well's own path from the taps
    to the channel; Magic sees the tapped well as vtune (the n+ taps are wires) and a
    capacitance-only extraction has no well resistance, so no drawing can match it. A schematic with
    the bodies on vtune matched at once. Fix: RW is marked lvs_ignore=short and its well end reached
    by a wire (xschem joins an unnamed net into vtune; a labelled one it left floating), and LVS
    compares the layout with the netlist xschem writes with lvs_ignore set (build/sch/lvs); every
    simulation keeps RW. Not drawn as a kit resistor: that adds its loss to the well's own, and no
    kit resistor follows rnwell's +-27% corners. The extracted netlist's branch Q (36 to 112 at tt)
    is therefore not the schematic's (21 to 29); with RW put back by hand it reads 30 to 36.
67. **Butted taps 0.29 um from the gate failed poly.6** (Magic: butting n-tap to PMOS gate under
    0.3 um), the generator's outer source width. Fix: outer sources drawn 0.30 um, and RW's length
    in the schematic from 0.457 to 0.467 um (0.30 + L/3) to keep the drawn distance: var_cv Q 0.2 to
    1.5% lower at tt, ss_cold and ff_hot, C unchanged.
68. **Taps butted across the hierarchy failed DRC in thousands of places** (KLayout psdm.1, 86;
    Magic nsd.5a, nsd.5b and diff/tap.11 on the written GDS; Magic's own check of the .mag was
    clean). Cause: Magic writes each cell's implants on its own, so the generated pfet's p+ implant
    spread 0.115 um into the parent's n+ tap. Fix: each generated pfet flattened in place.
69. **The first cut put 58 fF of wiring on g2p** (34.5 to vtune, 23.8 to vb1), and the extracted C
    at 1.5 V read 478 fF a side against 356 on the schematic (tt): continuous m2 and m3 gate straps
    along the gate-contact rows, 0.3 um from the rows' vb1 and vtune straps. Fix: m2 and m3 only as
    via pads there, the row straps 0.5 (m2) and 0.75 um (m3) away: 42 fF (21.9 and 20.3) and
    454 fF; the rest is the generator's contacts beside the gates and the poly heads over the well.
70. Layout slips: m3 straps wider than 3 um need 0.4 um to other m3 (met3.3d), a MIM 1.34 um to
    unrelated m3 (capm.11, the next band's gate straps), m2 0.03 um beyond a via1 in one direction
    (met2.5); and a block row whose deck never uses {vdd} needs its reason. Fixed before the first
    full run.

## The LO buffer's gates (device_stress in signoff/pending)

71. **device_stress 2.0341 V at ss_cold across the LO buffer's input bias resistor** (CI run of
    08e740d: xrbn, vss to gn, from enable at band 0, 1.5 V switched to band 15, bias code 7; gp and
    gn 2.032 V in a scratch run of the whole circuit at 1.98 V, band 0, code 7, 1.5 V): note 54's
    cause in the buffer. The 10x10 um CC coupled 0.94 of the tank swing (0.50 V a side at code 7)
    onto gates that sit at vbuf (1.56 V), against vss, the followers' body and the resistors'. Fix:
    each follower gate on a capacitive divider, CC 8 units of 2x2 um and 1 unit from the gate to
    vss: gate / tank 0.74 / 0.76 / 0.71 at tt / ss_cold / ff_hot (0.93 / 0.94 / 0.91 before;
    buf_swing hand runs, 0.75 V peak differential). The first cut kept RB at 38 kohm, so the
    smaller gate node (96 fF, 220 fF before) charged in 4 ns instead of 8 at enable, the followers
    turned on faster, and their outputs' common-mode edge kicked en's filter node enf to 1.996 V
    against vss at ff_hot through the switches' gates (1.987 V before; the ff_hot stress run, and
    hand runs of its deck that save the buffer's nodes): RB is now 0.35x90 um (85 kohm, 8 ns again;
    enf 1.984 V). Stress (`signoff sim signoff/titlo.toml biastrim --at vdd=1.98 --samples 0`):
    1.9972 / 1.9956 / 1.9970 V at ss_cold / tt / ff_hot, each at the tail (MU4, MLR, MUW); the
    buffer's largest is enf at 1.980 / 1.982 / 1.984 V, its gates 1.944 V against vss at ss_cold
    and code 7 (that run's trim chose code 6, 1.925 V; its stress deck run by hand at code 7).
    Costs (top bench): LO swing 527.4 / 467.8 / 628.7 mVpp (570.3 / 526.7 / 659.2), the most at
    ss_cold, whose code-4 amplitude is the smallest and least slew-compressed; a tank side sees
    18.9 fF (14.8 fF) and tt reads 2433.5 MHz (2435.7). Enable (buf_enable hand runs): 0.39 / 0.41
    / 0.38 mA as before, on in 1.0 / 1.4 / 0.6 ns (1.0 / 1.0 / 0.6 ns before). Not taken: 3x3 um
    units (7 : 1 gives 0.81 at ss_cold and 31 fF on a tank side; 6 : 1 a 1.950 V gate and 30 fF);
    one 5x5 um CC alone (0.79 / 0.77 at ss_cold / tt, a ratio set by the follower's own gate
    capacitance and raised by the MIM's high corner at ss_cold, where the stress is worst); a lower
    vbuf (shared with the detector, whose trim constants are characterised on it); RB's body on
    vbuf (the follower's own gate sees the same voltage to its body, vss).

## The pair's gm (titlo_pair:spec:pair_gm in signoff/pending)

72. **A pair wide enough for pair_gm broke the amplitude trim at ff_hot; not taken** (branch
    wt/pair, commits 68f7401 and b356264). Cause of the miss: W 100 um at 1.1 mA a half sits in
    moderate inversion (gm/Id about 14 /V), and ff_hot's low threshold at 85 C pushes it toward
    weak inversion, where gm grows slowly with W: 240 / 280 / 320 / 400 um read 16.72 / 17.17 /
    17.54 / 18.12 mS on the schematic at ff_hot (the pair_gm deck by hand with the corner's
    models). Attempt: W 280 um (56 x 5 um fingers a device, the ABBA groups whole), 19.33 / 22.47 /
    17.26 mS extracted at tt / ss_cold / ff_hot (`signoff run signoff/titlo_pair.toml`: DRC, LVS,
    pex pass, the row met), with the fixed tank MIM from 14.6 to 12.4 um a side so that tt reads
    2436.2 MHz again (2310.6 MHz with the old MIM; top bench). The pair's sharper switching raised
    the amplitude at bias code 4 to 0.759 / 0.562 / 1.098 V at tt / ss_cold / ff_hot (top bench),
    and at ff_hot the bias trim's 0.60 V target fell below the DAC's code 0 (0.8005 V at band 8;
    0.9535 / 1.1697 / 1.2967 V at codes 2 / 5 / 7; trim bench at ff_hot, stopped in its second
    pass): the locked amp_error row would fail there, and the larger swing works against
    device_stress. Not merged. To come: the wider pair together with a tail DAC whose span reaches
    down to ff_hot's amplitude, and the trim's amplitude law re-characterised on it.

## The drawn tail (titlo::tail, signoff/titlo_tail.toml)

73. **The tap filters' CF (70 x 70 um) could not be drawn as one MIM**: the kit's cap_mim_m3_1
    generator draws 30 x 30 um at most (asked for 70, it drew 30). Fix: CF is six 28.47 um MIMs in
    parallel in the schematic (MF 6) and in the layout (a column of six, top plates joined on m4):
    9.856 pF against 9.853 by the symbol's area and perimeter terms; the tail_ladder figures within
    0.1 mV at tt, ss_cold and ff_hot, settling within 1.1 ns (`signoff sim
    records/titlo.records.toml tail_ladder` before and after).
74. **Wells tapped only at the rows' ends failed Magic's LU.2 and LU.3** (74 n-diffusions more than
    15 um from a p-tap, 32 p-diffusions from an n-tap; first full `signoff run`). Fix: the row
    procedure puts a tap before any device that would end more than 13 um from the last one, and
    MLF (36 fingers, 47 um) is four devices of nine fingers with taps between them.
75. **Series resistor bars shortened for their extra end contacts failed LVS**: the LVS adds the
    bars' lengths and holds them to the schematic's L within 1% (RR drawn as 2 x 29.52 um read
    59.04 against 60; RZ 98.07 against 100, RF 157.12 against 160). Fix: the bars' lengths add up
    to L, and RR, which sets I_ref, is one 60 um bar; each further bar brings the model's end
    contacts once more (about 0.96 kOhm at tt): +1.6% on RZ, +1.8% on RF, +2.2% on RD, +1.9% on RD2.
76. **The first tail_dac bench read code 7 below code 4** (span -5.3% on the schematic at tt,
    -14.9 / -32.4 / -0.5% on the extracted tail at tt / ss_cold / ff_hot): it stepped the code
    inside one transient and read each code 20 to 30 ns after its step. A bit switched on shares its
    gate line's 0.2 pF (and, drawn, about 140 fF of wiring) with ng, one switched off kicks ng, and
    ng comes back with a time constant of about 50 ns at ss_cold (scratch run, readings every
    20 ns). Fix: one transient from enable a code, read 460 to 500 ns after t = 0: 21.59 / 21.42 /
    21.43% extracted (21.43 / 21.32 / 21.46% on the schematic; 17/14 by design). Not examined: the
    trim steps rising bias codes every 110 ns inside one transient and reads the last 20 ns
    (titlo/tester.py, T_BIAS); in the scratch run the tail current was still 5% low 90 ns after a
    code step at ss_cold (code 7 to 4, tail alone).
77. **Logic lines packed beside the reference's spines and MIM lines kicked the tail current**: with
    the spines sharing columns by their spans alone, lp put 13.3 fF on z, pfb 6.0 fF on z (their MIM
    lines side by side in one channel), enb 11.3 fF on y, t2 3.1 fF on x (adjacent tracks), and pf's
    fall at the precharge's end (about 470 ns after enable at tt) dipped the tail current 3% for
    about 20 ns (extracted tail, tail_dac with readings every 50 ns; it read code 4 at 1.546 mA
    against the schematic's 1.580). Fix: zg, z, y, x, w, rzb and ng get spine columns of their own,
    1.6 um apart, the MIMs' order puts z and y beside lr3 and lr4, and x and z's tracks lie beside
    vgb and nb: 1.9 fF at most from a logic line onto x, y, z; code 4 reads 1.585 mA at tt.
## The production trim's second bias pass

78. **The bias trim's second pass picked the wrong code at ss 85 C 1.62 V** (a crossing; trim bench
    from the records configuration on commit b3ef128). Cause: the second pass, at the band that the
    first band round predicts, read only the three codes around the first pass's code (5, 6, 7
    there: 132, 140, 154 mV), too short a lever for the straight-line fit against readings
    quantised to 1 mV and rising faster than the DAC's current: the fit's offset came out -34 mV
    (the detector's is about +14 mV), so it put code 5 nearest the target, with the amplitude
    10.5% low where code 7 came nearer. The bias-trim bench's mismatch codes had met the same
    limit before (2, 4, 6 replaced 3, 4, 5). Fix: the second pass reads the DAC's span (codes 0, 2,
    5, 7) at the predicted band, as the first does; about 110 ns more transient per trim that takes
    it.

## The drawn core (titlo_core, layout/titlo.tcl)

79. **Moving the core's estimated wire loads to titlo_top moved fosc by 0.53 MHz**: the tail node s
    is inside the core, so its 10 fF could not follow the others to the top level, and without it
    the top bench at tt read 2432.92 MHz and 526.49 mVpp against 2433.45 and 527.20 (`signoff sim
    signoff/titlo.toml top --corner tt`; the same run with the 10 fF put back inside the core read
    2433.45 and 527.195). Fix: s is a port of titlo_core (the pair's common source, also a probe),
    and its 10 fF sits on it in titlo_top: 2433.45 MHz, 527.195 mVpp, as the CI run of 6c93ee8.
80. **The core's first LVS found g_p, g_n and s shorted**: titlo::core mirrors the pair (upside
    down) and its gate buses, which lie below the pair's origin, were flipped with the drains' sign
    (yP - y instead of yP + |y|), so the gate straps' via2 landed on the source bus. Fix: the gate
    rows at yP + 1.46 to 2.26 (g_p) and yP + 2.76 to 3.56 (g_n); LVS matched.
81. **Pin stubs at the left edge stopped 0.5 um short of their lines** (LVS: vtune open, en, t2..t0,
    vbuf, nb, vss without their devices): the edge moved left by 3.5 um for the vdd column and the
    stubs were drawn 3 um long. Fix: 4 um stubs; DRC (Magic and KLayout) and LVS pass.
82. **The extracted core's tank put fosc at 2281.1 MHz at tt, out of 2400 to 2483.5** (top bench on
    the extracted core with the fixed MIM of the schematic, 14.6 um; 152 MHz low). The core's
    differential tank capacitance at band 8, 0.9 V reads 1156 fF extracted against 1001 fF on its
    schematic (core_cdiff, tt; +153 to +156 fF at the three corners): the blocks' own wiring (the
    bank's code-0 capacitance and the varactor's 76 to 98 fF a side, failure notes 68 to 70) and the
    core's (tank tracks, straps, the MIM's bottom plate), against the 15 fF of estimated loads it
    replaces. Fix: the fixed MIM re-centred to 11.85 um (297 fF, from 437), so that the core reads
    1002 fF: the top bench on the extracted core at tt reads 2443.93 MHz, 551.18 mVpp.
83. **The supply current read 3.487 mA on the extracted core against 2.657 on the schematic** (top
    bench at tt). The operating points agree (2.503 against 2.508 mA, enabled, no oscillation);
    in the transient, with an ammeter on each block's vdd (scratch copy of the top level), the
    feed, the buffer and the detector draw the same (1.650 / 0.402 / 0.102 mA against 1.639 /
    0.405 / 0.102), and the core's own vdd (the tail and the bank's drivers) 1.331 mA against 0.521.
    On the schematic core that current is 1.31 mA until about 300 ns and falls to 0.42 mA by
    450 ns, as the tail's precharge ends (pre, pf: an RC timer from enable, RD onto CD); on the
    extracted core it stays at 1.31 to 1.34 mA through the bench's window (360 to 460 ns). The
    same deck run to 800 ns by hand (scratch copies, ammeters as above; window 700 to 800 ns): the
    core's vdd falls at 500 to 550 ns on the extracted core against 360 to 400 ns on the schematic
    core, about 150 ns later, and both then draw 0.41 mA; the whole circuit reads 2443.46 MHz,
    544.3 mVpp, 2.566 mA (2443.93 MHz, 551.18 mVpp in the bench's window: the frequency has
    settled, the swing 1.2% lower). Not mended: the cause of the later end (the timer's RC, RD
    onto CD, or a load on pre, pf in the drawn core) is not found; the benches' windows (and the
    trim's readings) fall inside the precharge on the extracted core at tt.

## The first CI run with the drawn core merged (commit b771d77)

84. **device_stress had no value in CI** (`.ci/run` on a clean clone of b771d77: SIGNOFF FAIL,
    spec ERROR): the stress bench's netlist reader refused "subcircuit titlo_pair defined twice".
    Cause: once titlo_core is a listed hand-written cell, signoff's netlist repeats the leaf cells
    that it instances (the same lines twice), which ngspice accepts and the reader did not. Fix
    (titlo/stress.py): a subcircuit given twice alike is read once, and one given twice
    differently is refused, with a test; `signoff sim signoff/titlo.toml biastrim --corner tt
    --at vdd=1.98` then read 1.9956 to 1.9965 V on its first samples.
85. **The planted model fault was not caught in the same run**: with the drawn core's tank wiring
    estimated in titlo_top, the model's band trim picks band 9 at tt instead of 8, and the fault,
    b3 and b0 swapped, leaves every band whose b3 and b0 agree (9 among them) as it was:
    model_frequency_tt read 0.0538% with and without it. Fix: a slip that moves every band but 0
    and 15, the bit lines shifted by one (bank_bus_shifted: model_frequency_tt 6.6356% at tt in a
    patched copy, `signoff sim ... model --corner tt`).

## The production trim at the crossings (make trimcrossings)

86. **The shipped procedure trimmed the bias at band 8 only, so its codes missed amp_error at the
    crossings** (`make trimcrossings`, the trim bench on commit 16e44ce, which runs
    titlo/trim.py's walk as it shipped and nothing of its own): amp_error 16.85% at ss -40 C
    1.98 V, passives high (bias 6 at band 8, band 4: 0.7011 V against 0.60), and 19.11% at ff 85 C
    1.62 V, passives low (bias 2, band 14: 0.4853 V; LO swing 405.0 mVpp). Cause: at one bias code
    the core's amplitude depends on the band (each bank unit adds its switch's loss, and a band
    runs at its own frequency; about 3% a band), and the bias code was chosen before the band was
    known. The trim bench had hidden it: it trimmed the bias again at the predicted band itself,
    a step that titlo/trim.py did not have. Fix (commit aa8fac1): the procedure trims the bias
    again, from the detector at codes 0, 2, 5, 7, at the band its search leads to, and ends when
    the search at a code picks the band where that code was trimmed; the benches only take the
    readings it asks for. make trimcrossings then reads 2.11% (bias 4, band 4; LO swing 546.8
    mVpp) and 3.13% (bias 4, band 14, three passes; 467.2 mVpp); about 8 more core-minutes for the
    two corners (34 against 26). Not rerun on the extracted core.

## The varactor's taps and the silicide (titlo_var, layout/titlo.tcl)

87. **The varactor's n+ taps, butted on its outer sources, joined vb1 to vtune** (reported against
    commit ed4ccd7 as titlo_var:lvs:titlo_var; reproduced here by the extraction that
    tests/test_layout_shorts.py runs: vb1 and vtune one net in titlo_var and in titlo_core, and on
    no other drawn cell). Cause: the sources are on vb1 and the taps on vtune, and the silicide over
    the diffusion shorts a butted p+/n+ edge; Magic's extraction keeps p+ and n+ apart, so its LVS
    passed. A butted tap is right only where source and body share a net. Fix: each tap 0.25 um
    wide and 0.27 um from the sources (diff/tap.3), the instance pitch 2.39 to 2.66 um; the well
    path that RW models grows from 0.467 to 0.727 um (0.29 under the source + 0.27 + L/3), about
    154 ohm an instance at tt; the schematic's branch Q from 20 to 34 to 18 to 26 over the three
    corners (var_cv's deck on build/sch/titlo_var.spice, run by hand), C unchanged; the whole circuit's LO swing
    at tt 525.5 to 519.2 mVpp (top bench, CI runs of f2b5450 and 2fa3828). The varactor is 1.47 um
    wider a side, and the core's tank tracks follow its tank buses. tests/test_layout_shorts.py now
    extracts every drawn cell with the diffusion silicided and the wells joined to their taps, and
    asks that no net carries two labels.

## The production trim with two passes at one code

88. **The trim at ss_cold refused its own detector readings** (`.ci/run` on commit 70395bf: "trim
    failed: readings the procedure did not ask for: detector readings at band 3"). Every pass
    trimmed bias code 7: band 8's first round (bands 7 to 9) predicted band 3, band 3's search read
    bands 2 to 4 and asked for band 4's detector readings, band 4's search read band 5. Cause: a
    pass's search took every counter reading at its code, so on the longer log band 8's search,
    with bands 2 to 4 in it, predicted band 4 instead of 3, and the walk no longer passed through
    band 3. Fix: a pass's search takes, round by round, only the readings that its own rounds ask
    for (titlo/trim.py, _pass_search). The readings of that run, walked again: bias 7, band 4,
    three passes (tests/test_trim_procedure.py, with a sweep of 240 made-up parts, which the old
    walk failed on too).
