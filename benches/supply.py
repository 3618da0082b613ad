"""Trimmed reading at 27 C across the supply range, against the reading at 1.8 V."""

from conversion import FAIL_C, emit, run_all, script, worst
from model import host

NOMINAL_V = 1.8
SUPPLIES_V = [1.62, 1.98]


def main():
    cases = [(f"trim_{temp}", temp, NOMINAL_V) for temp in host.TRIM_POINTS_C]
    cases.append(("t27_v1p8", 27, NOMINAL_V))
    cases += [(f"t27_v{str(v).replace('.', 'p')}", 27, v) for v in SUPPLIES_V]
    results = run_all(cases)
    trim, nominal, others = results[:2], results[2], results[3:]
    if None in trim or nominal is None or None in others:
        emit("error_c", FAIL_C)
        return 0
    gain, offset = host.two_point_trim([r["full"] for r in trim], list(host.TRIM_POINTS_C))
    reference = host.temperature(nominal["full"], gain, offset)
    emit("t27_c", reference)
    shifts = []
    for supply, result in zip(SUPPLIES_V, others):
        shift = host.temperature(result["full"], gain, offset) - reference
        emit(f"shift_{str(supply).replace('.', 'p')}_c", shift)
        shifts.append(shift)
    emit("error_c", worst(shifts))
    return 0


if __name__ == "__main__":
    script("supply", main)
