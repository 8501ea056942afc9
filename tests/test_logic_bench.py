"""Tests of the control register's bench (benches/logic_sim.py, tb/titlo_ctrl_tb.sv): it reads its
figures strictly, passes the register, and counts failures or unknown outputs on every wrong
register below, the planted fault among them."""

import importlib.util
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "titlo_ctrl.sv"
TB = ROOT / "tb" / "titlo_ctrl_tb.sv"

_spec = importlib.util.spec_from_file_location("logic_sim", ROOT / "benches" / "logic_sim.py")
logic_sim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_sim)


def run_on(text, tmp_path):
    rtl = tmp_path / "titlo_ctrl.sv"
    rtl.write_text(text)
    found, _ = logic_sim.simulate([str(TB), str(rtl)], str(tmp_path / "work"))
    return found


def test_figures_read_once_each():
    assert logic_sim.figures("x\nfailures = 3\nunknown_outputs = 0\n") == {
        "failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "failures = 0\n",                                        # one missing
    "failures = 0\nunknown_outputs = 0\nfailures = 1\n",     # one twice
    "failures = x\nunknown_outputs = 0\n",                   # garbled
])
def test_figures_refuse_missing_repeated_or_garbled(text):
    with pytest.raises(ValueError):
        logic_sim.figures(text)


def test_the_register_passes(tmp_path):
    assert run_on(RTL.read_text(), tmp_path) == {"failures": 0, "unknown_outputs": 0}


# Wrong registers: (what is wrong, text in the RTL, its replacement, figure that must count).
MUTANTS = [
    ("outputs on the falling sle edge", "posedge sle", "negedge sle", "failures"),
    ("band reset to 7", "{1'b0, 4'd8, 3'd4}", "{1'b0, 4'd7, 3'd4}", "failures"),
    ("en reset to 1", "{1'b0, 4'd8, 3'd4}", "{1'b1, 4'd8, 3'd4}", "failures"),
    ("bias reset to 0", "{1'b0, 4'd8, 3'd4}", "{1'b0, 4'd8, 3'd0}", "failures"),
    ("LSB first", "{shift[6:0], sdi}", "{sdi, shift[7:1]}", "failures"),
    ("fields in reverse order", "{en, band, bias} <= shift;", "{bias, band, en} <= shift;",
     "failures"),
    ("no output register",
     "always_ff @(posedge sle or negedge rst_n) begin\n"
     "    if (!rst_n) {en, band, bias} <= RESET_FRAME;\n"
     "    else        {en, band, bias} <= shift;\n"
     "  end",
     "assign {en, band, bias} = shift;", "failures"),
    ("sdi sampled on the falling sclk edge", "posedge sclk", "negedge sclk", "unknown_outputs"),
    ("output register not reset", "if (!rst_n) {en, band, bias} <= RESET_FRAME;",
     "if (!rst_n) ;", "unknown_outputs"),
    ("output reset synchronous to sle", "@(posedge sle or negedge rst_n)", "@(posedge sle)",
     "unknown_outputs"),
]


@pytest.mark.parametrize("what, old, new, figure", MUTANTS, ids=[m[0] for m in MUTANTS])
def test_a_wrong_register_fails(tmp_path, what, old, new, figure):
    text = RTL.read_text()
    assert old in text, f"the mutant '{what}' no longer applies to the RTL"
    found = run_on(text.replace(old, new, 1), tmp_path)
    assert found[figure] > 0, f"{what}: {found}"


def test_the_planted_fault_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "titlo_ctrl.sv").write_text(RTL.read_text())
    patch = ROOT / "tests" / "faults" / "logic_falling_sle.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    found = run_on((tmp_path / "rtl" / "titlo_ctrl.sv").read_text(), tmp_path)
    assert found["failures"] > 0
