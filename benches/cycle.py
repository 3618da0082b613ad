import os
import re
import sys
from pathlib import Path

from conversion import ConversionError, deck_text, decode, emit, read_figures, run, script, simulate
from model import host

FAIL = 1000.0
MAX_EDGES = 40  # the deck lists at most this many edges a signal
TOLERANCE_US = 0.05  # a tenth of a half-cycle

# EDGE TABLE
COMPARISONS = 11
LATCH_STEP_US = 4.0  # range latch (e21) to bit 9 (e29), and bit to bit
BIT0_TO_VALID_US = 0.5  # e101 to the result edge
RUN_A_US = 1.0  # t1, in the sample phase and in every bit
RUN_B_US = 8.0  # t2
CLOCK_TO_VALID_US = 52.5  # two synchroniser edges, e0 half a cycle later, then 102 half-cycles


def edges(figures, name):
    """Rising and falling edge times (us) that the deck listed for one signal."""
    lists = []
    for kind in ("rise", "fall"):
        count_name = f"{name}_{kind}s"
        if count_name not in figures:
            raise ConversionError(f"no line {count_name}")
        count = figures[count_name]
        if count < 0 or count != int(count):
            raise ConversionError(f"{count_name} is not a count: {count}")
        times = []
        for k in range(1, min(int(count), MAX_EDGES) + 1):
            time = figures.get(f"{name}_{kind}_{k}")
            if time is None or time <= 0:
                raise ConversionError(f"edge {name}_{kind}_{k} missing or not found")
            times.append(time)
        lists.append(times)
    return lists


def near(value, target):
    return abs(value - target) <= TOLERANCE_US


def pulse_faults(name, rises, falls, count, width_us, before_us):
    """Faults of a signal that must give exactly count pulses of one width before a time."""
    faults = []
    if len(rises) != count or len(falls) != count:
        faults.append(f"{name} rose {len(rises)} and fell {len(falls)} times, not {count}")
        return faults
    for index, (rise, fall) in enumerate(zip(rises, falls), 1):
        if not near(fall - rise, width_us):
            faults.append(f"{name} pulse {index} is {fall - rise:.4f} us, not {width_us:g} us")
    if falls[-1] > before_us:
        faults.append(f"{name} still ran at {before_us:.4f} us")
    return faults


def sequence_faults(figures):
    """Every way in which the run left the edge table. An empty list is an exact sequence."""
    for name in ("release_us", "clock_us", "sleep_us"):
        if name not in figures:
            raise ConversionError(f"no line {name}")
    release, clock, sleep = figures["release_us"], figures["clock_us"], figures["sleep_us"]
    if release <= 0 or clock <= release or sleep <= release:
        return [f"pd release {release} us, first clock {clock} us, pd rise {sleep} us out of order"]

    valid_rises, _ = edges(figures, "valid")
    latch_rises, _ = edges(figures, "latch")
    run_a = edges(figures, "run_a")
    run_b = edges(figures, "run_b")

    if len(valid_rises) != 1:
        return [f"valid rose {len(valid_rises)} times"]
    valid = valid_rises[0]
    faults = []
    if valid >= sleep:
        faults.append(f"pd rose at {sleep:.4f} us, before valid at {valid:.4f} us")
    if not near(valid - clock, CLOCK_TO_VALID_US):
        faults.append(f"valid came {valid - clock:.4f} us after the first clock, not {CLOCK_TO_VALID_US:g} us")

    if len(latch_rises) != COMPARISONS or latch_rises[-1] > valid:
        faults.append(f"{sum(t < valid for t in latch_rises)} comparisons before valid and "
                      f"{len(latch_rises)} in all, not {COMPARISONS}")
    else:
        for index, (first, second) in enumerate(zip(latch_rises, latch_rises[1:]), 1):
            if not near(second - first, LATCH_STEP_US):
                faults.append(f"comparisons {index} and {index + 1} are {second - first:.4f} us apart")
        if not near(latch_rises[-1] - latch_rises[0], LATCH_STEP_US * (COMPARISONS - 1)):
            faults.append(f"range latch to bit 0 latch is {latch_rises[-1] - latch_rises[0]:.4f} us")
        if not near(valid - latch_rises[-1], BIT0_TO_VALID_US):
            faults.append(f"valid came {valid - latch_rises[-1]:.4f} us after the bit 0 latch")

    faults += pulse_faults("run_b", *run_b, 1, RUN_B_US, valid)
    faults += pulse_faults("run_a", *run_a, COMPARISONS, RUN_A_US, valid)
    return faults


def cycle_figures(figures):
    """The row figures and the gate-view code from a cycle printout, or failing figures with the faults."""
    faults = sequence_faults(figures)
    for name in ("energy_j", "idd_a", "fall_peak_a", "rail_max_v", "pin_max_v", "vdd_v"):
        if name not in figures:
            raise ConversionError(f"no line {name}")
    vdd = figures["vdd_v"]
    if vdd <= 0:
        raise ConversionError("supply level not read")
    decoded = decode(figures, vdd)
    if decoded is None:
        raise ConversionError("the code pins were not read")

    # Power-down state
    if figures["rail_max_v"] < 0 or figures["rail_max_v"] > 0.02 * vdd:
        faults.append(f"gated rails at {figures['rail_max_v'] * 1e3:.1f} mV in the current window")
    if figures["pin_max_v"] < 0 or figures["pin_max_v"] > 0.1 * vdd:
        faults.append(f"output pins at {figures['pin_max_v'] * 1e3:.1f} mV while powered down")
    if figures["energy_j"] <= 0 or figures["idd_a"] < 0:
        faults.append("energy or current not measured")

    result = {
        "faults": faults,
        "code": decoded[0],
        "range": decoded[1],
        "idd_peak_ua": figures["fall_peak_a"] * 1e6,
        "rails_mv": figures["rail_max_v"] * 1e3,
    }
    if faults:
        result.update(wake_us=FAIL, conversion_nj=FAIL, idd_ua=FAIL)
    else:
        valid = edges(figures, "valid")[0][0]
        result.update(wake_us=valid - figures["release_us"], conversion_nj=figures["energy_j"] * 1e9,
                      idd_ua=figures["idd_a"] * 1e6)
    return result


def code_difference(gate, cosim):
    """Distance in LSB between two (code, range) results on the combined scale."""
    if gate is None or cosim is None:
        return FAIL
    return float(abs(host.full_code(*gate) - host.full_code(*cosim)))


def write_deck(path):
    path.write_text(deck_text("cycle.sp"))


def run_failed(status, text):
    """Whether a run's log voids it. A measure that finds no crossing is no failure of the run:
    its preset value goes through to the sequence checks."""
    fatal = re.compile(r"^\s*Error\b(?!: measure\b)|simulation interrupted|doAnalyses|Timestep too small",
                       re.M | re.I)
    return status != 0 or bool(fatal.search(text))


def main():
    text, cpu_s = simulate(Path(os.environ["SIGNOFF_DIR"]) / "gates", write_deck, run_failed, timeout_s=2400)
    gate = cycle_figures(read_figures(text))
    for fault in gate["faults"]:
        print(f"cycle: {fault}", file=sys.stderr)

    cosim = run("cosim", float(os.environ["SIGNOFF_TEMP"]))
    if cosim is not None:
        emit("cosim_code", cosim["code"])
        emit("cosim_range", cosim["range"])
    difference = FAIL
    if not gate["faults"] and cosim is not None:
        difference = code_difference((gate["code"], gate["range"]), (cosim["code"], cosim["range"]))

    for name in ("wake_us", "conversion_nj", "idd_ua"):
        emit(name, gate[name])
    emit("code_difference", difference)
    emit("sequence_faults", len(gate["faults"]))
    emit("code", gate["code"])
    emit("range", gate["range"])
    emit("idd_peak_ua", gate["idd_peak_ua"])
    emit("rails_mv", gate["rails_mv"])
    emit("cpu_s", cpu_s)
    emit("cosim_cpu_s", cosim["cpu_s"] if cosim is not None else FAIL)
    return 0


if __name__ == "__main__":
    script("cycle", main)
