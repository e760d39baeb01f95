# ----------------------------------------------------------------------------
# test_logic.py - log parsing and failures of benches/logic.py
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "logic.py")

specification = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic)


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# figures read from logs
@pytest.mark.parametrize("name, figure, count, value", [
    ("logic_bench_pass.log", "failures", "checks", 0),
    ("logic_bench_fail.log", "failures", "checks", 36),
    ("logic_reset_pass.log", "unknown_outputs", "samples", 0),
])
def test_figure_read(name, figure, count, value):
    assert logic.read_result(case(name), figure, count) == value


# broken logs
@pytest.mark.parametrize("name, figure, count, message", [
    ("logic_bench_garbled.log", "failures", "checks", "not a count"),
    ("logic_bench_truncated.log", "failures", "checks", "no 'failures ='"),
    ("logic_bench_empty.log", "failures", "checks", "checked nothing"),
    ("logic_reset_twice.log", "unknown_outputs", "samples", "2 'samples ='"),
    ("logic_reset_pass.log", "failures", "checks", "no 'checks ='"),
])
def test_broken_log_fails(name, figure, count, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.read_result(case(name), figure, count)


# whole command
def run_script(tmp_path, path):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "PATH": path}
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def test_missing_simulator_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_script(tmp_path, str(empty))
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert " = " not in result.stdout


def test_compile_error_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "RTL", [os.path.join(CASES, "logic_broken.sv")])
    with pytest.raises(logic.BenchError, match="iverilog exited"):
        logic.main()


def test_silent_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "BENCHES", [
        ("sequencer_tb", os.path.join(CASES, "logic_silent_tb.sv"), "failures", "checks")])
    with pytest.raises(logic.BenchError, match="no 'failures ='"):
        logic.main()
    assert " = " not in capsys.readouterr().out
