import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/kit_cell_models.sv", "rtl/sar_ctrl.sv", "rtl/power_ctl.sv", "rtl/ammdiodethermal_logic.sv"]
BENCH = "tests/logic_bench.sv"
RESET_TEST = "tests/logic_reset_tb.sv"
TIME_LIMIT_S = 600  # each build and run; both take seconds


class BenchError(Exception):
    pass


def read_count(text, name):
    """The count that a log printed once as 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"no {name} line: the simulation did not reach its end")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} {name} lines")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise BenchError(f"unreadable line: {lines[0]!r}")
    return int(found.group(1))


def step(command, log, cwd):
    """Run one build or simulation step, keep its output in log and return it."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {TIME_LIMIT_S} s (log {log})")
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}")
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return output


def failure_lines(text, limit=10):
    return [line for line in text.splitlines() if line.startswith("FAIL")][:limit]


def logic_bench(work):
    """Verilator testbench against the model of the sequence: the failure count."""
    objects = work / "logic_bench_obj"
    sources = [str(ROOT / name) for name in RTL + [BENCH]]
    step(["verilator", "--binary", "--timing", "-j", "2", "-Wno-DECLFILENAME", "--timescale", "1ns/1ps",
          "--top-module", "logic_bench", "--Mdir", str(objects), "-o", "logic_bench"] + sources,
         work / "verilator.log", work)
    binary = objects / "logic_bench"
    if not binary.is_file():
        raise BenchError(f"Verilator made no {binary}")
    output = step([str(binary)], work / "logic_bench.log", work)
    return read_count(output, "failures"), output


def reset_test(work):
    """Icarus reset test: unknown output bits after reset."""
    image = work / "logic_reset.vvp"
    sources = [str(ROOT / name) for name in [RESET_TEST] + RTL]
    step(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image)] + sources, work / "iverilog.log", work)
    output = step(["vvp", "-n", str(image)], work / "logic_reset.log", work)
    return read_count(output, "reset_unknown"), output


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures, bench_log = logic_bench(work)
        unknown, reset_log = reset_test(work)
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    for line in failure_lines(bench_log) + failure_lines(reset_log):
        print(line)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
