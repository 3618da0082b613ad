"""Draws the datasheet's curves from the figures of one sign-off run (generator of doc/*.png)."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from conversion import ConversionError, host, read_figures  # noqa: E402

TEMPS_C = [-40, 0, 25, 50, 75, 100, 125]
CORNERS = ["tt", "ss_cold", "ff_hot"]
NOISE_PARTS = [("ktc_uv", "sampled kT/C"), ("comparator_uv", "comparator"), ("decay_uv", "diode decay")]


def label(temp):
    return f"m{-temp}" if temp < 0 else f"{temp}"


def sweep_runs(spec, corner):
    """Figures of the corner's nominal sweep and of each mismatch sample, by run name."""
    folders = sorted((spec / "sweep").glob(f"{corner}*"))
    runs = {}
    for folder in folders:
        if folder.name != corner and not folder.name.startswith(f"{corner}_sample_"):
            continue
        log = folder / "command.log"
        if not log.exists():
            raise ConversionError(f"no sweep printout in {folder}")
        runs[folder.name] = read_figures(log.read_text())
    if corner not in runs:
        raise ConversionError(f"no nominal sweep at {corner} in {spec}")
    return runs


def series(figures, pattern):
    names = [pattern.format(label(temp)) for temp in TEMPS_C]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ConversionError(f"missing {', '.join(missing)}")
    return [figures[name] for name in names]


def noise_parts(spec, corner):
    log = spec / "noise" / corner / "run.log"
    if not log.exists():
        raise ConversionError(f"no noise printout at {corner}")
    figures = read_figures(log.read_text())
    missing = [name for name, _ in NOISE_PARTS + [("total_uv", ""), ("t_noise_c", "")] if name not in figures]
    if missing:
        raise ConversionError(f"noise at {corner} printed no {', '.join(missing)}")
    return figures


def draw(spec, out, run_name):
    runs = {corner: sweep_runs(spec, corner) for corner in CORNERS}
    noise = {corner: noise_parts(spec, corner) for corner in CORNERS}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = dict(zip(CORNERS, ["tab:blue", "tab:green", "tab:red"]))
    note = f"transistors, extracted sensing pair; {run_name}"

    # TRIMMED ERROR
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, corner_runs in runs.items():
        for name, figures in sorted(corner_runs.items()):
            nominal = name == corner
            axes.plot(TEMPS_C, series(figures, "error_{}_c"), color=colours[corner],
                      marker="o" if nominal else ".", linewidth=1.6 if nominal else 0.6,
                      alpha=1.0 if nominal else 0.5, label=corner if nominal else None)
    axes.axhline(2.0, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-2.0, color="grey", linestyle="--", linewidth=0.8)
    axes.text(0.01, 0.01, note, transform=axes.transAxes, fontsize=6, color="grey")
    finish(plt, figure, axes, out / "trimmed_error.png", "temperature (C)",
           "error after trim at 0 and 100 C (C)", "Trimmed error, nominal and five mismatch samples a corner")

    # CODE AGAINST X/(1-X)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, corner_runs in runs.items():
        figures = corner_runs[corner]
        codes = series(figures, "code_{}")
        ranges = series(figures, "range_{}")
        combined = [host.full_code(code, range_bit) for code, range_bit in zip(codes, ranges)]
        axes.plot(series(figures, "ratio_{}"), combined, color=colours[corner], marker="o", label=corner)
    axes.text(0.01, 0.93, note, transform=axes.transAxes, fontsize=6, color="grey")
    finish(plt, figure, axes, out / "code_ratio.png", "X/(1-X) from the held voltages", f"code + {host.STEP_LSB:g} range",
           "Combined code against X/(1-X), seven temperatures")

    # NOISE ESTIMATE
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    width = 0.2
    for index, (name, text) in enumerate(NOISE_PARTS + [("total_uv", "total")]):
        axes.bar([i + (index - 1.5) * width for i in range(len(CORNERS))],
                 [noise[corner][name] for corner in CORNERS], width, label=text)
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels([f"{corner}\n{noise[corner]['t_noise_c']:.3f} C rms" for corner in CORNERS])
    finish(plt, figure, axes, out / "noise.png", None, "input-referred noise (uV rms)",
           "Noise estimate from .noise with sampled kT/C")


def finish(plt, figure, axes, path, xlabel, ylabel, title):
    if xlabel:
        axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/ammdiodethermal/spec",
                        help="the spec folder of a signoff run of signoff/ammdiodethermal.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--run", default="last CI run of signoff/ammdiodethermal.toml")
    args = parser.parse_args(argv)
    try:
        draw(args.spec, args.out, args.run)
    except (OSError, ConversionError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
