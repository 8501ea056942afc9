"""Bench logic_sim: the control register's self-checking bench in Icarus.

Compiles rtl/titlo_ctrl.sv with tb/titlo_ctrl_tb.sv (iverilog -g2012), runs it (vvp), and prints,
as "name = number":
  failures         checks at which the register's known outputs differ from the bench's model
                   (row logic_bench)
  unknown_outputs  output bits X or Z at any check from the first reset on, right after reset
                   and before any frame included (row logic_reset)
No process corner bears on it: signoff runs it once (no_corners). It works in $SIGNOFF_DIR, or
build/logic_sim when run by hand, and exits non-zero if a tool fails or a figure is missing.
"""

import os
import re
import subprocess
import sys

SOURCES = ["tb/titlo_ctrl_tb.sv", "rtl/titlo_ctrl.sv"]   # the bench first: its timescale holds
FIGURES = ["failures", "unknown_outputs"]
TIMEOUT_S = 300         # the bench simulates about 0.2 ms in well under a second


def run(cmd, cwd):
    try:
        done = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as e:
        sys.exit(f"logic_sim: {cmd[0]} did not run: {e}")
    if done.returncode != 0:
        sys.stdout.write(done.stdout)
        sys.stderr.write(done.stderr)
        sys.exit(f"logic_sim: {cmd[0]} exited {done.returncode}")
    return done.stdout + done.stderr


def figures(text):
    """The bench's figures, by name; missing or repeated ones are an error."""
    found = {}
    for name in FIGURES:
        hits = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
        if len(hits) != 1:
            raise ValueError(f"'{name} = N' printed {len(hits)} times, not once")
        found[name] = int(hits[0])
    return found


def simulate(sources, work):
    """Compile and run the bench on the given sources in folder work; the figures and the log."""
    os.makedirs(work, exist_ok=True)
    vvp_file = os.path.join(work, "titlo_ctrl_tb.vvp")
    run(["iverilog", "-g2012", "-Wall", "-o", vvp_file] + list(sources), work)
    out = run(["vvp", "-n", vvp_file], work)
    with open(os.path.join(work, "titlo_ctrl_tb.log"), "w") as f:
        f.write(out)
    try:
        return figures(out), out
    except ValueError as e:
        sys.stdout.write(out)
        sys.exit(f"logic_sim: {e}")


def main():
    root = os.getcwd()
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "logic_sim")
    found, out = simulate([os.path.join(root, s) for s in SOURCES], work)
    for line in out.splitlines():
        if line.startswith(("FAIL", "UNKNOWN", "logic bench:")):
            print(line)
    for name in FIGURES:
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    main()
