"""Bench trim: the production trim (titlo.trim.procedure, as it ships: the tester's walk of
detector and counter readings), then the tuning sweep of the trimmed band, all on the transistors.

Run by signoff once per corner (command bench; the cells come in $SIGNOFF_NETLIST). The bench makes
no trim step of its own: it asks the procedure what to read, takes those readings as a tester
does (titlo.tester.run_trim: the detector's codes stepped inside one transient a half, the
counter's bands stepped inside one transient a tuning voltage), and asks again until the procedure
gives the codes. Prints, as "name = number":
  f_low_mhz, f_high_mhz   lowest and highest frequency of the trimmed band over 0.3 to 1.5 V
                          (its band-search readings at the ends and its tuning sweep, 0.42 to 1.38 V)
  kvco_ratio              largest local KVCO over the smallest, 0.42 to 1.38 V, trimmed band
  lo_swing_min_mvpp       least LO swing over tuning in the trimmed band (the sweep's 9 points, 0.42
                          to 1.38 V, and its ends) and its two neighbours (at 0.3 and 1.5 V; ends
                          and neighbours from the band search at the trimmed codes)
  lo_swing_var_db         20 log10(max / min) of that LO swing
  amp_err_pct             core amplitude at the trimmed codes, 0.9 V, against 0.60 V, %
  idd_ma                  supply current at the trimmed codes, 0.9 V (from the transient)
  fine_range_mhz, band_step_mhz, bias_code, band_code, band_margin_mhz, kvco_mean_mhz_v,
  bands_read             the figures and codes behind them
  f_vNNN_mhz, lo_vNNN_mvpp   the trimmed band's sweep: frequency and LO swing at each point
  band_bBB_vNNN_mhz       every band read by the search at the trimmed bias code, at 0.3 and 1.5 V
  amp_codeN_v            core amplitude at each code of the first bias trim (band 8, 0.9 V)
  bias_trim_band         the band at which the trimmed bias code was trimmed
  trim_passes            the bias trims that the procedure made (each at its own band)
  band_trim_refused       1 when the production trim refuses the part (no band covers the band);
                          the rows are then measured at the best band read and show the miss
Exits non-zero on any failed simulation, measurement or trim.
"""

import math

from titlo import bench, measure, tester, trim

# The counter's readings are the 10 ps transient's, uncorrected (k = 0): they read about 0.17%
# (4 MHz) low (design review R-7, docs/records.md), under a tenth of the band-edge margins (70 to
# 100 MHz at the three corners, CI run), and the pair of 10 ps and 5 ps runs that measured k made
# the bench at ss_cold run past its 30 minutes under CI's load.
K_STEP = 0.0


def main():
    ctx = bench.context()
    sigma, i_n = bench.noise_sigma(ctx)
    print(f"tank_noise_pa_rthz = {i_n * 1e12:.4g}")

    run = tester.run_trim(ctx, sigma, K_STEP)
    # The core's amplitude at every code of the first detector readings (band 8, 0.9 V).
    for st in run.det_steps:
        if st.band == trim.BAND_START:
            print(f"amp_code{st.bias}_v = {st.amp_v:.4f}")
    refused = isinstance(run.answer, trim.NoBandCovers)
    bias, band, band_result = run.bias, run.band, run.band_result
    # The counter's readings at the trimmed bias code, unquantised (the tester's log holds them to
    # 1 MHz).
    readings = {(s.band, s.vtune): measure.corrected(s.freq_mhz, K_STEP)
                for s in run.counter_steps if s.bias == bias}
    print(f"bias_trim_band = {run.answer.bias_band}")
    print(f"bias_code = {bias}")
    print(f"band_code = {band}")
    print(f"band_margin_mhz = {band_result.margin_mhz:.1f}")
    print(f"bands_read = {len({b for b, _ in readings})}")
    print(f"band_step_mhz = {abs(trim.band_step_mhz(band_result)):.1f}")
    print(f"trim_passes = {run.answer.passes}")
    # A part that no band covers is refused by the production trim; the rows below are then
    # measured at its best band, so they show by how much it misses (they do not pass for it).
    print(f"band_trim_refused = {1 if refused else 0}")
    if refused:
        print(f"band trim refused the part: {run.answer}")

    own = tester.tune_steps(ctx, sigma, band, bias, points=tester.KVCO_POINTS)
    f = [measure.corrected(s.freq_mhz, K_STEP) for s in own]
    vt = [s.vtune for s in own]
    # The band's edges: its settled counter readings at 0.3 and 1.5 V (each from its own run) and
    # every point of the sweep (whose points lag a little behind their 0.12 V steps).
    ends = [readings[(band, v)] for v in (trim.VTUNE_LOW_V, trim.VTUNE_HIGH_V)]
    f_low, f_high = measure.worst_min(ends + f), measure.worst_max(ends + f)
    print(f"f_low_mhz = {f_low:.1f}")
    print(f"f_high_mhz = {f_high:.1f}")
    print(f"fine_range_mhz = {f_high - f_low:.1f}")
    for s, fs in zip(own, f):
        print(f"f_v{round(s.vtune * 100):03d}_mhz = {fs:.1f}")
        print(f"lo_v{round(s.vtune * 100):03d}_mvpp = {s.lo_mvpp:.1f}")
    # Every band read at the trimmed bias code, at both tuning ends (the datasheet's transistor
    # points beside the model's lines).
    for (b, v), fr in sorted(readings.items()):
        print(f"band_b{b:02d}_v{round(v * 100):03d}_mhz = {fr:.1f}")
    print(f"kvco_ratio = {measure.kvco_ratio(vt, [x * 1e6 for x in f]):.3f}")
    print(f"kvco_mean_mhz_v = {(f[-1] - f[0]) / (vt[-1] - vt[0]):.1f}")
    # The trimmed band's ends and its neighbours', at the trimmed bias code, from the counter
    # readings.
    neighbours = [s for s in run.counter_steps
                  if s.bias == bias and s.band in (band - 1, band, band + 1)]
    swings = [s.lo_mvpp for s in own + neighbours]
    print(f"lo_swing_points = {len(swings)}")
    lo_min, lo_max = measure.worst_min(swings), measure.worst_max(swings)
    print(f"lo_swing_min_mvpp = {lo_min:.1f}")
    print(f"lo_swing_var_db = {20 * math.log10(lo_max / lo_min):.3f}")
    mid = min(own, key=lambda s: abs(s.vtune - 0.9))
    if abs(mid.vtune - 0.9) > 1e-6:
        raise bench.BenchError("the tuning sweep has no 0.9 V point")
    print(f"amp_diff_v = {mid.amp_v:.4f}")
    print(f"amp_err_pct = {tester.amp_error_pct(mid.amp_v):.3f}")
    print(f"idd_ma = {mid.idd_ma:.3f}")
    return 0


if __name__ == "__main__":
    bench.entry(main, "trim")
