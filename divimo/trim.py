import os
import re
import sys

import numpy as np

from .bench import alive_bias
from .corners import expected
from .dac import CODES, trim_search
from .deck import SUPPLY, command_inputs, dut, project_file, run_command, run_deck, top_cell
from .errors import MeasurementError
from .guard import check_alive
from .report import print_figures
from .spicedata import read_table

SEARCH_TEMP = 27

SEARCH = """
.param code=0
.control
set wr_singlescale
set wr_vecnames
dc vcode -31 31 1
let iout = i(vread)
let ibias = -i(vprobe)
wrdata {table} iout ibias
.endc
"""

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


def simulate(path, name, header, analysis, top):
    includes = [os.environ["SIGNOFF_NETLIST"], project_file("benches/fixture.spice")]
    run_deck(path, name, header, includes, SUPPLY + dut(top) + analysis)


def at_temperature(header, temp):
    if not re.search(r"(?m)^\.temp\s", header):
        raise MeasurementError("the corner header has no .temp line")
    return re.sub(r"(?m)^\.temp\s.*$", f".temp {temp}", header)


def main():
    top = top_cell(sys.argv[1:])
    path, header = command_inputs()

    simulate(path, "search", at_temperature(header, SEARCH_TEMP), SEARCH.format(table="search.dat"), top)
    search = read_table(os.path.join(path, "search.dat"), ["v-sweep", "iout", "ibias"], rows=len(CODES))
    if not np.allclose(search["v-sweep"], CODES, atol=1e-6):
        raise MeasurementError("code sweep does not run -31..31")
    alive_bias(search["ibias"])
    code = trim_search(search["iout"])

    simulate(path, "check", header, CHECK.format(code=code, table="check.dat"), top)
    check = read_table(os.path.join(path, "check.dat"), ["i-sweep", "iout", "ibias"], rows=3)
    ibias_na = alive_bias(check["ibias"])
    minus25, zero, plus25 = check["iout"][np.argsort(check["i-sweep"])]
    slope = (plus25 - minus25) / 50e-9
    check_alive("slope", slope, expected("slope"))
    span = (search["iout"][-1] - search["iout"][0]) / slope * 1e9
    check_alive("span_na", span, expected("span_na"))

    print_figures({
        "code": code,
        "offset_pa": abs(zero) * 1e12,
        "least_output_pa": min(plus25, -minus25) * 1e12,
        "ibias_na": ibias_na,
    })


if __name__ == "__main__":
    run_command(main)
