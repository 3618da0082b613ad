"""Prints the sweep bench's figures as a table: temperature, code, range, trimmed reading and error."""

import argparse
import sys
from pathlib import Path

from conversion import ConversionError, read_figures
from sweep import TEMPS_C


def label(temp):
    return f"m{-temp}" if temp < 0 else f"{temp}"


def rows(figures):
    """One row for each temperature of the sweep; a missing figure is an error."""
    table = []
    for temp in TEMPS_C:
        names = [f"code_{label(temp)}", f"range_{label(temp)}", f"error_{label(temp)}_c"]
        missing = [name for name in names if name not in figures]
        if missing:
            raise ConversionError(f"the sweep printed no {', '.join(missing)}")
        code, range_bit, error = (figures[name] for name in names)
        table.append((temp, int(code), int(range_bit), temp + error, error))
    return table


def format_table(figures, corner):
    lines = [f"Seven-point conversion at {corner}, trimmed at 0 and 100 C",
             "",
             f"{'T (C)':>7}  {'code':>5}  {'range':>5}  {'reading (C)':>11}  {'error (C)':>9}"]
    for temp, code, range_bit, reading, error in rows(figures):
        lines.append(f"{temp:>7}  {code:>5}  {range_bit:>5}  {reading:>11.2f}  {error:>+9.2f}")
    lines.append("")
    for name, text in (("linearity_lsb", "distance from the line (LSB)"),
                       ("error_c", "worst trimmed error (C)"),
                       ("lsb_m40_c", "LSB at -40 C (C)"),
                       ("cpu_s", "CPU of the longest conversion (s)")):
        if name not in figures:
            raise ConversionError(f"the sweep printed no {name}")
        lines.append(f"{text:<36} {figures[name]:.3g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="the sweep command's printout")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        print(format_table(read_figures(args.log.read_text()), args.corner))
    except (OSError, ConversionError) as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
