import os
import re
import subprocess
import sys

import numpy as np

from .bench import alive_bias, folder
from .corners import expected
from .dac import CODES, trim_search
from .errors import MeasurementError
from .guard import check_alive
from .netlist import check_single_definitions
from .report import print_figures
from .spicedata import read_table

SEARCH_TEMP = 27
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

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


def simulate(path, name, header, analysis):
    deck = os.path.join(path, f"{name}.sp")
    includes = [os.environ["SIGNOFF_NETLIST"]] + [
        os.path.join(ROOT, part) for part in ("benches/fixture.spice", "circuits/divimo.spice")]
    with open(deck, "w") as handle:
        handle.write(f"* divimo trim, {name}\n{header}")
        handle.writelines(f".include {include}\n" for include in includes)
        # the fixture holds defaults, so the corner's own parameters are given again after it
        handle.writelines(line + "\n" for line in header.splitlines() if line.startswith(".param"))
        handle.write("vsupply vdd_set 0 {vdd}\nrsupply vdd_set vdd 1\n" + analysis + ".end\n")
    check_single_definitions(deck)
    log = os.path.join(path, f"{name}.log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck], cwd=path, stdout=output, stderr=subprocess.STDOUT)
    text = open(log).read()
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", text):
        raise MeasurementError(f"ngspice failed in {name}, see {log}")


def at_temperature(header, temp):
    if not re.search(r"(?m)^\.temp\s", header):
        raise MeasurementError("the corner header has no .temp line")
    return re.sub(r"(?m)^\.temp\s.*$", f".temp {temp}", header)


def main():
    path = folder()
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()

    simulate(path, "search", at_temperature(header, SEARCH_TEMP), SEARCH.format(table="search.dat"))
    search = read_table(os.path.join(path, "search.dat"), ["v-sweep", "iout", "ibias"], rows=len(CODES))
    if not np.allclose(search["v-sweep"], CODES, atol=1e-6):
        raise MeasurementError("code sweep does not run -31..31")
    alive_bias(search["ibias"])
    code = trim_search(search["iout"])

    simulate(path, "check", header, CHECK.format(code=code, table="check.dat"))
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
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
