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


def restart_files(top):
    """The restart source and the top cell's own start points, as project paths."""
    own = f"benches/restart_{top}.spice"
    if not os.path.isfile(project_file(own)):
        raise MeasurementError(f"no restart file {own} for the top cell {top}")
    return [project_file(RESTART), project_file(own)]
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted")

# when newton, gmin and source stepping all fail, ngspice runs a 10 us transient and keeps its end
# as the operating point, which is a state early in power-up and no solution of the circuit
FELL_BACK = "Transient op started"

# a shunt of 1e14 ohm from every node gives newton another path and draws under 40 fA from a
# node at vdd, well below the picoampere figures of the testbenches
RETRY_OPTION = "option rshunt=1e14\n"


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


def fell_back(log):
    """True when the ngspice log shows an operating point taken from a transient."""
    with open(log, errors="replace") as handle:
        return FELL_BACK in handle.read()


def with_retry_option(body):
    """The body with RETRY_OPTION as the first line of its control section."""
    marker = ".control\n"
    if body.count(marker) != 1:
        raise MeasurementError("a deck to solve again needs exactly one .control section")
    return body.replace(marker, marker + RETRY_OPTION)


def run_solved(path, name, header, includes, body):
    """run_deck, and once more with a shunt on every node when an operating point fell back to a transient.

    The second run writes the same tables. A second fallback fails.
    """
    log = run_deck(path, name, header, includes, body)
    if not fell_back(log):
        return log
    log = run_deck(path, f"{name}_retry", header, includes, with_retry_option(body))
    if fell_back(log):
        raise MeasurementError(f"ngspice took the operating point of {name} from a transient twice, see {log}")
    return log


def bench_body(name, top=TOP):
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
        if name == RESTART:
            kept += [f".include {path}" for path in restart_files(top)]
    return "".join(line + "\n" for line in kept)


def run_bench(path, name, header, netlist, top=TOP, again=True):
    """Run the bench deck NAME on the configuration's cells, with the fixture and one instance of top.

    A code sweep passes again=False, because it finds its stray codes itself and solves only those
    once more, where a second run of the whole sweep may fall back at other codes.
    """
    includes = [netlist, project_file(FIXTURE)]
    run = run_solved if again else run_deck
    return run(path, name, header, includes, dut(top) + bench_body(name, top))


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
