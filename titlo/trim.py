"""Titlo production trim: the tester's procedure.

The procedure sets the bias code from detector readings, then the band code from counter
readings, as one walk over a tester log: procedure() reads the log so far and answers with the
readings to take next (ReadDetector, ReadCounter) or with the trimmed codes (Trimmed). The tester
takes what is asked, adds it to the log and asks again.

Step 1, bias trim: detector readings det = det_p - det_n (integer mV) at bias codes 0, 2, 5 and 7
(the DAC's span), at band 8 and 0.9 V. The detector reads

    det(code) = g * A(code) - b,      A(code) = A4 * r(code)

with g the detector's nominal gain at the test temperature, r the core's known amplitude ratios
over the DAC and b an offset that drifts with temperature (DR-8). A least-squares line
det = s * r + k over the codes read gives s = g * A4; b drops out. A(code) = s * r(code) / g, and
the code whose A is nearest the target amplitude is chosen. The amplitude ratios are not quite
the tail current's (10 + code) / 14: the pair switches softly at this amplitude, and about one DAC
unit of tail current gives no fundamental, so r(code) = (AMP_LAW_BASE + code) / (AMP_LAW_BASE + 4),
characterised on the whole circuit like the detector's gain.

Step 2, band trim: counter readings (integer MHz) at vtune 0.3 V and 1.5 V at the bias code of
step 1, keyed by (band, vtune). A band's f_low and f_high are the min and max of its two readings,
whatever the order or the sign of KVCO (DR-6); its margin is min(2400 - f_low, f_high - 2483.5).
As a synthesizer's band calibration does, the tester reads only the bands that the search needs
(band_next): band 8 and its neighbours first, then the band predicted from what was read and its
two neighbours, then any neighbour of the best band read that is still unread. Each added code
adds capacitance, so both edges fall with the band code: the margin rises to one peak and falls
again, and a band whose neighbours were both read and are no better is the best of all sixteen.
The trim picks the best band read and fails if one of its neighbours was not read.

Passes: the core's amplitude at one bias code depends on the band (each bank unit adds its
switch's loss, and each band runs at its own frequency; at the crossings the trimmed band's
detector readings differ from band 8's by 12 to 15%: make trimcrossings). A bias code trimmed at
band 8 is therefore right only for a part whose band is 8. When the band search at a code leads
away from the band at which that code was trimmed, the walk trims the bias again at the band the
search leads to (the band it predicts once a round is read, or the band it picks), and searches
again at the new code from there. It ends when the search at a code picks the band at which that
code was trimmed (see procedure() for the one other ending), so the bias code is always trimmed
from detector readings, and the band code from counter readings at that bias code. Two passes
may trim the same code; each pass's search then takes, of the counter readings at that code,
only those that its own rounds ask for, so that a longer log walks the path of the shorter one it
grew from.

When to trim: the tail current, hence the amplitude, follows the supply and temperature. The
specification's after-trim rows hold with the codes (the bias code above all) trimmed at the
supply and temperature of use; codes held from a trim at other conditions are not covered by
them.

The tester log, one reading a line, '#' starts a comment, any order:
    det  BAND CODE DET_MV            detector at 0.9 V       e.g.  det 8 4 171
    freq BAND CODE VTUNE_V FREQ_MHZ  counter at 0.3 or 1.5 V e.g.  freq 8 4 0.3 2501

Any duplicate, garbled, non-numeric or out-of-range reading, a reading that the procedure did not
ask for, an incomplete set of detector readings, or a best band margin below zero raises
TrimError with a message naming the bad line or reading.

Command line: `python3 -m titlo.trim next LOG --temp T` prints the readings to take next, one a
line ('det 8 0', 'freq 7 4 0.3'), or 'done'; `python3 -m titlo.trim codes LOG --temp T` prints
the trimmed codes, and fails while readings are still wanted.
"""

import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass

# Bias DAC: a base segment of 10 units plus binary segments of 1, 2 and 4 units,
# I(code) = I4 * (10 + code) / 14. Code 4 is the target current at tt; a step is
# 1/14 = 7% of it (half-step 3.6%), and codes 0..7 span 17/10 = 1.7x, more than the
# +/-20% untrimmed spread of I_ref * Rp (architecture section 5, DR-3).
DAC_UNITS = (10, 11, 12, 13, 14, 15, 16, 17)
DAC_CODE_TARGET = 4
MIN_BIAS_CODES = 3
# The detector readings that the procedure takes at a band: the DAC's whole span, two codes from
# each end (the corners trim from code 0 to 7; three neighbouring codes gave the fit too short a
# lever against the 1 mV readings: failure note 78).
BIAS_CODES_READ = (0, 2, 5, 7)
# The amplitude wanted: 0.60 V peak differential is 0.30 V on one side, in the detector's terms
# (its gain refers to one side's peak).
TARGET_SE_MV = 300.0
# Bias trims of one walk at most, each at its own band (a part needs one at tt, two at the corners).
MAX_PASSES = 4

# The core's amplitude over the DAC code, A(code) = A4 (AMP_LAW_BASE + code) / (AMP_LAW_BASE + 4):
# the amplitudes that the trim bench reads at codes 2 to 6 at tt fit this law with a base of 9.19
# (0.5187 to 0.7043 V; CI run of the commit with MTD W 3.5), where the tail current's own law has 10
# (failure note 41; 8.4 to 8.6 with the smaller tail current before it).
AMP_LAW_BASE = 9.2

# The detector's nominal gain (reading per volt of single-ended tank amplitude), from the block
# bench of titlo_det (benches/blocks/det_step.sp; `signoff sim records/titlo.records.toml det_step`
# on the detector with the 4 : 1 capacitive divider on its gates, failure note 54): 0.5421 at tt
# (27 C), 0.5585 at ss_cold (-40 C), 0.5236 at ff_hot (85 C). The slope is the least-squares one of
# a line through the tt point over the other two, -5.10e-4 of g(27 C) per kelvin (the line gives
# 0.5606 and 0.5261 there, 0.4% and 0.5% above the readings); the corners carry their process and
# MIM corners with their temperatures. With the 7x7 um CC alone it was 0.711 and -3.7e-4. The
# tester knows the test temperature, so the trim uses g(T); the offset b is not used at all (it
# drops out of the fit).
DETECTOR_GAIN_27C = 0.542
DETECTOR_GAIN_TC_PER_K = -5.1e-4

N_BANDS = 16
BAND_START = 8               # the search's first band: mid code
BAND_STEP_NOMINAL_MHZ = -22  # f(band + 1) - f(band), nominal: used only to predict the next bands
BAND_F_MID_MHZ = 2441.75     # a band centred here has equal margins at both ends
VTUNE_LOW_V = 0.3
VTUNE_HIGH_V = 1.5
BAND_F_LOW_MHZ = 2400.0
BAND_F_HIGH_MHZ = 2483.5

# Plausibility limits of a tester reading.
DET_MIN_MV = 0
DET_MAX_MV = 1800
FREQ_MIN_MHZ = 1000
FREQ_MAX_MHZ = 5000

_INTEGER = re.compile(r"[+-]?\d+")
_DECIMAL = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)")


class TrimError(ValueError):
    """A trim that cannot give a trustworthy code."""


def _is_int(x):
    return isinstance(x, numbers.Integral) and not isinstance(x, bool)


def detector_gain(temp_c):
    """The detector's nominal gain g at a test temperature (C)."""
    if not (isinstance(temp_c, numbers.Real) and math.isfinite(temp_c) and -60 <= temp_c <= 150):
        raise TrimError(f"test temperature {temp_c!r} C is not usable")
    return DETECTOR_GAIN_27C * (1 + DETECTOR_GAIN_TC_PER_K * (temp_c - 27))


def dac_ratio(code):
    """I(code) / I(4) of the bias DAC."""
    return DAC_UNITS[code] / DAC_UNITS[DAC_CODE_TARGET]


def amp_ratio(code, law_base=AMP_LAW_BASE):
    """A(code) / A(4) of the core: the amplitude law over the DAC code."""
    if not (isinstance(law_base, numbers.Real) and math.isfinite(law_base) and law_base > 0):
        raise TrimError(f"amplitude law base {law_base!r} must be a positive number")
    if not _is_int(code) or not 0 <= code < len(DAC_UNITS):
        raise TrimError(f"code {code} outside 0..{len(DAC_UNITS) - 1}")
    return (law_base + code) / (law_base + DAC_CODE_TARGET)


@dataclass(frozen=True)
class BiasTrim:
    code: int             # chosen bias code
    amplitude_mv: dict    # estimated amplitude at every code 0..7, mV
    residual_mv: float    # RMS residual of the fit, mV
    offset_mv: float      # fitted detector offset b, mV
    error_pct: float      # (A(code) - target) / target, %


@dataclass(frozen=True)
class BandTrim:
    code: int             # chosen band code
    margin_mhz: float     # its margin, MHz
    margins_mhz: dict     # margin of every band read, MHz
    f_low_mhz: dict       # min of each band's two readings, MHz
    f_high_mhz: dict      # max of each band's two readings, MHz


# ---------------------------------------------------------------- parsing

def _lines(text, source):
    """Yield (where, fields) for each reading line of a tester file."""
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if line:
            yield f"{source} line {number}: '{raw.strip()}'", line.split()


def _fields(text, source, n_fields, what):
    """Yield (where, fields) for each reading line of a tester file, of n_fields fields each."""
    for where, fields in _lines(text, source):
        if len(fields) != n_fields:
            raise TrimError(f"{where}: expected {n_fields} fields ({what}), got {len(fields)}")
        yield where, fields


def _integer(token, name, where):
    if not _INTEGER.fullmatch(token):
        raise TrimError(f"{where}: {name} '{token}' is not an integer")
    return int(token)


def _vtune(token, where):
    if not _DECIMAL.fullmatch(token):
        raise TrimError(f"{where}: vtune '{token}' is not a number")
    value = float(token)
    for vtune in (VTUNE_LOW_V, VTUNE_HIGH_V):
        if abs(value - vtune) < 1e-6:
            return vtune
    raise TrimError(f"{where}: vtune {token} V is neither {VTUNE_LOW_V} nor {VTUNE_HIGH_V}")


def _check_code(code, where):
    if not _is_int(code) or not 0 <= code < len(DAC_UNITS):
        raise TrimError(f"{where}: code {code} outside 0..{len(DAC_UNITS) - 1}")


def _check_bias(code, det_mv, where):
    _check_code(code, where)
    if not _is_int(det_mv) or not DET_MIN_MV <= det_mv <= DET_MAX_MV:
        raise TrimError(f"{where}: det {det_mv} mV is not an integer in {DET_MIN_MV}..{DET_MAX_MV}")


def _check_band(band, vtune, freq_mhz, where):
    if not _is_int(band) or not 0 <= band < N_BANDS:
        raise TrimError(f"{where}: band {band} outside 0..{N_BANDS - 1}")
    if vtune not in (VTUNE_LOW_V, VTUNE_HIGH_V):
        raise TrimError(f"{where}: vtune {vtune} V is neither {VTUNE_LOW_V} nor {VTUNE_HIGH_V}")
    if not _is_int(freq_mhz) or not FREQ_MIN_MHZ <= freq_mhz <= FREQ_MAX_MHZ:
        raise TrimError(
            f"{where}: frequency {freq_mhz} MHz is not an integer in {FREQ_MIN_MHZ}..{FREQ_MAX_MHZ}")


def parse_bias_readings(text, source="bias readings"):
    """Tester text 'code det_mV' lines -> {code: det_mV}."""
    readings = {}
    for where, (code_s, det_s) in _fields(text, source, 2, "code det_mV"):
        code = _integer(code_s, "code", where)
        det = _integer(det_s, "det_mV", where)
        _check_bias(code, det, where)
        if code in readings:
            raise TrimError(f"{where}: duplicate reading of code {code}")
        readings[code] = det
    return readings


def parse_band_readings(text, source="band readings"):
    """Tester text 'band vtune_V freq_MHz' lines -> {(band, vtune): freq_MHz}."""
    readings = {}
    for where, (band_s, vtune_s, freq_s) in _fields(text, source, 3, "band vtune_V freq_MHz"):
        band = _integer(band_s, "band", where)
        vtune = _vtune(vtune_s, where)
        freq = _integer(freq_s, "freq_MHz", where)
        _check_band(band, vtune, freq, where)
        if (band, vtune) in readings:
            raise TrimError(f"{where}: duplicate reading of band {band} at {vtune} V")
        readings[(band, vtune)] = freq
    return readings


def _tester_round(value):
    """Round half up to the tester's integer quantum."""
    if not math.isfinite(value):
        raise TrimError(f"reading {value} is not a finite number")
    return math.floor(value + 0.5)


def format_bias_readings(det_mv):
    """{code: det in mV (float)} -> tester text, quantised to 1 mV."""
    return "".join(f"{code} {_tester_round(det)}\n" for code, det in det_mv.items())


def format_band_readings(freq_mhz):
    """{(band, vtune): frequency in MHz (float)} -> tester text, quantised to 1 MHz."""
    return "".join(f"{band} {vtune} {_tester_round(f)}\n" for (band, vtune), f in freq_mhz.items())


# ---------------------------------------------------------------- trims

def bias_trim(readings, gain, target_mv, law_base=AMP_LAW_BASE):
    """Bias code from {code: det_mV} readings at 3 or more codes.

    gain is the detector's nominal d(det)/dA, target_mv the amplitude wanted, in
    the same terms as gain (0.60 V peak differential for the product, or 0.30 V if
    gain refers to one side's peak); law_base the amplitude law's base (amp_ratio).
    Ties go to the lower code.
    """
    if not (math.isfinite(gain) and gain > 0):
        raise TrimError(f"detector gain {gain} must be a positive number")
    if not (math.isfinite(target_mv) and target_mv > 0):
        raise TrimError(f"target amplitude {target_mv} mV must be a positive number")
    for code, det in readings.items():
        _check_bias(code, det, f"code {code}")
    if len(readings) < MIN_BIAS_CODES:
        raise TrimError(f"bias trim needs readings at {MIN_BIAS_CODES} or more codes, "
                        f"got {len(readings)} (codes {sorted(readings)})")

    codes = sorted(readings)
    r = [amp_ratio(c, law_base) for c in codes]
    det = [float(readings[c]) for c in codes]
    n = len(codes)
    r_mean = sum(r) / n
    det_mean = sum(det) / n
    sxx = sum((x - r_mean) ** 2 for x in r)
    sxy = sum((x - r_mean) * (y - det_mean) for x, y in zip(r, det))
    slope = sxy / sxx                      # g * A4, mV
    intercept = det_mean - slope * r_mean  # -b, mV
    if slope <= 0:
        raise TrimError(f"detector reading does not rise with bias code (codes {codes}, "
                        f"readings {[readings[c] for c in codes]} mV)")
    residual = math.sqrt(sum((y - slope * x - intercept) ** 2 for x, y in zip(r, det)) / n)

    amplitude = {c: slope * amp_ratio(c, law_base) / gain for c in range(len(DAC_UNITS))}
    code = min(amplitude, key=lambda c: (abs(amplitude[c] - target_mv), c))
    return BiasTrim(code=code, amplitude_mv=amplitude, residual_mv=residual,
                    offset_mv=-intercept,
                    error_pct=100.0 * (amplitude[code] - target_mv) / target_mv)


def band_trim(readings, bands=None):
    """Band code from {(band, vtune): freq_MHz}: both vtunes of every band in bands (default:
    every band read), and both neighbours of the best band read among bands (default: the
    codes 0..15).

    Ties go to the lower band code. A best margin below zero fails: no band covers.
    """
    result = band_margins(readings, bands)
    code = result.code
    searched = range(N_BANDS) if bands is None else set(bands)
    unread = [b for b in (code - 1, code + 1) if b in searched and b not in result.margins_mhz]
    if unread:
        raise TrimError(f"band search incomplete: the best band read is {code}, but its "
                        f"neighbour band {unread[0]} was not read")
    if result.margin_mhz < 0:
        raise TrimError(f"no band covers {BAND_F_LOW_MHZ:g}..{BAND_F_HIGH_MHZ:g} MHz over "
                        f"{VTUNE_LOW_V}..{VTUNE_HIGH_V} V: best is band {code}, "
                        f"{result.f_low_mhz[code]}..{result.f_high_mhz[code]} MHz, "
                        f"margin {result.margin_mhz:g} MHz")
    return result


def band_margins(readings, bands=None):
    """Every band's margin and the best band, as band_trim, but a best margin below zero is
    returned rather than refused (for a bench that reports how far a part misses)."""
    for (band, vtune), freq in readings.items():
        _check_band(band, vtune, freq, f"band {band} at {vtune} V")
    read = sorted({band for band, _ in readings})
    bands = read if bands is None else sorted(set(bands))
    for band in read:
        if band not in bands:
            raise TrimError(f"band {band} was read but is not among the bands trimmed {bands}")
    margins, f_low, f_high = {}, {}, {}
    for band in bands:
        missing = [v for v in (VTUNE_LOW_V, VTUNE_HIGH_V) if (band, v) not in readings]
        if missing:
            raise TrimError(f"band {band} has no reading at {' or '.join(map(str, missing))} V")
        pair = (readings[(band, VTUNE_LOW_V)], readings[(band, VTUNE_HIGH_V)])
        f_low[band], f_high[band] = min(pair), max(pair)
        margins[band] = min(BAND_F_LOW_MHZ - f_low[band], f_high[band] - BAND_F_HIGH_MHZ)
    if not margins:
        raise TrimError("no bands to trim")
    code = max(margins, key=lambda b: (margins[b], -b))
    return BandTrim(code=code, margin_mhz=margins[code], margins_mhz=margins,
                    f_low_mhz=f_low, f_high_mhz=f_high)


def band_step_mhz(result):
    """f(band + 1) - f(band) from the band centres read: a least-squares slope over two or
    more bands, else the nominal step. It must be negative (each code adds capacitance)."""
    bands = sorted(result.margins_mhz)
    if len(bands) < 2:
        return float(BAND_STEP_NOMINAL_MHZ)
    centre = {b: (result.f_low_mhz[b] + result.f_high_mhz[b]) / 2 for b in bands}
    b_mean = sum(bands) / len(bands)
    c_mean = sum(centre.values()) / len(bands)
    slope = (sum((b - b_mean) * (centre[b] - c_mean) for b in bands)
             / sum((b - b_mean) ** 2 for b in bands))
    if not slope < 0:
        raise TrimError(f"frequency does not fall with the band code (bands {bands}, "
                        f"centres {[centre[b] for b in bands]} MHz)")
    return slope


def band_predicted(readings):
    """The band whose centre the readings put nearest BAND_F_MID_MHZ: the best band read, moved by
    the distance of its centre from BAND_F_MID_MHZ over the band step measured (or the nominal
    one), within the code range."""
    result = band_margins(readings)
    best = result.code
    centre = (result.f_low_mhz[best] + result.f_high_mhz[best]) / 2
    predicted = best + round((BAND_F_MID_MHZ - centre) / band_step_mhz(result))
    return min(N_BANDS - 1, max(0, predicted))


def band_next(readings, start=BAND_START):
    """The bands that the band search reads next, given the readings so far; [] when done.

    Nothing read: the start band (BAND_START unless given) and its two neighbours (a typical part
    ends at BAND_START, and the step between bands is measured from the first round on). Done once the best band read has both neighbours read (or is
    at an end of the code range). Otherwise the band predicted from the best band read (its
    centre brought to BAND_F_MID_MHZ at the step measured, or the nominal one) and its two
    neighbours, those not read yet; if all three were read, the best band's unread
    neighbours. Every band returned is to be read at both 0.3 and 1.5 V."""
    if not readings:
        if not _is_int(start) or not 0 <= start < N_BANDS:
            raise TrimError(f"start band {start!r} outside 0..{N_BANDS - 1}")
        return [b for b in (start - 1, start, start + 1) if 0 <= b < N_BANDS]
    result = band_margins(readings)
    best = result.code
    read = set(result.margins_mhz)
    unread_neighbours = [b for b in (best - 1, best + 1) if 0 <= b < N_BANDS and b not in read]
    if not unread_neighbours:
        return []
    predicted = band_predicted(readings)
    wanted = [b for b in (predicted - 1, predicted, predicted + 1)
              if 0 <= b < N_BANDS and b not in read]
    return wanted or unread_neighbours


# ---------------------------------------------------------------- the procedure

@dataclass(frozen=True)
class Readings:
    """A tester log: det {band: {code: det_mV}} at 0.9 V, freq {code: {(band, vtune): MHz}}."""
    det: dict
    freq: dict


@dataclass(frozen=True)
class ReadDetector:
    """Next: the detector at these bias codes, at this band and 0.9 V."""
    band: int
    codes: tuple

    def lines(self):
        return [f"det {self.band} {c}" for c in self.codes]


@dataclass(frozen=True)
class ReadCounter:
    """Next: the counter at these bands, each at 0.3 and 1.5 V, at this bias code."""
    bias: int
    bands: tuple

    def lines(self):
        return [f"freq {b} {self.bias} {v}" for b in self.bands for v in (VTUNE_LOW_V, VTUNE_HIGH_V)]


@dataclass(frozen=True)
class Trimmed:
    """The trimmed codes, and the trims that gave them."""
    bias: int             # bias code
    band: int             # band code
    bias_band: int        # the band at which the bias code was trimmed
    bias_result: BiasTrim  # that bias trim
    band_result: BandTrim  # the band trim at the bias code
    passes: int           # bias trims made (each at its own band)


class NoBandCovers(TrimError):
    """The band search ended and no band read covers the band: the part is refused. bias is the
    code it was read at, bias_band the band at which that code was trimmed, passes the bias trims
    made, result the band margins (its best band and by how much it misses)."""

    def __init__(self, message, bias, bias_band, passes, result):
        super().__init__(message)
        self.bias = bias
        self.bias_band = bias_band
        self.passes = passes
        self.result = result


def parse_log(text, source="tester log"):
    """Tester log text -> Readings (the format in the module's description)."""
    det, freq = {}, {}
    for where, fields in _lines(text, source):
        if fields[0] == "det":
            if len(fields) != 4:
                raise TrimError(f"{where}: expected 4 fields (det BAND CODE DET_MV), got {len(fields)}")
            band = _integer(fields[1], "band", where)
            code = _integer(fields[2], "code", where)
            det_mv = _integer(fields[3], "det_mV", where)
            if not 0 <= band < N_BANDS:
                raise TrimError(f"{where}: band {band} outside 0..{N_BANDS - 1}")
            _check_bias(code, det_mv, where)
            if code in det.get(band, {}):
                raise TrimError(f"{where}: duplicate detector reading of band {band}, code {code}")
            det.setdefault(band, {})[code] = det_mv
        elif fields[0] == "freq":
            if len(fields) != 5:
                raise TrimError(f"{where}: expected 5 fields (freq BAND CODE VTUNE_V FREQ_MHZ), "
                                f"got {len(fields)}")
            band = _integer(fields[1], "band", where)
            code = _integer(fields[2], "code", where)
            vtune = _vtune(fields[3], where)
            freq_mhz = _integer(fields[4], "freq_MHz", where)
            _check_code(code, where)
            _check_band(band, vtune, freq_mhz, where)
            if (band, vtune) in freq.get(code, {}):
                raise TrimError(f"{where}: duplicate counter reading of band {band} at {vtune} V, "
                                f"code {code}")
            freq.setdefault(code, {})[(band, vtune)] = freq_mhz
        else:
            raise TrimError(f"{where}: a reading starts with 'det' or 'freq', not '{fields[0]}'")
    return Readings(det=det, freq=freq)


def format_det_readings(band, det_mv):
    """{code: det in mV (float)} at a band -> tester log lines, quantised to 1 mV."""
    return "".join(f"det {band} {code} {_tester_round(d)}\n" for code, d in det_mv.items())


def format_freq_readings(code, freq_mhz):
    """{(band, vtune): MHz (float)} at a bias code -> tester log lines, quantised to 1 MHz."""
    return "".join(f"freq {band} {code} {vtune} {_tester_round(f)}\n"
                   for (band, vtune), f in freq_mhz.items())


def _detector_set(readings, band):
    """The detector readings at a band: None if none was taken, else all of BIAS_CODES_READ."""
    det = readings.det.get(band)
    if not det:
        return None
    missing = [c for c in BIAS_CODES_READ if c not in det]
    extra = sorted(c for c in det if c not in BIAS_CODES_READ)
    if missing or extra:
        raise TrimError(f"detector readings at band {band}: codes {sorted(det)} read, the procedure "
                        f"reads {list(BIAS_CODES_READ)}"
                        + (f" (missing {missing})" if missing else "")
                        + (f" (not asked for: {extra})" if extra else ""))
    return det


def _not_asked(readings, bands, used):
    """Refuse readings outside the walk: detector readings at a band where no bias trim was made,
    counter readings at a code that no bias trim chose, or of a band that no search at its code
    read (used: code -> the (band, vtune) readings that the passes' searches took)."""
    det = sorted(b for b in readings.det if b not in bands)
    freq = sorted(c for c in readings.freq if c not in used)
    stray = sorted({(c, b) for c, keys in readings.freq.items() if c in used
                    for (b, v) in keys if (b, v) not in used[c]})
    if det or freq or stray:
        raise TrimError("readings the procedure did not ask for:"
                        + (f" detector readings at band {', '.join(map(str, det))}" if det else "")
                        + (f" counter readings at code {', '.join(map(str, freq))}" if freq else "")
                        + "".join(f" counter readings of band {b} at code {c}" for c, b in stray))


def procedure(readings, temp_c, target_mv=TARGET_SE_MV, law_base=AMP_LAW_BASE):
    """The production trim on a tester log (Readings): the readings to take next (ReadDetector or
    ReadCounter), or the trimmed codes (Trimmed).

    A pass trims the bias code from the detector readings at one band (band 8 first), then
    searches the band code from the counter readings at that code, starting at that band. The
    core's amplitude at one code depends on the band (each band unit adds its switch's loss, and a
    band runs at its own frequency: 12 to 15% over four to six bands at the crossings), so a pass
    whose search leads to another band ends there, and the next pass trims the bias again at that
    band: at the band its search predicts once a round is read, or at the band it picks. The codes are those of a pass whose search picks its own
    band. A pass whose search picks a band that an earlier pass trimmed at (the two trims lead
    each to the other's band) also ends the walk, with its code and the band it picks: its
    amplitude then carries that band's move from the band it was trimmed at. A pass's search
    takes only the counter readings that its own rounds ask for (_pass_search), so that readings
    taken for a later pass at the same code do not move it. At most MAX_PASSES passes. temp_c is
    the test temperature (the detector's gain g(T)), target_mv the amplitude wanted in the
    detector's terms. A search that ends with no band covering raises NoBandCovers."""
    gain = detector_gain(temp_c)
    trims = {}                 # band -> BiasTrim, one a pass
    used = {}                  # code -> the counter readings its passes' searches took
    band_at = BAND_START
    while True:
        det = _detector_set(readings, band_at)
        if det is None:
            return ReadDetector(band_at, BIAS_CODES_READ)
        bias = bias_trim(det, gain, target_mv, law_base)
        trims[band_at] = bias
        step, value, own = _pass_search(readings.freq.get(bias.code, {}), band_at, trims)
        used.setdefault(bias.code, set()).update(own)
        if step == "read":
            return ReadCounter(bias.code, tuple(value))
        if step == "jump":
            band_at = _next_pass(trims, value)
            continue
        counts = value
        best = band_margins(counts)
        if best.margin_mhz < 0:
            _not_asked(readings, set(trims), used)
            raise NoBandCovers(f"no band covers {BAND_F_LOW_MHZ:g}..{BAND_F_HIGH_MHZ:g} MHz over "
                               f"{VTUNE_LOW_V}..{VTUNE_HIGH_V} V at bias code {bias.code}: best is "
                               f"band {best.code}, margin {best.margin_mhz:g} MHz",
                               bias.code, band_at, len(trims), best)
        result = band_trim(counts)
        if result.code == band_at or result.code in trims:
            _not_asked(readings, set(trims), used)
            return Trimmed(bias=bias.code, band=result.code, bias_band=band_at, bias_result=bias,
                           band_result=result, passes=len(trims))
        band_at = _next_pass(trims, result.code)


def _pass_search(counts, start, trims):
    """One pass's band search from start, round by round as band_next asks, on the counter readings
    at the pass's code (counts). A round is taken from counts only when the search reaches it:
    when two passes trim the same code, the readings that a later pass's search asked for do not
    enter an earlier pass's search, so that a longer log walks the same path as the shorter one
    it grew from. Returns (step, value, readings taken): ("jump", band) when, after a round, the
    search predicts a band at which no pass has trimmed yet; ("read", bands), the next round's
    bands not read yet; or ("done", readings), the readings of the finished search."""
    own = {}
    while True:
        wanted = band_next(own, start=start)
        if not wanted:
            return "done", own, own
        if own:
            predicted = band_predicted(own)
            if predicted != start and predicted not in trims:
                return "jump", predicted, own
        volts = (VTUNE_LOW_V, VTUNE_HIGH_V)
        missing = [b for b in wanted if all((b, v) not in counts for v in volts)]
        if missing:
            return "read", missing, own
        # a band read at one voltage only is taken as it is: band_margins refuses it
        own.update({(b, v): counts[(b, v)] for b in wanted for v in volts if (b, v) in counts})


def _next_pass(trims, band):
    if len(trims) >= MAX_PASSES:
        raise TrimError(f"the bias and band trims do not settle in {MAX_PASSES} passes "
                        f"(bias trimmed at bands {list(trims)} to codes "
                        f"{[t.code for t in trims.values()]}; next band {band})")
    return band


# ---------------------------------------------------------------- CLI

def _read(path):
    if path == "-":
        return sys.stdin.read(), "<stdin>"
    try:
        with open(path, encoding="utf-8") as f:
            return f.read(), path
    except (OSError, UnicodeDecodeError) as e:
        raise TrimError(f"cannot read {path}: {e}") from e


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m titlo.trim",
                                     description="Titlo production trim from a tester log.")
    sub = parser.add_subparsers(dest="step", required=True)
    for name, text in (("next", "the readings to take next, one a line, or 'done'"),
                       ("codes", "the trimmed codes (fails while readings are still wanted)")):
        cmd = sub.add_parser(name, help=text)
        cmd.add_argument("file", help="tester log, or - for stdin")
        cmd.add_argument("--temp", type=float, required=True, help="test temperature, C")
        cmd.add_argument("--target-mv", type=float, default=TARGET_SE_MV,
                         help=f"target amplitude, one side's peak, mV (default {TARGET_SE_MV:g})")
    args = parser.parse_args(argv)

    try:
        text, source = _read(args.file)
        answer = procedure(parse_log(text, source), args.temp, args.target_mv)
        if args.step == "next":
            print("done" if isinstance(answer, Trimmed) else "\n".join(answer.lines()))
        elif not isinstance(answer, Trimmed):
            raise TrimError("readings still wanted: " + ", ".join(answer.lines()))
        else:
            print(f"bias_code = {answer.bias}")
            print(f"band_code = {answer.band}")
            print(f"bias_trim_band = {answer.bias_band}")
            print(f"band_margin_mhz = {answer.band_result.margin_mhz:g}")
            print(f"amp_error_pct = {answer.bias_result.error_pct:.2f}")
            print(f"passes = {answer.passes}")
    except TrimError as e:
        print(f"trim failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
