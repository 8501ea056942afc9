"""Tests of the command benches' product code: stepped sources, figures from logs, the stress
flattening and worst pick, the detector's gain law and the amplitude error."""

import math

import numpy as np
import pytest

from titlo import bench, measure, stress, tester, trim


def test_stepped_holds_each_level_until_the_next_edge():
    pts = bench.stepped([(0.0, 1.8), (100e-9, 0.0), (250e-9, 1.8)], edge=0.2e-9)
    assert pts == [(0.0, 1.8), (100e-9, 1.8), (100.2e-9, 0.0), (250e-9, 0.0), (250.2e-9, 1.8)]


def test_stepped_refuses_steps_closer_than_an_edge():
    with pytest.raises(bench.BenchError):
        bench.stepped([(0.0, 0.0), (0.1e-9, 1.0)], edge=0.2e-9)


def test_code_sources_carry_the_complement_of_each_pin():
    # band 8 = 1000, bias 4 = 100: the inverter inputs of b3 and t2 sit low, the others high
    lines = bench.code_sources([(0.0, 8, 4, 0.9)], 1.8)
    first = {ln.split()[0]: float(ln.split("pwl(")[1].rstrip(")").split()[1]) for ln in lines}
    assert first["vib3"] == 0.0 and first["vib2"] == first["vib1"] == first["vib0"] == 1.8
    assert first["vit2"] == 0.0 and first["vit1"] == first["vit0"] == 1.8
    assert first["vtun"] == 0.9
    # band 1 is 0001: only b0's input is low (a swapped bit order would show here)
    first1 = {ln.split()[0]: float(ln.split("pwl(")[1].rstrip(")").split()[1])
              for ln in bench.code_sources([(0.0, 1, 1, 0.3)], 1.8)}
    assert first1["vib0"] == 0.0 and first1["vib3"] == 1.8
    assert first1["vit0"] == 0.0 and first1["vit2"] == 1.8


def test_code_sources_refuse_out_of_range_rows():
    for row in [(0.0, 16, 4, 0.9), (0.0, 8, 8, 0.9), (0.0, 8, 4, 2.5)]:
        with pytest.raises(bench.BenchError):
            bench.code_sources([row], 1.8)


def test_figure_reads_a_number_and_fails_when_missing_or_garbled():
    log = "x\ntank_noise_a_rthz = 1.2e-11\nother = 3\n"
    assert bench.figure(log, "tank_noise_a_rthz") == pytest.approx(1.2e-11)
    with pytest.raises(bench.BenchError):
        bench.figure(log, "missing")
    with pytest.raises(bench.BenchError):
        bench.figure("a = nan\n", "a")
    with pytest.raises(bench.BenchError):
        bench.figure("a = \n", "a")


def test_mean_over_a_window():
    t = np.linspace(0, 10e-9, 2001)
    v = 0.5 + 0.3 * np.sin(2 * np.pi * 2.44e9 * t)
    assert measure.mean_over(t, v, 1e-9, 1e-9 + 10 / 2.44e9) == pytest.approx(0.5, abs=1e-3)
    assert measure.mean_over(t, 2 * v, 0, 10e-9) == pytest.approx(1.0, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(t, v, 20e-9, 30e-9)


NETLIST = """
.subckt leaf a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XR1 a inner vss sky130_fd_pr__res_high_po_0p35 L=10
.ends
.subckt titlo_top vdd vss vtune en b3 b2 b1 b0 t2 t1 t0 lo_p lo_n det_p det_n
xl vdd lo_p vss leaf
cw lo_p vss 10f
.ends
"""


def test_flatten_maps_ports_to_parent_nets_and_names_inner_nets():
    devices = stress.flatten(stress.read_subckts([NETLIST]))
    assert devices == [("xdut.xl.xm1", "sky130_fd_pr__nfet_01v8", ["vdd", "lo_p", "vss", "vss"]),
                       ("xdut.xl.xr1", "sky130_fd_pr__res_high_po_0p35",
                        ["vdd", "xdut.xl.inner", "vss"])]
    assert sorted(stress.pairs(devices)) == [("lo_p", "vdd"), ("lo_p", "vss"), ("vdd", "vss"),
                                             ("vdd", "xdut.xl.inner"), ("vss", "xdut.xl.inner")]


def test_flatten_fails_on_a_missing_subcircuit_or_port_count():
    with pytest.raises(stress.NetlistError):
        stress.flatten(stress.read_subckts([NETLIST.replace(" leaf\n", " nosuch\n")]))
    with pytest.raises(stress.NetlistError):
        stress.flatten(stress.read_subckts([NETLIST.replace("xl vdd lo_p vss leaf", "xl vdd lo_p leaf")]))


def test_worst_pair_picks_the_largest_in_either_order():
    pairs = [(("a", "b"), "x1"), (("b", "c"), "x2")]
    one = {"r1": [1.2, 1.9], "r2": [1.95, 0.4]}
    two = {"r2": [1.2, 1.9], "r1": [1.95, 0.4]}
    assert stress.worst_pair(pairs, one).volts == 1.95
    assert "x1" in stress.worst_pair(pairs, one).where and "r2" in stress.worst_pair(pairs, one).where
    assert stress.worst_pair(pairs, two).volts == 1.95
    assert stress.worst_pair(list(reversed(pairs)), {"r": [0.4, 1.9]}).where.startswith("x1")
    with pytest.raises(bench.BenchError):
        stress.worst_pair(pairs, {})
    with pytest.raises(bench.BenchError):
        stress.worst_pair(pairs, {"r": [1.0]})


def test_parse_maxima_in_order_and_fails_on_a_missing_one():
    log = "sp1 = 1.5e+00 at= 3e-08\nsp0 = 2.0e-01 at= 1e-08\n"
    assert stress.parse_maxima(log, 2) == [0.2, 1.5]
    with pytest.raises(bench.BenchError):
        stress.parse_maxima(log, 3)


def test_detector_gain_law():
    # det_step at tt, ss_cold, ff_hot with the gates' capacitive divider (failure note 54)
    assert trim.detector_gain(27) == pytest.approx(0.542)
    assert trim.detector_gain(85) == pytest.approx(0.542 * (1 - 5.1e-4 * 58))
    assert trim.detector_gain(-40) > trim.detector_gain(27) > trim.detector_gain(85)
    for bad in (float("nan"), 500, "27"):
        with pytest.raises(trim.TrimError):
            trim.detector_gain(bad)


def test_amp_error_pct_is_symmetric_and_catches_a_factor_of_two():
    assert tester.amp_error_pct(0.66) == pytest.approx(10.0)
    assert tester.amp_error_pct(0.54) == pytest.approx(10.0)
    assert tester.amp_error_pct(1.2) == pytest.approx(100.0)
    assert tester.amp_error_pct(0.6) == 0.0
    for bad in (0.0, -0.6, math.nan):
        with pytest.raises(bench.BenchError):
            tester.amp_error_pct(bad)


def test_schedules_step_every_code_in_order():
    rows, t_stop = tester._schedule([0, 1, 2], tester.T_FIRST, tester.T_BIAS, lambda c: (8, c, 0.9))
    assert [r[0] for r in rows] == [0.0, tester.T_FIRST, tester.T_FIRST + tester.T_BIAS]
    assert [r[2] for r in rows] == [0, 1, 2]
    assert t_stop == pytest.approx(tester.T_FIRST + 2 * tester.T_BIAS)


# ---------------------------------------------------------------- band rounds and the step

def test_band_schedule_steps_the_bands_at_one_tuning_voltage():
    rows, t_stop = tester._band_schedule([7, 8, 9], 4, 1.5)
    assert [(r[1], r[2], r[3]) for r in rows] == [(7, 4, 1.5), (8, 4, 1.5), (9, 4, 1.5)]
    assert [r[0] for r in rows] == pytest.approx([0.0, tester.T_FIRST, tester.T_FIRST + tester.T_BAND])
    assert t_stop == pytest.approx(tester.T_FIRST + 2 * tester.T_BAND)
    rows, t_stop = tester._band_schedule([8], 2, 0.3)
    assert rows == [(0.0, 8, 2, 0.3)] and t_stop == pytest.approx(tester.T_FIRST)


def test_codes_around_stays_inside_the_dac():
    assert tester.codes_around(4) == (2, 3, 4, 5, 6)
    assert tester.codes_around(0) == (0, 1, 2, 3, 4)
    assert tester.codes_around(7) == (3, 4, 5, 6, 7)
    assert tester.codes_around(6) == (3, 4, 5, 6, 7)


def test_extrapolation_recovers_a_second_order_error():
    # f_h = f0 (1 - c (f0 h)^2): with h and h/2, f_fine + (f_fine - f_coarse) / 3 is f0.
    f0, c = 2440.0, 0.0017 / 2440.0 ** 2          # 0.17% low at the coarse step
    coarse, fine = f0 * (1 - c * f0 ** 2), f0 * (1 - c * f0 ** 2 / 4)
    assert measure.extrapolated(coarse, fine) == pytest.approx(f0, abs=1e-6)
    # a first-order extrapolation, or the coarse reading alone, misses by MHz
    assert abs((2 * fine - coarse) - f0) > 1.0
    assert f0 - coarse > 4.0


def test_step_correction_recovers_a_second_order_error_at_other_frequencies():
    c = 0.0017 / 2440.0 ** 2
    f0 = [2380.0, 2500.0]
    coarse = [f * (1 - c * f * f) for f in f0]
    fine = [f * (1 - c * f * f / 4) for f in f0]
    k = measure.step_correction(coarse, fine)
    for fc, f in zip(coarse, f0):
        assert measure.corrected(fc, k) == pytest.approx(f, abs=0.05)
    assert measure.step_correction(coarse[::-1], fine[::-1]) == pytest.approx(k)
    # k from one point serves the whole band plan within 0.1 MHz
    k1 = measure.step_correction([coarse[0]], [fine[0]])
    assert measure.corrected(coarse[1], k1) == pytest.approx(f0[1], abs=0.1)


def test_step_correction_refuses_swapped_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.step_correction([2450.0], [2440.0])          # the finer step reads lower: swapped
    with pytest.raises(measure.MeasureError):
        measure.extrapolated(2450.0, 2440.0)
    with pytest.raises(measure.MeasureError):
        measure.step_correction([2440.0, 2450.0], [2450.0])  # unequal lengths
    with pytest.raises(measure.MeasureError):
        measure.step_correction([], [])
    with pytest.raises(measure.MeasureError):
        measure.step_correction([float("nan")], [2450.0])
    with pytest.raises(measure.MeasureError):
        measure.corrected(-1.0, 1e-6)


def test_a_subcircuit_given_twice_alike_is_read_once_and_unlike_is_refused():
    cell = ".subckt c a b\nr1 a b 1k\nx1 a b leaf\n.ends\n.subckt leaf p q\nr1 p q 2k\n.ends\n"
    assert set(stress.read_subckts([cell, cell])) == {"c", "leaf"}
    other = ".subckt leaf p q\nr1 p q 3k\n.ends\n"
    with pytest.raises(stress.NetlistError, match="differently"):
        stress.read_subckts([cell, other])
