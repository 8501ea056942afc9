"""The production tester's steps, simulated on the transistors (command benches biastrim, trim).

Each procedure steps the code pins (or the tuning voltage) inside one transient from enable, as a
tester would, rather than one run a code (architecture, section 5), and reads what a tester
reads: the detector (det_p - det_n) for the bias trim, a frequency counter for the band trim.
Readings go to the production-trim procedure (titlo.trim) as quantised tester text.

Frequencies and the transient step (design review R-7): the whole circuit's frequency at a 10 ps
step reads low by about 0.17%, an error that falls as the square of the step (10, 5 and 2.5 ps at
tt: docs/records.md). step_correction measures k of the correction f (1 + k f^2) from a pair of
runs at 10 ps and 5 ps (the sweeps record uses it); the trim bench reads at 10 ps uncorrected,
since 0.17% is under a tenth of its band-edge margins.
"""

import math
import os
from dataclasses import dataclass

from titlo import bench, measure, trim

# Step timing, by the block benches at tt, ss_cold, ff_hot: the detector settles to 1 mV in at
# most 100 ns after a rising amplitude step; the core amplitude settles in about 200 ns from enable
# and in tens of ns after a code change; the varactor taps' precharge ends 0.25 us (tt) to 0.35 us
# (ss_cold) after enable (tail_ladder block bench); the bank switches in about 13 ns; vtune's loop
# filter is 25 ns.
T_FIRST = 400e-9        # first step: from t = 0, enable at 20 ns
T_FIRST_BIAS = 320e-9   # first step of a bias-trim transient: the detector reads within 0.5 mV of
                        # its value at 400 ns by 320 ns (ss_cold; 0.06 mV at tt, 0.01 mV at ff_hot;
                        # codes 0 and 2 at band 8, trim bench of the CI run of 08e740d), while the
                        # frequency is still 3 MHz off at ss_cold then: band and tuning steps keep
                        # T_FIRST
T_BIAS = 110e-9         # each further bias code (rising: the peak detector follows up fast)
T_BAND = 60e-9          # each further band code at one tuning voltage
T_TUNE = 100e-9         # each further tuning voltage (0.12 V steps of the sweep)
W_DET = 20e-9           # window measured at the end of a bias step
W_FREQ = 20e-9          # window measured at the end of a band or tuning step

BIAS_CODES = (2, 3, 4, 5, 6)   # read rising, around the code that is on target at tt
MISMATCH_CODES = (2, 4, 6)     # three codes for the trim's fit, centred on tt's code 4: a mismatch
                               # sample moves the amplitude by a few %, a code by about 7.5%. Codes
                               # 3, 4, 5 gave the fit too short a lever against the 1 mV readings
                               # (4.9% detector error at tt, 1.98 V; biastrim run)
TUNE_POINTS = tuple(round(0.3 + 0.12 * i, 2) for i in range(11))   # 0.30, 0.42, ... 1.50 V
KVCO_POINTS = TUNE_POINTS[1:-1]   # 0.42 ... 1.38 V: the KVCO row's span (the ends come from the
                                  # band search's settled readings)
TARGET_SE_MV = trim.TARGET_SE_MV   # the detector's target (titlo.trim)
MAX_TRIM_ROUNDS = 10    # rounds of readings at most (a typical part needs two: the detector at
                        # band 8, then band 8 and its neighbours on the counter)


def _schedule(values, first, each, row):
    t, rows = 0.0, []
    for i, v in enumerate(values):
        rows.append((t,) + row(v))
        t += first if i == 0 else each
    return rows, t


def _band_schedule(bands, bias, vtune):
    """Each band in turn at one tuning voltage: T_FIRST for the first, T_BAND for each next.

    One tuning voltage a transient: vtune settles with enable, while a step of the full 1.2 V
    inside a run took over 100 ns to settle through the loop filter and the varactor gates'
    coupling into their bias taps (failure note 40)."""
    return _schedule(list(bands), T_FIRST, T_BAND, lambda b: (b, bias, vtune))


def _run(ctx, sigma, plans, window):
    """Run (tag, schedule, t_stop[, step]) plans as transients, at most two at once; every step,
    in order (the step defaults to bench.MAX_STEP)."""
    plans = [p if len(p) == 4 else tuple(p) + (bench.MAX_STEP,) for p in plans]
    jobs = [(tag, bench.transient(ctx, tag, schedule, t_stop, sigma, tag + ".txt", step))
            for tag, schedule, t_stop, step in plans]
    bench.run_all(ctx, jobs)
    steps = []
    for tag, schedule, t_stop, _ in plans:
        steps += bench.measure_steps(os.path.join(ctx.folder, tag + ".txt"), schedule, t_stop, window)
    return steps


def _halves(values):
    """values split into a lower and an upper half (the lower the longer), each rising."""
    values = sorted(values)
    half = (len(values) + 1) // 2
    return [v for v in (values[:half], values[half:]) if v]


def bias_steps(ctx, sigma, band, vtune=0.9, codes=BIAS_CODES, split=True):
    """The given bias codes, rising, at one band and tuning voltage: with split, two transients
    side by side (the lower codes and the upper), so that the wall time is about half a single
    run's; else one transient (the least simulation: one start-up for every code). Detector
    readings read no frequency: their step is bench.DET_STEP."""
    plans = []
    for group in (_halves(codes) if split else [sorted(codes)]):
        schedule, t_stop = _schedule(group, T_FIRST_BIAS, T_BIAS, lambda c: (band, c, vtune))
        plans.append((f"bias_b{band}_c{group[0]}{group[-1]}", schedule, t_stop, bench.DET_STEP))
    return _run(ctx, sigma, plans, W_DET)


def settled_step(ctx, sigma, band, bias, vtune=0.9, tag=None):
    """One code set from enable, measured at its end (the amplitude at a code not read)."""
    schedule = [(0.0, band, bias, vtune)]
    return _run(ctx, sigma, [(tag or f"at_b{band}_t{bias}", schedule, T_FIRST_BIAS, bench.DET_STEP)],
                W_DET)[0]


def bias_trim(ctx, sigma, band, codes=BIAS_CODES, split=True, amplitude=True):
    """Read the detector at the codes given (band given, 0.9 V; split as in bias_steps) and trim.

    Returns (result, step at the chosen code, steps read). When the chosen code was not read, the
    core is run from enable at it for its amplitude, if amplitude (else that step is None)."""
    steps = bias_steps(ctx, sigma, band, codes=codes, split=split)
    text = trim.format_bias_readings({s.bias: s.det_mv for s in steps})
    with open(os.path.join(ctx.folder, f"bias_readings_b{band}.txt"), "w", encoding="utf-8") as f:
        f.write(text)
    result = trim.bias_trim(trim.parse_bias_readings(text), gain=trim.detector_gain(ctx.temp),
                            target_mv=TARGET_SE_MV)
    chosen = [s for s in steps if s.bias == result.code]
    if chosen:
        at_code = chosen[0]
    else:
        at_code = settled_step(ctx, sigma, band, result.code) if amplitude else None
    return result, at_code, steps


def codes_around(code, n=len(BIAS_CODES)):
    """n bias codes centred on code where the DAC's range allows."""
    lo = min(max(0, code - n // 2), len(trim.DAC_UNITS) - n)
    return tuple(range(lo, lo + n))


def step_correction(ctx, sigma, band, bias):
    """k of the counter's reading f (1 + k f), and band's readings at 0.3 and 1.5 V: runs at
    10 ps at both tuning voltages and one at 5 ps at 0.3 V (R-7). Returns (k, {(band, vtune):
    corrected MHz}, steps at 10 ps)."""
    plans = []
    for vt in (trim.VTUNE_LOW_V, trim.VTUNE_HIGH_V):
        schedule, t_stop = _band_schedule([band], bias, vt)
        plans.append((f"cal_b{band}_v{round(vt * 10)}_10ps", schedule, t_stop, bench.MAX_STEP))
    schedule, t_stop = _band_schedule([band], bias, trim.VTUNE_LOW_V)
    plans.append((f"cal_b{band}_v3_5ps", schedule, t_stop, bench.HALF_STEP))
    low, high, fine = _run(ctx, sigma, plans, W_FREQ)
    k = measure.step_correction([low.freq_mhz], [fine.freq_mhz])
    readings = {(s.band, s.vtune): measure.corrected(s.freq_mhz, k) for s in (low, high)}
    return k, readings, [low, high]


def band_round(ctx, sigma, bands, bias, k, tag):
    """Count each band given at 0.3 V and at 1.5 V, one transient for each voltage; corrected
    MHz by (band, vtune), and the steps."""
    plans = []
    for vt in (trim.VTUNE_LOW_V, trim.VTUNE_HIGH_V):
        schedule, t_stop = _band_schedule(list(bands), bias, vt)
        plans.append((f"{tag}_v{round(vt * 10)}", schedule, t_stop))
    steps = _run(ctx, sigma, plans, W_FREQ)
    return {(s.band, s.vtune): measure.corrected(s.freq_mhz, k) for s in steps}, steps


@dataclass
class TrimRun:
    """What the production trim's walk read on the transistors, and its answer."""
    answer: object        # trim.Trimmed, or trim.NoBandCovers when the part is refused
    log: str              # the tester log, as the procedure read it
    det_steps: list       # the detector readings' steps, in the order read
    counter_steps: list   # the counter readings' steps, in the order read

    @property
    def bias(self):
        return self.answer.bias

    @property
    def band(self):
        """The trimmed band, or the best band read when the part is refused."""
        if isinstance(self.answer, trim.Trimmed):
            return self.answer.band
        return self.answer.result.code

    @property
    def band_result(self):
        if isinstance(self.answer, trim.Trimmed):
            return self.answer.band_result
        return self.answer.result


def run_trim(ctx, sigma, k, max_rounds=MAX_TRIM_ROUNDS):
    """The production trim (trim.procedure) on the transistors: each answer's readings are taken
    as a tester takes them (detector codes stepped inside one transient a half, counter bands
    stepped inside one transient a tuning voltage), added to the log, and the procedure asked
    again, until it gives the codes or refuses the part. The log is written to the bench's folder
    (tester_log.txt)."""
    log, det_steps, counter_steps = "", [], []
    for round_no in range(max_rounds + 1):
        try:
            answer = trim.procedure(trim.parse_log(log), ctx.temp)
        except trim.NoBandCovers as e:
            answer = e
        if isinstance(answer, (trim.Trimmed, trim.NoBandCovers)):
            break
        if round_no == max_rounds:
            raise bench.BenchError(f"the production trim still asks for readings after "
                                   f"{max_rounds} rounds: {answer.lines()}")
        if isinstance(answer, trim.ReadDetector):
            steps = bias_steps(ctx, sigma, answer.band, codes=answer.codes)
            log += trim.format_det_readings(answer.band, {s.bias: s.det_mv for s in steps})
            det_steps += steps
        else:
            readings, steps = band_round(ctx, sigma, answer.bands, answer.bias, k,
                                         f"band_t{answer.bias}_r{round_no}")
            log += trim.format_freq_readings(answer.bias, readings)
            counter_steps += steps
    with open(os.path.join(ctx.folder, "tester_log.txt"), "w", encoding="utf-8") as f:
        f.write(log)
    return TrimRun(answer=answer, log=log, det_steps=det_steps, counter_steps=counter_steps)


def tune_steps(ctx, sigma, band, bias, points=TUNE_POINTS):
    """The tuning sweep of one band (points rising): two transients side by side, the lower
    points and the upper."""
    plans = []
    for group in _halves(points):
        schedule, t_stop = _schedule(group, T_FIRST, T_TUNE, lambda v: (band, bias, v))
        plans.append((f"tune_b{band}_t{bias}_{round(group[0] * 100):03d}", schedule, t_stop))
    return _run(ctx, sigma, plans, W_FREQ)


def amp_error_pct(amp_v, target_v=2 * TARGET_SE_MV / 1000):
    """Distance of a peak differential amplitude from its target, in percent."""
    if not (math.isfinite(amp_v) and amp_v > 0):
        raise bench.BenchError(f"amplitude {amp_v} V is not a measurement")
    return abs(amp_v - target_v) / target_v * 100
