import re
from pathlib import Path

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
FIGURE_START = re.compile(r"^[a-z][a-z0-9_]* =")


class FigureError(Exception):
    pass


def read_figures(path):
    """The name = number lines that a bench or tool printed; other lines are left alone."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    figures = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        match = FIGURE_LINE.match(text)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FigureError(f"{path}:{line_number}: '{match.group(2)}' is not a number") from None
        elif FIGURE_START.match(text):
            raise FigureError(f"{path}:{line_number}: cannot read '{text}'")
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise FigureError(f"{path}: no figure {name}")
    return figures[name]
