#!/usr/bin/env python3
"""Writes docs/datasheet.md and its plots (docs/datasheet_tuning.png, docs/datasheet_curves.png)
from a `signoff run` of signoff/titlo.toml:

    python3 docs/gen/datasheet.py build/signoff/titlo "RUN NAME"

The figures are those the run's benches printed (each command bench's command.log, and the spec
table's values.csv); the limits are the specification's (signoff/titlo.limits.toml) and the
project's own rows (signoff/titlo.toml). RUN NAME says which run it was, and is written beside
every table and plot. Fails on a missing bench, corner or figure.
"""
import csv
import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
CORNERS = ("tt", "ss_cold", "ff_hot")
BAND_LO, BAND_HI = 2400.0, 2483.5


def figures(path):
    out = {}
    with open(path, encoding="utf-8") as f:
        for line in f:
            m = LINE.match(line.strip())
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def bench_runs(root, bench):
    """{run folder name: figures} for every run of a command bench."""
    folder = os.path.join(root, "spec", bench)
    if not os.path.isdir(folder):
        raise SystemExit(f"no runs of bench {bench} under {folder}")
    runs = {}
    for name in sorted(os.listdir(folder)):
        log = os.path.join(folder, name, "command.log")
        if os.path.isfile(log):
            runs[name] = figures(log)
    if not runs:
        raise SystemExit(f"bench {bench} has no command.log under {folder}")
    return runs


def need(runs, bench, corners=CORNERS):
    missing = [c for c in corners if c not in runs]
    if missing:
        raise SystemExit(f"bench {bench} has no run at {', '.join(missing)}")
    return runs


def series(figs, pattern):
    """Sorted (x, value) pairs of the figures whose names match pattern (one group: x * 100)."""
    out = sorted((int(m.group(1)) / 100, v) for k, v in figs.items()
                 for m in [re.fullmatch(pattern, k)] if m)
    return out


def limits():
    rows = {}
    for path in ("signoff/titlo.limits.toml", "signoff/titlo.toml"):
        with open(path, "rb") as f:
            for r in tomllib.load(f).get("spec", []):
                rows[r["name"]] = r
    return rows


def margin(value, row):
    """Distance inside the limit (negative outside), in the row's unit."""
    m = []
    if "min" in row:
        m.append(value - row["min"])
    if "max" in row:
        m.append(row["max"] - value)
    return min(m)


def fmt(v):
    """A figure to the precision the benches print it."""
    a = abs(v)
    if a >= 100:
        return f"{v:.1f}"
    if a >= 1:
        return f"{v:.3f}"
    if a >= 1e-3:
        return f"{v:.4f}"
    return f"{v:.2g}" if a else "0"


def limit_text(row):
    u = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {u}".strip()
    if "min" in row:
        return f">= {row['min']} {u}".strip()
    return f"<= {row['max']} {u}".strip()


SOURCE = {"model_frequency": "model against schematic", "model_frequency_tt": "model against schematic",
          "phase_noise": "model estimate from .noise", "logic_bench": "RTL (Icarus)",
          "logic_reset": "RTL (Icarus)", "logic_setup_slack": "routed register (OpenROAD)",
          "logic_hold_slack": "routed register (OpenROAD)", "logic_route": "routed register (OpenROAD)"}

PINS = [
    ("vdd, vss", "supply", "1.62 to 1.98 V"),
    ("vtune", "analog in", "tuning voltage, 0.3 to 1.5 V, from the loop filter (5 kohm, 5 pF in the benches)"),
    ("en", "logic in", "enable (0 / vdd), from titlo_ctrl"),
    ("b3 b2 b1 b0", "logic in", "band code, MSB first (16 bands), from titlo_ctrl"),
    ("t2 t1 t0", "logic in", "bias (amplitude) code of the tail DAC, from titlo_ctrl"),
    ("lo_p, lo_n", "analog out", "LO to the mixer: each drives two nfet_01v8 gates of 20 x 0.15 um plus 50 fF"),
    ("det_p, det_n", "analog out", "peak-detector outputs for the tester (1 Mohm || 10 pF load)"),
]


def rows_table(rows_csv, lim, run):
    by_row = {}
    for r in rows_csv:
        by_row.setdefault(r["row"], {})[r["where"]] = r
    md = ["## Specification rows", "",
          f"Every row of the specification and the project's own (supply_pushing, model_frequency_tt), "
          f"from {run}. Margin: the least distance inside the limit over the corners (negative: "
          "missed); worst: the corner where it is least. Mismatch rows give the worst of their "
          "samples at tt.", "",
          "| row | limit | tt | ss_cold | ff_hot | worst | margin | source |", "|---|---|---|---|---|---|---|---|"]
    for name, where in by_row.items():
        row = lim.get(name)
        if row is None:
            raise SystemExit(f"row {name} of values.csv has no limit in the configuration")
        vals, worst = {}, None
        for w, r in where.items():
            v, corner = float(r["value"]), w.split()[0]
            mg = margin(v, row)
            if corner not in vals or mg < margin(vals[corner], row):
                vals[corner] = v
            if worst is None or mg < worst[1]:
                worst = (w, mg)
        src = SOURCE.get(name, next(iter(where.values()))["netlist"])
        cells = [fmt(vals[c]) if c in vals else "" for c in CORNERS]
        md.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                  + f" | {worst[0]} | {fmt(worst[1])} | {src} |")
    return md


def main(root, run):
    with open(os.path.join(root, "spec", "values.csv"), encoding="utf-8") as f:
        rows_csv = list(csv.DictReader(f))
    lim = limits()
    trim = need(bench_runs(root, "trim"), "trim")
    bias = bench_runs(root, "biastrim")
    model = need(bench_runs(root, "model"), "model")
    top = need(bench_runs(root, "top"), "top")

    md = ["# Titlo datasheet", "",
          f"GENERATED by docs/gen/datasheet.py from {run}. Every transistor figure of the whole "
          "circuit is from the schematic, with the drawn core's tank wiring as a lumped estimate "
          "taken from its extraction (the rows on the extracted core itself are pending: "
          "signoff/pending, extracted_core); the drawn blocks and the core are DRC and LVS clean "
          "and extracted in their own configurations.", "",
          "Titlo is a trimmed 2.4 GHz LC VCO hard macro on SKY130, the local oscillator of a "
          "low-power transceiver: after production trim (bias code, then band code) 2400 to "
          "2483.5 MHz lies inside its 0.3 to 1.5 V tuning range at every corner. The NMOS pair's "
          "gates are driven from the transformer's secondary winding and biased through its "
          "centre tap, with no bias resistor.", "",
          "## Pins and operating conditions", "", "| pin | kind | use |", "|---|---|---|"]
    md += [f"| {p} | {k} | {u} |" for p, k, u in PINS]
    md += ["", "Operating conditions: vdd 1.62 to 1.98 V, -40 to 85 C; corners signed off: tt "
           "(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high), ff_hot (ff, 1.98 V, 85 C, "
           "passives low); device stress is judged at 1.98 V at each. The transformer "
           "(titlo_xfmr, 4 nH differential, k 0.7, Q 10) is a lumped model outside the core. "
           "The control register titlo_ctrl (3-wire: sclk, sdi, sle, rst_n; frame en, band[3:0], "
           "bias[2:0], MSB first; reset to en 0, band 8, bias 4) drives en, b*, t*.", ""]
    md += rows_table(rows_csv, lim, run)
    md += ["", "device_stress is met on the schematic (above) and fails on the extracted core: at "
           "1.98 V, from enable, the tail's delay-chain node e1 (the output of MD3, the L = 1 um "
           "inverter after the RD2/CD2 delay) is pushed above vdd by its wiring to preb, ld2, db "
           "and e2 when they rise at the end of the precharge, and MD3's weak pfet is its only "
           "pull-up, so e1 exceeds the 2.0 V limit (hand runs on the extracted core and on the "
           "extracted titlo_tail alone, not part of this run; their figures are in "
           "signoff/pending, extracted_stress)."]

    md += ["", "## Production trim at each corner (trim bench)", "",
           "The production trim (titlo/trim.py) sets the bias code from detector readings, then the "
           "band code from counter readings at that code; when the band search leads away from the "
           "band at which the bias was trimmed, it trims the bias again at that band. The after-trim "
           "rows hold with the codes (the bias code above all) trimmed at the supply and "
           "temperature of use: the tail current, hence the amplitude, follows the supply, and "
           "codes held from a trim at other conditions are not covered by them. The table gives "
           "each corner's codes, trimmed at its own supply and temperature.", "",
           "| corner | bias code | band | band margin MHz | fine range MHz | band step MHz | mean KVCO MHz/V | KVCO ratio | amplitude error after trim % | supply mA |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        t = trim[c]
        md.append(f"| {c} | {t['bias_code']:.0f} | {t['band_code']:.0f} | {t['band_margin_mhz']:.1f} | "
                  f"{t['fine_range_mhz']:.1f} | {t['band_step_mhz']:.1f} | {t['kvco_mean_mhz_v']:.1f} | "
                  f"{t['kvco_ratio']:.3f} | {t['amp_err_pct']:.2f} | {t['idd_ma']:.3f} |")
    md += ["", "## Detector and amplitude error, before and after the bias trim (biastrim bench)", "",
           "Before trim: the amplitude at the untrimmed code 4 against the 0.60 V target, and the "
           "detector's estimate with its nominal offset; after trim: the amplitude at the trimmed "
           "code, and the detector's estimate after the fit (the offset drops out). Band 8, 0.9 V. "
           "Runs tt_sample_N are mismatch samples at tt; the _vdd_1.98 runs are at 1.98 V.", "",
           "| run | amplitude error before trim % | after trim % | detector error, nominal offset % | after the fit % | code |",
           "|---|---|---|---|---|---|"]
    for name, b in bias.items():
        md.append(f"| {name} | {b['amp_err_untrimmed_pct']:.2f} | {b['amp_err_pct']:.2f} | "
                  f"{b['det_err_raw_pct']:.2f} | {b['det_err_pct']:.2f} | {b['bias_code']:.0f} |")

    md += ["", "## Tuning curves of every band", "", "![tuning curves](datasheet_tuning.png)", "",
           "Lines: the model (titlo/model.py, model bench) for every band at bias code 4; points: "
           "the transistors, the band search's counter readings at 0.3 and 1.5 V at the trimmed "
           "bias code, and the trimmed band's sweep (0.42 to 1.38 V, 0.12 V steps inside one "
           f"transient, whose points lag their steps: signoff/pending, trim_sweep_lag). {run}.", "",
           "## KVCO, LO swing and amplitude", "", "![curves](datasheet_curves.png)", "",
           "KVCO against tuning voltage in the trimmed band (model line; transistors: differences "
           "of the sweep's points); LO swing over tuning in the trimmed band (transistors, trim "
           "bench); core amplitude against bias code (model, trimmed band, 0.9 V; transistors: "
           f"the first bias trim's readings at band 8). {run}.", ""]

    t = model["tt"]
    md += ["## Phase noise at 1 MHz offset (a model estimate from .noise, tt)", "",
           "Leeson's estimate with the noise factor from .noise on the pair and tail at the "
           "oscillation bias with the loop opened, plus the FM terms of each varactor bias tap, "
           "each segment's gate resistors and vdd (their .noise density times the model's df/dv). "
           "Trimmed band, 0.9 V.", "",
           "| term | dBc/Hz |", "|---|---|",
           f"| Leeson (F {t['noise_factor_db']:.2f} dB, Q_L {t['q_loaded']:.2f}, Ps {t['ps_mw']:.3f} mW) | {t['pn_leeson_dbc']:.2f} |"]
    for k in sorted(k for k in t if k.startswith("pn_fm_") and k != "pn_fm_total_dbc"):
        md.append(f"| FM, {k[6:-4]} | {t[k]:.2f} |")
    md += [f"| FM, all | {t['pn_fm_total_dbc']:.2f} |", f"| total | {t['pn_1mhz_dbc']:.2f} |", ""]

    by = {}
    for r in rows_csv:
        by.setdefault(r["row"], {})[r["where"].split()[0]] = float(r["value"])
    md += ["## Start-up, supply pushing and the fixed tank capacitance", "",
           "| corner | start-up from enable, t90 at bias code 0, ns | reference start-up current uA | supply pushing, 50 ns after a supply step, MHz/V | fixed tank capacitance, a side (model bench) fF | LO swing (top) mVpp |",
           "|---|---|---|---|---|---|"]
    for c in CORNERS:
        md.append(f"| {c} | {by['startup_time'][c]:.1f} | {by['bias_startup'][c]:.2f} | "
                  f"{by['supply_pushing'][c]:.2f} | {model[c]['c_fixed_ff']:.1f} | "
                  f"{top[c]['lo_swing_mvpp']:.1f} |")
    md += ["", "Supply pushing is the pushing bench's figure: the frequency counted 50 ns after a "
           "30 ns supply step from 0.97 to 1.03 vdd (band 8, bias 4, 0.9 V), over the step; a step "
           "response, not the static pushing.", "",
           "The fixed tank capacitance (the model bench's c_fixed_ff: the fixed MIM and the drawn "
           "core's tank wiring estimated in titlo_top, seen from one side with the "
           "tank driven differentially) is what a real transformer's own capacitance may take up: "
           "a winding capacitance up to that figure (less the wiring's share) is absorbed by "
           "shrinking the fixed MIM, with the band plan unchanged.", "",
           "## Layout", "",
           "Drawn (layout/titlo.tcl, `make layout`; DRC and LVS clean and extracted in "
           "signoff/titlo_pair.toml, signoff/titlo_bank.toml, signoff/titlo_var.toml, "
           "signoff/titlo_tail.toml and signoff/titlo_core.toml): the pair, the bank, the varactor, "
           "the tail and the assembled core (292.8 x 340 um), with the transformer's pins on the "
           "core's top edge.", ""]
    for cell in ("titlo_core", "titlo_pair", "titlo_bank", "titlo_var", "titlo_tail"):
        if os.path.isfile(os.path.join("docs", f"{cell}_layout.png")):
            md.append(f"![{cell}]({cell}_layout.png)")
    md.append("")
    with open(os.path.join("docs", "datasheet.md"), "w", encoding="utf-8") as f:
        f.write("\n".join(md))

    # Every band: model lines and transistor points, one panel a corner.
    fig, axes = plt.subplots(1, 3, figsize=(11, 4), sharey=True)
    for ax, c in zip(axes, CORNERS):
        m, tr = model[c], trim[c]
        for b in range(16):
            pts = series(m, rf"curve_b{b:02d}_v(\d{{3}})_mhz")
            if not pts:
                raise SystemExit(f"the model bench printed no curve of band {b} at {c}")
            ax.plot([p[0] for p in pts], [p[1] for p in pts], "-", color="0.55", lw=0.8)
        for b in range(16):
            pts = series(tr, rf"band_b{b:02d}_v(\d{{3}})_mhz")
            ax.plot([p[0] for p in pts], [p[1] for p in pts], "o", color="C0", ms=3)
        sw = series(tr, r"f_v(\d{3})_mhz")
        ax.plot([p[0] for p in sw], [p[1] for p in sw], "s-", color="C3", ms=3,
                label=f"trimmed band {tr['band_code']:.0f} (code {tr['bias_code']:.0f})")
        ax.axhspan(BAND_LO, BAND_HI, color="0.9")
        ax.set_title(c)
        ax.set_xlabel("vtune (V)")
        ax.grid(True)
        ax.legend(fontsize=7, loc="upper left")
    axes[0].set_ylabel("frequency (MHz)")
    fig.suptitle("Titlo: every band, model lines and transistor points (generated)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join("docs", "datasheet_tuning.png"), dpi=70)

    fig, axes = plt.subplots(1, 3, figsize=(11, 3.5))
    for c in CORNERS:
        m, tr = model[c], trim[c]
        band = int(tr["band_code"])
        km = series(m, rf"kvco_b{band:02d}_v(\d{{3}})_mhz_v")
        axes[0].plot([p[0] for p in km], [p[1] for p in km], "-", label=f"{c} model, band {band}")
        sw = series(tr, r"f_v(\d{3})_mhz")
        kx = [(a[0] + b[0]) / 2 for a, b in zip(sw, sw[1:])]
        ky = [(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(sw, sw[1:])]
        axes[0].plot(kx, ky, "o", ms=3, label=f"{c} transistors")
        lo = series(tr, r"lo_v(\d{3})_mvpp")
        axes[1].plot([p[0] for p in lo], [p[1] for p in lo], "o-", ms=3, label=c)
        am = series(m, r"amp_model_code(\d)_v")
        axes[2].plot([p[0] * 100 for p in am], [p[1] for p in am], "-", label=f"{c} model")
        at = series(tr, r"amp_code(\d)_v")
        axes[2].plot([p[0] * 100 for p in at], [p[1] for p in at], "o", ms=3, label=f"{c} transistors")
    axes[0].set(xlabel="vtune (V)", ylabel="KVCO (MHz/V)", title="KVCO, trimmed band")
    axes[1].set(xlabel="vtune (V)", ylabel="LO swing (mVpp)", title="LO swing, trimmed band")
    axes[1].axhline(400, color="0.5", ls="--", lw=0.8)
    axes[2].set(xlabel="bias code", ylabel="core amplitude (V, peak diff.)", title="amplitude")
    for ax in axes:
        ax.grid(True)
        ax.legend(fontsize=6)
    fig.suptitle(f"Titlo (generated from {run})", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join("docs", "datasheet_curves.png"), dpi=70)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
