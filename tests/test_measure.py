"""Tests of titlo.measure on signals with known answers.

Time points are jittered (fixed seeds) about 25 samples a period, as a transient
step control gives, so peaks fall between samples.
"""

import math

import numpy as np
import pytest

from titlo.measure import (MeasureError, envelope, freq_from_crossings, kvco_ratio,
                           local_kvco, read_wrdata, swing_pp, t90, worst_max, worst_min)

F0 = 2.44e9
A0 = 0.3


def time_points(t_end, f=F0, per_period=25, seed=1):
    rng = np.random.default_rng(seed)
    n = int(t_end * f * per_period * 1.2) + 10
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.6, 1.4, n) / (per_period * f))])
    return t[t <= t_end]


# ---------------------------------------------------------------- frequency and swing

def test_sine_frequency_and_amplitude():
    t = time_points(20e-9)
    v = A0 * np.sin(2 * np.pi * F0 * t + 0.7)
    assert freq_from_crossings(t, v, 2e-9, 19e-9) == pytest.approx(F0, rel=1e-3)
    assert swing_pp(t, v, 2e-9, 19e-9) == pytest.approx(2 * A0, rel=1e-3)
    mids, amp = envelope(t, v)
    inside = (mids > 2e-9) & (mids < 19e-9)
    assert np.mean(amp[inside]) == pytest.approx(A0, rel=1e-3)


def test_square_ish_wave():
    t = time_points(20e-9, seed=2)
    v = 0.4 * np.tanh(4 * np.sin(2 * np.pi * F0 * t)) / np.tanh(4)
    assert freq_from_crossings(t, v, 1e-9, 19e-9) == pytest.approx(F0, rel=1e-3)
    assert swing_pp(t, v, 1e-9, 19e-9) == pytest.approx(0.8, rel=1e-3)


def test_double_frequency_is_told_apart():
    t = time_points(20e-9, f=2 * F0, seed=3)
    f1 = freq_from_crossings(t, A0 * np.sin(2 * np.pi * F0 * t), 1e-9, 19e-9)
    f2 = freq_from_crossings(t, A0 * np.sin(2 * np.pi * 2 * F0 * t), 1e-9, 19e-9)
    assert f1 == pytest.approx(F0, rel=1e-3)
    assert f2 == pytest.approx(2 * F0, rel=1e-3)


def test_frequency_needs_a_differential_signal():
    t = time_points(20e-9)
    v = 1.1 + A0 * np.sin(2 * np.pi * F0 * t)      # single-ended: never crosses zero
    with pytest.raises(MeasureError, match="whole periods"):
        freq_from_crossings(t, v, 1e-9, 19e-9)


@pytest.mark.parametrize("amplitude", [0.25, 0.5])
def test_swing_of_single_ended_sine(amplitude):
    t = time_points(20e-9, seed=4)
    v = 1.1 + amplitude * np.sin(2 * np.pi * F0 * t + 0.2)
    assert swing_pp(t, v, 3e-9, 18e-9) == pytest.approx(2 * amplitude, rel=1e-3)


def test_swing_is_mean_of_unequal_cycles():
    # Rising crossings at k / F0; the window [2, 18] ns holds those of k = 5..43,
    # so cycles k = 5..42. Amplitude 0.2 V up to the crossing k = 30, 0.4 V after:
    # 25 cycles of 0.4 V pp and 13 of 0.8 V pp, mean (25 * 0.4 + 13 * 0.8) / 38.
    t = time_points(20e-9, seed=5)
    a = np.where(t < 30 / F0, 0.2, 0.4)
    v = a * np.sin(2 * np.pi * F0 * t)
    assert swing_pp(t, v, 2e-9, 18e-9) == pytest.approx((25 * 0.4 + 13 * 0.8) / 38, rel=1e-3)


def test_too_few_periods_fail():
    t = time_points(20e-9)
    v = A0 * np.sin(2 * np.pi * F0 * t)
    t1 = 1e-9 + 9.5 / F0                            # 9 whole periods
    with pytest.raises(MeasureError, match="whole periods"):
        freq_from_crossings(t, v, 1e-9, t1)
    with pytest.raises(MeasureError, match="cycles"):
        swing_pp(t, v, 1e-9, t1)
    assert freq_from_crossings(t, v, 1e-9, 1e-9 + 11.5 / F0) == pytest.approx(F0, rel=1e-3)


@pytest.mark.parametrize("fn", [freq_from_crossings, swing_pp])
def test_bad_signals_fail(fn):
    t = time_points(20e-9)
    v = A0 * np.sin(2 * np.pi * F0 * t)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        fn(t, bad, 1e-9, 19e-9)
    with pytest.raises(MeasureError):
        fn(t[:-1], v, 1e-9, 19e-9)                  # unequal lengths
    with pytest.raises(MeasureError):
        fn([], [], 1e-9, 19e-9)                     # empty
    with pytest.raises(MeasureError):
        fn(t[::-1], v, 1e-9, 19e-9)                 # time running backwards
    with pytest.raises(MeasureError, match="empty"):
        fn(t, v, 19e-9, 1e-9)                       # window swapped


# ---------------------------------------------------------------- start-up

def growing(t, t_enable, tau, carrier=F0):
    env = np.where(t > t_enable, A0 * (1 - np.exp(-(t - t_enable) / tau)), 0.0)
    return env * np.sin(2 * np.pi * carrier * t)


@pytest.mark.parametrize("tau", [3e-9, 6e-9])
def test_t90_of_exponential_envelope(tau):
    t = time_points(2e-9 + 12 * tau, seed=6)
    v = growing(t, 2e-9, tau)
    end = t[-1]
    assert t90(t, v, 2e-9, end - 5e-9, end) == pytest.approx(tau * math.log(10), rel=0.01)


def test_t90_takes_the_last_rise_through_90_percent():
    # Envelope up to 100% at 5 ns, down to 70% at 7 ns, back to 100% at 10 ns:
    # the last rise through 90% is at 7 + 3 * 0.2 / 0.3 = 9 ns.
    t = time_points(20e-9, seed=7)
    env = np.interp(t, [0, 1e-9, 5e-9, 7e-9, 10e-9, 20e-9], [0, 0, 1.0, 0.7, 1.0, 1.0])
    v = A0 * env * np.sin(2 * np.pi * F0 * t)
    assert t90(t, v, 1e-9, 14e-9, 20e-9) == pytest.approx(8e-9, rel=0.01)


def test_t90_level_is_90_percent_of_the_mean_final_amplitude():
    # Ramp 0 -> 100% from 1 to 11 ns, then a +/-5% ripple of 2 ns period to 21 ns:
    # the final mean is 100%, and 90% is passed on the ramp at 10 ns (95% of the
    # ripple's peak would be passed at 10.45 ns).
    t = time_points(21e-9, seed=11)
    env = np.where(t < 11e-9, np.clip((t - 1e-9) / 10e-9, 0, 1),
                   1 + 0.05 * np.sin(2 * np.pi * (t - 11e-9) / 2e-9))
    v = A0 * env * np.sin(2 * np.pi * F0 * t)
    assert t90(t, v, 1e-9, 11e-9, 21e-9) == pytest.approx(9e-9, rel=0.01)


def test_t90_never_settling_fails():
    t = time_points(20e-9, seed=8)
    env = np.interp(t, [0, 1e-9, 5e-9, 15e-9, 20e-9], [0, 0, 1.0, 1.0, 0.5])
    v = A0 * env * np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError, match="never settles"):
        t90(t, v, 1e-9, 8e-9, 14e-9)


def test_t90_bad_windows_fail():
    t = time_points(20e-9, seed=9)
    v = growing(t, 2e-9, 3e-9)
    with pytest.raises(MeasureError, match="final window"):
        t90(t, v, 2e-9, 21e-9, 25e-9)               # final window after the data
    with pytest.raises(MeasureError, match="no cycles after enable"):
        t90(t, v, 25e-9, 15e-9, 20e-9)
    steady = A0 * np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError, match="not resolved"):
        t90(t, steady, 2e-9, 15e-9, 20e-9)          # already on at enable
    bad = v.copy()
    bad[-5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        t90(t, bad, 2e-9, 15e-9, 20e-9)


# ---------------------------------------------------------------- KVCO

def quadratic_grid(sign=-1):
    """f = 2500 - 100 V - 40 V^2 MHz (or its mirror) on 0.3..1.5 V in 60 mV steps.

    In [0.42, 1.38] V the finite differences are -(100 + 80 * Vmid) at Vmid
    0.45..1.35 V, so |KVCO| runs 136 to 208 MHz/V: ratio 208 / 136.
    """
    v = 0.3 + 0.06 * np.arange(21)
    f = 2500 + sign * (100 * v + 40 * v ** 2)
    return v, f


QUADRATIC_RATIO = 208 / 136


@pytest.mark.parametrize("sign", [-1, +1])
def test_kvco_ratio_of_quadratic_in_any_order(sign):
    v, f = quadratic_grid(sign)
    rng = np.random.default_rng(10)
    shuffle = rng.permutation(len(v))
    for vv, ff in ((v, f), (v[::-1], f[::-1]), (v[shuffle], f[shuffle])):
        assert kvco_ratio(vv, ff) == pytest.approx(QUADRATIC_RATIO, rel=1e-9)
    mids, k = local_kvco(v[::-1], f[::-1])
    assert mids[0] == pytest.approx(0.45) and mids[-1] == pytest.approx(1.35)
    assert k == pytest.approx(sign * (100 + 80 * mids), rel=1e-9)


def test_kvco_ratio_window():
    v, f = quadratic_grid()
    # window 0.6..1.2 V: midpoints 0.63..1.17, ratio (100 + 93.6) / (100 + 50.4)
    assert kvco_ratio(v, f, lo=0.6, hi=1.2) == pytest.approx(193.6 / 150.4, rel=1e-9)


def test_kvco_sign_change_fails():
    v = np.linspace(0.3, 1.5, 21)
    f = 2450 + 100 * (v - 0.9) ** 2
    for vv, ff in ((v, f), (v[::-1], f[::-1])):
        with pytest.raises(MeasureError, match="not monotonic"):
            kvco_ratio(vv, ff)


def test_kvco_flat_segment_fails():
    v = np.linspace(0.3, 1.5, 21)
    f = 2500 - 120 * v
    f[10] = f[9]
    with pytest.raises(MeasureError, match="not monotonic"):
        kvco_ratio(v, f)


@pytest.mark.parametrize("v, f, words", [
    ([0.3, 0.9, 1.5], [2520, 2450, 2380], "need 3"),            # one point inside
    ([], [], "0 tuning points"),
    ([0.5, 0.9, 1.3], [2520, 2450], "tuning points"),           # unequal lengths
    ([0.5, 0.9, 0.9, 1.3], [2520, 2450, 2451, 2380], "same vtune"),
    ([0.5, 0.9, 1.3], [2520, float("nan"), 2380], "NaN"),
])
def test_kvco_bad_inputs_fail(v, f, words):
    with pytest.raises(MeasureError, match=words):
        kvco_ratio(v, f)


# ---------------------------------------------------------------- worst of corners

def test_worst_min_and_max_in_both_orders():
    values = [2.7, 1.3, 2.1]
    for seq in (values, values[::-1]):
        assert worst_min(seq) == 1.3
        assert worst_max(seq) == 2.7
    assert worst_min(x for x in (5.0, -4.0)) == -4.0


@pytest.mark.parametrize("fn", [worst_min, worst_max])
def test_worst_fails_on_empty_or_nan(fn):
    with pytest.raises(MeasureError, match="no values"):
        fn([])
    for values in ([1.0, float("nan"), 2.0], [float("nan"), 1.0]):
        with pytest.raises(MeasureError, match="NaN"):
            fn(values)


# ---------------------------------------------------------------- wrdata

def write_wrdata(path, t, vectors, singlescale, names=None):
    """A file laid out as ngspice 42's wrdata writes it."""
    columns = []
    head = []
    for i, v in enumerate(vectors):
        if singlescale and i == 0:
            columns += [t, v]
            head += ["time", names[i] if names else ""]
        elif singlescale:
            columns.append(v)
            head.append(names[i] if names else "")
        else:
            columns += [t, v]
            head += ["time", names[i] if names else ""]
    lines = []
    if names:
        lines.append("".join(f" {n:<15s}" for n in head))
    for row in np.column_stack(columns):
        lines.append("".join(f"{x: .8e} " for x in row))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("singlescale", [False, True])
@pytest.mark.parametrize("names", [None, ["v(outp)", "v(outn)", "v(ct)"]])
def test_read_wrdata_layouts(tmp_path, singlescale, names):
    t = time_points(10e-9)
    vp = 1.0 + 0.15 * np.sin(2 * np.pi * F0 * t)
    vn = 1.0 - 0.15 * np.sin(2 * np.pi * F0 * t)
    ct = np.full_like(t, 1.2)
    path = tmp_path / "w.txt"
    write_wrdata(path, t, [vp, vn, ct], singlescale, names)
    data = read_wrdata(path)
    assert data.names == names
    assert len(data.v) == 3
    assert data.t == pytest.approx(t, rel=1e-7)
    assert data.v[0] == pytest.approx(vp, rel=1e-7)
    assert data.v[1] == pytest.approx(vn, rel=1e-7)
    assert data.v[2] == pytest.approx(ct, rel=1e-7)
    diff = data.v[0] - data.v[1]
    assert freq_from_crossings(data.t, diff, 1e-9, 9e-9) == pytest.approx(F0, rel=1e-3)


def test_read_wrdata_one_vector(tmp_path):
    t = time_points(2e-9)
    path = tmp_path / "w.txt"
    write_wrdata(path, t, [np.sin(t * 1e9)], singlescale=False)
    data = read_wrdata(path)
    assert len(data.v) == 1 and data.names is None


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time            v(a)           \n", "no data rows"),
    (" 0.0e+00  1.0e+00 \n 1.0e-10  abc \n", "non-numeric"),
    (" 0.0e+00  1.0e+00 \n 1.0e-10 \n", "columns"),
    (" 0.0e+00  1.0e+00 \n 1.0e-10  nan \n", "NaN"),
    (" 0.0e+00 \n 1.0e-10 \n", "column"),
    (" 1.0e-10  1.0e+00 \n 0.0e+00  2.0e+00 \n", "decreases"),
    (" time  v(a)  time  v(b) \n 0.0e+00  1.0  1.0e-12  2.0 \n", "differs"),
])
def test_read_wrdata_bad_files_fail(tmp_path, text, words):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        read_wrdata(path)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")
