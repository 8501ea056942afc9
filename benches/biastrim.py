"""Bench biastrim: the bias trim at band 8, then the stress of runs from enable at the trimmed code.

Run by signoff once per corner and mismatch sample (command bench; the cells come in
$SIGNOFF_NETLIST). The detector is read at bias codes 2, 4 and 6 (rising, one transient); when the
trim picks a code outside them, the core is run from enable at that code for its amplitude.
This is the production trim's bias step alone, at band 8 (the band the procedure picks at tt: the
trim bench), with the detector read at codes 2, 4 and 6 rather than the procedure's 0, 2, 5 and
7, and with no band search: a mismatch sample keeps band 8 (signoff/pending, mismatch_trim_walk).
Prints, as "name = number":
  amp_err_pct        core amplitude at the trimmed bias code (band 8, 0.9 V) against 0.60 V peak
                     differential, % (rows amp_error_mismatch; the amplitude is measured on the
                     transistors, in the transient that the tester's readings came from)
  bias_code          the code the trim chose
  amp_code<N>_v      the core's peak differential amplitude at every code read (DR-3's table)
  det_code<N>_mv     the detector readings the trim was given
  det_err_pct        the detector's amplitude estimate at the trimmed code (after the fit) against
                     the transistors' amplitude, % (DR-8)
  det_err_raw_pct    the same with the nominal offset instead of the fit (before; DR-8)
  amp_err_untrimmed_pct  code 4's amplitude against the target (before trim)
  vmax_v             only at 1.98 V (the row device_stress): the largest voltage across any two
                     terminals of any device of the macro, over two runs from enable (DR-7): band 0
                     at 1.5 V switched to band 15, and band 15 at 0.3 V switched to band 0
Exits non-zero on any failed simulation or measurement.
"""


from titlo import bench, stress, tester, trim

DET_OFFSET_NOMINAL_MV = 14.3   # the detector's offset b at tt, 27 C (block bench det_step.sp through
                               # records/titlo.records.toml, with the gates' 4 : 1 divider: 14.27 mV;
                               # 22.5 with the 7x7 um CC alone)
STRESS_VDD = 1.98              # the supply at which the specification bounds device voltages
# Two runs from enable at the trimmed bias code, each at one end of the tuning range: the highest
# band edge (band 0 at 1.5 V: the least tank capacitance, the largest Rp and swing) switching to
# band 15, and band 15 at 0.3 V switching to band 0: every bank bit turns on in one and off in the
# other, and the four extreme (band, vtune) pairs are each held in a settled state.
STRESS_SWITCH = tester.T_FIRST     # start-up and the taps' precharge are over by then
STRESS_AFTER = 120e-9              # the amplitude settles in tens of ns after a band switch
STRESS_RUNS = {
    "stress_b0_to_b15_v15": [(0.0, 0, 1.5), (STRESS_SWITCH, 15, 1.5)],
    "stress_b15_to_b0_v3": [(0.0, 15, 0.3), (STRESS_SWITCH, 0, 0.3)],
}
STRESS_T_STOP = STRESS_SWITCH + STRESS_AFTER


def main():
    # Fifteen of these runs (twelve mismatch samples, three stress corners), each a chain of at
    # most three transients, share the machine with the trim bench, whose chain of five rounds is
    # the sign-off's longest: this bench's ngspice runs yield the cores to it (niceness 10), which
    # changes no figure, only the order in which the cores serve the runs.
    bench.NICE = 10
    ctx = bench.context()
    sigma, i_n = bench.noise_sigma(ctx)
    print(f"tank_noise_pa_rthz = {i_n * 1e12:.4g}")

    result, at_code, steps = tester.bias_trim(ctx, sigma, band=8, codes=tester.MISMATCH_CODES,
                                              split=False)
    by_code = {s.bias: s for s in steps}
    for code in sorted(by_code):
        print(f"amp_code{code}_v = {by_code[code].amp_v:.4f}")
        print(f"det_code{code}_mv = {round(by_code[code].det_mv)}")
    code = result.code
    amp = at_code.amp_v
    print(f"bias_code = {code}")
    print(f"amp_err_pct = {tester.amp_error_pct(amp):.3f}")
    print(f"amp_err_untrimmed_pct = {tester.amp_error_pct(by_code[trim.DAC_CODE_TARGET].amp_v):.3f}")
    est_fit = 2 * result.amplitude_mv[code] / 1000           # single-ended mV -> differential V
    g = trim.detector_gain(ctx.temp)
    est_raw = 2 * (at_code.det_mv + DET_OFFSET_NOMINAL_MV) / g / 1000
    print(f"det_err_pct = {abs(est_fit - amp) / amp * 100:.3f}")
    print(f"det_err_raw_pct = {abs(est_raw - amp) / amp * 100:.3f}")

    if ctx.vdd >= STRESS_VDD - 1e-9:
        worst = stress.worst_over_runs(ctx, sigma, code, STRESS_RUNS, STRESS_T_STOP)
        print(f"vmax_v = {worst.volts:.4f}")
        print(f"stress worst: {worst.where}")
    return 0


if __name__ == "__main__":
    bench.entry(main, "biastrim")
