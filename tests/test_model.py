"""Tests of titlo.model: each equation against a known answer, tight enough to catch a factor of 2,
a swapped sign or a swapped argument; and the model bench's netlist readers and the fundamental of
titlo.measure on signals with known answers."""

import importlib.util
import math
import os

import numpy as np
import pytest

from titlo import measure
from titlo import model as tm

KT300 = tm.K_BOLTZMANN * 300.0
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches",
                                                                              "model.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ---------------------------------------------------------------- LC and describing functions

def test_lc_frequency_of_a_known_tank():
    # 4 nH and 1.06 pF: 1 / (2 pi sqrt(4.24e-21)) = 1 / (2 pi 6.5115e-11 s) = 2.44420 GHz
    assert tm.lc_frequency(4e-9, 1.06e-12) == pytest.approx(2.44420e9, rel=1e-5)
    # twice the C is 1/sqrt(2) of the frequency, not half
    assert tm.lc_frequency(4e-9, 2.12e-12) == pytest.approx(2.44420e9 / math.sqrt(2), rel=1e-5)
    with pytest.raises(tm.ModelError):
        tm.lc_frequency(4e-9, -1e-12)


def test_describing_function_of_a_linear_c_is_c():
    v = np.linspace(-1, 3, 41)
    assert tm.describing_capacitance(v, np.full(41, 0.5e-12), 1.0, 0.4) == pytest.approx(0.5e-12,
                                                                                        rel=1e-9)


def test_describing_function_of_sloped_and_curved_c():
    v = np.linspace(-2, 4, 6001)
    # C = 1 + 0.3 v: the slope averages out, C_eff = C(v0)
    assert tm.describing_capacitance(v, 1 + 0.3 * v, 1.0, 0.5) == pytest.approx(1.3, rel=1e-6)
    # C = v^2: (1/pi) int (v0 + a cos t)^2 sin^2 t dt = v0^2 + a^2 / 4 (not a^2 / 2, not a^2)
    assert tm.describing_capacitance(v, v ** 2, 1.0, 0.8) == pytest.approx(1.0 + 0.16, rel=1e-4)


def test_describing_function_refuses_a_swing_off_the_table():
    v = np.linspace(0, 1, 11)
    with pytest.raises(tm.ModelError):
        tm.describing_capacitance(v, np.ones(11), 0.9, 0.3)


def test_segment_with_a_linear_gate_is_the_series_combination():
    vgw = np.linspace(-2, 2, 401)
    c = tm.segment_capacitance(vgw, np.full(401, 0.3e-12), 0.7e-12, 0.0, 0.3)
    assert c == pytest.approx(0.7 * 0.3 / 1.0 * 1e-12, rel=1e-6)


def test_segment_with_a_huge_mim_is_the_gates_describing_function():
    vgw = np.linspace(-2, 2, 4001)
    cg = (0.5 + 0.2 * np.tanh(3 * vgw)) * 1e-12
    seg = tm.segment_capacitance(vgw, cg, 1e-6, 0.1, 0.3)
    assert seg == pytest.approx(tm.describing_capacitance(vgw, cg, 0.1, 0.3), rel=1e-4)


def test_segment_at_a_small_swing_is_its_small_signal_series_value():
    vgw = np.linspace(-2, 2, 4001)
    cg = (0.5 + 0.2 * np.tanh(3 * vgw)) * 1e-12
    c0 = (0.5 + 0.2 * np.tanh(0.3)) * 1e-12
    seg = tm.segment_capacitance(vgw, cg, 0.7e-12, 0.1, 1e-3)
    assert seg == pytest.approx(0.7e-12 * c0 / (0.7e-12 + c0), rel=1e-4)


def test_segment_loss_of_a_lossy_gate():
    # the gate's G alone (no C): Re[jwCm G / (jwCm + G)] = G (wCm)^2 / (G^2 + (wCm)^2)
    f, cm, g = 2.44e9, 0.7e-12, 1e-3
    wc = 2 * math.pi * f * cm
    assert tm.segment_conductance(f, cm, 0.0, g) == pytest.approx(g * wc ** 2 / (g * g + wc * wc))


# ---------------------------------------------------------------- transformer and oscillation

XFMR = """* a symmetric centre-tapped transformer
.subckt titlo_xfmr p_p p_n p_ct s_p s_n s_ct
lp1 p_p np1 1.4286n
rp1 np1 p_ct 3.066
lp2 p_ct np2 1.4286n
rp2 np2 p_n 3.066
ls1 s_p ns1 1.4286n
rs1 ns1 s_ct 3.066
ls2 s_ct ns2 1.4286n
rs2 ns2 s_n 3.066
kpp lp1 lp2 0.4
kss ls1 ls2 0.4
ks1 lp1 ls1 0.68
ks2 lp2 ls2 0.68
ko1 lp1 ls2 0.30
ko2 lp2 ls1 0.30
.ends titlo_xfmr
"""


def test_transformer_from_its_element_values():
    xf = tm.transformer_from_spice(XFMR)
    lh = 1.4286e-9
    assert xf.lp == pytest.approx(2 * lh * 1.4, rel=1e-9)        # 2 L_h (1 + k_w)
    assert xf.ls == pytest.approx(2 * lh * 1.4, rel=1e-9)
    assert xf.m == pytest.approx(2 * lh * (0.68 + 0.30), rel=1e-9)
    assert xf.k == pytest.approx(0.7, rel=1e-9)
    assert xf.r1 == pytest.approx(6.132) and xf.r2 == pytest.approx(6.132)


def test_transformer_with_its_secondary_ends_swapped_has_a_negative_mutual():
    swapped = XFMR.replace(".subckt titlo_xfmr p_p p_n p_ct s_p s_n s_ct",
                           ".subckt titlo_xfmr p_p p_n p_ct s_n s_p s_ct")
    assert tm.transformer_from_spice(swapped).m == pytest.approx(-2 * 1.4286e-9 * 0.98, rel=1e-9)


def test_transformer_refuses_a_broken_winding():
    with pytest.raises(tm.ModelError):
        tm.transformer_from_spice(XFMR.replace("rp2 np2 p_n 3.066", "rp2 np2 x 3.066"))


@pytest.mark.parametrize("token,value", [("1.4286n", 1.4286e-9), ("30f", 30e-15), ("3.066", 3.066),
                                         ("1meg", 1e6), ("2.2m", 2.2e-3), ("5k", 5e3),
                                         ("1e-12", 1e-12)])
def test_spice_numbers(token, value):
    assert tm.spice_number(token) == pytest.approx(value)


def test_spice_number_refuses_garbage():
    with pytest.raises(tm.ModelError):
        tm.spice_number("four")


def test_an_unloaded_secondary_follows_the_winding_current():
    # the gate voltage jwM i_L follows the winding's current, so the pair sustains the tank where
    # Im[(1 + (G1 + jwC1)(R1 + jwLp)) / (jwM)] = 0, w^2 = (1 + G1 R1) / (Lp C1): the winding's R
    # alone does not pull the frequency; with the tank's loss G1 it does, a little
    xf = tm.Transformer(lp=4e-9, ls=4e-9, m=2.8e-9, r1=6.0, r2=6.0)
    f_lc = tm.lc_frequency(4e-9, 1.03e-12)
    assert tm.oscillation_frequency(xf, 1.03e-12, 0.0, 0.0, 0.0) == pytest.approx(f_lc, rel=1e-7)
    f = tm.oscillation_frequency(xf, 1.03e-12, 2e-3, 0.0, 0.0)
    assert f == pytest.approx(f_lc * math.sqrt(1 + 2e-3 * 6.0), rel=1e-7)


def test_a_loaded_lossless_secondary_gives_the_coupled_resonance():
    # (1 - w^2 Lp C1)(1 - w^2 Ls C2) = w^4 M^2 C1 C2, the lower root
    lp, ls, m, c1, c2 = 4e-9, 4e-9, 2.8e-9, 1.03e-12, 77e-15
    a = (lp * ls - m * m) * c1 * c2
    b = -(lp * c1 + ls * c2)
    w2 = (-b - math.sqrt(b * b - 4 * a)) / (2 * a)         # w^2 of the lower root
    f_expected = math.sqrt(w2) / (2 * math.pi)
    xf = tm.Transformer(lp=lp, ls=ls, m=m, r1=0.0, r2=0.0)
    f = tm.oscillation_frequency(xf, c1, 0.0, c2, 0.0)
    assert f == pytest.approx(f_expected, rel=1e-7)
    assert f < tm.lc_frequency(lp, c1) * 0.99                # the gates' C lowers it about 1.5%


def test_the_gate_ratio_of_an_unloaded_lossless_secondary_is_m_over_lp():
    xf = tm.Transformer(lp=4e-9, ls=4e-9, m=2.8e-9, r1=0.0, r2=0.0)
    _, t = tm.winding_input(xf, 2.44e9, 0.0)
    assert t == pytest.approx(0.7)
    xf_neg = tm.Transformer(lp=4e-9, ls=4e-9, m=-2.8e-9, r1=0.0, r2=0.0)
    assert tm.winding_input(xf_neg, 2.44e9, 0.0)[1] == pytest.approx(-0.7)


def test_tank_impedance_at_resonance_is_its_parallel_resistance():
    xf = tm.Transformer(lp=4e-9, ls=4e-9, m=2.8e-9, r1=0.0, r2=0.0)
    f0 = tm.lc_frequency(4e-9, 1e-12)
    z, _ = tm.tank_impedance(xf, f0, 1e-12, 1 / 600.0, 0.0, 0.0)
    assert z == pytest.approx(600.0, rel=1e-9)


def test_amplitude_is_two_over_pi_of_the_tail_current_into_rp():
    assert tm.amplitude(1e-3, 1000.0) == pytest.approx(0.63662, rel=1e-5)
    assert tm.amplitude(2e-3, 500.0) == pytest.approx(0.63662, rel=1e-5)


def test_loaded_q_of_a_parallel_rlc():
    l, c, r = 4e-9, 1e-12, 600.0
    f0 = tm.lc_frequency(l, c)

    def phase(f):
        w = 2 * math.pi * f
        return float(np.angle(1 / (1 / r + 1 / (1j * w * l) + 1j * w * c)))

    assert tm.loaded_q(f0, phase) == pytest.approx(r / (2 * math.pi * f0 * l), rel=1e-6)


# ---------------------------------------------------------------- noise

def test_noise_factor_of_a_stationary_source():
    # an active source equal to the tank's own noise doubles it: F = 2
    assert tm.noise_factor([4 * KT300 / 500.0] * 16, 500.0, 300.0) == pytest.approx(2.0, rel=1e-9)


def test_noise_factor_weighs_the_crossings_not_the_peaks():
    # S(theta) = S0 cos^2 (noise at the peaks): <2 sin^2 cos^2> = 1/4 of S0; at the crossings,
    # S0 sin^2: <2 sin^4> = 3/4
    n = 64
    th = (np.arange(n) + 0.5) * np.pi / n
    s0 = 4 * KT300 / 500.0
    assert tm.noise_factor(s0 * np.cos(th) ** 2, 500.0, 300.0) == pytest.approx(1.25, rel=1e-9)
    assert tm.noise_factor(s0 * np.sin(th) ** 2, 500.0, 300.0) == pytest.approx(1.75, rel=1e-9)


def test_noise_factor_refuses_garbled_densities():
    for bad in ([], [float("nan")], [-1e-22]):
        with pytest.raises(tm.ModelError):
            tm.noise_factor(bad, 500.0, 300.0)


def test_signal_power():
    assert tm.signal_power(1.0, 500.0) == pytest.approx(1e-3)


def test_leeson_at_a_known_q_and_offset():
    # F 1, Ps 1 mW, Q 10, 2.44 GHz, 1 MHz, 300 K: 2kT/Ps = 8.2839e-18, (f0 / (2 Q df))^2 = 14884,
    # 10 log10(8.2839e-18 * 14885) = -129.09 dBc/Hz
    l1 = tm.leeson(1e6, 2.44e9, 10.0, 1.0, 1e-3, 300.0)
    assert l1 == pytest.approx(-129.09, abs=0.01)
    # about 20 dB a decade of offset (10 log10(149.8 / 14885) = -19.97); twice the Q is 6 dB
    # lower; F 2 is 3 dB up
    assert tm.leeson(10e6, 2.44e9, 10.0, 1.0, 1e-3, 300.0) == pytest.approx(l1 - 19.97, abs=0.01)
    assert tm.leeson(1e6, 2.44e9, 20.0, 1.0, 1e-3, 300.0) == pytest.approx(l1 - 6.02, abs=0.01)
    assert tm.leeson(1e6, 2.44e9, 10.0, 2.0, 1e-3, 300.0) == pytest.approx(l1 + 3.01, abs=0.01)


def test_fm_noise_of_a_known_node():
    # 100 MHz/V times 10 nV/rtHz is 1 Hz rms a root hertz: (1 Hz / 1 MHz)^2 / 2 = -123.0 dBc/Hz
    assert tm.dbc(tm.fm_noise(100e6, 10e-9, 1e6)) == pytest.approx(-123.01, abs=0.01)
    assert tm.fm_noise(-100e6, 10e-9, 1e6) == tm.fm_noise(100e6, 10e-9, 1e6)
    assert tm.dbc(tm.fm_noise(100e6, 10e-9, 10e6)) == pytest.approx(-143.01, abs=0.01)


# ---------------------------------------------------------------- the model as a whole

def _blocks(slope=-1.0, r=0.0):
    """A model corner with a lossless transformer and an unloaded secondary, a fixed 0.4 pF, a bank
    of 0.1 pF steps a side whose 2 mS a side is the only loss (Rp 1 kohm), and one varactor segment
    behind a huge MIM whose gate C-V is linear in vgw = tap - vtune: c_gate = 0.5 pF
    (1 + 0.1 slope vgw), so with slope 1 its C falls as vtune rises."""
    vgw = np.linspace(-3, 3, 601)
    seg = tm.Segment(tap="vb2", c_mim=1e-6, vgw=vgw,
                     c_gate=0.5e-12 * (1 + 0.1 * slope * vgw), g_gate=np.zeros(601))
    z = np.zeros(2)
    loads = tm.Loads(a=np.array([0.3, 1.0]), c_pair_d=z, c_pair_g=z, g_pair_g=z, c_buf=z, g_buf=z,
                     c_det=z, g_det=z)
    return tm.Blocks(f_ref=2.44e9, temp_c=27, xf=tm.Transformer(4e-9, 4e-9, 2.8e-9, r, r),
                     taps={"vb1": 0.2, "vb2": 0.6, "vb3": 0.9, "vb4": 1.35}, segments=(seg,),
                     bank_c=tuple(0.1e-12 * b for b in range(16)), bank_g=(2e-3,) * 16,
                     c_fixed=0.4e-12, c2_fixed=0.0, loads=loads, i_tail=(1e-3,) * 8)


def test_primary_capacitance_counts_bank_and_varactor_a_side():
    assert tm.primary_capacitance(0.4e-12, 0.5e-12, 0.3e-12) == pytest.approx(0.8e-12)


def test_model_frequency_of_a_plain_tank():
    b = _blocks()
    m = tm.Model(b)
    # vtune 0.6: vgw 0 at the tap, c_gate 0.5 pF through a huge MIM; band 3: 0.3 pF a side
    c1 = 0.4e-12 + 0.3e-12 / 2 + 0.5e-12 / 2
    st = m.solve(0.6, 3)
    assert st.f == pytest.approx(tm.lc_frequency(4e-9, c1), rel=1e-6)
    # a higher band code adds capacitance: a lower frequency
    assert m.frequency(0.6, 4) < st.f


def test_kvco_is_positive_with_a_c_v_that_falls_as_vtune_rises():
    # c_gate rises with vgw = tap - vtune, so it falls as vtune rises: the frequency rises
    m = tm.Model(_blocks(slope=1.0))
    k = m.kvco(0.6, 3)
    # dC1/dV = -(0.5 pF x 0.1) / 2 a volt; KVCO = -(f / 2) (dC1/dV) / C1
    c1 = 0.4e-12 + 0.15e-12 + 0.25e-12
    f = tm.lc_frequency(4e-9, c1)
    assert k == pytest.approx(f / 2 * 0.025e-12 / c1, rel=1e-3)
    assert tm.Model(_blocks(slope=-1.0)).kvco(0.6, 3) == pytest.approx(-k, rel=1e-3)


def test_model_amplitude_follows_the_tail_current():
    m = tm.Model(_blocks())
    st = m.solve(0.6, 3)
    assert st.rp == pytest.approx(1000.0, rel=1e-6)
    assert st.a == pytest.approx(2 / math.pi * 1e-3 * 1000.0, rel=1e-4)


def test_model_refuses_a_band_out_of_range():
    with pytest.raises(tm.ModelError):
        tm.Model(_blocks()).solve(0.6, 16)


# ---------------------------------------------------------------- the bench's readers

VAR_NETLIST = """.subckt titlo_var t_p t_n vtune vb1 vb2 vb3 vb4
XC1 g2p t_p sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6 MF=1 m=1
XR1 g2p vb2 vtune sky130_fd_pr__res_high_po W=0.35 L=6.8 mult=1 m=1
XM1 vb1 g2p vb1 w1 sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2
+ mult=22 m=22
XC2 g2n t_n sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6 MF=1 m=1
XC3 g3p t_p sky130_fd_pr__cap_mim_m3_1 W=13.7 L=13.7 MF=1 m=1
XR3 vb4 g3p vtune sky130_fd_pr__res_high_po W=0.35 L=12.4 mult=1 m=1
.ends
"""


def test_varactor_segments_are_read_from_the_cell():
    assert _bench().varactor_segments(VAR_NETLIST) == [("g2p", "vb2"), ("g3p", "vb4")]


def test_varactor_segment_without_its_tap_is_refused():
    mb = _bench()
    with pytest.raises(Exception, match="g3p"):
        mb.varactor_segments(VAR_NETLIST.replace("XR3 vb4 g3p", "XR3 x9 g3p"))


def test_fixed_capacitors_come_from_the_core_and_top():
    lines = _bench().fixed_elements(ROOT)
    names = {ln.split()[0] for ln in lines}
    # the fixed MIM; the core's wiring is in its extraction now, not estimated in either file
    assert "xcfix_titlo_core" in names
    assert not any(ln.split()[0].startswith(("cws_", "cwlp_")) for ln in lines)   # not tank nets
    assert all(" vss" not in ln for ln in lines)


# ---------------------------------------------------------------- fundamental

def test_fundamental_of_a_known_sine():
    f = 2.44e9
    t = np.linspace(0, 6 / f, 601)
    v = 0.3 * np.cos(2 * np.pi * f * t + 0.4) + 1.2 + 0.1 * np.cos(4 * np.pi * f * t)
    x = measure.fundamental(t, v, f)
    assert abs(x) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(x) == pytest.approx(0.4, abs=1e-4)
    # a sine lags a cosine by 90 degrees
    assert np.angle(measure.fundamental(t, np.sin(2 * np.pi * f * t), f)) == pytest.approx(
        -math.pi / 2, abs=1e-4)


def test_fundamental_needs_whole_periods_and_clean_data():
    f = 2.44e9
    t = np.linspace(0, 5.5 / f, 551)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(t, np.cos(2 * np.pi * f * t), f)
    t = np.linspace(0, 5 / f, 501)
    v = np.cos(2 * np.pi * f * t)
    v[7] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.fundamental(t, v, f)
