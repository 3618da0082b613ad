import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/sar_ctrl.sv", "rtl/power_ctl.sv", "rtl/ammdiodethermal_logic.sv"]
STUBS = ["rtl/kit_cell_models.sv"]
BENCH = "tests/logic_tb.sv"
MIN_CHECKS = 90


def closing_line(text):
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)
    assert counts, f"no closing line in the bench output:\n{text[-2000:]}"
    passed, failed = counts[-1]
    return int(passed), int(failed)


def make(target):
    return subprocess.run(["make", "-f", "mk/logic.mk", target], cwd=ROOT,
                          capture_output=True, text=True)


def test_rtl_passes_its_bench():
    result = make("logic-test")
    passed, failed = closing_line(result.stdout)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert failed == 0
    assert passed >= MIN_CHECKS


def test_gate_netlist_passes_the_same_bench():
    result = make("logic-test-gates")
    passed, failed = closing_line(result.stdout)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert failed == 0
    assert passed >= MIN_CHECKS


def run_bench_on(tmp_path, old, new):
    """Run the bench on a copy of the RTL with one edit to sar_ctrl."""
    for name in RTL + STUBS:
        target = tmp_path / Path(name).name
        shutil.copy(ROOT / name, target)
    sar = tmp_path / "sar_ctrl.sv"
    text = sar.read_text()
    assert old in text
    sar.write_text(text.replace(old, new, 1))
    image = tmp_path / "bench.vvp"
    sources = [str(ROOT / BENCH)] + [str(tmp_path / Path(name).name) for name in RTL + STUBS]
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image)] + sources,
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    return result.stdout


def test_bench_catches_a_short_t2(tmp_path):
    output = run_bench_on(tmp_path, "6'd11: run_b_next", "6'd10: run_b_next")
    _, failed = closing_line(output)
    assert failed > 0
    assert "t2 7000.0 ns" in output


def test_bench_catches_a_range_that_follows_off_hi(tmp_path):
    output = run_bench_on(tmp_path, "{code_next, range_next, done_next}", "{code_next, off_hi_next, done_next}")
    _, failed = closing_line(output)
    assert failed > 0
    assert "code or range moved off a result edge" in output


def test_bench_catches_a_latch_beside_the_share_switch(tmp_path):
    output = run_bench_on(
        tmp_path,
        "cmp_en_next = 1'b1;\n        end\n      endcase",
        "cmp_en_next = 1'b1;\n          latch_fall  = 1'b1;\n        end\n      endcase")
    _, failed = closing_line(output)
    assert failed > 0
    assert "cmp_latch rose with another control" in output
