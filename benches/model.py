"""Bench model: Titlo's Python model (titlo.model) built from block simulations at this corner, the
production band trim run on the model's frequencies, and the whole circuit against the model at
0.4, 0.9 and 1.4 V in the band it picks (rows model_frequency and phase_noise).

Run by signoff once per corner (command bench; the cells come in $SIGNOFF_NETLIST). Steps:
  1. Block simulations, at most two ngspice runs at once (decks in benches/model/, their control
     lines written here):
       loads_op   the loads deck's operating points: the tail current at every bias code, ct, the
                  pair's common source, vgb, the taps; the gates' small-signal admittance (for the
                  gate drive's ratio); the same at 1.03 vdd (for the supply's FM term)
       loads_df   the loads deck driven at amplitudes A_GRID: the pair's drain and gate admittances
                  and the buffer's and detector's inputs (fundamentals of each block's current)
       varactor   titlo_var's gate C-V, AC at F_REF over the tuning voltage, at the taps' voltages and
                  again with vb1 20 mV higher (for vb1's FM term)
       bank       titlo_bank at every code, driven at BANK_A a side about ct
       fixed      the capacitors of spice/titlo_core.sp and titlo_top.sp on the tank and gate nets
     The transformer comes from titlo_xfmr's element values.
  2. The model (titlo.model.Model). The production band trim (titlo.trim.band_trim) on the model's
     frequencies at 0.3 and 1.5 V of all 16 bands, quantised as tester readings, picks the band.
  3. Side by side: the whole circuit (titlo.bench plumbing, the shared fixture) at that band and
     bias code 4, one run for each of 0.4, 0.9 and 1.4 V (a tuning step inside a run leaves the
     varactor's taps unsettled for microseconds: failure note 62), each from the enabled operating
     point (T_RUN below says why not from enable); the noise decks (pair and tail at phases of the
     cycle, the taps and gates) and the blocks at 1.03 vdd, at the band's 0.9 V.
Bias code 4: the row compares frequencies, which the bias code moves only through the amplitude,
and the model's A(code) covers every code; a model bias trim would need the detector's model too.

Prints, as "name = number" (frequencies MHz, C fF, V, mA):
  freq_err_pct          the worst |f_model - f_transistors| / f_transistors over 0.4, 0.9, 1.4 V, %
  f_model_vNNN_mhz, f_tr_vNNN_mhz, f_tr_raw_vNNN_mhz, err_vNNN_pct   the figures behind it (f_tr is
                        the 10 ps reading corrected by K_STEP; raw uncorrected)
  kvco_model_vNNN_mhz_v, amp_model_vNNN_v, amp_tr_vNNN_v             the model's KVCO and amplitude
  pn_1mhz_dbc           the model's phase noise at 1 MHz, trimmed band, 0.9 V (a model estimate from
                        .noise; judged at tt, printed everywhere), and its parts: pn_leeson_dbc
                        (noise_factor_db, ps_mw, q_loaded, f0_mhz, rp_ohm), pn_fm_<node>_dbc for
                        each tap, each segment's pair of gate resistors and vdd, with the node's
                        noise (vn_*) and sensitivity (dfdv_*), pn_fm_total_dbc
  amp_model_codeN_v     the model's amplitude at every bias code (trimmed band, 0.9 V)
  curve_bBB_vNNN_mhz, kvco_bBB_vNNN_mhz_v   every band's tuning curve and KVCO on the model, at
                        0.3 to 1.5 V in 0.2 V steps (the datasheet's lines)
  band_code, band_margin_mhz, band_trim_refused, and the block figures (ct_v, taps, i_tail per
  code, C of the fixed parts, bank and varactor)
Exits non-zero on any failed simulation, measurement, model or trim.
"""

import dataclasses
import math
import os
import re
import time

import numpy as np

from titlo import bench, measure, trim
from titlo import model as tm

F_REF = 2.44e9              # frequency of the block decks' AC and describing-function drives
A_GRID = (0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95)   # peak differential amplitudes of the loads'
    # describing function: the corners' code-4 amplitudes span 0.45 to 0.90 V, and the pair's drain C
    # bends (28 to 17 fF over 0.35 to 0.95 V at tt): 0.1 V steps leave 0.1 fF between them
DF_PERIODS = 30             # periods of each describing-function run from its operating point ...
DF_MEASURED = 6             # ... of which the last are measured
DF_STEPS = 100              # time steps a period
BANK_A = 0.3                # the bank's drive a side (its C moves 0.01 fF from 0.25 to 0.35 V at tt)
VT_SWEEP = (-0.3, 2.1, 0.01)   # the varactor's tuning sweep (start, stop, step), V: wide enough for
                               # the gate swing about every tuning voltage from 0.3 to 1.5 V
VB1_STEP = 0.02             # vb1's shift in the second sweep, V
VDD_STEP = 0.03             # the supply's step for its FM term (1.03 vdd)
BIAS = 4                    # the bias code of every whole-circuit run and of the noise
ROW_VTUNE = (0.4, 0.9, 1.4)
NOISE_VTUNE = 0.9
CURVE_VTUNE = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)   # the datasheet's model lines, every band
OFFSET = 1e6                # the phase-noise offset, Hz
PHASES = 16                 # .noise steps over half a cycle (the other half is its mirror)
T_RUN = 300e-9              # each whole-circuit run, measured over its last W_FREQ: 3 x 300 ns is
# 0.9 us of 10 ps transient, inside the 1.0 us cap. The runs start from the enabled operating point
# (enable high through the operating point and the run), not from enable: from enable, the taps
# come out of their precharge at the joined strings' value and the enable step kicks vtune through
# the varactor's gates, and the frequency is still moving at the end of any run the cap allows. At
# ss_cold, 0.9 V, band 2 (10 ps, failure note 64): from enable it reads 2438.46 MHz over 313 to
# 333 ns, 2435.65 MHz at 600 ns and is still creeping (the taps' filters, 1.6 us); from the enabled
# operating point, 2436.97 MHz from 280 ns on (within 0.04 MHz up to 400 ns), at the taps' DC,
# which the model also takes and to which a run from enable relaxes over microseconds (its taps still
# 1 to 3 mV off at 690 ns). The oscillation grows from the
# fixture's noise burst within tens of ns; the burst's 50 ps corners hold the step below 10 ps until
# it ends at 260 ns (the frequency reads 0.05% high under it), so the reading starts at 280 ns.
W_FREQ = 20e-9
# The 10 ps reading's correction f (1 + k f^2), f in MHz (design review R-7): k from the convergence
# record on this circuit (`make convergence`, docs/records.md: 2430.7 / 2434.3 MHz at 10 / 5 ps at
# tt, 2590.7 / 2595.3 at ff_hot), by measure.step_correction over both corners: 3.45e-10 (tt alone
# 3.34e-10, ff_hot alone 3.53e-10, the trapezoidal rule's (2 pi h)^2 / 12 = 3.29e-10). Corrected, the
# record's 10 ps readings land within 0.15 MHz (0.006%) of their extrapolations to a zero step, where
# uncorrected they read 0.20% low: under the 0.05% that the row's margin allows. The runs are 10 ps
# only: three runs from enable cost the 1.0 us cap, so a 5 ps twin of any of them does not fit.
K_STEP = 3.45e-10

ROOT_DECKS = os.path.join("benches", "model")


# ---------------------------------------------------------------- decks

def _deck(ctx, title, body_file, params, control, extra=()):
    """A deck: the corner's header and cells, the parameters, a circuit from benches/model/, extra
    element lines, and the control lines."""
    lines = [f"Titlo model: {title} (deck written by benches/model.py)",
             f".include {ctx.header}",
             f".include {ctx.netlist}"]
    if params:
        lines.append(".param " + " ".join(f"{k}={v:.10g}" for k, v in params.items()))
    if body_file:
        lines.append(f".include {os.path.join(ctx.root, ROOT_DECKS, body_file)}")
    return "\n".join(lines + list(extra) + [".control"] + control + [".endc", ".end"]) + "\n"


def _echo(name, expr):
    """Control lines that print expr as 'name = value'."""
    tmp = "v_" + re.sub(r"\W", "_", name)
    return [f"let {tmp} = {expr}", f'echo "{name} = $&{tmp}"']


def _rows(log, prefix, width):
    """Rows 'prefix x1 x2 ...' of a log, as an array of width columns."""
    rows = []
    for line in log.splitlines():
        w = line.split()
        if w and w[0] == prefix:
            try:
                vals = [float(x) for x in w[1:]]
            except ValueError as e:
                raise bench.BenchError(f"garbled row '{line}'") from e
            if len(vals) != width or not all(math.isfinite(x) for x in vals):
                raise bench.BenchError(f"row '{line}' is not {width} numbers")
            rows.append(vals)
    if not rows:
        raise bench.BenchError(f"no '{prefix}' rows in the log")
    return np.array(rows)


def _code_bits(code):
    return {f"pt{b}": float((code >> b) & 1) for b in (2, 1, 0)}


def _df_tran(per):
    step = per / DF_STEPS
    return f"tran {step:.6g} {DF_PERIODS * per:.10g} {(DF_PERIODS - DF_MEASURED) * per:.10g} {step:.6g}"


def _phasors(path, pairs):
    """Fundamentals at F_REF of the wrdata columns named, as {name: complex}; pairs maps a name to
    (column expression on the named vectors)."""
    data = measure.read_wrdata(path)
    names = [n.lower() for n in (data.names or [])]
    cols = dict(zip(names, data.v))
    out = {}
    for key, fn in pairs.items():
        try:
            out[key] = measure.fundamental(data.t, fn(cols), F_REF)
        except KeyError as e:
            raise bench.BenchError(f"{path}: no vector {e}") from e
    return out


# ---------------------------------------------------------------- the loads deck

LOADS_SAVE = "v(tp) v(tn) v(g_p) v(g_n) i(vpp) i(vpn) i(vbp) i(vbn) i(vqp) i(vqn) i(vgp) i(vgn)"


def loads_op(ctx):
    """Operating points of the loads deck: per bias code the tail current; at code 4 ct, s, vgb,
    vbuf, the taps and the gates' small-signal admittance at F_REF; the same at 1.03 vdd."""
    w = 2 * math.pi * F_REF
    control = ["op"]
    for name, node in [("ct", "ct"), ("vs", "s"), ("vgb", "vgb"), ("vbuf", "vbuf"),
                       ("tap1", "vb1"), ("tap2", "vb2"), ("tap3", "vb3"), ("tap4", "vb4")]:
        control += _echo(name, f"v({node})")
    control += [f"ac lin 1 {F_REF:.6g} {F_REF:.6g}",
                "let yg = -(i(vgp) - i(vgn)) / 2"]
    control += _echo("gate_c_ss", f"imag(yg) / {w:.10g}") + _echo("gate_g_ss", "real(yg)")
    control += ["destroy all"]
    for code in range(8):
        bits = _code_bits(code)
        control += [f"alter vt{b} dc = {ctx.vdd * bits[f'pt{b}']:.6g}" for b in (2, 1, 0)]
        control += ["op"] + _echo(f"itail_code{code}", "i(vpp) + i(vpn)") + ["destroy all"]
    control += [f"alterparam kvdd = {1 + VDD_STEP}", "reset", "op"]
    for name, node in [("ct", "ct"), ("tap1", "vb1"), ("tap2", "vb2"), ("tap3", "vb3"),
                       ("tap4", "vb4")]:
        control += _echo(f"{name}_hi", f"v({node})")
    control += _echo("itail_hi", "i(vpp) + i(vpn)")
    params = dict(a1=0.0, a2=0.0, fdf=F_REF, acg=0.5, kvdd=1.0, **_code_bits(BIAS))
    return _deck(ctx, "loads, operating points", "loads.sp", params, control)


def loads_df(ctx, amplitudes, n, kvdd=1.0, tag="df"):
    """The loads deck driven at each amplitude (tank a1, gates n a1), one wrdata file each."""
    per = 1 / F_REF
    control = ["set wr_singlescale", "set wr_vecnames", f"save {LOADS_SAVE}"]
    for k, a in enumerate(amplitudes):
        control += [f"alterparam a1 = {a:.6g}", f"alterparam a2 = {n * a:.6g}", "reset",
                    _df_tran(per), f"linearize {LOADS_SAVE}",
                    f"wrdata loads_{tag}_{k}.txt {LOADS_SAVE}", "destroy all"]
    params = dict(a1=amplitudes[0], a2=n * amplitudes[0], fdf=F_REF, acg=0.0, kvdd=kvdd,
                  **_code_bits(BIAS))
    return _deck(ctx, f"loads, describing function ({tag})", "loads.sp", params, control)


def loads_table(ctx, amplitudes, tag="df"):
    """Differential C and G of each block at each amplitude, from loads_df's files."""
    w = 2 * math.pi * F_REF
    rows = []
    for k, _ in enumerate(amplitudes):
        ph = _phasors(os.path.join(ctx.folder, f"loads_{tag}_{k}.txt"), {
            "v1": lambda c: c["v(tp)"] - c["v(tn)"],
            "v2": lambda c: c["v(g_p)"] - c["v(g_n)"],
            "pair_d": lambda c: (c["i(vpp)"] - c["i(vpn)"]) / 2,
            "buf": lambda c: (c["i(vbp)"] - c["i(vbn)"]) / 2,
            "det": lambda c: (c["i(vqp)"] - c["i(vqn)"]) / 2,
            "pair_g": lambda c: -(c["i(vgp)"] - c["i(vgn)"]) / 2})
        y = {k2: ph[k2] / ph["v2" if k2 == "pair_g" else "v1"]
             for k2 in ("pair_d", "buf", "det", "pair_g")}
        rows.append(y)
    arr = lambda key, part: np.array([(r[key].imag / w if part == "c" else r[key].real) for r in rows])
    return tm.Loads(a=np.array(amplitudes), c_pair_d=arr("pair_d", "c"), c_pair_g=arr("pair_g", "c"),
                    g_pair_g=arr("pair_g", "g"), c_buf=arr("buf", "c"), g_buf=arr("buf", "g"),
                    c_det=arr("det", "c"), g_det=arr("det", "g")), \
        np.array([r["pair_d"].real for r in rows])


# ---------------------------------------------------------------- the varactor deck

def varactor_segments(netlist_text):
    """titlo_var's segments a side (p): [(gate node, tap port)], from the cell's netlist: each MIM
    from t_p to a gate node, and that gate's bias resistor to its tap."""
    body, ports = tm.subckt_lines(netlist_text, "titlo_var")
    mims, res = [], []
    for line in body:
        w = line.split()
        low = [x.lower() for x in w]
        if any(x.startswith("sky130_fd_pr__cap_mim") for x in low):
            mims.append((low[1], low[2]))
        elif any(x.startswith("sky130_fd_pr__res_") for x in low):
            res.append((low[1], low[2]))
    segs = []
    for a, b in mims:
        if "t_p" not in (a, b):
            continue
        gate = b if a == "t_p" else a
        taps = [y if x == gate else x for x, y in res if gate in (x, y)]
        taps = [t for t in taps if t in ports and t.startswith("vb")]
        if len(taps) != 1:
            raise bench.BenchError(f"titlo_var: gate {gate} has bias resistors to {taps}, not one tap")
        segs.append((gate, taps[0]))
    if not segs:
        raise bench.BenchError("titlo_var: no MIM from t_p to a gate")
    return segs


def varactor_deck(ctx, segs, taps, vct):
    w = 2 * math.pi * F_REF
    probes = [f"ig_{g} 0 xvar.{g} dc 0 ac 0" for g, _ in segs]
    control = []
    for g, _ in segs:
        control += [f"alter ig_{x} ac = {1 if x == g else 0}" for x, _ in segs]
        control += [f"ac lin 1 {F_REF:.6g} {F_REF:.6g}"]
        control += _echo(f"cmim_{g}", f"imag(i(vtp) / v(xvar.{g})) / {w:.10g}")
        control += ["destroy all"]
    control += [f"alter ig_{x} ac = 1" for x, _ in segs]
    v0, v1, dv = VT_SWEEP
    npts = int(round((v1 - v0) / dv)) + 1
    for tag, vb1 in (("vrow", taps["vb1"]), ("wrow", taps["vb1"] + VB1_STEP)):
        cols = []
        for g, _ in segs:
            cols += [f"cc_{g}", f"gg_{g}"]
        control += [f"alter vb1 dc = {vb1:.6g}", "let k = 0", f"while k < {npts}",
                    f"  let vx = {v0:.6g} + k * {dv:.6g}", "  alter vt dc = vx",
                    f"  ac lin 1 {F_REF:.6g} {F_REF:.6g}"]
        for g, _ in segs:
            control += [f"  let yy = 1 / v(xvar.{g})", f"  let cc_{g} = imag(yy) / {w:.10g}",
                        f"  let gg_{g} = real(yy)"]
        control += ["  echo \"" + tag + " $&vx " + " ".join(f"$&{c}" for c in cols) + "\"",
                    "  destroy all", "  let k = k + 1", "end"]
    params = dict(vct=vct, tap1=taps["vb1"], tap2=taps["vb2"], tap3=taps["vb3"], tap4=taps["vb4"])
    return _deck(ctx, "varactor C-V", "varactor.sp", params, control, extra=probes)


def varactor_tables(log, segs, taps, vb1_shift=0.0):
    """Model segments from the varactor deck's log (the sweep at vb1 + vb1_shift if given)."""
    tag = "wrow" if vb1_shift else "vrow"
    rows = _rows(log, tag, 1 + 2 * len(segs))
    out = []
    for i, (g, tap) in enumerate(segs):
        c_mim = bench.figure(log, f"cmim_{g}")
        if not 1e-15 < c_mim < 1e-11:
            raise bench.BenchError(f"segment {g}: MIM {c_mim} F is not plausible")
        vgw = taps[tap] - rows[:, 0]
        order = np.argsort(vgw)
        out.append(tm.Segment(tap=tap, c_mim=c_mim, vgw=vgw[order],
                              c_gate=rows[order, 1 + 2 * i] - c_mim, g_gate=rows[order, 2 + 2 * i]))
    return tuple(out)


# ---------------------------------------------------------------- the bank deck

def bank_deck(ctx, vct, codes, kvdd=1.0, tag="bank"):
    per = 1 / F_REF
    vdd = ctx.vdd * kvdd
    control = ["set wr_singlescale", "set wr_vecnames", "save v(t_p) i(vsp)"]
    for code in codes:
        control += [f"alter vb{b} dc = {vdd * ((code >> b) & 1):.6g}" for b in (3, 2, 1, 0)]
        control += [_df_tran(per), "linearize v(t_p) i(vsp)",
                    f"wrdata {tag}_{code}.txt v(t_p) i(vsp)", "destroy all"]
    return _deck(ctx, f"bank ({tag})", "bank.sp", dict(vct=vct, ab=BANK_A, fdf=F_REF, kvdd=kvdd),
                 control)


def bank_table(ctx, codes, tag="bank"):
    """C and G a side per code."""
    w = 2 * math.pi * F_REF
    c, g = {}, {}
    for code in codes:
        ph = _phasors(os.path.join(ctx.folder, f"{tag}_{code}.txt"),
                      {"v": lambda x: x["v(t_p)"], "i": lambda x: -x["i(vsp)"]})
        y = ph["i"] / ph["v"]
        c[code], g[code] = y.imag / w, y.real
        if not 0 < c[code] < 1e-11:
            raise bench.BenchError(f"bank code {code}: C {c[code]} F is not plausible")
    return c, g


# ---------------------------------------------------------------- the fixed capacitors

TANK_NETS = ("tank_p", "tank_n", "g_p", "g_n")


def fixed_elements(root):
    """The capacitors of titlo_core and titlo_top whose nodes are tank or gate nets or vss, with
    vss as 0: ideal C elements and kit MIM instances, as deck lines."""
    lines = []
    for path, cell in (("spice/titlo_core.sp", "titlo_core"), ("spice/titlo_top.sp", "titlo_top")):
        with open(os.path.join(root, path), encoding="utf-8") as f:
            body, _ = tm.subckt_lines(f.read(), cell)
        for line in body:
            w = line.split()
            low = [x.lower() for x in w]
            is_c = low[0].startswith("c")
            is_mim = low[0].startswith("x") and len(low) > 3 and low[3].startswith("sky130_fd_pr__cap_mim")
            if not (is_c or is_mim):
                continue
            nodes = low[1:3]
            if not any(n in TANK_NETS for n in nodes):
                continue
            if not all(n in TANK_NETS + ("vss",) for n in nodes):
                raise bench.BenchError(f"{path}: capacitor '{line}' joins a tank net to another net")
            w[1:3] = ["0" if n == "vss" else n for n in nodes]
            w[0] = f"{w[0]}_{cell}"
            lines.append(" ".join(w))
    if not lines:
        raise bench.BenchError("no capacitors on the tank nets of titlo_core and titlo_top")
    return lines


def fixed_deck(ctx, lines):
    w = 2 * math.pi * F_REF
    src = ["vtkp tank_p 0 dc 1.2 ac 0.5", "vtkn tank_n 0 dc 1.2 ac 0.5 180",
           "vgtp g_p 0 dc 1.0 ac 0.5", "vgtn g_n 0 dc 1.0 ac 0.5 180"]
    control = [f"ac lin 1 {F_REF:.6g} {F_REF:.6g}"]
    control += _echo("c_fixed_tank", f"imag(-i(vtkp)) / {w:.10g}")
    control += _echo("c_fixed_gate", f"imag(-i(vgtp)) / {w:.10g}")
    return _deck(ctx, "fixed capacitors of titlo_core and titlo_top", None, {}, control,
                 extra=src + lines)


# ---------------------------------------------------------------- the noise decks

def pair_noise_deck(ctx, a, n, phases=PHASES):
    """.noise of the pair and tail, the drains and gates held at the cycle's phases (loop opened);
    the last step is the balanced point (theta = 90 degrees)."""
    thetas = list((np.arange(phases) + 0.5) * np.pi / phases) + [np.pi / 2]
    control = []
    for k, th in enumerate(thetas):
        vd = a / 2 * math.cos(th)
        vg = n * vd
        control += [f"alter vdp dc = {vd:.6g}", f"alter vdn dc = {-vd:.6g}",
                    f"alter vgp dc = {vg:.6g}", f"alter vgn dc = {-vg:.6g}",
                    f"noise v(nout) vdp lin 1 {F_REF:.6g} {F_REF:.6g}",
                    "let sn = onoise_spectrum", f'echo "pn_step {k} $&sn"', "destroy all"]
    return _deck(ctx, "pair and tail noise, loop opened", "pair_noise.sp",
                 _code_bits(BIAS), control)


def tap_noise_deck(ctx, segs, ct, vs, vtune):
    nodes = ["vb1", "vb2", "vb3", "vb4"] + [f"xvar.{g}" for g, _ in segs] + ["vdd"]
    control = []
    for nd in nodes:
        control += [f"noise v({nd}) vsup lin 1 {OFFSET:.6g} {OFFSET:.6g}",
                    "let sn = onoise_spectrum", f'echo "vn {nd} = $&sn"', "destroy all"]
    params = dict(vct=ct, vs=vs, vtv=vtune, **_code_bits(BIAS))
    return _deck(ctx, "tap, gate and supply noise", "tap_noise.sp", params, control)


def _vn(log, node):
    for line in log.splitlines():
        w = line.split()
        if len(w) == 4 and w[0] == "vn" and w[1] == node and w[2] == "=":
            v = float(w[3])
            if math.isfinite(v) and v >= 0:
                return v
    raise bench.BenchError(f"no noise density at {node}")


# ---------------------------------------------------------------- running

def run_jobs(ctx, jobs, parallel=bench.MAX_PARALLEL):
    """Run (name, deck text) jobs through bench.run_all; logs by name, and the wall seconds of each."""
    times = {}
    return bench.run_all(ctx, jobs, times, parallel), times


def figures(log, names):
    return {n: bench.figure(log, n) for n in names}


def gate_ratio(xf, c2, g2):
    """|T| = |v2 / v1| of the transformer at F_REF with the gates' load on the secondary."""
    _, t = tm.winding_input(xf, F_REF, g2 + 1j * 2 * math.pi * F_REF * c2)
    return abs(t)


def band_readings(mdl):
    """The model's frequencies of every band at 0.3 and 1.5 V, MHz by (band, vtune)."""
    return {(b, v): mdl.frequency(v, b, BIAS) / 1e6
            for b in range(trim.N_BANDS) for v in (trim.VTUNE_LOW_V, trim.VTUNE_HIGH_V)}


def main():
    ctx = bench.context()
    t_start = time.time()
    with open(ctx.netlist, encoding="utf-8") as f:
        netlist = f.read()
    xf = tm.transformer_from_spice(netlist, "titlo_xfmr")
    segs = varactor_segments(netlist)
    print(f"xfmr_lp_nh = {xf.lp * 1e9:.4f}")
    print(f"xfmr_k = {xf.k:.4f}")
    print(f"xfmr_r_ohm = {xf.r1:.4f}")
    print(f"var_segments = {len(segs)}")

    # Stage 1: operating points (everything else needs ct, the taps and the gate load).
    logs, times = run_jobs(ctx, [("loads_op", loads_op(ctx))])
    op = logs["loads_op"]
    dc = figures(op, ["ct", "vs", "vgb", "vbuf", "tap1", "tap2", "tap3", "tap4", "gate_c_ss",
                      "gate_g_ss", "ct_hi", "tap1_hi", "tap2_hi", "tap3_hi", "tap4_hi", "itail_hi"])
    i_tail = tuple(bench.figure(op, f"itail_code{c}") for c in range(8))
    if not all(0 < i < 20e-3 for i in i_tail) or list(i_tail) != sorted(i_tail):
        raise bench.BenchError(f"tail currents {i_tail} A do not rise with the code")
    taps = {f"vb{i}": dc[f"tap{i}"] for i in (1, 2, 3, 4)}
    for k in ("ct", "vs", "vgb", "vbuf"):
        print(f"{k}_v = {dc[k]:.4f}")
    for k, v in taps.items():
        print(f"{k}_v = {v:.4f}")
    for c, i in enumerate(i_tail):
        print(f"i_tail_code{c}_ma = {i * 1e3:.4f}")

    # Stage 2: the blocks' describing functions and C-V.
    fixed_lines = fixed_elements(ctx.root)
    logs2, t2 = run_jobs(ctx, [("fixed", fixed_deck(ctx, fixed_lines))])
    times.update(t2)
    c_fixed = bench.figure(logs2["fixed"], "c_fixed_tank")
    c2_fixed = bench.figure(logs2["fixed"], "c_fixed_gate")
    n0 = gate_ratio(xf, c2_fixed + dc["gate_c_ss"], dc["gate_g_ss"])
    print(f"c_fixed_ff = {c_fixed * 1e15:.3f}")
    print(f"c_fixed_gate_ff = {c2_fixed * 1e15:.3f}")
    print(f"gate_ratio_drive = {n0:.4f}")
    jobs = [("loads_df", loads_df(ctx, A_GRID, n0)),
            ("bank", bank_deck(ctx, dc["ct"], range(16))),
            ("varactor", varactor_deck(ctx, segs, taps, dc["ct"]))]
    logs2, t2 = run_jobs(ctx, jobs)
    times.update(t2)
    loads, g_pair_d = loads_table(ctx, A_GRID)
    bank_c, bank_g = bank_table(ctx, range(16))
    segments = varactor_tables(logs2["varactor"], segs, taps)
    blocks = tm.Blocks(f_ref=F_REF, temp_c=ctx.temp, xf=xf, taps=taps, segments=segments,
                       bank_c=tuple(bank_c[c] for c in range(16)),
                       bank_g=tuple(bank_g[c] for c in range(16)), c_fixed=c_fixed,
                       c2_fixed=c2_fixed, loads=loads, i_tail=i_tail)
    mdl = tm.Model(blocks)
    for k, a in enumerate(A_GRID):
        print(f"loads_a{round(a * 100):03d}: pair_d_c_ff = {loads.c_pair_d[k] * 1e15:.3f} "
              f"pair_d_g_ms = {g_pair_d[k] * 1e3:.4f} pair_g_c_ff = {loads.c_pair_g[k] * 1e15:.3f} "
              f"buf_c_ff = {loads.c_buf[k] * 1e15:.3f} det_c_ff = {loads.c_det[k] * 1e15:.3f}")
    for c in (0, 8, 15):
        print(f"bank_c_code{c}_ff = {bank_c[c] * 1e15:.3f}")
    for s in segments:
        print(f"var_mim_{s.tap}_ff = {s.c_mim * 1e15:.3f}")

    # The band trim on the model's frequencies, as tester readings.
    readings = band_readings(mdl)
    parsed = trim.parse_band_readings(trim.format_band_readings(readings))
    try:
        result, refusal = trim.band_trim(parsed), None
    except trim.TrimError as e:
        result, refusal = trim.band_margins(parsed), str(e)
    band = result.code
    print(f"band_code = {band}")
    print(f"band_margin_mhz = {result.margin_mhz:.1f}")
    print(f"band_step_mhz = {abs(trim.band_step_mhz(result)):.2f}")
    print(f"band_trim_refused = {0 if refusal is None else 1}")
    if refusal is not None:
        print(f"band trim refused the model's part: {refusal}")
    print(f"model_f_low_mhz = {readings[(band, trim.VTUNE_LOW_V)]:.2f}")
    print(f"model_f_high_mhz = {readings[(band, trim.VTUNE_HIGH_V)]:.2f}")

    states = {v: mdl.solve(v, band, BIAS) for v in ROW_VTUNE}
    mid = mdl.solve(NOISE_VTUNE, band, BIAS)
    n_mid = abs(mid.t)

    # Stage 3: the transistors, the noise decks and the blocks at 1.03 vdd, side by side.
    sigma, i_n = bench.noise_sigma(ctx, band=band, bias=BIAS, vtune=NOISE_VTUNE)
    print(f"tank_noise_pa_rthz = {i_n * 1e12:.4g}")
    runs = {}
    jobs = []
    for v in ROW_VTUNE:
        name = f"tr_v{round(v * 100):03d}"
        schedule = [(0.0, band, BIAS, v)]
        runs[v] = (name, schedule)
        jobs.append((name, bench.transient(ctx, name, schedule, T_RUN, sigma, name + ".txt",
                                           from_enable=False)))
    jobs += [("pair_noise", pair_noise_deck(ctx, mid.a, n_mid)),
             ("tap_noise", tap_noise_deck(ctx, segs, dc["ct"], dc["vs"], NOISE_VTUNE)),
             ("loads_lo", loads_df(ctx, (mid.a,), n_mid, tag="lo")),
             ("loads_hi", loads_df(ctx, (mid.a,), n_mid, kvdd=1 + VDD_STEP, tag="hi")),
             ("bank_hi", bank_deck(ctx, dc["ct_hi"], [band], kvdd=1 + VDD_STEP, tag="bank_hi"))]
    # The three whole-circuit runs side by side (the short noise and block decks after them): one
    # round of transients rather than two, the bench's wall time when it runs alone (the planted
    # fault that moves a model figure is judged on this bench at tt).
    logs3, t3 = run_jobs(ctx, jobs, parallel=len(ROW_VTUNE))
    times.update(t3)

    # The row: model against transistors.
    errs = []
    for v in ROW_VTUNE:
        name, schedule = runs[v]
        st = bench.measure_steps(os.path.join(ctx.folder, name + ".txt"), schedule, T_RUN, W_FREQ)[0]
        f_raw = st.freq_mhz
        f_tr = measure.corrected(f_raw, K_STEP)
        f_m = states[v].f / 1e6
        err = abs(f_m - f_tr) / f_tr * 100
        errs.append(err)
        tag = f"v{round(v * 100):03d}"
        print(f"f_model_{tag}_mhz = {f_m:.2f}")
        print(f"f_tr_{tag}_mhz = {f_tr:.2f}")
        print(f"f_tr_raw_{tag}_mhz = {f_raw:.2f}")
        print(f"err_{tag}_pct = {(f_m - f_tr) / f_tr * 100:.4f}")
        print(f"kvco_model_{tag}_mhz_v = {mdl.kvco(v, band, BIAS) / 1e6:.1f}")
        print(f"amp_model_{tag}_v = {states[v].a:.4f}")
        print(f"amp_tr_{tag}_v = {st.amp_v:.4f}")
        print(f"c_var_model_{tag}_ff = {states[v].c_var * 1e15:.2f}")
    print(f"freq_err_pct = {measure.worst_max(errs):.4f}")

    # Amplitude against bias code, at the band's 0.9 V.
    for code in range(8):
        print(f"amp_model_code{code}_v = {mdl.solve(NOISE_VTUNE, band, code).a:.4f}")

    # Every band's tuning curve and KVCO at the bias code of the row, for the datasheet (the
    # model's lines; the trim bench gives the transistors' points).
    for b in range(trim.N_BANDS):
        for v in CURVE_VTUNE:
            tag = f"b{b:02d}_v{round(v * 100):03d}"
            print(f"curve_{tag}_mhz = {mdl.frequency(v, b, BIAS) / 1e6:.2f}")
            print(f"kvco_{tag}_mhz_v = {mdl.kvco(v, b, BIAS) / 1e6:.1f}")

    # Phase noise at 1 MHz (a model estimate from .noise), the band's 0.9 V.
    temp_k = ctx.temp + tm.T_ZERO_C
    s_theta = _rows(logs3["pair_noise"], "pn_step", 2)
    if len(s_theta) != PHASES + 1:
        raise bench.BenchError(f"{len(s_theta)} noise steps, expected {PHASES + 1}")
    s = s_theta[:, 1] ** 2
    f_noise = tm.noise_factor(s[:PHASES], mid.rp, temp_k)
    f_balanced = tm.noise_factor([s[PHASES]], mid.rp, temp_k)
    ps = tm.signal_power(mid.a, mid.rp)
    q_l = mdl.loaded_q(mid)
    l_leeson = tm.leeson(OFFSET, mid.f, q_l, f_noise, ps, temp_k)
    tn = logs3["tap_noise"]
    fm, dfdv = {}, {}
    for tap in ("vb2", "vb3", "vb4"):
        dfdv[tap] = mdl.tap_sensitivity(tap, NOISE_VTUNE, band, BIAS)
        fm[tap] = tm.fm_noise(dfdv[tap], _vn(tn, tap), OFFSET)
    # vb1 (the segments' sources and drains): the C-V of the second sweep, vb1 20 mV higher.
    seg_b1 = varactor_tables(logs2["varactor"], segs, dict(taps, vb1=taps["vb1"] + VB1_STEP),
                             vb1_shift=VB1_STEP)
    f_b1 = tm.Model(dataclasses.replace(blocks, segments=seg_b1)).solve(NOISE_VTUNE, band, BIAS).f
    dfdv["vb1"] = (f_b1 - mid.f) / VB1_STEP
    fm["vb1"] = tm.fm_noise(dfdv["vb1"], _vn(tn, "vb1"), OFFSET)
    # Each gate's own noise (its bias resistor, beyond its tap's), the p and n gates independent:
    # each moves one side's segment, half of its tap's sensitivity.
    for g, tap in segs:
        own = math.sqrt(max(_vn(tn, f"xvar.{g}") ** 2 - _vn(tn, tap) ** 2, 0.0))
        print(f"vn_gate_{tap}_own_nv_rthz = {own * 1e9:.4f}")
        fm[f"gate_{tap}"] = 2 * tm.fm_noise(dfdv[tap] / 2, own, OFFSET)
    # The supply: the blocks again at 1.03 vdd (the taps, the tail current, the loads at the mid
    # state's amplitude, the bank at the new ct), against the same single-amplitude loads at vdd. A
    # static sensitivity, the taps' move included: at 1 MHz their filters (corner about 90 kHz) hold
    # them, so it bounds the term from above. (The pushing bench's figure is the fast one, the taps
    # held, with the tank's common mode reaching them through the varactor's MIMs: it differs.)
    loads_lo, _ = loads_table(ctx, (mid.a,), tag="lo")
    loads_hi, _ = loads_table(ctx, (mid.a,), tag="hi")
    bc_hi, bg_hi = bank_table(ctx, [band], tag="bank_hi")
    f_lo = tm.Model(dataclasses.replace(blocks, loads=loads_lo)).solve(NOISE_VTUNE, band, BIAS).f
    blocks_hi = dataclasses.replace(
        blocks, taps={f"vb{i}": dc[f"tap{i}_hi"] for i in (1, 2, 3, 4)}, loads=loads_hi,
        bank_c=tuple(bc_hi[band] if c == band else x for c, x in enumerate(blocks.bank_c)),
        bank_g=tuple(bg_hi[band] if c == band else x for c, x in enumerate(blocks.bank_g)),
        i_tail=tuple(dc["itail_hi"] if c == BIAS else x for c, x in enumerate(i_tail)))
    f_hi = tm.Model(blocks_hi).solve(NOISE_VTUNE, band, BIAS).f
    dfdv["vdd"] = (f_hi - f_lo) / (VDD_STEP * ctx.vdd)
    fm["vdd"] = tm.fm_noise(dfdv["vdd"], _vn(tn, "vdd"), OFFSET)
    fm_total = sum(fm.values())
    pn = tm.dbc(10 ** (l_leeson / 10) + fm_total)
    print(f"pn_1mhz_dbc = {pn:.2f}")
    print(f"pn_leeson_dbc = {l_leeson:.2f}")
    print(f"noise_factor_db = {10 * math.log10(f_noise):.2f}")
    print(f"noise_factor_balanced_db = {10 * math.log10(f_balanced):.2f}")
    print(f"ps_mw = {ps * 1e3:.4f}")
    print(f"q_loaded = {q_l:.3f}")
    print(f"f0_mhz = {mid.f / 1e6:.2f}")
    print(f"rp_ohm = {mid.rp:.1f}")
    print(f"amp_noise_v = {mid.a:.4f}")
    for k, x in fm.items():
        print(f"pn_fm_{k}_dbc = {tm.dbc(x):.2f}")
    for k, x in dfdv.items():
        print(f"dfdv_{k}_mhz_v = {x / 1e6:.3f}")
    print(f"pn_fm_total_dbc = {tm.dbc(fm_total):.2f}")
    for node in ("vb1", "vb2", "vb3", "vb4", "vdd"):
        print(f"vn_{node}_nv_rthz = {_vn(tn, node) * 1e9:.4f}")

    # Cost.
    print(f"transient_10ps_us = {len(ROW_VTUNE) * T_RUN * 1e6:.3f}")
    for name, sec in sorted(times.items()):
        print(f"time_{name}_s = {sec:.1f}")
    print(f"wall_s = {time.time() - t_start:.1f}")
    return 0


if __name__ == "__main__":
    bench.entry(main, "model")
