import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "tests" / "logic" / "run.py"
RTL = ROOT / "rtl" / "sequencer.sv"
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_run", SCRIPT)
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def run(rtl, out):
    return subprocess.run([sys.executable, str(SCRIPT), "--rtl", str(rtl), "--out", str(out)],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: logic_run.figure(result.stdout, name) for _, name in logic_run.BENCHES}


def variant(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "sequencer.sv"
    path.write_text(text.replace(old, new))
    return path


# SIMULATIONS
def test_sequencer_passes(tmp_path):
    assert figures(run(RTL, tmp_path)) == {"failures": 0, "unknown_outputs": 0}


def test_short_guard_gives_one_early_ready_per_guard(tmp_path):
    rtl = variant(tmp_path, "GUARD_CYCLES = 4", "GUARD_CYCLES = 3")
    result = run(rtl, tmp_path / "out")
    assert figures(result) == {"failures": 13, "unknown_outputs": 0}
    assert result.stdout.count("ready = 1, model 0") == 13


def test_ready_without_clear_is_unknown_in_every_copy(tmp_path):
    rtl = variant(tmp_path, "      fastchg <= 1'b0;\n      ready   <= 1'b0;\n",
                  "      fastchg <= 1'b0;\n")
    assert figures(run(rtl, tmp_path / "out"))["unknown_outputs"] == 32


def test_syntax_error_fails(tmp_path):
    result = run(CASES / "syntax_error.sv", tmp_path)
    assert result.returncode != 0
    assert "does not compile" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_rtl_fails(tmp_path):
    result = run(tmp_path / "absent.sv", tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# PARSING
def test_figure_is_read():
    assert logic_run.figure("compared 9 outputs\nfailures = 12\n", "failures") == 12


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = 1x\n", "failures = -1\n",
                                  "failures = 0\nfailures = 0\n", "failures: 0\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic_run.BenchError):
        logic_run.figure(text, "failures")
