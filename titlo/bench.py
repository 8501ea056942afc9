"""Simulation plumbing for Titlo's command benches (biastrim, trim).

A command bench runs once per corner and mismatch sample. It builds plain ngspice decks around
the macro: the corner header and the cells that signoff gives it ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST), the shared bench fixture (supply, enable, kit inverters on every logic pin,
the loop-filter impedance on vtune, the mixer and tester loads, the tank-noise source), and code
and tuning sources that step inside one transient, as a tester would. It runs them in its own
folder ($SIGNOFF_DIR), one thread a run, at most two at once, and raises BenchError on any
simulation failure, so that the bench exits non-zero.
"""

import concurrent.futures
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass

from titlo import measure

EDGE = 0.2e-9           # edge of every stepped source, s
T_ENABLE = 20e-9        # enable's inverter input falls here
NOISE_STEP = 50e-12     # step of the fixture's trrandom noise source (benches/fixture.sp)
MAX_PARALLEL = 2        # ngspice processes of one bench at once
MAX_STEP = "10p"        # transient step limit: frequencies read about 0.17% low here ...
HALF_STEP = "5p"        # ... and a quarter of that here: the pair gives the correction
# Every whole-circuit transient runs on KLU, ngspice's sparse direct solver ("option klu" before
# its tran; ngspice's noise analysis refuses KLU, so the .noise runs keep the default solver): the
# same figures to every printed digit as the default solver, for about 17% less time (a bias
# transient at tt, 430 ns: 97 s against 117 s, run side by side: docs/records.md, run cost).
KLU = "option klu"
DET_STEP = "20p"        # step limit of the bias trim's detector readings, which read no frequency:
                        # against 10 ps the detector moves 0.01 to 0.76 mV at tt, 0.1 to 0.18 mV at
                        # ss_cold and 0.7 to 2.0 mV (0.5 to 0.8%) at ff_hot, the core amplitude
                        # -0.3 to +0.8%, codes 0, 2, 5, 7 at band 8 (docs/records.md, run cost),
                        # for 40% less time
F_NOISE = 2.44e9        # frequency at which the tank's noise density is taken
NICE = 0                # scheduling niceness of this bench's ngspice runs (a bench whose runs may
                        # wait for others' sets it: see benches/biastrim.py)

CORE_NODES = ("xdut.tank_p", "xdut.tank_n")


class BenchError(RuntimeError):
    """A simulation that failed or gave nothing to measure."""


@dataclass
class Context:
    root: str
    header: str
    netlist: str
    folder: str
    corner: str
    vdd: float
    temp: float
    seed: str


def context():
    """The run's corner and files, from signoff's environment."""
    env = os.environ
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                           "SIGNOFF_TEMP", "SIGNOFF_CORNER") if not env.get(k)]
    if missing:
        raise BenchError("not run by signoff: missing " + ", ".join(missing))
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[k]):
            raise BenchError(f"{k} names no file: {env[k]}")
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    ctx = Context(root=os.getcwd(), header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                  folder=env["SIGNOFF_DIR"], corner=env["SIGNOFF_CORNER"],
                  vdd=float(env["SIGNOFF_VDD"]), temp=float(env["SIGNOFF_TEMP"]),
                  seed=env.get("SIGNOFF_SEED", ""))
    _spiceinit(ctx)
    return ctx


def pwl(points):
    """An ngspice pwl() from (time, value) pairs."""
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def stepped(levels, edge=EDGE):
    """PWL points for a source that holds levels[i] = (t_i, v_i) from t_i on (t_0 = 0)."""
    points = [(0.0, levels[0][1])]
    for (t_prev, v_prev), (t, v) in zip(levels, levels[1:]):
        if t <= t_prev + edge:
            raise BenchError(f"steps at {t_prev} s and {t} s are closer than an edge")
        points += [(t, v_prev), (t + edge, v)]
    return points


def code_sources(schedule, vdd):
    """Sources for the code inverters' inputs and the tuning voltage.

    schedule: (time, band, bias, vtune) rows, time ascending from 0. Each code source drives a
    kit inverter (benches/fixture.sp), so it carries the complement of its pin.
    """
    for _, band, bias, vt in schedule:
        if not (0 <= band <= 15 and 0 <= bias <= 7 and 0.0 <= vt <= vdd):
            raise BenchError(f"schedule row out of range: band {band}, bias {bias}, vtune {vt}")
    lines = []
    for bit in (3, 2, 1, 0):
        lv = [(t, vdd * (1 - ((band >> bit) & 1))) for t, band, _, _ in schedule]
        lines.append(f"vib{bit} ib{bit} 0 " + pwl(stepped(lv)))
    for bit in (2, 1, 0):
        lv = [(t, vdd * (1 - ((bias >> bit) & 1))) for t, _, bias, _ in schedule]
        lines.append(f"vit{bit} it{bit} 0 " + pwl(stepped(lv)))
    lines.append("vtun vtsrc 0 " + pwl(stepped([(t, vt) for t, _, _, vt in schedule])))
    return lines


def deck(ctx, title, sources, control, enable=True):
    """A whole deck: header, cells, fixture, the given sources and control lines."""
    lines = [f"Titlo {title} (deck written by a Titlo command bench)",
             f".include {ctx.header}",
             f".include {ctx.netlist}",
             f".param pctl=0 psr0=1 tsr=1n pen={1 if enable else 0} ten={T_ENABLE:.6g}",
             f".include {os.path.join(ctx.root, 'benches', 'fixture.sp')}"]
    lines += sources
    lines += [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _spiceinit(ctx):
    """The run folder's .spiceinit, written once and atomically (two ngspice runs start at once in
    one folder, and one that read a half-written file lost its source path): signoff's start-up
    lines, without which the kit circuit simulates differently (failure note 39)."""
    path = os.path.join(ctx.folder, ".spiceinit")
    tmp = path + ".tmp"
    with open(tmp, "w", encoding="utf-8") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                "set ngbehavior=hsa\n"
                f"setcs sourcepath = ( $sourcepath '{ctx.root}' )\n")
    os.replace(tmp, path)


_FATAL = ("error", "aborted", "timestep too small", "singular matrix", "no such vector")


def run(ctx, name, text):
    """Run one deck in the bench's folder; return its log. Any ngspice error fails the bench."""
    deck_path = os.path.join(ctx.folder, name + ".sp")
    log_path = os.path.join(ctx.folder, name + ".log")
    with open(deck_path, "w", encoding="utf-8") as f:
        f.write(text)
    with open(log_path, "w", encoding="utf-8") as log:
        cmd = ["ngspice", "-b", name + ".sp"]
        if NICE:
            cmd = ["nice", "-n", str(NICE)] + cmd
        rc = subprocess.run(cmd, cwd=ctx.folder, stdout=log,
                            stderr=subprocess.STDOUT, check=False).returncode
    with open(log_path, encoding="utf-8", errors="replace") as f:
        out = f.read()
    bad = [ln for ln in out.splitlines()
           if any(k in ln.lower() for k in _FATAL) and "reference value" not in ln.lower()]
    if rc != 0 or bad:
        raise BenchError(f"ngspice run {name} failed (exit {rc}): " + "; ".join(bad[:3]))
    return out


def run_all(ctx, jobs, times=None, parallel=MAX_PARALLEL):
    """Run (name, text) decks, at most `parallel` at once; return their logs by name. A dict
    given as times receives each run's wall seconds by name."""
    def one(name, text):
        t0 = time.time()
        log = run(ctx, name, text)
        if times is not None:
            times[name] = time.time() - t0
        return log

    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {name: pool.submit(one, name, text) for name, text in jobs}
        return {name: f.result() for name, f in futures.items()}


def figure(log, name):
    """The number printed as 'name = number' in a log; fail if it is missing or not a number."""
    for line in log.splitlines():
        left, sep, right = line.partition("=")
        if sep and left.strip() == name:
            try:
                value = float(right.split()[0])
            except (ValueError, IndexError):
                break
            if math.isfinite(value):
                return value
            break
    raise BenchError(f"no figure {name} in the log")


def noise_sigma(ctx, band=8, bias=4, vtune=0.9):
    """Standard deviation of the fixture's 50 ps noise steps, sized from .noise.

    At the enabled operating point the tank's noise current density is the differential noise
    voltage over the tank impedance (1 A AC into the tank), both at F_NOISE; a held random step
    of length ts has a one-sided density 2 sigma^2 ts, so sigma = i_n / sqrt(2 ts).
    """
    control = [f"alter venop dc = {-ctx.vdd:.6g}", "op",
               f"ac lin 1 {F_NOISE:.6g} {F_NOISE:.6g}",
               "let zt = mag(v(xdut.tank_p) - v(xdut.tank_n))",
               'set ztv = "$&zt"',
               f"noise v(xdut.tank_p, xdut.tank_n) iac lin 2 {F_NOISE - 1e7:.6g} {F_NOISE + 1e7:.6g}",
               "setplot previous",
               "let in0 = onoise_spectrum[0] / $ztv",
               'echo "tank_noise_a_rthz = $&in0"']
    text = deck(ctx, "tank noise", code_sources([(0.0, band, bias, vtune)], ctx.vdd), control)
    i_n = figure(run(ctx, "noise", text), "tank_noise_a_rthz")
    if not 0 < i_n < 1e-9:
        raise BenchError(f"tank noise density {i_n} A/rtHz is not plausible")
    return i_n / math.sqrt(2 * NOISE_STEP), i_n


def transient(ctx, name, schedule, t_stop, sigma, out, step=MAX_STEP, from_enable=True):
    """A stepped transient from enable; writes the tank, detector and LO differences and the
    supply current to out (ngspice wrdata, single scale) and returns the deck text. With
    from_enable False, enable is high from the operating point on (venop), so the run starts with
    every bias settled and the oscillation grows from the noise burst."""
    control = ["save v(xdut.tank_p) v(xdut.tank_n) v(det_p) v(det_n) v(lo_p) v(lo_n) i(vsup)",
               f"alter gnz gain = {sigma:.6g}",
               KLU,
               f"tran {step} {t_stop:.6g} 0 {step}",
               "let d = v(xdut.tank_p) - v(xdut.tank_n)",
               "let ddet = v(det_p) - v(det_n)",
               "let dlo = v(lo_p) - v(lo_n)",
               "let isup = -i(vsup)",
               "set wr_singlescale", "set wr_vecnames",
               f"wrdata {out} d ddet dlo isup"]
    if not from_enable:
        control.insert(0, f"alter venop dc = {-ctx.vdd:.6g}")
    return deck(ctx, name, code_sources(schedule, ctx.vdd), control, enable=from_enable)


@dataclass
class Step:
    """What one step of a stepped transient shows, measured on its last part."""
    band: int
    bias: int
    vtune: float
    det_mv: float        # detector reading det_p - det_n, mV (unrounded)
    amp_v: float         # core peak differential amplitude, V
    freq_mhz: float      # oscillation frequency, MHz
    lo_mvpp: float       # LO differential swing, mVpp
    idd_ma: float        # supply current, mA


def measure_steps(path, schedule, t_stop, window):
    """Measure each step of a stepped transient over the last `window` seconds of the step."""
    data = measure.read_wrdata(path)
    names = None if data.names is None else [n.lower() for n in data.names]
    if names is not None and names[-4:] != ["d", "ddet", "dlo", "isup"]:
        raise BenchError(f"{path}: unexpected vectors {data.names}")
    t = data.t
    d, ddet, dlo, isup = data.v
    steps = []
    ends = [row[0] for row in schedule[1:]] + [t_stop]
    for (t0, band, bias, vt), t1 in zip(schedule, ends):
        a, b = t1 - window, t1
        if a <= t0:
            raise BenchError(f"step at {t0} s is shorter than its measuring window")
        m = (t >= a) & (t <= b)
        if m.sum() < 20:
            raise BenchError(f"too few samples in the window {a}..{b} s")
        steps.append(Step(band=band, bias=bias, vtune=vt,
                          det_mv=1e3 * float(measure.mean_over(t, ddet, a, b)),
                          amp_v=measure.swing_pp(t, d, a, b) / 2,
                          freq_mhz=measure.freq_from_crossings(t, d, a, b) / 1e6,
                          lo_mvpp=1e3 * measure.swing_pp(t, dlo, a, b),
                          idd_ma=1e3 * float(measure.mean_over(t, isup, a, b))))
    return steps


def entry(main, name):
    """Run a command bench's main(); any bench, measurement or trim error exits 1 with its message
    (MeasureError and TrimError are ValueErrors)."""
    try:
        sys.exit(main())
    except (BenchError, ValueError) as e:
        print(f"{name} failed: {e}", file=sys.stderr)
        sys.exit(1)
