"""The production tester's steps, simulated on the transistors (command benches biastrim, trim).

Each procedure steps the code pins (or the tuning voltage) inside one transient from enable, as a
tester would, rather than one run a code (architecture, section 5), and reads what a tester
reads: the detector (det_p - det_n) for the bias trim, a frequency counter for the band trim.
Readings go to the production-trim procedure (titlo.trim) as quantised tester text.
"""

import math
import os

from titlo import bench, trim

# Step timing, by the block benches at tt, ss_cold, ff_hot: the detector settles to 1 mV in at
# most 100 ns after an amplitude step; the core amplitude settles in about 200 ns from enable and in
# tens of ns after a code change; the bank switches in about 13 ns; vtune's loop filter is 25 ns.
T_FIRST = 300e-9        # first step: from t = 0, enable at 20 ns
T_BIAS = 150e-9         # each further bias code
T_BAND = 60e-9          # each further band code
T_TUNE = 80e-9          # each further tuning voltage
W_DET = 20e-9           # window measured at the end of a bias step
W_FREQ = 20e-9          # window measured at the end of a band or tuning step

TUNE_POINTS = tuple(round(0.3 + 0.12 * i, 2) for i in range(11))   # 0.30, 0.42, ... 1.50 V
TARGET_SE_MV = 300      # the detector's target: 0.60 V peak differential is 0.30 V single-ended


def _schedule(values, first, each, row):
    t, rows = 0.0, []
    for i, v in enumerate(values):
        rows.append((t,) + row(v))
        t += first if i == 0 else each
    return rows, t


def _run(ctx, sigma, plans, window):
    """Run (tag, schedule, t_stop) plans as transients, at most two at once; every step, in order."""
    jobs = [(tag, bench.transient(ctx, tag, schedule, t_stop, sigma, tag + ".txt"))
            for tag, schedule, t_stop in plans]
    bench.run_all(ctx, jobs)
    steps = []
    for tag, schedule, t_stop in plans:
        steps += bench.measure_steps(os.path.join(ctx.folder, tag + ".txt"), schedule, t_stop, window)
    return steps


def bias_steps(ctx, sigma, band, vtune=0.9, codes=range(8)):
    """Every bias code at one band and tuning voltage: two transients of four codes each."""
    codes = list(codes)
    half = (len(codes) + 1) // 2
    plans = []
    for k, group in enumerate((codes[:half], codes[half:])):
        schedule, t_stop = _schedule(group, T_FIRST, T_BIAS, lambda c: (band, c, vtune))
        plans.append((f"bias_b{band}_{k}", schedule, t_stop))
    return _run(ctx, sigma, plans, W_DET)


def band_steps(ctx, sigma, bias):
    """Every band code at 0.3 V and at 1.5 V: one transient for each tuning voltage."""
    plans = []
    for vt in (0.3, 1.5):
        schedule, t_stop = _schedule(range(16), T_FIRST, T_BAND, lambda b, vt=vt: (b, bias, vt))
        plans.append((f"band_t{bias}_v{round(vt * 10)}", schedule, t_stop))
    return _run(ctx, sigma, plans, W_FREQ)


def tune_steps(ctx, sigma, bands, bias):
    """The tuning sweep (TUNE_POINTS) of each band given: one transient a band."""
    plans = []
    for band in bands:
        schedule, t_stop = _schedule(TUNE_POINTS, T_FIRST, T_TUNE, lambda v, b=band: (b, bias, v))
        plans.append((f"tune_b{band}_t{bias}", schedule, t_stop))
    return _run(ctx, sigma, plans, W_FREQ)


def bias_trim(ctx, sigma, band):
    """Read the detector at every bias code (band given, 0.9 V) and trim; returns (result, steps)."""
    steps = bias_steps(ctx, sigma, band)
    text = trim.format_bias_readings({s.bias: s.det_mv for s in steps})
    with open(os.path.join(ctx.folder, f"bias_readings_b{band}.txt"), "w", encoding="utf-8") as f:
        f.write(text)
    result = trim.bias_trim(trim.parse_bias_readings(text), gain=trim.detector_gain(ctx.temp),
                            target_mv=TARGET_SE_MV)
    return result, steps


def band_trim(ctx, sigma, bias):
    """Count the frequency of every band at 0.3 and 1.5 V and trim.

    Returns (result, steps, refusal): refusal is None when the production trim accepts the part,
    else its error (no band covers); result is then the best band all the same, so that a bench can
    report by how much the part misses."""
    steps = band_steps(ctx, sigma, bias)
    text = trim.format_band_readings({(s.band, s.vtune): s.freq_mhz for s in steps})
    with open(os.path.join(ctx.folder, f"band_readings_t{bias}.txt"), "w", encoding="utf-8") as f:
        f.write(text)
    readings = trim.parse_band_readings(text)
    try:
        return trim.band_trim(readings), steps, None
    except trim.TrimError as e:
        return trim.band_margins(readings), steps, str(e)


def amp_error_pct(amp_v, target_v=2 * TARGET_SE_MV / 1000):
    """Distance of a peak differential amplitude from its target, in percent."""
    if not (math.isfinite(amp_v) and amp_v > 0):
        raise bench.BenchError(f"amplitude {amp_v} V is not a measurement")
    return abs(amp_v - target_v) / target_v * 100
