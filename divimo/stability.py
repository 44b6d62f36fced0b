import os
import sys

import numpy as np

from .bench import alive_bias
from .characterise import subcircuits
from .deck import FIXTURE, PINS, bench_body, command_inputs, project_file, run_command, run_solved, top_cell
from .errors import MeasurementError
from .netlist import definitions
from .report import print_figures
from .spicedata import frequency_sweep, read_table

BREAK_PORT = "inn"

# a gain flat within about 0.15 dB of its dc value has less than this phase lag
FLAT_PHASE_DEG = 10.0

# the loop holds in within a few mV of vctrl, so a larger error means that ngspice fell back to
# its transient operating point, which ends long before the 20 pF at gn settles
INPUT_ERROR_MV = 50.0


def read_cells(netlist):
    """Subcircuits of a netlist and of every file it includes, and how often each is defined."""
    found = definitions(netlist)
    files = list(dict.fromkeys(where for _, where in found))
    text = ""
    for path in files:
        with open(path, errors="replace") as handle:
            text += handle.read() + "\n"
    counts = {}
    for name, _ in found:
        counts[name] = counts.get(name, 0) + 1
    return subcircuits(text), counts


def loop_instances(cells, top):
    """Instances in top of a subcircuit with a port named inn, as (line index, node index of inn)."""
    found = []
    for index, words in enumerate(cells[top][1]):
        if not words[0].lower().startswith("x"):
            continue
        plain = [word.lower() for word in words[1:] if "=" not in word]
        model, nodes = plain[-1], plain[:-1]
        if model not in cells or BREAK_PORT not in cells[model][0]:
            continue
        ports = cells[model][0]
        if len(nodes) != len(ports):
            raise MeasurementError(f"{words[0]} in {top} has {len(nodes)} nodes, {model} has {len(ports)} ports")
        found.append((index, 1 + ports.index(BREAK_PORT)))
    return found


def opened_top(netlist, top):
    """Definition of a copy of top whose loop core has its inn port on a new extra port.

    Returns the copy's name, its extra port and its netlist text.
    """
    top = top.lower()
    cells, counts = read_cells(netlist)
    if counts.get(top, 0) != 1:
        raise MeasurementError(f"top cell {top} is defined {counts.get(top, 0)} times in {netlist}, expected once")
    name = f"{top}_open"
    if name in cells:
        raise MeasurementError(f"{netlist} already defines {name}")

    instances = loop_instances(cells, top)
    if len(instances) != 1:
        raise MeasurementError(
            f"{top} holds {len(instances)} instances of a subcircuit with a port {BREAK_PORT}, expected one")
    (line, node), = instances

    # a fresh net name, because the top may use inn for a net of its own
    ports, lines = cells[top]
    used = set(ports) | {word.lower() for words in lines for word in words}
    port = BREAK_PORT
    while port in used:
        port += "_open"

    opened = [list(words) for words in lines]
    opened[line][node] = port
    text = f".subckt {name} {' '.join(ports)} {port}\n"
    text += "".join(" ".join(words) + "\n" for words in opened)
    text += ".ends\n"
    return name, port, text


def loop_figures(frequency, loop):
    """Margins of a loop gain sampled at rising frequencies, from a flat start to beyond unity gain."""
    frequency, loop = frequency_sweep(frequency, loop, 3, complex)
    if not frequency[0] > 0:
        raise MeasurementError("the frequencies must be positive")
    if np.any(loop == 0):
        raise MeasurementError("the loop gain is zero at some frequency")

    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"the loop gain has a phase of {phase[0]:.1f} degrees at the start, "
                               "positive feedback or a swapped sign")
    if abs(phase[0]) > FLAT_PHASE_DEG:
        raise MeasurementError(f"the loop gain has a phase of {phase[0]:.1f} degrees at {frequency[0]:g} Hz, "
                               "so it is not flat there")

    above = magnitude >= 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if not above[0] or crossings.size == 0:
        raise MeasurementError("the loop gain never crosses unity inside the sweep")
    if crossings.size > 1:
        raise MeasurementError(f"the loop gain crosses unity {crossings.size} times")

    logarithm = np.log10(frequency)
    index = crossings[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    unity = logarithm[index] + share * (logarithm[index + 1] - logarithm[index])
    figures = {
        "phase_margin_deg": 180 + phase[index] + share * (phase[index + 1] - phase[index]),
        "unity_gain_hz": 10 ** unity,
        "dc_loop_gain_db": magnitude[0],
    }

    # the least margin over every crossing of -180 degrees, none where the phase never gets there
    side = phase + 180 > 0
    margins = []
    for index in np.flatnonzero(side[:-1] != side[1:]):
        share = (phase[index] + 180) / (phase[index] - phase[index + 1])
        margins.append(-(magnitude[index] + share * (magnitude[index + 1] - magnitude[index])))
    if margins:
        figures["gain_margin_db"] = min(margins)
    return {name: float(value) for name, value in figures.items()}


def figures(path):
    point = read_table(os.path.join(path, "stability_op.dat"), ["ibias", "input_error"], rows=1)
    ibias_na = alive_bias(point["ibias"])
    input_error_mv = float(point["input_error"][0]) * 1e3
    if not abs(input_error_mv) <= INPUT_ERROR_MV:
        raise MeasurementError(f"in lies {input_error_mv:.1f} mV from vctrl at the operating point, "
                               "so the loop has not settled there")
    table = read_table(os.path.join(path, "stability.dat"), ["frequency", "loop_real", "loop_imag"])
    result = loop_figures(table["frequency"], table["loop_real"] + 1j * table["loop_imag"])
    result["ibias_na"] = ibias_na
    result["input_error_mv"] = input_error_mv
    return result


def main():
    top = top_cell(sys.argv[1:])
    path, header = command_inputs()
    netlist = os.environ["SIGNOFF_NETLIST"]
    name, _, text = opened_top(netlist, top)
    opened = os.path.join(path, "opened_top.spice")
    with open(opened, "w") as handle:
        handle.write(text)

    instance = f"xdut {PINS} {BREAK_PORT} {name}\n"
    run_solved(path, "stability", header, [netlist, project_file(FIXTURE), opened], instance + bench_body("stability"))
    print_figures(figures(path))


if __name__ == "__main__":
    run_command(main)
