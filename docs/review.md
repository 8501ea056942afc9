# Titlo: review table

One line for each finding of the design review of the plan (the design review, DR-1 to DR-8),
naming the run or test that answers it and its state. A finding is closed only by a recorded run.
"tt" below means the run was made at the typical corner while working (`signoff sim ... --corner
tt` or a hand run of the same deck); the corner runs are CI's `signoff run`, whose table is
build/signoff/titlo/spec/table.md. The cases of the second review of the plan are in
docs/design_review.rst.

| finding | what the design does | answered by | state |
|---|---|---|---|
| DR-1 buffer and detector DC-coupled to a low ct | MIM-coupled inputs; gates biased from vbuf = 0.79 V + Vgs(lvt slice of the follower), through poly R; the detector's reference follower on the same vbuf | top bench, main_lo_swing (512 / 571 / 660 mVpp at ss_cold / tt / ff_hot, CI run); trim bench, lo_swing_min 544 to 620 mVpp and flatness at most 0.18 dB at every corner | closed by those runs |
| DR-2 pair headroom with the source riding up | ct from an nfet_01v8_lvt follower, drop 0.57 / 0.64 / 0.71 V at ff_hot / tt / ss_cold (feed alone at 2.2 mA, scratch run); target 0.60 V peak differential | biastrim prints the amplitude at every bias code at each corner (at 1.98 V); trim's amp_error at ss_cold | run at every corner at 1.98 V (tt: 0.406 to 0.736 V over codes 0 to 7); amp_error after trim 5.1 / 1.4 / 0.9% at tt / ss_cold / ff_hot (trim bench) |
| DR-3 DAC range, step and centre | I(code) = I_unit (10 + code), code 4 at target: steps 7 to 10%, span 1.7x | biastrim's amplitude-per-code table; rows amp_error, amp_error_mismatch | run: untrimmed code 4 spans 0.447 to 0.836 V over the corners (top bench, CI run), wider than the plan's +-20%, yet trim lands within 8% at every corner |
| DR-4 varactor gate to n-well | wells at vtune with sources and drains; the segments are biased into accumulation (gates 0.62 to 1.63 V at tt), which the case assumed "never reached" | row device_stress: biastrim's stress runs count every terminal pair of every kit device of the macro, varactors included; block bench var_stress (1.83 V at ff_hot) | block bench run; device_stress in CI |
| DR-5 KVCO ratio | four segments with staggered gate biases from a vdd-referenced ladder | row kvco_ratio (trim bench) at every corner; block bench var_cv (1.36 / 1.59 / 1.38 at tt / ss_cold / ff_hot, ideal ladder) | trim bench at every corner: 1.35 / 1.40 / 1.47 at tt / ss_cold / ff_hot; met |
| DR-6 band trim sign and order | readings keyed by (band, vtune); f_low, f_high are each band's min and max | tests/test_trim.py: shuffled and reversed readings, both KVCO signs, missing, duplicate and garbled readings | closed by the tests (pass) |
| DR-7 enable overstress and varactor kick | tail current ramps with vgb (about 60 ns); ct bleed (failure note 5); varactor ladder settles in about 150 ns | row device_stress, maximum over runs from enable at bands 0, 8, 15 and 0.3, 1.5 V (biastrim at 1.98 V); startup bench prints vtank_max_v and ct_max_v | run at every corner: five enable and coupling faults found and mended (failure notes 5, 31, 33 to 35), 2.56 V to 2.011 V; still 11 mV over at a bank switch: open, pending |
| DR-8 detector offset drift | the bias trim fits reading = g r(code) - b over all eight codes; g(T) from the detector's block bench (0.711 at 27 C, -3.7e-4 per K) | biastrim prints det_err_pct (after the fit) and det_err_raw_pct (nominal offset) at each corner; amp_error_mismatch (12 samples at tt, worst 8.51%, CI run) | run; the detector's estimate reads about 4% high at 1.98 V, which the datasheet is to state |
