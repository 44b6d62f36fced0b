import math
import numbers
import re
import sys

from .errors import MeasurementError

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def format_figure(name, value):
    if not NAME.fullmatch(name):
        raise MeasurementError(f"figure name {name!r} is not an identifier")
    if isinstance(value, numbers.Integral):
        return f"{name} = {int(value)}"
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"figure {name} is {value}, not printed")
    return f"{name} = {value:#.6g}"


def print_figures(figures, stream=None):
    """Print each figure of a mapping as a line 'name = value'.

    Every line is formatted before the first is printed, so a bad figure prints nothing.
    """
    lines = [format_figure(name, value) for name, value in figures.items()]
    stream = sys.stdout if stream is None else stream
    for line in lines:
        print(line, file=stream)
