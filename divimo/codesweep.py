import os

import numpy as np

from .errors import MeasurementError
from .spicedata import read_table

# every code is the outer step of a nested dc, so that it restarts from the nodesets of the
# top cell's restart file (benches/restart_TOP.spice); codes from 0 run upward and codes
# below 0 downward, because a steering cell that turns off is the hard step and this order
# turns off half as many
SWEEP = """dc vrestart 0 0 1 vcode {first} {last} {step}
let code = v(code)
let iout = i(vread)
let ibias = -i(vprobe)
wrdata {table} code iout ibias
"""


def parts(codes):
    """The codes from 0 upward and the codes below 0 downward, as (label, first, last, step) of a dc sweep each."""
    given = list(codes)
    codes = sorted(int(code) for code in given)
    if (not codes or len(set(codes)) != len(codes) or not all(-31 <= code <= 31 for code in codes)
            or sorted(float(code) for code in given) != codes):
        raise MeasurementError(f"codes {codes} are not distinct codes in -31..31")
    found = []
    for label, run in (("up", [code for code in codes if code >= 0]),
                       ("down", [code for code in reversed(codes) if code < 0])):
        if not run:
            continue
        steps = set(np.diff(run).tolist())
        if len(steps) > 1:
            raise MeasurementError(f"codes {run} are not evenly spaced, one dc sweep cannot step through them")
        found.append((label, run[0], run[-1], steps.pop() if steps else 1))
    return found


def table_name(name, label):
    return f"{name}_{label}.dat"


def control(name, codes):
    """Control lines that solve every code of codes and write its output and bias probe current."""
    return "".join(SWEEP.format(first=first, last=last, step=step, table=table_name(name, label))
                   for label, first, last, step in parts(codes))


def read(path, name, codes):
    """Codes, outputs and bias probe currents that control() wrote, in ascending order of code."""
    found = []
    for label, first, last, step in parts(codes):
        expected = np.arange(first, last + step, step)
        table = read_table(os.path.join(path, table_name(name, label)), ["code", "iout", "ibias"],
                           rows=len(expected))
        if not np.allclose(table["code"], expected, atol=1e-6):
            raise MeasurementError(f"{table_name(name, label)} holds codes {table['code'].tolist()}, "
                                   f"expected {expected.tolist()}")
        found += zip(expected.tolist(), table["iout"], table["ibias"])
    found.sort()
    return tuple(np.array(column, dtype=float) for column in zip(*found))
