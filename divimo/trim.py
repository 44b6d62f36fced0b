import os
import re
import sys

import numpy as np

from .bench import alive_bias
from .corners import expected
from .dac import at_edge, estimate_code, trim_search, window
from . import codesweep
from .deck import FIXTURE, SUPPLY, command_inputs, dut, project_file, restart_files, run_command, run_deck, run_solved, top_cell
from .errors import MeasurementError
from .guard import check_alive
from .report import print_figures
from .resolve import merge_solved_again, solve_again
from .spicedata import read_table

SEARCH_TEMP = 27

# the search reads the ends and the middle, then a window around the estimate
SEARCH = """
.param code=0
.control
set wr_singlescale
set wr_vecnames
{sweeps}.endc
"""
ROUNDS = 8

CHECK = """
.param code={code}
.control
set wr_singlescale
set wr_vecnames
dc ifar -25n 25n 25n
let iout = i(vread)
let ibias = -i(vprobe)
wrdata {table} iout ibias
.endc
"""


def simulate(path, name, header, analysis, top, again=True):
    includes = [os.environ["SIGNOFF_NETLIST"], project_file(FIXTURE)] + restart_files(top)
    run = run_solved if again else run_deck
    run(path, name, header, includes, SUPPLY + dut(top) + analysis)


def at_temperature(header, temp):
    if not re.search(r"(?m)^\.temp\s", header):
        raise MeasurementError("the corner header has no .temp line")
    return re.sub(r"(?m)^\.temp\s.*$", f".temp {temp}", header)


def sweep(path, name, header, top, codes):
    simulate(path, name, header, SEARCH.format(sweeps=codesweep.control(name, codes)), top, again=False)
    found, iout, ibias = codesweep.read(path, name, codes)
    solve_again(path, name, header, os.environ["SIGNOFF_NETLIST"], top, found, ibias)
    iout, ibias, _ = merge_solved_again(path, name, found, iout, ibias)
    alive_bias(ibias)
    return iout


def search(path, header, top):
    """Code of least output at zero input, and the outputs at codes -31 and +31."""
    low, zero, high = sweep(path, "search_ends", header, top, (-31, 0, 31))
    code = estimate_code(low, zero, high)
    for attempt in range(ROUNDS):
        codes = window(code)
        code = trim_search(sweep(path, f"search_{attempt}", header, top, codes), codes)
        if not at_edge(code, codes):
            return code, low, high
    raise MeasurementError(f"the least output still lies at the end of the window after {ROUNDS} windows")


def main():
    top = top_cell(sys.argv[1:])
    path, header = command_inputs()
    code, low, high = search(path, at_temperature(header, SEARCH_TEMP), top)

    simulate(path, "check", header, CHECK.format(code=code, table="check.dat"), top)
    check = read_table(os.path.join(path, "check.dat"), ["i-sweep", "iout", "ibias"], rows=3)
    ibias_na = alive_bias(check["ibias"])
    minus25, zero, plus25 = check["iout"][np.argsort(check["i-sweep"])]
    slope = (plus25 - minus25) / 50e-9
    check_alive("slope", slope, expected("slope"))
    span = (high - low) / slope * 1e9
    check_alive("span_na", span, expected("span_na"))

    print_figures({
        "code": code,
        "offset_pa": abs(zero) * 1e12,
        "least_output_pa": min(plus25, -minus25) * 1e12,
        "ibias_na": ibias_na,
    })


if __name__ == "__main__":
    run_command(main)
