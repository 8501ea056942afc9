"""Titlo measurements on ngspice transient output.

Benches write their nodes with ngspice `wrdata`; these functions read such a file
and measure frequency, swing, start-up time and KVCO linearity from it. Every
function raises MeasureError rather than return a figure it cannot stand behind:
an empty or garbled file, a NaN, too few cycles, a window with nothing in it.

Cycles are counted between rising crossings, found by linear interpolation
between samples. A cycle's peak and trough are refined by a parabola through the
extreme sample and its two neighbours, so that a coarse transient step (20 to 30
samples a period) does not read low by 1 - cos(pi / N).
"""

import math
from typing import NamedTuple

import numpy as np

MIN_CYCLES = 10     # fewest whole periods a frequency, swing or final amplitude uses
T90_FRACTION = 0.9


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


class WrData(NamedTuple):
    t: np.ndarray        # the scale (time), s
    v: list              # one array per vector, in the order written
    names: list          # vector names if `set wr_vecnames` was on, else None


# ---------------------------------------------------------------- reading

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice `wrdata` file of real vectors.

    Without `set wr_singlescale` ngspice writes the scale before every vector
    (t v1 t v2 ...); with it, once (t v1 v2 ...). With `set wr_vecnames` the first
    line holds the names. Both layouts are recognised: from the names when given,
    else by every even column repeating the first.
    """
    try:
        with open(path, encoding="utf-8") as f:
            lines = [line.split() for line in f if line.strip()]
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = None
    if not all(_is_number(tok) for tok in lines[0]):
        names = lines[0]
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path}: no data rows")
    width = len(lines[0])
    for number, row in enumerate(lines, start=2 if names else 1):
        if len(row) != width:
            raise MeasureError(f"{path}: row {number} has {len(row)} columns, expected {width}")
    try:
        data = np.array(lines, dtype=float)
    except ValueError as e:
        raise MeasureError(f"{path}: non-numeric data ({e})") from e
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite values in the data")
    if names is not None and len(names) != width:
        raise MeasureError(f"{path}: {len(names)} names for {width} columns")
    if width < 2:
        raise MeasureError(f"{path}: {width} column, a scale and a vector need 2")

    if names is not None:
        paired = width % 2 == 0 and all(names[i] == names[0] for i in range(0, width, 2))
    else:
        paired = (width % 2 == 0 and width > 2
                  and all(np.array_equal(data[:, i], data[:, 0]) for i in range(0, width, 2)))
    if paired:
        columns = list(range(1, width, 2))
        for i in range(0, width, 2):
            if not np.array_equal(data[:, i], data[:, 0]):
                raise MeasureError(f"{path}: scale column {i + 1} differs from column 1")
    else:
        columns = list(range(1, width))
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: the scale decreases")
    return WrData(t=t, v=[data[:, i] for i in columns],
                  names=[names[i] for i in columns] if names is not None else None)


# ---------------------------------------------------------------- helpers

def _signal(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and signal must be 1-D of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError(f"{t.size} samples, too few to measure")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinite values in time or signal")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time decreases")
    return t, v


def _window(t0, t1):
    if not (math.isfinite(t0) and math.isfinite(t1) and t1 > t0):
        raise MeasureError(f"window [{t0}, {t1}] is empty")


def rising_crossings(t, v, level=0.0):
    """Times where v rises through level (v[i] < level <= v[i+1]), interpolated."""
    t, v = _signal(t, v)
    x = v - level
    i = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    return t[i] + (t[i + 1] - t[i]) * (-x[i]) / (x[i + 1] - x[i])


def _extreme(t, v, k, sign):
    """Peak (sign=+1) or trough (sign=-1) through sample k and its neighbours."""
    if k == 0 or k == len(v) - 1:
        return v[k]
    d0, d2 = t[k - 1] - t[k], t[k + 1] - t[k]
    if d0 >= 0 or d2 <= 0:
        return v[k]
    y0, y1, y2 = sign * v[k - 1], sign * v[k], sign * v[k + 1]
    a = ((y2 - y1) / d2 - (y0 - y1) / d0) / (d2 - d0)
    b = (y2 - y1) / d2 - a * d2
    if a >= 0:
        return v[k]
    x = -b / (2 * a)
    if not d0 <= x <= d2:
        return v[k]
    return sign * (y1 - b * b / (4 * a))


def _cycles(t, v, crossings):
    """(mid time, peak-to-peak) of each cycle between consecutive crossings."""
    mids, pps = [], []
    for c0, c1 in zip(crossings[:-1], crossings[1:]):
        lo, hi = np.searchsorted(t, [c0, c1])
        if hi - lo < 2:
            continue        # fewer than two samples inside: not a resolved cycle
        seg = slice(lo, hi)
        k_max = lo + int(np.argmax(v[seg]))
        k_min = lo + int(np.argmin(v[seg]))
        mids.append(0.5 * (c0 + c1))
        pps.append(_extreme(t, v, k_max, +1) - _extreme(t, v, k_min, -1))
    return np.array(mids), np.array(pps)


# ---------------------------------------------------------------- measures

def freq_from_crossings(t, v, t0, t1):
    """Frequency (Hz) of a differential signal from its rising zero crossings in [t0, t1].

    Mean over the whole periods between the first and last crossing inside.
    """
    _window(t0, t1)
    c = rising_crossings(t, v)
    c = c[(c >= t0) & (c <= t1)]
    periods = len(c) - 1
    if periods < MIN_CYCLES:
        raise MeasureError(f"{max(periods, 0)} whole periods in [{t0:g}, {t1:g}] s, "
                           f"need {MIN_CYCLES}")
    return periods / (c[-1] - c[0])


def mean_over(t, v, t0, t1):
    """Time-weighted (trapezoidal) mean of v over the samples inside [t0, t1]."""
    t, v = _signal(t, v)
    _window(t0, t1)
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 samples in [{t0:g}, {t1:g}] s")
    tw, vw = t[inside], v[inside]
    span = tw[-1] - tw[0]
    if span <= 0:
        raise MeasureError(f"no time span in [{t0:g}, {t1:g}] s")
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / span)


def swing_pp(t, v, t0, t1):
    """Mean per-cycle peak-to-peak of v in [t0, t1].

    Cycles run between rising crossings of v through its time-averaged mean over
    the window, so a single-ended node with a DC level is measured too.
    """
    t, v = _signal(t, v)
    _window(t0, t1)
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than 2 samples in [{t0:g}, {t1:g}] s")
    mean = mean_over(t, v, t0, t1)
    c = rising_crossings(t, v, mean)
    c = c[(c >= t0) & (c <= t1)]
    _, pps = _cycles(t, v, c)
    if len(pps) < MIN_CYCLES:
        raise MeasureError(f"{len(pps)} cycles in [{t0:g}, {t1:g}] s, need {MIN_CYCLES}")
    return float(np.mean(pps))


def envelope(t, v, center=0.0):
    """Per-cycle amplitude (half the peak-to-peak) of v, cycled by rising crossings
    of center (0 for a differential signal). Returns (cycle mid times, amplitudes).
    """
    t, v = _signal(t, v)
    mids, pps = _cycles(t, v, rising_crossings(t, v, center))
    return mids, 0.5 * pps


def t90(t, v, t_enable, t_final0, t_final1):
    """Start-up time: from t_enable to where the per-cycle amplitude reaches 90% of
    its mean over [t_final0, t_final1] and stays above it to the end of the data.

    The time is interpolated between the two cycles either side of the last rise
    through the 90% level.
    """
    _window(t_final0, t_final1)
    mids, amp = envelope(t, v)
    final = amp[(mids >= t_final0) & (mids <= t_final1)]
    if len(final) < MIN_CYCLES:
        raise MeasureError(f"{len(final)} cycles in the final window "
                           f"[{t_final0:g}, {t_final1:g}] s, need {MIN_CYCLES}")
    level = T90_FRACTION * float(np.mean(final))
    after = mids >= t_enable
    mids, amp = mids[after], amp[after]
    if len(amp) == 0:
        raise MeasureError(f"no cycles after enable at {t_enable:g} s")
    if amp[-1] < level:
        raise MeasureError(f"amplitude ends at {amp[-1]:g}, below 90% of the final "
                           f"{level / T90_FRACTION:g}: never settles")
    below = np.nonzero(amp < level)[0]
    if len(below) == 0:
        raise MeasureError("amplitude is above 90% from the first cycle after enable: "
                           "start-up not resolved")
    j = below[-1]
    t_cross = mids[j] + (level - amp[j]) / (amp[j + 1] - amp[j]) * (mids[j + 1] - mids[j])
    return float(t_cross - t_enable)


def local_kvco(vtune, f, lo=0.42, hi=1.38):
    """Finite-difference KVCO between consecutive points with lo <= vtune <= hi.

    Points may come in any order; they are sorted by vtune. Returns
    (midpoint vtunes, KVCO in f's unit per volt).
    """
    vtune = np.ravel(np.asarray(vtune, dtype=float))
    f = np.ravel(np.asarray(f, dtype=float))
    if vtune.size == 0 or f.shape != vtune.shape:
        raise MeasureError(f"{vtune.size} tuning points and {f.size} frequencies")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(f))):
        raise MeasureError("NaN or infinite values among tuning points")
    order = np.argsort(vtune, kind="stable")
    vtune, f = vtune[order], f[order]
    eps = 1e-9 * max(1.0, abs(lo), abs(hi))    # a grid point on lo or hi counts as inside
    inside = (vtune >= lo - eps) & (vtune <= hi + eps)
    vtune, f = vtune[inside], f[inside]
    if len(vtune) < 3:
        raise MeasureError(f"{len(vtune)} tuning points in [{lo}, {hi}] V, need 3")
    dv = np.diff(vtune)
    if np.any(dv <= 0):
        raise MeasureError("two tuning points at the same vtune")
    return 0.5 * (vtune[1:] + vtune[:-1]), np.diff(f) / dv


def kvco_ratio(vtune, f, lo=0.42, hi=1.38):
    """Largest |KVCO| over smallest |KVCO| inside [lo, hi]; fails if KVCO changes
    sign or is zero anywhere there (tuning not monotonic).
    """
    _, k = local_kvco(vtune, f, lo, hi)
    if np.all(k > 0) or np.all(k < 0):
        return float(np.max(np.abs(k)) / np.min(np.abs(k)))
    raise MeasureError(f"KVCO changes sign or is zero in [{lo}, {hi}] V: tuning not monotonic")


def _values(values):
    x = np.asarray(list(values), dtype=float)
    if x.size == 0:
        raise MeasureError("no values")
    if np.any(np.isnan(x)):
        raise MeasureError(f"NaN among values {x.tolist()}")
    return x


def worst_min(values):
    """Smallest of values; fails on none or a NaN."""
    return float(np.min(_values(values)))


def worst_max(values):
    """Largest of values; fails on none or a NaN."""
    return float(np.max(_values(values)))


# ---------------------------------------------------------------- describing functions

def fundamental(t, v, f, rel_tol=1e-3):
    """Complex amplitude X of v's component at f, v ~ Re(X exp(j 2 pi f t)) + other harmonics + DC:
    X = (2 / T) * integral of v exp(-j 2 pi f t) dt over the samples (trapezoidal), T their span,
    which must hold a whole number of periods (within rel_tol of one period), so that DC and the
    other harmonics drop out."""
    t, v = _signal(t, v)
    if not (math.isfinite(f) and f > 0):
        raise MeasureError(f"frequency {f} must be a positive number")
    span = t[-1] - t[0]
    periods = span * f
    if periods < 1 - rel_tol or abs(periods - round(periods)) > rel_tol:
        raise MeasureError(f"the samples span {periods:.4f} periods, not a whole number")
    y = v * np.exp(-2j * np.pi * f * t)
    return complex(2 * np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / span)


# ---------------------------------------------------------------- the transient step

def extrapolated(f_coarse, f_fine):
    """Frequency at a zero step from runs at a step h (f_coarse) and h / 2 (f_fine).

    The trapezoidal rule reads an oscillation's frequency low by an error that falls as the
    square of the step (10, 5 and 2.5 ps at tt: design review R-7, docs/records.md), so
    f_0 = f_fine + (f_fine - f_coarse) / 3.
    """
    fc, ff = _pair(f_coarse, f_fine)
    return ff + (ff - fc) / 3


def step_correction(f_coarse, f_fine):
    """k of the correction f (1 + k f^2), from frequencies of the same points at a step h
    (f_coarse) and h / 2 (f_fine): a least-squares fit of (f_0 - f_coarse) / f_coarse = k f^2,
    with f_0 from extrapolated() (the error of the trapezoidal rule, relative to f, grows as
    (w h)^2)."""
    fc = _values(f_coarse)
    ff = _values(f_fine)
    if len(fc) != len(ff):
        raise MeasureError(f"{len(fc)} coarse and {len(ff)} fine frequencies")
    f0 = np.array([extrapolated(a, b) for a, b in zip(fc, ff)])
    rel = (f0 - fc) / fc
    x = fc * fc
    return float(np.sum(rel * x) / np.sum(x * x))


def corrected(f, k):
    """A frequency at the coarse step, corrected: f (1 + k f^2)."""
    if not (math.isfinite(f) and f > 0 and math.isfinite(k)):
        raise MeasureError(f"cannot correct frequency {f} with k {k}")
    return f * (1 + k * f * f)


def _pair(f_coarse, f_fine):
    fc, ff = float(f_coarse), float(f_fine)
    if not (math.isfinite(fc) and math.isfinite(ff) and fc > 0 and ff > 0):
        raise MeasureError(f"frequencies {f_coarse}, {f_fine} must be positive finite numbers")
    if not fc <= ff <= 1.05 * fc:
        raise MeasureError(f"the frequency at the finer step ({ff}) is not a little above the "
                           f"coarse one ({fc}): steps swapped, or not one oscillation")
    return fc, ff
