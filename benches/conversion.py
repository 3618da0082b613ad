"""Runs one co-simulated conversion deck and turns its printout into codes and figures."""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import host, printout  # noqa: E402

FAIL_LSB = 1024.0
FAIL_C = 999.0
BITS = [f"code{i}" for i in range(10)]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class ConversionError(RuntimeError):
    pass


def read_figures(text):
    """Every 'name = number' line. A line of that form whose value is no number is an error."""
    try:
        return printout.read_figures(text)
    except printout.PrintoutError as error:
        raise ConversionError(str(error)) from None


def decode(figures, vdd, suffix=""):
    """Code and range bit from the pin voltages, or None when a pin was not read."""
    names = [name + suffix for name in BITS] + ["range" + suffix]
    if any(name not in figures for name in names):
        return None
    code = sum(1 << i for i in range(10) if figures[BITS[i] + suffix] > vdd / 2)
    return code, int(figures["range" + suffix] > vdd / 2)


def conversion_result(figures, vdd):
    """The first result of a run: code, range, X/(1-X) from the sampled voltages, and the wake time."""
    if "t_valid_us" not in figures:
        return None
    decoded = decode(figures, vdd)
    if decoded is None:
        raise ConversionError("valid rose but the code pins were not read")
    code, range_bit = decoded
    early = [figures.get(name) for name in ("code9_early", "code0_early", "range_early")]
    if None in early:
        raise ConversionError("the pins 3 us after valid were not read")
    late = [figures["code9"], figures["code0"], figures["range"]]
    changed = sum((a > vdd / 2) != (b > vdd / 2) for a, b in zip(early, late))
    v_a, v_b = figures.get("v_a"), figures.get("v_b")
    if v_a is None or v_b is None or v_a <= 0:
        raise ConversionError("sampled voltages missing")
    x = (v_a - v_b) / v_a
    return {
        "code": code,
        "range": range_bit,
        "full": host.full_code(code, range_bit),
        "ratio": x / (1.0 - x),
        "v_a": v_a,
        "v_b": v_b,
        "t_valid_us": figures["t_valid_us"],
        "changed": changed,
    }


def linearity_lsb(ratios, fulls, codes):
    """Worst distance in LSB of the combined code from its straight line against X/(1-X)."""
    if any(c is None for c in codes) or len(codes) < 3:
        return FAIL_LSB, None
    if any(c <= 0 or c >= host.FULL_SCALE for c in codes):
        return FAIL_LSB, None
    if any(b <= a for a, b in zip(fulls, fulls[1:])):
        return FAIL_LSB, None
    n = len(ratios)
    mean_x = sum(ratios) / n
    mean_y = sum(fulls) / n
    sxx = sum((x - mean_x) ** 2 for x in ratios)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(ratios, fulls)) / sxx
    intercept = mean_y - slope * mean_x
    worst = max(abs(y - (slope * x + intercept)) for x, y in zip(ratios, fulls))
    return worst, slope


def trimmed_errors(temps_c, fulls):
    gain, offset = host.two_point_trim(fulls, temps_c)
    return [host.temperature(f, gain, offset) - t for t, f in zip(temps_c, fulls)], (gain, offset)


def worst(values):
    """Largest magnitude, whatever its sign."""
    values = list(values)
    if not values:
        raise ConversionError("no value to take the worst of")
    return max(abs(value) for value in values)


def lsb_at(full, gain, offset):
    """Temperature step of one code at a given code."""
    return abs(host.temperature(full + 1, gain, offset) - host.temperature(full, gain, offset))


def deck_text(source, title_suffix="", lines=()):
    """A bench deck with the sign-off header and netlist included below its title line."""
    body = (ROOT / "benches" / source).read_text().replace("$ROOT", str(ROOT))
    title, rest = body.split("\n", 1)
    head = [title + title_suffix, f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}", *lines]
    return "\n".join(head) + "\n" + rest


def write_deck(path, temp_c, vdd=None):
    lines = [f".temp {temp_c:g}"] + ([f".param vdd={vdd:g}"] if vdd is not None else [])
    Path(path).write_text(deck_text("conversion.sp", f" at {temp_c:g} C", lines))


def run_failed(status, text):
    """Whether a conversion's log voids it."""
    return status != 0 or bool(re.search(r"^\s*Error\b|simulation interrupted|doAnalyses", text, re.M | re.I))


def simulate(folder, write, failed, timeout_s):
    """Writes a deck into its own folder, runs ngspice there; returns the printout and its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "run.sp"
    write(deck)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        status, cpu_s = wait_with_usage(process, timeout_s)
    if status is None:
        raise ConversionError(f"ngspice ran over {timeout_s} s in {folder}")
    text = (folder / "run.log").read_text(errors="replace")
    if failed(status, text):
        raise ConversionError(f"ngspice failed in {folder}")
    return text, cpu_s


def wait_with_usage(process, timeout_s, poll_s=0.2):
    """Exit status and CPU seconds of one child, so runs side by side are timed apart; None on time-out."""
    deadline = time.monotonic() + timeout_s
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            process.wait()
            return None, 0.0
        time.sleep(poll_s)


def run(name, temp_c, vdd=None, timeout_s=1800):
    """One conversion in its own folder under $SIGNOFF_DIR; returns the parsed result or None."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    text, cpu_s = simulate(folder, lambda deck: write_deck(deck, temp_c, vdd), run_failed, timeout_s)
    supply = vdd if vdd is not None else float(os.environ["SIGNOFF_VDD"])
    result = conversion_result(read_figures(text), supply)
    if result is not None:
        result["cpu_s"] = cpu_s
    return result


def run_all(cases):
    """Conversions (name, temperature, supply) side by side when CONVERSION_JOBS asks for it.

    signoff runs every bench with one conversion at a time, because it runs corners and samples
    side by side itself; make sets CONVERSION_JOBS for a quick sweep on its own.
    """
    jobs = int(os.environ.get("CONVERSION_JOBS", "1"))
    if jobs < 1:
        raise ConversionError(f"CONVERSION_JOBS must be at least 1, not {jobs}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda case: run(*case), cases))


def emit(name, value):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        raise ConversionError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}")


def script(name, main):
    """Runs a bench script: its figures on stdout, and exit 1 when a conversion failed."""
    try:
        sys.exit(main())
    except ConversionError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
