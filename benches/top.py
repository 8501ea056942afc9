"""Bench top: the whole macro from enable at band 8, bias 4, 0.9 V tuning, its codes and its
enable loaded through the control register titlo_ctrl (rtl/titlo_ctrl.sv), co-simulated in
Icarus by ngspice's d_cosim (benches/ctrl.sp, benches/ctrl_cosim.v).

Run by signoff once per corner (command bench; the cells come in $SIGNOFF_NETLIST). The tester's
lines reach the register through kit inverters (real edges): reset, then one frame (en 1, band 8,
bias 4: the register's reset codes, with enable set), shifted MSB first on sclk and loaded on sle's
rising edge at about 20 ns, so that enable comes from the register's output and the logic that
acts during the run is in it at every corner. The frame is shifted at 500 MHz to keep the run
short: Icarus simulates the register without delays, and its timing at the tester's 20 MHz sclk is
signed off on the routed register (bench logic_flow).

The noise source's size comes from a .noise run of the circuit without the register (ngspice can
run the Icarus simulation in one analysis only). Prints, as "name = number":
  fosc_mhz        oscillation frequency over 200 cycles from 360 ns, corrected for the 10 ps step
                  by the convergence record's f (1 + k f^2), k = 3.45e-10 per MHz^2 (design review
                  R-7, docs/records.md)
  fosc_10ps_mhz   the uncorrected reading
  lo_swing_mvpp   LO differential swing into the mixer load
  amp_diff_v      core peak differential amplitude
  idd_ma          supply current (from the transient)
  ct_v, vtail_v, vbuf_v, vgb_v, vb1_v, vb4_v   DC points, averaged over the window
  tank_noise_pa_rthz   the injected noise's density
  frame_read      the pins read back after the load (en, band, bias as one 8-bit number: 196)
Exits non-zero on any failed simulation or measurement, or when the pins do not show the frame.
"""

import os
import subprocess

from titlo import bench

FRAME = (1, 8, 4)          # en, band, bias
T_BIT = 2e-9               # sclk period in the bench (see above)
T_SLE = 19.6e-9            # sle's rising edge: enable's inverter input falls about 20 ns, as in
                           # the fixture's own enable (bench.T_ENABLE)
T_STOP = 460e-9
WINDOW = (360e-9, 460e-9)  # after the varactor taps settle (tail_ladder block bench)
K_STEP = 3.45e-10          # per MHz^2, the convergence record's correction


def frame_bits(en, band, bias):
    """The eight bits of a frame in shift order: en, band[3:0], bias[2:0], MSB first."""
    return [en] + [(band >> b) & 1 for b in (3, 2, 1, 0)] + [(bias >> b) & 1 for b in (2, 1, 0)]


def tester_sources(bits, vdd):
    """PWL sources on the kit inverters' inputs (each the complement of its pin): rst_n pulses low
    from 1 to 2 ns; sdi toggles once during reset, so that the register sees every line defined
    before its first edge; bit i is set 1 ns before sclk's i-th rising edge at 3 + 2i ns; sle rises
    at T_SLE."""
    e = bench.EDGE / 2
    inv = lambda level: vdd * (1 - level)
    rst = [(0.0, inv(1)), (1e-9, inv(1)), (1e-9 + e, inv(0)), (2e-9, inv(0)), (2e-9 + e, inv(1))]
    sdi = [(0.0, inv(0)), (0.5e-9, inv(0)), (0.5e-9 + e, inv(1)), (1.5e-9, inv(1)),
           (1.5e-9 + e, inv(0))]
    level = 0
    for i, b in enumerate(bits):
        t = 2e-9 + T_BIT * i
        sdi += [(t, inv(level)), (t + e, inv(b))]
        level = b
    sclk = [(0.0, inv(0))]
    for i in range(len(bits)):
        t = 3e-9 + T_BIT * i
        sclk += [(t, inv(0)), (t + e, inv(1)), (t + T_BIT / 2, inv(1)), (t + T_BIT / 2 + e, inv(0))]
    sle = [(0.0, inv(0)), (T_SLE, inv(0)), (T_SLE + e, inv(1))]
    if T_SLE <= 3e-9 + T_BIT * (len(bits) - 1) + T_BIT / 2 + e:
        raise bench.BenchError("sle rises before the frame's last sclk pulse ends")
    return [f"vrst irst 0 {bench.pwl(rst)}", f"vsdi isdi 0 {bench.pwl(sdi)}",
            f"vsclk isclk 0 {bench.pwl(sclk)}", f"vsle isle 0 {bench.pwl(sle)}"]


def compile_register(ctx):
    """The register and its co-simulation shell, compiled by Icarus into the run folder."""
    out = os.path.join(ctx.folder, "titlo_ctrl.vvp")
    cmd = ["iverilog", "-g2012", "-s", "titlo_ctrl_cosim", "-o", out,
           os.path.join(ctx.root, "benches", "ctrl_cosim.v"),
           os.path.join(ctx.root, "rtl", "titlo_ctrl.sv")]
    r = subprocess.run(cmd, capture_output=True, text=True, check=False)
    if r.returncode != 0 or not os.path.isfile(out):
        raise bench.BenchError("iverilog failed: " + (r.stderr or r.stdout).strip()[:300])


def main():
    ctx = bench.context()
    sigma, i_n = bench.noise_sigma(ctx, band=FRAME[1], bias=FRAME[2], vtune=0.9)
    print(f"tank_noise_pa_rthz = {i_n * 1e12:.4g}")
    compile_register(ctx)
    a, b = (f"{t:.6g}" for t in WINDOW)
    lines = [f"Titlo top (deck written by benches/top.py)",
             f".include {ctx.header}",
             f".include {ctx.netlist}",
             f".param pctl=1 psr0=1 tsr=1n pen=1 ten={bench.T_ENABLE:.6g}",
             f".include {os.path.join(ctx.root, 'benches', 'fixture.sp')}",
             f".include {os.path.join(ctx.root, 'benches', 'ctrl.sp')}",
             "vtun vtsrc 0 0.9"]
    lines += tester_sources(frame_bits(*FRAME), ctx.vdd)
    control = [
        "save v(xdut.tank_p) v(xdut.tank_n) v(lo_p) v(lo_n) i(vsup) v(xdut.ct) v(xdut.s)"
        " v(xdut.vbuf) v(xdut.vgb) v(xdut.xcore.vb1) v(xdut.xcore.vb4)"
        " v(en) v(b3) v(b2) v(b1) v(b0) v(t2) v(t1) v(t0)",
        f"alter gnz gain = {sigma:.6g}",
        bench.KLU,
        f"tran {bench.MAX_STEP} {T_STOP:.6g} 0 {bench.MAX_STEP}",
        "let d = v(xdut.tank_p) - v(xdut.tank_n)",
        "let dlo = v(lo_p) - v(lo_n)",
        f"meas tran ta when d=0 rise=1 td={a}",
        f"meas tran tb when d=0 rise=201 td={a}",
        "let f10 = 200 / (tb - ta) / 1e6",
        'echo "fosc_10ps_mhz = $&f10"',
        f"let fosc = f10 * (1 + {K_STEP} * f10 * f10)",
        'echo "fosc_mhz = $&fosc"',
        f"meas tran lmax max dlo from={a} to={b}",
        f"meas tran lmin min dlo from={a} to={b}",
        "let lsw = (lmax - lmin) * 1000",
        'echo "lo_swing_mvpp = $&lsw"',
        f"meas tran dmax max d from={a} to={b}",
        f"meas tran dmin min d from={a} to={b}",
        "let amp = (dmax - dmin) / 2",
        'echo "amp_diff_v = $&amp"',
        f"meas tran isup avg i(vsup) from={a} to={b}",
        "let idd = -isup * 1000",
        'echo "idd_ma = $&idd"']
    for name, node in (("ct_v", "xdut.ct"), ("vtail_v", "xdut.s"),
                       ("vbuf_v", "xdut.vbuf"), ("vgb_v", "xdut.vgb"),
                       ("vb1_v", "xdut.xcore.vb1"), ("vb4_v", "xdut.xcore.vb4")):
        control += [f"meas tran m_{name} avg v({node}) from={a} to={b}",
                    f'echo "{name} = $&m_{name}"']
    for pin in ("en", "b3", "b2", "b1", "b0", "t2", "t1", "t0"):
        control.append(f"meas tran pin_{pin} find v({pin}) at=40n")
    log = bench.run(ctx, "top", "\n".join(lines) + "\n.control\n" + "\n".join(control)
                    + "\n.endc\n.end\n")
    for name in ("fosc_mhz", "fosc_10ps_mhz", "lo_swing_mvpp", "amp_diff_v", "idd_ma", "ct_v",
                 "vtail_v", "vbuf_v", "vgb_v", "vb1_v", "vb4_v"):
        print(f"{name} = {bench.figure(log, name):.6g}")
    read = 0
    for pin in ("en", "b3", "b2", "b1", "b0", "t2", "t1", "t0"):
        v = bench.figure(log, f"pin_{pin}")
        if 0.1 * ctx.vdd < v < 0.9 * ctx.vdd:
            raise bench.BenchError(f"pin {pin} at {v:.3f} V after the frame's load: not a logic level")
        read = 2 * read + (1 if v > ctx.vdd / 2 else 0)
    print(f"frame_read = {read}")
    want = FRAME[0] * 128 + FRAME[1] * 8 + FRAME[2]
    if read != want:
        raise bench.BenchError(f"the pins show frame {read:08b}, not the frame loaded {want:08b}")
    return 0


if __name__ == "__main__":
    bench.entry(main, "top")
