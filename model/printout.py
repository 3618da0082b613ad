"""Figures that a bench prints as 'name = number' lines."""

import re

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PrintoutError(ValueError):
    pass


def read_figures(text):
    """Every 'name = number' line. A line of that form whose value is no number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise PrintoutError(f"unparsed figure line: {line.strip()!r}") from None
    return figures
