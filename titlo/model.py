"""Titlo model: frequency, KVCO, amplitude and phase noise from block simulations.

One function an equation. Quantities are SI (F, H, ohm, S, V, A, Hz) and, unless a name says
otherwise, differential at the tank: v1 = tank_p - tank_n on the primary, v2 = g_p - g_n on the
secondary (the pair's gates), a port current flowing into the p node and out of the n node. A
capacitance C from each side to ground is C / 2 differential; one between the two sides counts
whole. A is the peak differential tank amplitude, a = A / 2 a side.

    f = 1 / (2 pi sqrt(L C(V, band)))                                   lc_frequency
    C(V, band) = C_fixed + C_bank(band) / 2 + C_var(V, A) / 2            primary_capacitance
    C_var(V, A) = sum of the segments' describing functions: a MIM in series with the gate's
                  small-signal C-V, the gate's mean held at its tap         segment_capacitance
    KVCO = df / dV                                                       Model.kvco
    A(code) = (2 / pi) I_tail(code) Rp_eff                               amplitude
    L(df) = 10 log[(2 F k T / Ps) (1 + (f0 / (2 Q_L df))^2)]             leeson
    F = 1 + <2 sin^2(theta) S_i(theta)> / (4 k T / Rp_eff)                noise_factor
    FM terms: ((df/dv) v_n(df) / df)^2 / 2 a node                        fm_noise

L is not a bare inductor: the pair's gates hang on a secondary winding coupled by k = 0.7, which
the gates' capacitance loads, and both windings have a series resistance (Q 10). The frequency is
therefore found as the loop's phase condition (oscillation_frequency): the pair's current follows
its gate voltage v2 = T v1 with a real large-signal transconductance, so the tank admittance at the
drains, Y_t = 1 / Z_in + Y1, must be in phase with T. For a lossless transformer with an unloaded
secondary T is real and this is f = 1 / (2 pi sqrt(Lp C)). Here the secondary's load lowers f by
about 1.5%; and since the gates follow the primary winding's current (v2 ~ jwM i_L), not the
drains' voltage, the winding's resistance does not pull f down by the 1 / (2 Q^2) = 0.5% that it
would if the pair's current followed the drains (a model with the pair in phase with the drains read
0.5% low against the transistors at tt).

Parameters, each from a block simulation that the model bench (benches/model.py) makes at the same
corner, or from element values:
  - the varactor's gate C-V: titlo_var alone, small-signal AC at f_ref with a 1 A probe into each
    segment's gate node, the tank nodes at AC ground, over the tuning voltage at the taps' voltages
    (benches/model/varactor.sp); each segment's MIM from the same deck; the describing function is
    taken here, over the tank amplitude. The C-V is taken as a function of gate minus well voltage
    alone (at equal gate-to-well voltage it moves about 1% over 0.3 to 1.5 V of vtune);
  - the bank's C and loss per code: titlo_bank alone, driven in antiphase at the tank's DC and
    amplitude, fundamental of its current (benches/model/bank.sp);
  - the pair's drain and gate admittances, and the buffer's and detector's inputs: titlo_feed,
    titlo_tail, titlo_pair, titlo_buf and titlo_det at their own bias, the tank and the gates driven
    by ideal sinusoids, each block's fundamental current, at a few amplitudes
    (benches/model/loads.sp); the tail current per bias code from the same deck's operating points;
  - the fixed tank MIM and the wire loads: the capacitors of spice/titlo_core.sp and titlo_top.sp on
    the tank and gate nets, in an AC deck of their own;
  - the transformer's inductances, couplings and winding resistances: titlo_xfmr's element values
    (transformer_from_spice);
  - the noise: .noise on the pair and tail at the oscillation bias with the loop opened (the gates
    driven from sources), at phases of the cycle (benches/model/pair_noise.sp); the taps' and gates'
    noise at the offset from .noise on the tail with the varactor on its taps
    (benches/model/tap_noise.sp).
No parameter is fitted to the whole circuit's transient frequencies: the row model_frequency
compares the model against those.
"""

import math
import re
from dataclasses import dataclass, field

import numpy as np

K_BOLTZMANN = 1.380649e-23
T_ZERO_C = 273.15
THETAS = 256            # points of a cycle in a describing function


class ModelError(ValueError):
    """A model that cannot give a figure it can stand behind."""


# ---------------------------------------------------------------- the tank's frequency

def lc_frequency(l, c):
    """f = 1 / (2 pi sqrt(L C))."""
    if not (l > 0 and c > 0):
        raise ModelError(f"L {l} H and C {c} F must be positive")
    return 1.0 / (2 * math.pi * math.sqrt(l * c))


def describing_capacitance(v, c, v0, a, n=THETAS):
    """The large-signal capacitance of a nonlinear C(v) driven by v0 + a cos(theta): the fundamental
    of its current over w a, C_eff = (1 / pi) * integral over a cycle of C(v0 + a cos t) sin^2 t dt.
    A linear C gives C. v ascending; C(v) is interpolated in the table (v, c)."""
    v, c = _table(v, c)
    if not a > 0:
        raise ModelError(f"amplitude {a} V must be positive")
    th = (np.arange(n) + 0.5) * 2 * np.pi / n
    x = v0 + a * np.cos(th)
    _covered(v, x, "describing_capacitance")
    return float(2 * np.mean(np.interp(x, v, c) * np.sin(th) ** 2))


def segment_capacitance(vgw, c_gate, c_mim, vgw0, a, n=THETAS):
    """Tank-side capacitance of one varactor segment at a single-ended tank amplitude a.

    The tank drives a MIM c_mim into the gate node, whose small-signal capacitance to AC ground (the
    n-well at vtune, the taps) is c_gate(vgw), vgw the gate minus vtune; its bias resistor holds the
    gate's mean at vgw0. Charge on the gate node, with u the gate's swing:
        Q(u) = integral from 0 to u of (c_gate(vgw0 + x) + c_mim) dx = c_mim a cos(t) + c,
    c such that the mean of u is 0 (no DC through the resistor's path but its own). The tank side's
    charge is c_mim (a cos t - u), so C_eff = c_mim (1 - u1 / a), u1 the fundamental of u. For a
    linear c_gate this is c_mim c_gate / (c_mim + c_gate)."""
    vgw, c_gate = _table(vgw, c_gate)
    if not (c_mim > 0 and a > 0):
        raise ModelError(f"MIM {c_mim} F and amplitude {a} V must be positive")
    u = vgw - vgw0                              # the gate's swing over the table
    q = np.concatenate([[0.0], np.cumsum(0.5 * (c_gate[1:] + c_gate[:-1]) * np.diff(u))])
    q = q + c_mim * u
    q -= np.interp(0.0, u, q)
    th = (np.arange(n) + 0.5) * 2 * np.pi / n
    drive = c_mim * a * np.cos(th)

    def swing(c):
        return np.interp(drive + c, q, u)

    lo, hi = q[0] + c_mim * a, q[-1] - c_mim * a
    if not (lo < hi and np.mean(swing(lo)) < 0 < np.mean(swing(hi))):
        raise ModelError(f"the gate's C-V table ({vgw[0]:.3f} to {vgw[-1]:.3f} V) does not cover "
                         f"a swing of {a} V about {vgw0:.3f} V")
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if np.mean(swing(mid)) < 0:
            lo = mid
        else:
            hi = mid
    uu = swing(0.5 * (lo + hi))
    u1 = 2 * np.mean(uu * np.cos(th))
    return float(c_mim * (1 - u1 / a))


def segment_conductance(f, c_mim, c_gate, g_gate):
    """Small-signal loss of one segment seen from the tank: Re[jw c_mim Y_g / (jw c_mim + Y_g)],
    Y_g = g_gate + jw c_gate the gate node's admittance to AC ground (MIM excluded)."""
    w = 2 * math.pi * f
    y_m = 1j * w * c_mim
    y_g = g_gate + 1j * w * c_gate
    return float((y_m * y_g / (y_m + y_g)).real)


# ---------------------------------------------------------------- the transformer

@dataclass(frozen=True)
class Transformer:
    """Differential view of a two-winding transformer: self inductances lp, ls, mutual m (positive:
    the secondary's p end in phase with the primary's), series resistances r1, r2."""
    lp: float
    ls: float
    m: float
    r1: float
    r2: float

    def z(self, f):
        """Open-circuit impedance matrix [[Z11, Z12], [Z12, Z22]] at f."""
        w = 2 * math.pi * f
        return np.array([[self.r1 + 1j * w * self.lp, 1j * w * self.m],
                         [1j * w * self.m, self.r2 + 1j * w * self.ls]])

    @property
    def k(self):
        return self.m / math.sqrt(self.lp * self.ls)


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


def spice_number(token):
    """A SPICE number with its scale suffix: '1.4286n' -> 1.4286e-9, '30f' -> 3e-14."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     token.strip().lower())
    if not m:
        raise ModelError(f"'{token}' is not a SPICE number")
    return float(m.group(1)) * _SUFFIX.get(m.group(2), 1.0)


def subckt_lines(text, name):
    """The element lines of .subckt name (continuations joined, comments dropped) and its ports."""
    lines, body, ports = [], None, None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body, ports = [], [w.lower() for w in words[2:] if "=" not in w]
        elif body is not None and words[0].lower().startswith(".ends"):
            return body, ports
        elif body is not None:
            body.append(line)
    raise ModelError(f"no .subckt {name} in the text given")


def transformer_from_spice(text, name="titlo_xfmr"):
    """The differential transformer of a lumped subcircuit with ports (p_p p_n p_ct s_p s_n s_ct):
    inductors, series resistors and K couplings. Each winding is the chain of elements from its p
    port to its n port; an inductor walked from its second node to its first counts negative (SPICE
    puts the dot on the first node). Lp = sum of s_i s_j M_ij over the primary's inductors, likewise
    Ls and M; r1, r2 the series resistances along each chain."""
    body, ports = subckt_lines(text, name)
    if len(ports) != 6:
        raise ModelError(f"{name} has ports {ports}, expected p_p p_n p_ct s_p s_n s_ct")
    ind, res, cpl = {}, [], []
    for line in body:
        w = line.split()
        kind = w[0][0].lower()
        if kind == "l":
            ind[w[0].lower()] = (w[1].lower(), w[2].lower(), spice_number(w[3]))
        elif kind == "r":
            res.append((w[1].lower(), w[2].lower(), spice_number(w[3])))
        elif kind == "k":
            cpl.append((w[1].lower(), w[2].lower(), spice_number(w[3])))
        else:
            raise ModelError(f"{name}: element '{w[0]}' is neither L, R nor K")

    def chain(start, end):
        signs, r_sum, node, used = {}, 0.0, start, set()
        while node != end:
            step = None
            for lname, (a, b, _) in ind.items():
                if lname not in used and node in (a, b):
                    step = ("l", lname, b if node == a else a, 1 if node == a else -1)
                    break
            if step is None:
                for i, (a, b, r) in enumerate(res):
                    if ("r", i) not in used and node in (a, b):
                        step = ("r", i, b if node == a else a, r)
                        break
            if step is None:
                raise ModelError(f"{name}: no series path from {start} to {end}")
            if step[0] == "l":
                used.add(step[1])
                signs[step[1]] = step[3]
            else:
                used.add(("r", step[1]))
                r_sum += step[3]
            node = step[2]
        return signs, r_sum

    prim, r1 = chain(ports[0], ports[1])
    sec, r2 = chain(ports[3], ports[4])
    mutual = {}
    for a, b, k in cpl:
        if a not in ind or b not in ind:
            raise ModelError(f"{name}: coupling of unknown inductors {a}, {b}")
        m = k * math.sqrt(ind[a][2] * ind[b][2])
        mutual[(a, b)] = mutual[(b, a)] = m

    def lsum(x, y):
        total = 0.0
        for i, si in x.items():
            for j, sj in y.items():
                lij = ind[i][2] if i == j else mutual.get((i, j), 0.0)
                total += si * sj * lij
        return total

    return Transformer(lp=lsum(prim, prim), ls=lsum(sec, sec), m=lsum(prim, sec), r1=r1, r2=r2)


def winding_input(xf, f, y2):
    """The primary winding seen from the drains with the secondary loaded by Y2: (Z_in, T) with
    Z_in = Z11 - Z12^2 Y2 / (1 + Z22 Y2) and the gate ratio T = v2 / v1 = Z12 / ((1 + Z22 Y2) Z_in)."""
    z = xf.z(f)
    den = 1 + z[1, 1] * y2
    z_in = z[0, 0] - z[0, 1] ** 2 * y2 / den
    return z_in, z[0, 1] / (den * z_in)


def tank_impedance(xf, f, c1, g1, c2, g2):
    """v1 / i for a current i into the drains: Z_t = 1 / (1 / Z_in + G1 + jw C1); and T."""
    w = 2 * math.pi * f
    z_in, t = winding_input(xf, f, g2 + 1j * w * c2)
    return 1.0 / (1.0 / z_in + g1 + 1j * w * c1), t


def oscillation_frequency(xf, c1, g1, c2, g2):
    """The frequency at which the pair, whose current follows its gate voltage v2 = T v1 with a real
    transconductance, sustains the tank: Im[Y_t / T] = 0, Y_t = 1 / Z_t. With a lossless transformer
    and an unloaded secondary this is f = 1 / (2 pi sqrt(Lp C1)). Searched within a factor 1.6 of
    that; the secondary's own resonance lies far above."""
    f_lc = lc_frequency(xf.lp, c1)

    def phase(f):
        w = 2 * math.pi * f
        z_in, t = winding_input(xf, f, g2 + 1j * w * c2)
        return ((1.0 / z_in + g1 + 1j * w * c1) / t).imag

    lo, hi = f_lc / 1.6, f_lc * 1.6
    p_lo, p_hi = phase(lo), phase(hi)
    if not (p_lo < 0 < p_hi):
        raise ModelError(f"no oscillation between {lo / 1e9:.3f} and {hi / 1e9:.3f} GHz")
    for _ in range(70):
        mid = 0.5 * (lo + hi)
        if phase(mid) < 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def amplitude(i_tail, rp):
    """A = (2 / pi) I_tail Rp_eff: the pair steers the tail current fully, so its differential
    current's fundamental is (4 / pi)(I_tail / 2) = (2 / pi) I_tail, into Rp_eff."""
    if not (i_tail > 0 and rp > 0):
        raise ModelError(f"tail current {i_tail} A and Rp {rp} ohm must be positive")
    return 2.0 / math.pi * i_tail * rp


def loaded_q(f, phase_of):
    """Q_L = (f / 2) |d phi / d f| of the open loop's phase phi(f) (for a parallel RLC, R / (w L))."""
    h = f * 1e-5
    d = (phase_of(f + h) - phase_of(f - h)) / (2 * h)
    return abs(f / 2 * d)


# ---------------------------------------------------------------- noise

def noise_factor(s_theta, rp, temp_k):
    """F = 1 + <2 sin^2(theta) S_i(theta)> / (4 k T / Rp): S_i(theta) the active devices'
    differential noise current density (A^2/Hz) with the tank at phase theta of v1 = A cos(theta),
    over a whole number of equal steps of theta. The weight 2 sin^2 is the tank's phase sensitivity
    (a charge put on the tank at a peak moves the amplitude, at a crossing the phase), normalised
    so that a stationary source counts whole."""
    s = np.asarray(s_theta, dtype=float)
    if s.size == 0 or np.any(~np.isfinite(s)) or np.any(s < 0):
        raise ModelError(f"noise densities {s_theta} are not usable")
    if not (rp > 0 and temp_k > 0):
        raise ModelError(f"Rp {rp} ohm and T {temp_k} K must be positive")
    th = (np.arange(s.size) + 0.5) * np.pi / s.size
    s_eff = np.mean(2 * np.sin(th) ** 2 * s)
    return 1.0 + s_eff / (4 * K_BOLTZMANN * temp_k / rp)


def signal_power(a, rp):
    """Ps = A^2 / (2 Rp): the power the tank's loss takes at a peak differential amplitude A."""
    return a * a / (2 * rp)


def leeson(df, f0, q_l, f_noise, ps, temp_k):
    """L(df) = 10 log10[(2 F k T / Ps)(1 + (f0 / (2 Q_L df))^2)], dBc/Hz."""
    if not all(x > 0 for x in (df, f0, q_l, f_noise, ps, temp_k)):
        raise ModelError("Leeson's terms must be positive")
    return 10 * math.log10(2 * f_noise * K_BOLTZMANN * temp_k / ps
                           * (1 + (f0 / (2 * q_l * df)) ** 2))


def fm_noise(dfdv, vn, df):
    """A node's noise density v_n (V/rtHz) at offset df moves the frequency by (df/dv) v_n rms a
    root hertz; as phase noise, (df_rms / df)^2 / 2 (each sideband of a narrow FM). Linear, 1/Hz."""
    if not df > 0:
        raise ModelError(f"offset {df} Hz must be positive")
    return (dfdv * vn / df) ** 2 / 2


def dbc(x):
    """10 log10 of a linear phase-noise density."""
    if not x > 0:
        raise ModelError(f"noise density {x} is not positive")
    return 10 * math.log10(x)


# ---------------------------------------------------------------- the model's parameters

@dataclass(frozen=True)
class Segment:
    """One varactor segment a side: its MIM, its tap, and its gate node's small-signal C and G to AC
    ground (MIM excluded) against vgw = gate minus vtune, ascending."""
    tap: str
    c_mim: float
    vgw: np.ndarray
    c_gate: np.ndarray
    g_gate: np.ndarray


@dataclass(frozen=True)
class Loads:
    """The pair's, buffer's and detector's differential admittances (C and G) against the peak
    differential amplitude A (ascending). The pair's drain-side conductance is its
    transconductance at work and is not a loss here; its drain-side C and its gate side (C, G) are."""
    a: np.ndarray
    c_pair_d: np.ndarray
    c_pair_g: np.ndarray
    g_pair_g: np.ndarray
    c_buf: np.ndarray
    g_buf: np.ndarray
    c_det: np.ndarray
    g_det: np.ndarray

    def at(self, a):
        """The loads at amplitude A, interpolated (held at the ends of the table)."""
        return {k: float(np.interp(a, self.a, getattr(self, k)))
                for k in ("c_pair_d", "c_pair_g", "g_pair_g", "c_buf", "g_buf", "c_det", "g_det")}


@dataclass(frozen=True)
class Blocks:
    """Everything the model takes from the block simulations and element values of one corner."""
    f_ref: float            # frequency of the AC and describing-function drives, Hz
    temp_c: float
    xf: Transformer
    taps: dict              # tap voltages, V (vb1 .. vb4)
    segments: tuple         # Segment, one side
    bank_c: tuple           # per band code, a side, F
    bank_g: tuple           # per band code, a side, S
    c_fixed: float          # fixed MIM and wire loads on the tank, differential, F
    c2_fixed: float         # wire loads on the gate nets, differential, F
    loads: Loads
    i_tail: tuple           # tail current per bias code, A
    extra: dict = field(default_factory=dict)


@dataclass(frozen=True)
class State:
    """The oscillation at one tuning voltage, band and bias code."""
    f: float                # Hz
    a: float                # peak differential amplitude, V
    rp: float               # Rp_eff, ohm
    c1: float               # primary (tank) capacitance, F
    g1: float               # primary losses, S
    c2: float               # secondary (gate) capacitance, F
    g2: float               # secondary conductance, S
    c_var: float            # varactor, a side, F
    c_bank: float           # bank, a side, F
    t: complex              # gate ratio v2 / v1


class Model:
    """The model of one corner, from its Blocks."""

    def __init__(self, blocks):
        self.b = blocks
        if len(blocks.bank_c) != 16 or len(blocks.bank_g) != 16:
            raise ModelError("the bank needs C and G at all 16 codes")
        if len(blocks.i_tail) != 8:
            raise ModelError("the tail needs its current at all 8 bias codes")

    def varactor(self, vtune, a_side, taps=None):
        """C_var and G_var a side at tuning voltage V and single-ended amplitude a."""
        taps = taps or self.b.taps
        c = g = 0.0
        for s in self.b.segments:
            vgw0 = taps[s.tap] - vtune
            c += segment_capacitance(s.vgw, s.c_gate, s.c_mim, vgw0, a_side)
            g += segment_conductance(self.b.f_ref, s.c_mim, float(np.interp(vgw0, s.vgw, s.c_gate)),
                                     float(np.interp(vgw0, s.vgw, s.g_gate)))
        return c, g

    def primary(self, vtune, band, a, taps=None):
        """C1, G1 (the tank at the drains) and C2, G2 (the gates) at amplitude A."""
        if not (isinstance(band, (int, np.integer)) and 0 <= band < 16):
            raise ModelError(f"band {band} outside 0..15")
        c_var, g_var = self.varactor(vtune, a / 2, taps)
        ld = self.b.loads.at(a)
        c1 = primary_capacitance(self.b.c_fixed + ld["c_pair_d"] + ld["c_buf"] + ld["c_det"],
                                 self.b.bank_c[band], c_var)
        g1 = (self.b.bank_g[band] + g_var) / 2 + ld["g_buf"] + ld["g_det"]
        c2 = self.b.c2_fixed + ld["c_pair_g"]
        return c1, g1, c2, ld["g_pair_g"], c_var

    def solve(self, vtune, band, code=4, taps=None, i_tail=None):
        """The oscillation, with its amplitude found self-consistently (the loads and the varactor's
        describing function depend on A, and A on the tank's Rp_eff)."""
        i_t = self.b.i_tail[code] if i_tail is None else i_tail
        a = 0.6
        for _ in range(30):
            c1, g1, c2, g2, c_var = self.primary(vtune, band, a, taps)
            f = oscillation_frequency(self.b.xf, c1, g1, c2, g2)
            z_t, t = tank_impedance(self.b.xf, f, c1, g1, c2, g2)
            a_new = amplitude(i_t, abs(z_t))
            if abs(a_new - a) < 1e-5:
                a = a_new
                break
            a = a_new
        else:
            raise ModelError(f"amplitude did not settle at {vtune} V, band {band}")
        c1, g1, c2, g2, c_var = self.primary(vtune, band, a, taps)
        f = oscillation_frequency(self.b.xf, c1, g1, c2, g2)
        z_t, t = tank_impedance(self.b.xf, f, c1, g1, c2, g2)
        return State(f=f, a=a, rp=abs(z_t), c1=c1, g1=g1, c2=c2, g2=g2, c_var=c_var,
                     c_bank=self.b.bank_c[band], t=t)

    def frequency(self, vtune, band, code=4):
        return self.solve(vtune, band, code).f

    def kvco(self, vtune, band, code=4, dv=0.01):
        """KVCO = df/dV, central difference over +-dv."""
        return (self.frequency(vtune + dv, band, code)
                - self.frequency(vtune - dv, band, code)) / (2 * dv)

    def tap_sensitivity(self, tap, vtune, band, code=4, dv=0.01):
        """df / d(tap voltage), central difference."""
        def f_at(d):
            taps = dict(self.b.taps)
            taps[tap] += d
            return self.solve(vtune, band, code, taps=taps).f
        return (f_at(dv) - f_at(-dv)) / (2 * dv)

    def loaded_q(self, st):
        """Q_L of the open loop pair current -> v1 -> v2 -> pair current, at the state's C and G."""
        def phase(f):
            z_t, t = tank_impedance(self.b.xf, f, st.c1, st.g1, st.c2, st.g2)
            return float(np.angle(z_t * t))
        return loaded_q(st.f, phase)


def primary_capacitance(c_fixed, c_bank, c_var):
    """C = C_fixed + C_bank / 2 + C_var / 2: the fixed parts differential, bank and varactor a side."""
    return c_fixed + c_bank / 2 + c_var / 2


# ---------------------------------------------------------------- helpers

def _table(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ModelError(f"a table needs two 1-D arrays of one length, got {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError("NaN or infinite values in a table")
    if np.any(np.diff(x) <= 0):
        raise ModelError("a table's abscissa must rise")
    return x, y


def _covered(x_table, x, what):
    if np.min(x) < x_table[0] or np.max(x) > x_table[-1]:
        raise ModelError(f"{what}: {np.min(x):.3f} to {np.max(x):.3f} outside the table "
                         f"({x_table[0]:.3f} to {x_table[-1]:.3f})")
