import os
import re
import subprocess
import sys

from .errors import MeasurementError
from .netlist import INCLUDE, SUBCKT, check_single_definitions

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLY = "vsupply vdd_set 0 {vdd}\nrsupply vdd_set vdd 1\n"
TOP = "divimo"
PINS = "vdd 0 in out vctrl trim0 trim1 trim2 trim3 trim4 trim5"
FIXTURE = "benches/fixture.spice"
RESTART = "benches/restart.spice"

# testbench files that a bench deck may include, because they hold no cell
TESTBENCH_FILES = (FIXTURE, RESTART)
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted")


def project_file(name):
    return os.path.join(ROOT, name)


def corner_parameters(header):
    return [line for line in header.splitlines() if line.startswith(".param")]


def dut(top=TOP):
    """The instance of the top cell that the fixture's probes and sources reach as xdut."""
    return f"xdut {PINS} {top}\n"


def run_deck(path, name, header, includes, body):
    """Write NAME.sp in path from the corner header, the includes and the body, and run ngspice on it.

    The header's .param lines are given again after the body, because the fixture and the bench
    decks hold defaults and the last .param wins.
    """
    deck = os.path.join(path, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"* divimo {name}\n{header}")
        handle.writelines(f".include {include}\n" for include in includes)
        handle.write(body)
        handle.writelines(line + "\n" for line in corner_parameters(header))
        handle.write(".end\n")
    check_single_definitions(deck)

    log = os.path.join(path, f"{name}.log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck], cwd=path, stdout=output, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if done.returncode != 0 or FAILURE.search(text):
        raise MeasurementError(f"ngspice failed in {name}, see {log}")
    return log


def bench_body(name):
    """A bench deck of benches/ without its title line and .end, for a run with the configuration's cells."""
    deck = project_file(f"benches/{name}.sp")
    if not os.path.isfile(deck):
        raise MeasurementError(f"no bench deck {deck}")
    with open(deck) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not re.match(r"^\s*\.end\s*$", line, re.IGNORECASE)]
    if len(body) != len(lines) - 2:
        raise MeasurementError(f"{deck} must end with exactly one .end")
    kept = []
    for line in body:
        include = INCLUDE.match(line)
        if not include:
            kept.append(line)
            continue
        name = include.group(1).strip("'\"")
        if name not in TESTBENCH_FILES:
            raise MeasurementError(f"{deck} includes {include.group(1)}; the configuration supplies every cell")
        if name != FIXTURE:
            kept.append(f".include {project_file(name)}")
    return "".join(line + "\n" for line in kept)


def run_bench(path, name, header, netlist, top=TOP):
    """Run the bench deck NAME on the configuration's cells, with the fixture and one instance of top."""
    includes = [netlist, project_file(FIXTURE)]
    return run_deck(path, name, header, includes, dut(top) + bench_body(name))


def without_subcircuit(text, name, required=True):
    """Netlist text with the definition of one subcircuit taken out.

    A required subcircuit must be there exactly once, any other at most once.
    """
    kept, inside, found = [], False, 0
    for line in text.splitlines(keepends=True):
        match = SUBCKT.match(line)
        if match and match.group(1).lower() == name.lower():
            inside, found = True, found + 1
            continue
        if inside:
            if re.match(r"^\s*\.ends\b", line, re.IGNORECASE):
                inside = False
            continue
        kept.append(line)
    if inside:
        raise MeasurementError(f"subcircuit {name} has no .ends")
    if found > 1 or (required and found != 1):
        raise MeasurementError(f"subcircuit {name} is defined {found} times, expected once")
    return "".join(kept)


def run_command(main):
    """Entry of a command bench: prints the error and exits 1 on any failure."""
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def command_inputs():
    """Run folder and corner header text of a command bench."""
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasurementError("SIGNOFF_DIR is not set")
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        return path, handle.read()


def top_cell(arguments):
    """The top cell given as --top NAME, else divimo."""
    if not arguments:
        return TOP
    if len(arguments) != 2 or arguments[0] != "--top" or not re.fullmatch(r"[a-z_][a-z0-9_]*", arguments[1]):
        raise MeasurementError(f"expected --top CELL, got {' '.join(arguments)}")
    return arguments[1]
