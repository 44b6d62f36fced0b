import os

import numpy as np

from .deck import FIXTURE, RETRY_OPTION, SUPPLY, dut, project_file, restart_files, run_solved
from .errors import MeasurementError
from .spicedata import read_table

# gmin stepping in a dc sweep can end on a stray solution with the bias reference several per
# cent off, so such a point is solved again on its own from the running state of the nodesets
RUNNING_BAND = 0.01

POINT = """alter vcode dc = {code}
op
let code = v(code)
let iout = i(vread)
let ibias = -i(vprobe)
wrdata {table} code iout ibias
"""


def off_running_bias(ibias):
    """Indices of the points whose bias probe lies more than RUNNING_BAND from the median of all."""
    ibias = np.asarray(ibias, dtype=float)
    median = float(np.median(ibias))
    if median <= 0:
        raise MeasurementError(f"median bias probe current {median:g} A is not positive")
    return [int(index) for index in np.flatnonzero(np.abs(ibias / median - 1) > RUNNING_BAND)]


def point_table(name, code):
    return f"{name}_code_{int(round(code))}.dat"


def solve_again(path, name, header, netlist, top, codes, ibias):
    """Solve each code of the sweep NAME whose bias left the running state by an operating point of its own."""
    stray = off_running_bias(ibias)
    if not stray:
        return
    points = "".join(POINT.format(code=int(round(codes[index])), table=point_table(name, codes[index]))
                     for index in stray)
    # the sweep's own settings failed at these codes, so they are solved with a shunt on every node
    body = SUPPLY + dut(top) + ".control\nset wr_singlescale\nset wr_vecnames\n" + RETRY_OPTION + points + ".endc\n"
    includes = [netlist, project_file(FIXTURE)] + restart_files(top)
    run_solved(path, f"{name}_again", header, includes, body)


def merge_solved_again(path, name, codes, iout, ibias):
    """The sweep's outputs and bias currents with every stray point replaced by its own solution.

    Returns the new arrays and the number of points replaced. A stray point without its own solution,
    or a merged sweep with a point still off the running bias, fails.
    """
    iout = np.array(iout, dtype=float)
    ibias = np.array(ibias, dtype=float)
    stray = off_running_bias(ibias)
    for index in stray:
        table = os.path.join(path, point_table(name, codes[index]))
        point = read_table(table, ["code", "iout", "ibias"], rows=1)
        if abs(point["code"][0] - codes[index]) > 1e-6:
            raise MeasurementError(f"{table} holds code {point['code'][0]:g}, expected {codes[index]:g}")
        iout[index], ibias[index] = point["iout"][0], point["ibias"][0]

    # a short sweep's median moves with its stray points, so the band is checked on the merged sweep
    still_off = off_running_bias(ibias)
    if still_off:
        index, median = still_off[0], float(np.median(ibias))
        raise MeasurementError(
            f"code {codes[index]:g}: bias probe {ibias[index] * 1e9:.1f} nA against {median * 1e9:.1f} nA "
            f"at the other codes{', also when solved alone' if index in stray else ''}")
    return iout, ibias, len(stray)
