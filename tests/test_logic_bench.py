import subprocess
import sys

import pytest

import logic
from logic import ROOT, BenchError, read_count

BENCH_LOG = """\
first valid code 52.95 us after pd fell
FAIL at 58.020 us: code 1 range 0, expected 0 range 0
49 results checked over 5114 edges, 4 wakes
failures = 17
- logic_bench.sv:314: Verilog $finish
"""

RESET_LOG = """\
valid rose 2 times in held and 2 times in ramp
reset_unknown = 989
logic_reset_tb.sv:133: $finish called at 180000000 (1ps)
"""


def test_known_printouts():
    assert read_count(BENCH_LOG, "failures") == 17
    assert read_count(RESET_LOG, "reset_unknown") == 989
    assert read_count("failures = 0\n", "failures") == 0


def test_counts_are_not_swapped():
    with pytest.raises(BenchError):
        read_count(BENCH_LOG, "reset_unknown")
    with pytest.raises(BenchError):
        read_count(RESET_LOG, "failures")


def test_missing_count_fails():
    cut = BENCH_LOG.replace("failures = 17\n", "")
    with pytest.raises(BenchError, match="did not reach its end"):
        read_count(cut, "failures")
    with pytest.raises(BenchError):
        read_count("", "failures")
    with pytest.raises(BenchError):
        read_count("failures_total = 3\n", "failures")


@pytest.mark.parametrize("line", [
    "failures = abc", "failures = -1", "failures = 2.5", "failures: 3", "failures = 3 more",
    "failures =", "failures = 1e3",
])
def test_garbled_count_fails(line):
    with pytest.raises(BenchError, match="unreadable"):
        read_count(BENCH_LOG.replace("failures = 17", line), "failures")


def test_repeated_count_fails():
    with pytest.raises(BenchError):
        read_count(BENCH_LOG + "failures = 0\n", "failures")


def test_failed_step_fails(tmp_path):
    with pytest.raises(BenchError, match="exited with 3"):
        logic.step([sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"], tmp_path / "step.log", tmp_path)
    with pytest.raises(BenchError, match="could not start"):
        logic.step(["no_such_simulator_here"], tmp_path / "missing.log", tmp_path)


def test_build_error_prints_no_count(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "BENCH", "tests/no_such_bench.sv")
    assert logic.main() != 0
    assert "failures" not in capsys.readouterr().out


def test_bench_passes_on_the_rtl(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    out = capsys.readouterr().out
    assert read_count(out, "failures") == 0
    assert read_count(out, "reset_unknown") == 0
    assert "results checked" in (tmp_path / "logic_bench.log").read_text()


def test_gate_netlist_passes_the_reset_test():
    result = subprocess.run(["make", "-f", "mk/logic.mk", "logic-reset-gates"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert read_count(result.stdout, "reset_unknown") == 0
