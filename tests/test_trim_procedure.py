"""Tests of the production trim's walk (titlo.trim.procedure) on made-up parts with known codes.

Each part is linear: its one-sided amplitude A(band, code) = A8 (1 + a (band - 8)) r(code), with
r the product's amplitude law; its detector reads g(27 C) A - 14 mV; its counter reads
f8 + step (band - 8) + kvco (vtune - 0.9) + df (code - 4), quantised as a tester quantises. The
known codes come from the part itself, by brute force over every band and code: the bias code
nearest the target at a band, and a band that is the best of all sixteen at the code trimmed
there.
"""

import random

import pytest

from titlo import trim
from titlo.trim import (NoBandCovers, ReadCounter, ReadDetector, Trimmed, TrimError,
                        format_det_readings, format_freq_readings, parse_log, procedure)

TEMP = 27.0


class Part:
    def __init__(self, a8_mv, a_per_band, f8_mhz, step=-25.0, kvco=230.0, df_per_code=0.0,
                 offset_mv=14.0):
        self.a8, self.a, self.f8 = a8_mv, a_per_band, f8_mhz
        self.step, self.kvco, self.df, self.offset = step, kvco, df_per_code, offset_mv

    def amp(self, band, code):
        return self.a8 * (1 + self.a * (band - 8)) * trim.amp_ratio(code)

    def det(self, band, code):
        return trim.detector_gain(TEMP) * self.amp(band, code) - self.offset

    def freq(self, band, code, vtune):
        return (self.f8 + self.step * (band - 8) + self.kvco * (vtune - 0.9)
                + self.df * (code - 4))

    def code_at(self, band):
        """The bias code whose true amplitude at band is nearest the target."""
        return min(range(8), key=lambda c: (abs(self.amp(band, c) - trim.TARGET_SE_MV), c))

    def best_band(self, code):
        """The best band of all sixteen at a code (every band read)."""
        every = {(b, v): self.freq(b, code, v) for b in range(16) for v in (0.3, 1.5)}
        return trim.band_trim(trim.parse_band_readings(trim.format_band_readings(every))).code

    def known_codes(self):
        """(bias, band) pairs where the code trimmed at a band finds that band best."""
        return {(self.code_at(b), b) for b in range(16) if self.best_band(self.code_at(b)) == b}

    def amp_error_pct(self, code, band):
        return 100 * (self.amp(band, code) - trim.TARGET_SE_MV) / trim.TARGET_SE_MV


def walk(part, seed=None, max_rounds=12):
    """Run the procedure as a tester would; each round's readings appended in the order asked,
    or shuffled with a seed. Returns (answer, log, rounds)."""
    log, rounds = "", []
    for _ in range(max_rounds):
        answer = procedure(parse_log(log), TEMP)
        if isinstance(answer, Trimmed):
            return answer, log, rounds
        rounds.append(answer)
        if isinstance(answer, ReadDetector):
            new = format_det_readings(answer.band, {c: part.det(answer.band, c)
                                                    for c in answer.codes})
        else:
            new = format_freq_readings(answer.bias, {(b, v): part.freq(b, answer.bias, v)
                                                     for b in answer.bands for v in (0.3, 1.5)})
        lines = new.splitlines()
        if seed is not None:
            random.Random(seed + len(rounds)).shuffle(lines)
        log += "\n".join(lines) + "\n"
    raise AssertionError(f"the walk did not end: {rounds}")


def lines_of(log):
    return [ln for ln in log.splitlines() if ln.strip()]


# Made-up parts: typical; the two crossings' kind (slow parts pick low bands, where the amplitude
# is larger; fast parts high bands, where it is smaller), their numbers near those of the whole
# circuit at ss -40 C 1.98 V (code 6 trimmed at band 8, band 4 12% larger) and ff 85 C 1.62 V
# (code 2 at band 8, band 13 14% smaller); a slow part that band 8 puts at the DAC's top code; a
# fast part at band 14.
TYPICAL = Part(300, -0.03, 2441)
SLOW_HIGH_SUPPLY = Part(265, -0.03, 2342)
FAST_LOW_SUPPLY = Part(345, -0.028, 2567)
SLOW_TOP_CODE_AT_8 = Part(230, -0.03, 2342)
FAST_BAND_14 = Part(360, -0.025, 2592)
PARTS = [TYPICAL, SLOW_HIGH_SUPPLY, FAST_LOW_SUPPLY, SLOW_TOP_CODE_AT_8, FAST_BAND_14]


@pytest.mark.parametrize("part", PARTS)
def test_walk_gives_the_known_codes(part):
    answer, _, _ = walk(part)
    known = part.known_codes()
    assert len(known) == 1
    assert {(answer.bias, answer.band)} == known
    assert answer.bias_band == answer.band
    # The estimate of the fit at the trimmed band agrees with the part's amplitude there.
    assert answer.bias_result.amplitude_mv[answer.bias] == pytest.approx(
        part.amp(answer.band, answer.bias), rel=0.01)


def test_known_codes_of_the_parts():
    # Written out, so that a change in the parts or the law shows here first.
    assert [next(iter(p.known_codes())) for p in PARTS] == [(4, 8), (4, 4), (4, 13), (6, 4),
                                                           (4, 14)]


def test_typical_part_needs_one_pass_and_two_rounds():
    answer, _, rounds = walk(TYPICAL)
    assert rounds == [ReadDetector(8, (0, 2, 5, 7)), ReadCounter(4, (7, 8, 9))]
    assert answer.passes == 1


@pytest.mark.parametrize("part, band_8_code, band", [(SLOW_HIGH_SUPPLY, 6, 4),
                                                     (FAST_LOW_SUPPLY, 2, 13)])
def test_bias_is_trimmed_again_at_the_band_the_search_leads_to(part, band_8_code, band):
    # The code trimmed at band 8 misses the target by more than 10% at the part's band (the fault
    # of a trim at band 8 alone); the walk trims again there and lands within half a DAC step and
    # the law's 1 mV quantisation.
    assert part.code_at(8) == band_8_code
    assert abs(part.amp_error_pct(band_8_code, band)) > 10
    answer, _, rounds = walk(part)
    assert (answer.band, answer.bias_band, answer.passes) == (band, band, 2)
    assert ReadDetector(band, (0, 2, 5, 7)) in rounds
    assert abs(part.amp_error_pct(answer.bias, answer.band)) < 5


@pytest.mark.parametrize("part", PARTS)
def test_order_of_readings_does_not_matter(part):
    answer, log, _ = walk(part)
    for seed in (1, 2, 3):
        shuffled, _, _ = walk(part, seed)
        assert (shuffled.bias, shuffled.band, shuffled.passes) == (answer.bias, answer.band,
                                                                   answer.passes)
    lines = lines_of(log)
    for text in ("\n".join(reversed(lines)), "\n".join(sorted(lines))):
        again = procedure(parse_log(text), TEMP)
        assert again == answer


def test_alternating_trims_end_with_the_code_and_the_band_it_picks():
    # Frequency that falls 4 MHz a code: the code trimmed at band 7 finds band 6 best, the code
    # trimmed at band 6 finds band 7 best. The walk ends after three passes with the last pass's
    # code and the band that it picks (best at that code), one band from where it was trimmed.
    part = Part(300, -0.03, 2402, df_per_code=-4.0)
    answer, _, _ = walk(part)
    assert part.known_codes() == set()
    assert answer.passes == 3
    assert abs(answer.band - answer.bias_band) == 1
    assert answer.band == part.best_band(answer.bias)
    assert answer.bias == part.code_at(answer.bias_band)


class RecordedPart:
    """A part that answers from recorded readings (a KeyError for any other)."""
    def __init__(self, det_mv, freq_mhz):
        self.det_mv, self.freq_mhz = det_mv, freq_mhz

    def det(self, band, code):
        return self.det_mv[band][code]

    def freq(self, band, code, vtune):
        return self.freq_mhz[code][(band, vtune)]


# The trim bench's readings at ss_cold in the CI run of commit 70395bf, measured again by
# titlo.tester (bias_steps, band_round) on that run's transients. Every pass there trims code 7:
# band 8's first round predicts band 3, band 3's search reads bands 2 to 4 and picks 4, band 4's
# reads band 5. With the readings of bands 2 to 4 in the log, a search from band 8 on all of
# them predicted band 4, not 3, and the walk refused its own band-3 detector readings.
SS_COLD_70395BF = RecordedPart(
    {8: {0: 71, 2: 85, 5: 114, 7: 126}, 3: {0: 84, 2: 100, 5: 132, 7: 146},
     4: {0: 81, 2: 96, 5: 128, 7: 141}},
    {7: {(9, 0.3): 2180, (8, 0.3): 2200, (7, 0.3): 2223, (9, 1.5): 2426, (8, 1.5): 2452,
         (7, 1.5): 2483, (4, 0.3): 2289, (3, 0.3): 2316, (2, 0.3): 2340, (4, 1.5): 2573,
         (3, 1.5): 2606, (2, 1.5): 2640, (5, 0.3): 2267, (5, 1.5): 2543}})


def test_passes_at_one_code_keep_their_paths():
    answer, log, rounds = walk(SS_COLD_70395BF)
    assert [r.band for r in rounds if isinstance(r, ReadDetector)] == [8, 3, 4]
    assert (answer.bias, answer.band, answer.bias_band, answer.passes) == (7, 4, 4, 3)
    assert procedure(parse_log("\n".join(reversed(lines_of(log)))), TEMP) == answer


@pytest.mark.parametrize("seed", range(4))
def test_every_walk_uses_what_it_asked_for(seed):
    # Made-up parts over the range of the corners (band-8 frequency 2300 to 2600 MHz, amplitude
    # slope -2 to -4% a band, bias codes moving the frequency by up to 4 MHz a code): each walk,
    # driven by its own asks, ends in codes or a refusal, never in a refusal of its own readings.
    rng = random.Random(seed)
    for _ in range(60):
        part = Part(rng.uniform(220, 380), -rng.uniform(0.02, 0.04), rng.uniform(2300, 2600),
                    step=-rng.uniform(20, 30), df_per_code=rng.uniform(-4, 4))
        try:
            answer, log, _ = walk(part)
        except NoBandCovers:
            continue
        except TrimError as e:
            assert "do not settle" in str(e), e
            continue
        assert procedure(parse_log("\n".join(sorted(lines_of(log)))), TEMP) == answer


def test_too_many_passes_fail(monkeypatch):
    monkeypatch.setattr(trim, "MAX_PASSES", 1)
    with pytest.raises(TrimError, match="do not settle in 1 passes"):
        walk(SLOW_HIGH_SUPPLY)


def test_no_band_covers_is_refused_with_the_best_band():
    narrow = Part(300, -0.03, 2441, kvco=50)     # 60 MHz of fine range, short of 83.5
    with pytest.raises(NoBandCovers, match="no band covers") as e:
        walk(narrow)
    assert e.value.bias == 4 and e.value.result.code == 8 and e.value.result.margin_mhz < 0
    assert (e.value.bias_band, e.value.passes) == (8, 1)


def test_no_band_covers_after_a_second_pass_names_that_pass():
    narrow_slow = Part(265, -0.03, 2342, kvco=50)   # band 4's part, 60 MHz of fine range
    with pytest.raises(NoBandCovers) as e:
        walk(narrow_slow)
    assert (e.value.bias_band, e.value.passes) == (e.value.result.code, 2)
    assert e.value.bias == narrow_slow.code_at(e.value.bias_band)


# ---------------------------------------------------------------- missing and garbled readings

def complete_log(part=SLOW_HIGH_SUPPLY):
    return lines_of(walk(part)[1])


def test_missing_detector_reading_fails():
    lines = [ln for ln in complete_log() if not ln.startswith("det 8 5 ")]
    assert len(lines) == len(complete_log()) - 1
    with pytest.raises(TrimError, match=r"band 8: codes \[0, 2, 7\] read.*missing \[5\]"):
        procedure(parse_log("\n".join(lines)), TEMP)


def test_missing_counter_reading_fails():
    lines = [ln for ln in complete_log() if not ln.startswith("freq 4 4 1.5 ")]
    assert len(lines) == len(complete_log()) - 1
    with pytest.raises(TrimError, match="band 4 has no reading at 1.5 V"):
        procedure(parse_log("\n".join(lines)), TEMP)


def test_missing_round_is_asked_for_again():
    # A whole round that is not in the log yet is what the procedure asks for next, never a code.
    lines = [ln for ln in complete_log() if not ln.startswith("det 4 ")]
    answer = procedure(parse_log("\n".join(lines)), TEMP)
    assert answer == ReadDetector(4, (0, 2, 5, 7))


@pytest.mark.parametrize("extra, words", [
    ("det 8 3 150", r"not asked for: \[3\]"),             # a code the procedure does not read
    ("det 11 0 150", "detector readings at band 11"),     # a band where no bias was trimmed
    ("freq 8 1 0.3 2450", "counter readings at code 1"),  # a code that no pass chose
    ("freq 12 4 0.3 2450", "counter readings of band 12 at code 4"),  # a band no search read
])
def test_readings_not_asked_for_fail(extra, words):
    with pytest.raises(TrimError, match=words):
        procedure(parse_log("\n".join(complete_log() + [extra])), TEMP)


@pytest.mark.parametrize("extra, words", [
    ("det 8 5", "expected 4 fields"),
    ("det 8 5 150 1", "expected 4 fields"),
    ("det eight 5 150", "not an integer"),
    ("det 8 5 15.0", "not an integer"),
    ("det 8 5 nan", "not an integer"),
    ("det 8 9 150", "code 9"),
    ("det 16 5 150", "band 16"),
    ("det 8 5 1801", "1801"),
    ("det 8 0 99", "duplicate detector reading of band 8, code 0"),
    ("freq 8 4 0.3", "expected 5 fields"),
    ("freq 8 4 0.9 2400", "neither"),
    ("freq 8 4 low 2400", "not a number"),
    ("freq 8 4 0.3 2.4e3", "not an integer"),
    ("freq 8 8 0.3 2400", "code 8"),
    ("freq -1 4 0.3 2400", "band -1"),
    ("freq 8 4 0.3 999", "999"),
    ("freq 4 4 0.30 2500", "duplicate counter reading of band 4 at 0.3 V, code 4"),
    ("fr 8 4 0.3 2400", "starts with 'det' or 'freq'"),
    ("8 0.3 2400", "starts with 'det' or 'freq'"),
])
def test_garbled_reading_fails_and_is_named(extra, words):
    lines = complete_log() + [extra]
    with pytest.raises(TrimError, match=words) as e:
        procedure(parse_log("\n".join(lines), source="part9.log"), TEMP)
    assert f"part9.log line {len(lines)}: '{extra}'" in str(e.value)


@pytest.mark.parametrize("temp", [float("nan"), 200.0, -100.0])
def test_unusable_test_temperature_fails(temp):
    with pytest.raises(TrimError, match="test temperature"):
        procedure(parse_log(""), temp)
