"""Record sweeps (make sweeps, not CI): every band at both tuning ends, and full tuning curves.

Run by `signoff sim records/titlo.records.toml sweeps --corner C` (command bench; the cells come
in $SIGNOFF_NETLIST). Every band is read at one bias code, trimmed from detector readings at
codes 2 to 6 at band 8 (titlo.tester.bias_trim): a record of the band plan, not the production
trim, whose walk trims the bias again at the band it leads to (titlo.trim.procedure); the
counter's step correction is measured at band 8 (titlo.tester.step_correction). Prints, as "name = number":
  f_b<N>_v<V>_mhz      every band N at 0.3 and 1.5 V (corrected counter readings)
  lo_b<N>_v<V>_mvpp    the LO swing there
  fine_b<N>_mhz        each band's fine range, band_step_mhz the mean step between bands
  curve_b<N>_v<V>_mhz  the tuning curve (0.30 to 1.50 V in 0.12 V steps) of bands 0, 4, 8, 12, 15
  kvco_ratio_b<N>      largest local KVCO over the smallest, 0.42 to 1.38 V, of each curve
  best_band            the band the production trim would pick from all sixteen, and its margin
Exits non-zero on any failed simulation or measurement.
"""

from titlo import bench, measure, tester, trim

CURVE_BANDS = (0, 4, 8, 12, 15)


def main():
    ctx = bench.context()
    sigma, _ = bench.noise_sigma(ctx)
    result, _, _ = tester.bias_trim(ctx, sigma, band=8)
    bias = result.code
    print(f"bias_code = {bias}")
    k, _, _ = tester.step_correction(ctx, sigma, 8, bias)
    readings, steps = tester.band_round(ctx, sigma, range(trim.N_BANDS), bias, k, "all_bands")
    for s in steps:
        tag = f"b{s.band}_v{round(s.vtune * 10)}"
        print(f"f_{tag}_mhz = {readings[(s.band, s.vtune)]:.1f}")
        print(f"lo_{tag}_mvpp = {s.lo_mvpp:.1f}")
    text = trim.format_band_readings(readings)
    margins = trim.band_margins(trim.parse_band_readings(text))
    for b in range(trim.N_BANDS):
        print(f"fine_b{b}_mhz = {margins.f_high_mhz[b] - margins.f_low_mhz[b]}")
    print(f"band_step_mhz = {abs(trim.band_step_mhz(margins)):.2f}")
    print(f"best_band = {margins.code}")
    print(f"best_band_margin_mhz = {margins.margin_mhz}")
    for band in CURVE_BANDS:
        own = tester.tune_steps(ctx, sigma, band, bias)
        f = [measure.corrected(s.freq_mhz, k) for s in own]
        for s, fs in zip(own, f):
            print(f"curve_b{band}_v{round(s.vtune * 100):03d}_mhz = {fs:.1f}")
        print(f"kvco_ratio_b{band} = {measure.kvco_ratio([s.vtune for s in own], f):.3f}")
    return 0


if __name__ == "__main__":
    bench.entry(main, "sweeps")
