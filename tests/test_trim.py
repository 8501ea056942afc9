"""Tests of the production trim (titlo.trim) on readings with known codes.

Case files in tests/cases/ say in their first lines how they were made.
"""

import random
import subprocess
import sys
from pathlib import Path

import pytest

from titlo import trim
from titlo.trim import (DAC_UNITS, TrimError, band_trim, dac_ratio,
                        format_bias_readings, parse_band_readings, parse_bias_readings)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
GAIN = 0.93
TARGET_MV = 300.0
# The bias cases below were made with an amplitude proportional to the tail current, (10 + code)
# / 14 (their files say so); they test the fit with that law. The product's own law (a base of
# trim.AMP_LAW_BASE) has its cases at the end.
CURRENT_LAW_BASE = 10


def bias_trim(readings, gain, target_mv):
    return trim.bias_trim(readings, gain, target_mv, law_base=CURRENT_LAW_BASE)


def case(name):
    return (CASES / name).read_text(encoding="utf-8")


def reading_lines(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("#")]


def reorderings(text):
    """The readings as given, reversed, and in three shuffles."""
    lines = reading_lines(text)
    yield "\n".join(lines)
    yield "\n".join(reversed(lines))
    for seed in (11, 12, 13):
        shuffled = lines[:]
        random.Random(seed).shuffle(shuffled)
        yield "\n".join(shuffled)


def bias_text(a4_mv, gain, offset_mv, codes):
    """Readings det = g * A4 * (10 + code) / 14 - b, quantised to 1 mV."""
    return format_bias_readings({c: gain * a4_mv * (10 + c) / 14 - offset_mv for c in codes})


def true_amplitude(a4_mv, code):
    return a4_mv * (10 + code) / 14


# ---------------------------------------------------------------- bias DAC

def test_dac_ratios_are_base_10_plus_binary_over_14():
    assert [dac_ratio(c) for c in range(8)] == pytest.approx([(10 + c) / 14 for c in range(8)])
    assert dac_ratio(4) == 1.0
    steps = [dac_ratio(c + 1) / dac_ratio(c) - 1 for c in range(7)]
    assert max(steps) <= 0.10                       # DR-3: steps at most 10%
    assert dac_ratio(7) / dac_ratio(0) >= 1.2 / 0.8  # span covers +/-20% spread
    assert len(DAC_UNITS) == 8


# ---------------------------------------------------------------- bias trim

@pytest.mark.parametrize("name, a4_mv, offset_mv, code", [
    ("bias_a4_280.txt", 280, 70, 5),
    ("bias_a4_280_three_codes.txt", 280, 85, 5),
    ("bias_a4_320.txt", 320, 62, 3),
])
def test_bias_case_gives_known_code(name, a4_mv, offset_mv, code):
    result = bias_trim(parse_bias_readings(case(name)), GAIN, TARGET_MV)
    assert result.code == code
    for c in range(8):
        assert result.amplitude_mv[c] == pytest.approx(true_amplitude(a4_mv, c), rel=0.01)
    assert result.offset_mv == pytest.approx(offset_mv, abs=2.0)
    assert result.residual_mv < 0.5                 # quantisation only
    assert result.error_pct == pytest.approx(
        100 * (result.amplitude_mv[code] - TARGET_MV) / TARGET_MV)


def test_bias_case_matches_its_recipe():
    recipe = parse_bias_readings(bias_text(280, GAIN, 70, range(8)))
    assert parse_bias_readings(case("bias_a4_280.txt")) == recipe


def test_bias_order_does_not_matter():
    results = [bias_trim(parse_bias_readings(text), GAIN, TARGET_MV)
               for text in reorderings(case("bias_a4_280.txt"))]
    assert {r.code for r in results} == {5}
    for r in results[1:]:
        assert r.amplitude_mv == pytest.approx(results[0].amplitude_mv, rel=1e-12)


@pytest.mark.parametrize("offset_mv", [0, 35, 85, 160, -20])
def test_bias_offset_drops_out(offset_mv):
    result = bias_trim(parse_bias_readings(bias_text(280, GAIN, offset_mv, range(8))),
                       GAIN, TARGET_MV)
    assert result.code == 5
    assert result.amplitude_mv[5] == pytest.approx(300.0, abs=1.0)
    assert result.offset_mv == pytest.approx(offset_mv, abs=1.0)


def test_bias_offset_would_matter_without_the_fit():
    # The same part at two offsets: reading / g alone picks different codes.
    naive = {}
    for offset_mv in (0, 85):
        readings = parse_bias_readings(bias_text(280, GAIN, offset_mv, range(8)))
        naive[offset_mv] = min(readings, key=lambda c: abs(readings[c] / GAIN - TARGET_MV))
        assert bias_trim(readings, GAIN, TARGET_MV).code == 5
    assert naive[0] == 5 and naive[85] != 5


def test_bias_gain_wrong_by_2x_changes_code():
    readings = parse_bias_readings(case("bias_a4_280.txt"))
    right = bias_trim(readings, GAIN, TARGET_MV)
    high = bias_trim(readings, 2 * GAIN, TARGET_MV)
    low = bias_trim(readings, GAIN / 2, TARGET_MV)
    assert right.code == 5
    assert high.code == 7 and low.code == 0
    for c in range(8):
        assert high.amplitude_mv[c] == pytest.approx(right.amplitude_mv[c] / 2)
        assert low.amplitude_mv[c] == pytest.approx(right.amplitude_mv[c] * 2)


def test_bias_target_picks_nearest_both_sides():
    readings = parse_bias_readings(case("bias_a4_280.txt"))     # A(code) = 20 * (10 + code)
    assert bias_trim(readings, GAIN, 285.0).code == 4
    assert bias_trim(readings, GAIN, 315.0).code == 6
    assert bias_trim(readings, GAIN, 1000.0).code == 7
    assert bias_trim(readings, GAIN, 10.0).code == 0


@pytest.mark.parametrize("text, words", [
    ("4 412\n5 430\n", "3 or more codes"),                       # too few codes
    ("", "3 or more codes"),
    ("3 400\n4 412\n4 413\n5 430\n", "line 3"),                  # duplicate code
    ("3 400\n4 412\n4 412\n5 430\n", "duplicate"),
    ("3 400\n4 412 7\n5 430\n", "line 2"),                       # garbled: 3 fields
    ("3 400\n4\n5 430\n", "line 2"),                             # garbled: 1 field
    ("3 400\n4,412\n5 430\n", "line 2"),
    ("3 400\n4 abc\n5 430\n", "not an integer"),                 # non-numeric
    ("3 400\n4 nan\n5 430\n", "not an integer"),
    ("3 400\n4 4.12e2\n5 430\n", "not an integer"),
    ("3 400\n4 412.5\n5 430\n", "not an integer"),               # finer than 1 mV
    ("3 400\nx 412\n5 430\n", "not an integer"),
    ("3 400\n8 412\n5 430\n", "code 8"),                         # out of range
    ("3 400\n-1 412\n5 430\n", "code -1"),
    ("3 400\n4 1801\n5 430\n", "1801"),
    ("3 400\n4 -5\n5 430\n", "-5"),
    ("3 430\n4 412\n5 400\n", "does not rise"),                  # falling with current
])
def test_bias_bad_readings_fail(text, words):
    with pytest.raises(TrimError, match=words):
        bias_trim(parse_bias_readings(text), GAIN, TARGET_MV)


def test_bias_error_names_the_line():
    with pytest.raises(TrimError) as e:
        parse_bias_readings("# comment\n3 400\n\n4 4l2\n5 430\n", source="part7.txt")
    assert "part7.txt line 4: '4 4l2'" in str(e.value)


def test_bias_comments_and_blank_lines_are_allowed():
    text = "# tester A\n\n3 400  # first\n 4 412\n5 430\n"
    assert parse_bias_readings(text) == {3: 400, 4: 412, 5: 430}


@pytest.mark.parametrize("readings", [{3: 400, 4: 412.0, 5: 430}, {3: 400, 4.0: 412, 5: 430},
                                      {3: 400, 9: 412, 5: 430}])
def test_bias_dict_input_is_checked(readings):
    with pytest.raises(TrimError):
        bias_trim(readings, GAIN, TARGET_MV)


@pytest.mark.parametrize("gain, target", [(0, 300), (-0.9, 300), (float("nan"), 300),
                                          (0.9, 0), (0.9, float("inf"))])
def test_bias_bad_parameters_fail(gain, target):
    with pytest.raises(TrimError):
        bias_trim({3: 400, 4: 412, 5: 430}, gain, target)


# ---------------------------------------------------------------- band trim

@pytest.mark.parametrize("name, code, margin, f_low, f_high", [
    ("band_neg_kvco.txt", 11, 26.0, 2374, 2518),
    ("band_pos_kvco.txt", 12, 32.0, 2368, 2524),
])
def test_band_case_gives_known_code_in_any_order(name, code, margin, f_low, f_high):
    for text in reorderings(case(name)):
        result = band_trim(parse_band_readings(text))
        assert result.code == code
        assert result.margin_mhz == margin
        assert (result.f_low_mhz[code], result.f_high_mhz[code]) == (f_low, f_high)
        assert len(result.margins_mhz) == 16


def test_band_negative_kvco_edges_are_min_and_max():
    result = band_trim(parse_band_readings(case("band_neg_kvco.txt")))
    readings = parse_band_readings(case("band_neg_kvco.txt"))
    assert readings[(11, 0.3)] == 2518 and readings[(11, 1.5)] == 2374
    assert result.margins_mhz[10] == 12.0 and result.margins_mhz[12] == 20.5


def test_band_margin_uses_the_smaller_side():
    # band 0: 2390..2490, margin min(10, 6.5); band 1: 2380..2486, min(20, 2.5);
    # band 2: 2395..2500, min(5, 16.5). Each band's pair given both ways round.
    for swap in (False, True):
        pairs = {0: (2390, 2490), 1: (2380, 2486), 2: (2395, 2500)}
        lines = [f"{b} {v} {f}" for b, (lo, hi) in pairs.items()
                 for v, f in zip((1.5, 0.3) if swap else (0.3, 1.5), (lo, hi))]
        for text in ("\n".join(lines), "\n".join(reversed(lines))):
            result = band_trim(parse_band_readings(text), bands=range(3))
            assert result.code == 0 and result.margin_mhz == 6.5
            assert result.margins_mhz == {0: 6.5, 1: 2.5, 2: 5.0}


def test_band_zero_margin_passes():
    result = band_trim(parse_band_readings("5 0.3 2484\n5 1.5 2400\n"), bands=[5])
    assert result.code == 5 and result.margin_mhz == 0.0


def test_band_tie_goes_to_lower_band_in_any_order():
    lines = ["3 0.3 2390", "3 1.5 2494", "4 0.3 2494", "4 1.5 2390"]
    for text in ("\n".join(lines), "\n".join(reversed(lines))):
        assert band_trim(parse_band_readings(text), bands=[3, 4]).code == 3


def test_band_no_cover_fails():
    with pytest.raises(TrimError, match="no band covers"):
        band_trim(parse_band_readings(case("band_no_cover.txt")))


def test_band_missing_pair_fails():
    lines = reading_lines(case("band_neg_kvco.txt"))
    dropped = [line for line in lines if not line.startswith("7 1.5 ")]
    assert len(dropped) == len(lines) - 1
    with pytest.raises(TrimError, match="band 7 has no reading at 1.5 V"):
        band_trim(parse_band_readings("\n".join(dropped)))


def test_band_missing_neighbour_of_the_best_fails():
    # band_neg_kvco's best band is 11; without band 12 the search is incomplete.
    lines = [line for line in reading_lines(case("band_neg_kvco.txt"))
             if not line.startswith("12 ")]
    for text in reorderings("\n".join(lines)):
        with pytest.raises(TrimError, match="neighbour band 12 was not read"):
            band_trim(parse_band_readings(text))


def test_band_missing_band_that_the_search_does_not_need_passes():
    lines = [line for line in reading_lines(case("band_neg_kvco.txt"))
             if not line.startswith(("15 ", "0 ", "3 "))]
    assert band_trim(parse_band_readings("\n".join(lines))).code == 11


def test_band_missing_band_named_in_bands_fails():
    lines = [line for line in reading_lines(case("band_neg_kvco.txt"))
             if not line.startswith("15 ")]
    with pytest.raises(TrimError, match="band 15 has no reading at 0.3 or 1.5 V"):
        band_trim(parse_band_readings("\n".join(lines)), bands=range(16))


def test_band_read_outside_the_bands_trimmed_fails():
    with pytest.raises(TrimError, match="band 9 was read"):
        band_trim(parse_band_readings("5 0.3 2484\n5 1.5 2400\n9 0.3 2484\n"), bands=[5])


@pytest.mark.parametrize("extra, words", [
    ("11 0.3 2518", "duplicate"),             # same reading twice
    ("11 0.30 2519", "duplicate"),             # same key written differently
    ("8 0.3", "expected 3 fields"),            # garbled
    ("8 0.3 2501 7", "expected 3 fields"),
    ("8;0.3;2501", "expected 3 fields"),
    ("eight 0.3 2501", "not an integer"),      # non-numeric
    ("8 0.3 2.5e3", "not an integer"),
    ("8 0.3 nan", "not an integer"),
    ("8 0.3 2501.5", "not an integer"),
    ("8 low 2501", "not a number"),
    ("8 0.9 2501", "neither"),                 # out of range
    ("16 0.3 2501", "band 16"),
    ("-1 0.3 2501", "band -1"),
    ("8 0.3 999", "999"),
    ("8 0.3 5001", "5001"),
])
def test_band_bad_line_fails_and_is_named(extra, words):
    lines = reading_lines(case("band_neg_kvco.txt"))
    lines.append(extra)
    with pytest.raises(TrimError, match=words) as e:
        band_trim(parse_band_readings("\n".join(lines), source="tester.txt"))
    assert f"tester.txt line {len(lines)}: '{extra}'" in str(e.value)


# ---------------------------------------------------------------- CLI

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "titlo.trim", *args], cwd=ROOT,
                          capture_output=True, text=True, check=False)


def typical_log():
    """A typical part's whole log at 27 C: detector readings at band 8 with the product's law
    (A4 = 300 mV, offset 14 mV), band 8 centred (2441.75 MHz at 0.9 V, -25 MHz a band, 230 MHz/V)."""
    g = trim.detector_gain(27)
    det = trim.format_det_readings(8, {c: g * 300 * trim.amp_ratio(c) - 14
                                       for c in trim.BIAS_CODES_READ})
    freq = trim.format_freq_readings(4, {(b, v): 2441.75 - 25 * (b - 8) + 230 * (v - 0.9)
                                         for b in (7, 8, 9) for v in (0.3, 1.5)})
    return det, freq


def test_cli_next_asks_for_the_readings_in_turn(tmp_path):
    det, freq = typical_log()
    log = tmp_path / "log.txt"
    log.write_text("")
    out = run_cli("next", str(log), "--temp", "27")
    assert out.returncode == 0, out.stderr
    assert out.stdout.split("\n")[:4] == ["det 8 0", "det 8 2", "det 8 5", "det 8 7"]
    log.write_text(det)
    out = run_cli("next", str(log), "--temp", "27")
    assert out.stdout.split() == "freq 7 4 0.3 freq 7 4 1.5 freq 8 4 0.3 freq 8 4 1.5 freq 9 4 0.3 freq 9 4 1.5".split()
    log.write_text(det + freq)
    out = run_cli("next", str(log), "--temp", "27")
    assert out.returncode == 0 and out.stdout.strip() == "done"


def test_cli_codes(tmp_path):
    det, freq = typical_log()
    log = tmp_path / "log.txt"
    log.write_text(freq + det)
    out = run_cli("codes", str(log), "--temp", "27")
    assert out.returncode == 0, out.stderr
    assert out.stdout.splitlines()[:3] == ["bias_code = 4", "band_code = 8", "bias_trim_band = 8"]


def test_cli_failure_exits_1_with_error(tmp_path):
    det, freq = typical_log()
    bad = tmp_path / "bad.txt"
    bad.write_text(det + "freq 8 4 0.3 24x1\n")
    out = run_cli("codes", str(bad), "--temp", "27")
    assert out.returncode == 1 and out.stdout == ""
    assert "line 5: 'freq 8 4 0.3 24x1'" in out.stderr
    bad.write_text(det)
    out = run_cli("codes", str(bad), "--temp", "27")
    assert out.returncode == 1 and "readings still wanted: freq 7 4 0.3" in out.stderr
    out = run_cli("next", str(tmp_path / "absent.txt"), "--temp", "27")
    assert out.returncode == 1 and "cannot read" in out.stderr
    out = run_cli("next", str(bad), "--temp", "nan")
    assert out.returncode == 1 and "test temperature" in out.stderr


def test_band_margins_returns_the_best_band_that_band_trim_refuses():
    from titlo import trim
    # every band 2410..2470 MHz: margin min(2400 - 2410, 2470 - 2483.5) = -13.5 MHz for all but
    # band 5, which spans 2405..2480 (margin -5): band_margins names band 5, band_trim refuses.
    readings = {}
    for band in range(16):
        lo, hi = (2405, 2480) if band == 5 else (2410, 2470)
        readings[(band, 0.3)], readings[(band, 1.5)] = hi, lo
    best = trim.band_margins(readings)
    assert best.code == 5 and best.margin_mhz == -5
    with pytest.raises(trim.TrimError, match="band 5"):
        trim.band_trim(readings)


# ---------------------------------------------------------------- the core's amplitude law

def soft_law_text(a4_mv, gain, offset_mv, codes, base):
    """Readings det = g * A4 * (base + code) / (base + 4) - b, quantised to 1 mV."""
    return format_bias_readings({c: gain * a4_mv * (base + c) / (base + 4) - offset_mv
                                 for c in codes})


def test_amp_ratio_is_the_law_and_checks_its_input():
    assert trim.amp_ratio(4) == 1.0
    assert trim.amp_ratio(0, 8.5) == pytest.approx(8.5 / 12.5)
    assert trim.amp_ratio(7, 10) == pytest.approx(dac_ratio(7))
    for bad in (0, -1, float("nan")):
        with pytest.raises(TrimError):
            trim.amp_ratio(4, bad)
    with pytest.raises(TrimError):
        trim.amp_ratio(8)


def test_soft_law_readings_give_the_known_code_with_the_law_and_miss_without_it():
    # A soft law (base 8.5, the whole circuit's at tt with the smaller tail current): A4 = 282.5 mV single-ended, so code 5 gives
    # 282.5 * 13.5 / 12.5 = 305.1 mV (1.7% from 300) and code 4 282.5 (5.8%): the answer is 5.
    text = soft_law_text(282.5, 0.711, 23.8, range(2, 7), 8.5)
    for order in reorderings(text):
        result = trim.bias_trim(parse_bias_readings(order), 0.711, 300.0, law_base=8.5)
        assert result.code == 5
        assert result.amplitude_mv[5] == pytest.approx(305.1, abs=2.0)   # 1 mV quantisation
    # Read with the tail current's law, the same part looks 11% larger and is trimmed to code 3
    # (amplitude 259.9 mV, 13% low): the failure that the law mends.
    wrong = trim.bias_trim(parse_bias_readings(text), 0.711, 300.0, law_base=10)
    assert wrong.code == 3
    assert wrong.amplitude_mv[4] > 1.10 * 282.5


def test_soft_law_offset_still_drops_out():
    codes = [c.code for c in (trim.bias_trim(parse_bias_readings(
        soft_law_text(282.5, 0.711, b, range(2, 7), 8.5)), 0.711, 300.0, law_base=8.5)
        for b in (0, 25, 60, 90))]
    assert codes == [5, 5, 5, 5]


def test_product_law_on_the_whole_circuits_readings_at_tt():
    # The trim bench's detector readings at codes 2 to 6, tt (CI run of the commit with MTD W 3.5):
    # the amplitudes there were 0.5187, 0.5657, 0.6125, 0.6585, 0.7043 V, so code 4 (2.1% from
    # 0.60 V) is right and code 5 (9.8%) is not. The product's law picks 4; the earlier 8.5 picked 5.
    # The readings came from the detector with the 7x7 um CC alone, whose gain at 27 C was 0.711
    # (before failure note 54's divider), so they are read with that gain, not today's.
    text = "2 159\n3 175\n4 191\n5 207\n6 224\n"
    gain_of_these_readings = 0.711
    assert trim.bias_trim(parse_bias_readings(text), gain_of_these_readings, 300.0).code == 4
    assert trim.bias_trim(parse_bias_readings(text), gain_of_these_readings, 300.0,
                          law_base=8.5).code == 5

