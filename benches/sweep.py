"""Seven conversions from -40 to 125 C at the corner's process and supply."""

from conversion import FAIL_C, FAIL_LSB, emit, linearity_lsb, lsb_at, run_all, script, trimmed_errors, worst

TEMPS_C = [-40, 0, 25, 50, 75, 100, 125]


def main():
    results = run_all([(f"t{temp}", temp) for temp in TEMPS_C])
    for temp, result in zip(TEMPS_C, results):
        label = f"m{-temp}" if temp < 0 else f"{temp}"
        if result is None:
            print(f"code_{label} = {FAIL_LSB:g}")
            continue
        emit(f"code_{label}", result["code"])
        emit(f"range_{label}", result["range"])
        emit(f"ratio_{label}", result["ratio"])

    done = [r for r in results if r is not None]
    linearity, slope = linearity_lsb([r["ratio"] for r in done], [r["full"] for r in done],
                                     [r["code"] if r else None for r in results])
    emit("linearity_lsb", linearity)
    emit("cpu_s", max(r["cpu_s"] for r in done) if done else FAIL_LSB)
    emit("result_changes", sum(r["changed"] for r in done) if len(done) == len(results) else FAIL_LSB)
    if slope is None:
        emit("error_c", FAIL_C)
        return 0
    emit("slope_lsb", slope)
    errors, (gain, offset) = trimmed_errors(TEMPS_C, [r["full"] for r in results])
    for temp, error in zip(TEMPS_C, errors):
        emit(f"error_{'m40' if temp < 0 else temp}_c", error)
    emit("error_c", worst(errors))
    emit("lsb_m40_c", lsb_at(results[0]["full"], gain, offset))
    return 0


if __name__ == "__main__":
    script("sweep", main)
