"""Device stress: the largest voltage across any two terminals of any device of the macro.

The macro's netlists (the cells signoff gives, the core among them, and the hand-written top) are
flattened from the bench's instance xdut, so that every kit device's terminals are known as the
nets ngspice names (a port takes its parent's net; an inner net is 'xdut.xcore.xtail.x'). A run
from enable then measures, for every pair of nets that some device joins, the largest |v(a) - v(b)|
over the run (ngspice meas on the simulator's own time points, at most 10 ps apart).
"""

import os
import re
from dataclasses import dataclass
from itertools import combinations

from titlo import bench

TOP_INSTANCE = ("xdut", "titlo_top",
                ["vdd", "vss", "vtune", "en", "b3", "b2", "b1", "b0", "t2", "t1", "t0",
                 "lo_p", "lo_n", "det_p", "det_n"])
KIT_PREFIX = "sky130_fd_pr__"
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    """A netlist that cannot be flattened."""


def read_subckts(texts):
    """{name: (ports, [instance token lists])} from SPICE texts (continuation lines joined). A
    subcircuit given twice must be given the same both times, line for line (signoff's netlist
    repeats the leaf cells that a listed hand-written cell, titlo_core, instances)."""
    subckts, current, seen = {}, None, {}
    for text in texts:
        lines = []
        for raw in text.splitlines():
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            tok = line.split()
            head = tok[0].lower()
            if current is not None and head not in (".subckt", ".ends"):
                text_lines.append([t.lower() for t in tok])
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f".subckt {tok[1]} inside .subckt {current[0]}")
                current = (tok[1].lower(), [t.lower() for t in tok[2:] if "=" not in t], [])
                text_lines = [line.lower().split()]
            elif head == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                name, ports, body = current
                if name in subckts and seen[name] != text_lines:
                    raise NetlistError(f"subcircuit {name} defined twice, differently")
                subckts[name] = (ports, body)
                seen[name] = text_lines
                current = None
            elif current is not None and head.startswith("x"):
                current[2].append([t.lower() for t in tok])
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subckts


def _instance(tokens):
    """(nodes, master) of an X line: the master is the last token before the first k=v."""
    plain = []
    for t in tokens[1:]:
        if "=" in t:
            break
        plain.append(t)
    if len(plain) < 2:
        raise NetlistError(f"instance {tokens[0]} names no nodes")
    return plain[:-1], plain[-1]


def flatten(subckts, top=TOP_INSTANCE):
    """Every kit device under the top instance: [(path, model, [nets])]."""
    name, master, nets = top
    devices = []

    def walk(path, master, nets, depth):
        if depth > 12:
            raise NetlistError(f"hierarchy too deep at {path}")
        if master not in subckts:
            raise NetlistError(f"{path}: no subcircuit {master}")
        ports, body = subckts[master]
        if len(ports) != len(nets):
            raise NetlistError(f"{path}: {master} has {len(ports)} ports, {len(nets)} nets given")
        local = dict(zip(ports, nets))

        def net(n):
            if n in GROUND:
                return "0"
            return local.get(n, f"{path}.{n}")

        for tokens in body:
            nodes, sub = _instance(tokens)
            inst = f"{path}.{tokens[0]}"
            if sub.startswith(KIT_PREFIX):
                devices.append((inst, sub, [net(n) for n in nodes]))
            else:
                walk(inst, sub, [net(n) for n in nodes], depth + 1)

    walk(name, master, [n.lower() for n in nets], 0)
    if not devices:
        raise NetlistError("no kit devices under the top instance")
    return devices


def pairs(devices):
    """{(net_a, net_b): first device that joins them}, for every two distinct terminal nets."""
    out = {}
    for inst, _, nets in devices:
        for a, b in combinations(sorted(set(nets)), 2):
            out.setdefault((a, b), inst)
    return out


def _v(net):
    return "0" if net == "0" else f"v({net})"


def control_lines(net_pairs):
    """ngspice lines that print 'sp<k> = max |v(a) - v(b)|' for every pair, in order."""
    lines = []
    for k, (a, b) in enumerate(net_pairs):
        lines += [f"let sx = abs({_v(a)} - {_v(b)})", f"meas tran sp{k} max sx", "unlet sx"]
    return lines


_SP = re.compile(r"^sp(\d+)\s*=\s*([-+0-9.eE]+)")


def parse_maxima(log, n):
    """The n printed maxima, in order; fail if any is missing."""
    found = {}
    for line in log.splitlines():
        m = _SP.match(line.strip())
        if m:
            found[int(m.group(1))] = float(m.group(2))
    missing = [k for k in range(n) if k not in found]
    if missing:
        raise bench.BenchError(f"stress: {len(missing)} of {n} pair maxima missing (first sp{missing[0]})")
    return [found[k] for k in range(n)]


@dataclass
class Worst:
    volts: float
    where: str


def macro_devices(ctx):
    texts = []
    for path in (ctx.netlist, os.path.join(ctx.root, "spice", "titlo_top.sp")):
        with open(path, encoding="utf-8") as f:
            texts.append(f.read())
    return flatten(read_subckts(texts))


def worst_over_runs(ctx, sigma, bias, runs, t_stop):
    """Largest terminal-pair voltage over runs from enable at the bias code given.

    runs: {name: [(time, band, vtune), ...]}, each run's codes stepped inside it from enable (a
    band switch after the start is a stress event of its own: the bank's bits switching)."""
    net_pairs = sorted(pairs(macro_devices(ctx)).items())
    keys = [k for k, _ in net_pairs]
    nets = sorted({n for k in keys for n in k if n != "0"})
    jobs = []
    for name, steps in sorted(runs.items()):
        control = ["save " + " ".join(f"v({n})" for n in nets),
                   f"alter gnz gain = {sigma:.6g}",
                   bench.KLU,
                   f"tran {bench.MAX_STEP} {t_stop:.6g} 0 {bench.MAX_STEP}"] + control_lines(keys)
        schedule = [(t, band, bias, vt) for t, band, vt in steps]
        jobs.append((name, bench.deck(ctx, name, bench.code_sources(schedule, ctx.vdd), control)))
    logs = bench.run_all(ctx, jobs)
    return worst_pair(net_pairs, {name: parse_maxima(log, len(keys)) for name, log in logs.items()})


def worst_pair(net_pairs, maxima_by_run):
    """The largest maximum over runs and pairs, and where it is; fail on an empty input."""
    best = None
    for run_name in sorted(maxima_by_run):
        maxima = maxima_by_run[run_name]
        if len(maxima) != len(net_pairs):
            raise bench.BenchError(f"{run_name}: {len(maxima)} maxima for {len(net_pairs)} pairs")
        for ((a, b), inst), v in zip(net_pairs, maxima):
            if best is None or v > best.volts:
                best = Worst(v, f"{inst} between {a} and {b} in {run_name}")
    if best is None:
        raise bench.BenchError("no stress maxima")
    return best
