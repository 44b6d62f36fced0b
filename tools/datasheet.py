import csv
import math
import os
import re
import string
import sys
import tomllib
from dataclasses import dataclass

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from divimo.errors import MeasurementError  # noqa: E402
from divimo.recovery import BAND as RECOVERY_BAND  # noqa: E402
from divimo.spicedata import read_table  # noqa: E402
from divimo.transfer import FULL_SCALE, SINK_INPUTS, SOURCE_INPUTS, direction, nonlinearity_pct  # noqa: E402

RECORD = "runs/record"
CONFIG = "signoff/divimo.toml"
NETLIST = "circuits/divimo.spice"
FIXTURE = "benches/fixture.spice"
RECOVERY_DECK = "benches/recovery.sp"
DAC_MISMATCH = "runs/dac_mismatch.txt"
BREAKDOWN = "runs/mismatch_breakdown.txt"
LAYOUTS = ("core", "bias", "trim_dac")
MACRO = "divimo"
MACRO_CONFIG = "signoff/macro.toml"
MACRO_PICTURE = "divimo_macro.png"
TEMPLATE = os.path.join(ROOT, "tools", "datasheet.rst.in")

TYPICAL = "typical"
RECORD_RUN = "signoff run, record"
DASH = "–"
CODES = np.arange(-31, 32)

# the curves are recorded at these corners, which must be corners of the limits file
CURVE_CORNERS = ("typical", "slow_cold", "fast_hot")

# tolerance between a curve and the figure that its bench printed from it with six digits
CURVE_TOLERANCE = 1e-3

PINS = {
    "vdd": ("supply", "Analog supply"),
    "vss": ("supply", "Ground and substrate"),
    "in": ("input", "Electrode current, positive into the pin"),
    "out": ("output", "Attenuated current, positive out of the pin, into a node held at half supply"),
    "vctrl": ("input", "Level control at half supply, gate load only"),
    "trim0": ("input", "Trim magnitude, bit 0 (LSB), static"),
    "trim1": ("input", "Trim magnitude, bit 1, static"),
    "trim2": ("input", "Trim magnitude, bit 2, static"),
    "trim3": ("input", "Trim magnitude, bit 3, static"),
    "trim4": ("input", "Trim magnitude, bit 4 (MSB), static"),
    "trim5": ("input", "Trim sign, high adds current into in, static"),
}

CELL_NAMES = {"trim_dac": "trim DAC"}
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}

# figures shown unless a row judges them at every corner: label, bench, figure, unit; the
# noise comes from the model bench but is a .noise analysis of the simulated netlist
FIGURES = [
    ("Input pin voltage, zero input", "linearity", "vin_v", "V"),
    ("Input resistance, -25 to +25 nA", "linearity", "rin_kohm", "kOhm"),
    ("Bias unit current", "linearity", "ibias_na", "nA"),
    ("Untrimmed input offset", "dac", "offset_untrimmed_na", "nA"),
    ("DAC span, input-referred", "dac", "span_na", "nA"),
    ("DAC LSB, input-referred, least-squares slope over the codes", "dac", "lsb_na", "nA"),
    ("Supply power, zero input, after start-up, every corner", "startup", "power_uw", "uW"),
    ("Output noise, {noise}", "model", "noise_output_pa_rms", "pA rms"),
    ("Input-referred noise, {noise}", "model", "noise_input_pa_rms", "pA rms"),
    ("Output noise density at 1 Hz", "model", "noise_density_1hz_fa", "fA/rtHz"),
    ("Time to within {band} after a +{overload} input overload of {length}, at +{normal}", "recovery",
     "overload_source_recovery_us", "us"),
    ("Time to within {band} after a -{overload} input overload of {length}, at -{normal}", "recovery",
     "overload_sink_recovery_us", "us"),
    ("Time to within {band} after a {dip}, at +{normal}", "recovery", "supply_dip_recovery_us", "us"),
]

MODEL_ROWS = [
    ("Attenuation, source", "dB", "model_attenuation_source_db", ("model", "transistor_attenuation_source_db")),
    ("Attenuation, sink", "dB", "model_attenuation_sink_db", ("model", "transistor_attenuation_sink_db")),
    ("Nonlinearity, source", "%", "model_nonlinearity_source_pct", ("model", "transistor_nonlinearity_source_pct")),
    ("Nonlinearity, sink", "%", "model_nonlinearity_sink_pct", ("model", "transistor_nonlinearity_sink_pct")),
    ("Untrimmed input offset", "nA", "model_offset_na", ("dac", "offset_untrimmed_na")),
    ("Offset term, class A source", "nA", "model_offset_class_a_na", None),
    ("Offset term, secout sink", "nA", "model_offset_secout_sink_na", None),
    ("Offset term, quiescent level current", "nA", "model_offset_pair_quiescent_na", None),
    ("DAC LSB", "nA", "model_dac_lsb_na", ("dac", "lsb_na")),
    ("DAC span", "nA", "model_dac_span_na", ("dac", "span_na")),
    ("Largest DAC step", "nA", "model_dac_step_max_na", ("dac", "step_max_na")),
]


class DatasheetError(Exception):
    pass


def fail(message):
    raise DatasheetError(message)


# numbers

def number(value, digits=4):
    """Fixed-point text with the given significant digits, never in exponent form."""
    if not math.isfinite(value):
        fail(f"value {value} is not finite")
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    if float(text) == 0:
        text = f"{0.0:.{decimals}f}"
    return text


def parse_number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        fail(f"{where}: value {text!r} is not a number")
    if not math.isfinite(value):
        fail(f"{where}: value {text} is not finite")
    return value


# input files

def path_of(root, name):
    path = os.path.join(root, name)
    if not os.path.isfile(path):
        fail(f"{name} is missing")
    return path


def read_lines(root, name):
    with open(path_of(root, name), encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    if not lines:
        fail(f"{name} is empty")
    return lines


def read_csv(root, name, columns):
    with open(path_of(root, name), newline="", encoding="utf-8") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != list(columns):
        found = ",".join(rows[0]) if rows else "nothing"
        fail(f"{name}: header is {found}, expected {','.join(columns)}")
    body = []
    for line, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(columns):
            fail(f"{name}:{line}: {len(fields)} fields, expected {len(columns)}")
        body.append(dict(zip(columns, fields)))
    if not body:
        fail(f"{name}: no data rows")
    return body


def read_curve(root, name, columns, rows=None):
    try:
        return read_table(path_of(root, name), columns, rows=rows)
    except MeasurementError as error:
        fail(f"{name}: {error}")


def source_tag(line, name):
    """extracted or schematic, from the first line of a run file.

    A run is extracted only where core, bias and trim DAC all were; a run
    with any cell still a schematic is tagged schematic."""
    if not line.startswith("Generated by make "):
        fail(f"{name}: first line does not say which make target wrote it")
    if "schematic" in line:
        return "schematic"
    if "core, bias and trim DAC extracted" in line:
        return "extracted"
    fail(f"{name}: first line names no netlist")


# points of a row

@dataclass(frozen=True)
class Point:
    corner: str
    params: tuple
    sample: int | None


def parse_where(text, where):
    head, comma, tail = text.partition(", ")
    if comma and not re.fullmatch(r"\S+ of \d+ samples", tail):
        fail(f"{where}: cannot read {text!r}")
    tokens = head.split(" ")
    if not tokens[0]:
        fail(f"{where}: no corner in {text!r}")
    params, sample, index = [], None, 1
    while index < len(tokens):
        token = tokens[index]
        if token == "sample" and index + 1 < len(tokens) and tokens[index + 1].isdigit():
            sample = int(tokens[index + 1])
            index += 2
            continue
        name, equals, value = token.partition("=")
        if not equals or not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            fail(f"{where}: cannot read {token!r} in {text!r}")
        params.append((name, parse_number(value, where)))
        index += 1
    return Point(tokens[0], tuple(sorted(params)), sample)


# record

@dataclass
class Record:
    values: dict
    units: dict
    netlists: set
    figures: dict
    areas: dict
    verdict: str


def read_values(root, name):
    """Values of every row as {row: [(point, value)]}, with each row's unit and the netlist labels."""
    values, units, netlists = {}, {}, set()
    for line, entry in enumerate(read_csv(root, name, ("row", "where", "value", "unit", "netlist")), start=2):
        where = f"{name}:{line}"
        point = parse_where(entry["where"], where)
        values.setdefault(entry["row"], []).append((point, parse_number(entry["value"], where)))
        if units.setdefault(entry["row"], entry["unit"]) != entry["unit"]:
            fail(f"{where}: row {entry['row']} changes its unit to {entry['unit']!r}")
        netlists.add(entry["netlist"])
    return values, units, netlists


def read_figures(root, name):
    """Printed figures as {(bench, figure): {run: value}}."""
    figures = {}
    for line, entry in enumerate(read_csv(root, name, ("bench", "run", "figure", "value")), start=2):
        value = parse_number(entry["value"], f"{name}:{line}")
        runs = figures.setdefault((entry["bench"], entry["figure"]), {})
        if runs.setdefault(entry["run"], value) != value:
            fail(f"{name}:{line}: {entry['bench']}.{entry['figure']} has two values in run {entry['run']}")
    return figures


def load_record(root):
    values, units, netlists = read_values(root, f"{RECORD}/values.csv")
    figures = read_figures(root, f"{RECORD}/figures.csv")

    areas = {}
    name = f"{RECORD}/areas.csv"
    for line, entry in enumerate(read_csv(root, name, ("cell", "area_um2")), start=2):
        areas[entry["cell"]] = parse_number(entry["area_um2"], f"{name}:{line}")

    name = f"{RECORD}/source.txt"
    verdicts = [match.group(1) for line in read_lines(root, name)
                for match in [re.fullmatch(r"Verdict of that run: (.+)\.", line.strip())] if match]
    if len(verdicts) != 1:
        fail(f"{name}: expected one verdict line, found {len(verdicts)}")
    return Record(values, units, netlists, figures, areas, verdicts[0])


def read_macro(root):
    """The macro's pins as {pin: (layer, edge)} and its size in um, from the record of its LEF."""
    name = f"{RECORD}/pins.csv"
    pins = {}
    for entry in read_csv(root, name, ("pin", "direction", "use", "layer", "edge", "x_um", "y_um")):
        pins[entry["pin"]] = (entry["layer"], entry["edge"])
    name = f"{RECORD}/macro.csv"
    sizes = read_csv(root, name, ("width_um", "height_um"))
    if len(sizes) != 1:
        fail(f"{name} must hold one size")
    return pins, (parse_number(sizes[0]["width_um"], name), parse_number(sizes[0]["height_um"], name))


def figure_runs(record, bench, figure):
    runs = record.figures.get((bench, figure))
    if not runs:
        fail(f"{RECORD}/figures.csv has no figure {bench}.{figure}")
    return runs


def figure_at(record, bench, figure, run):
    runs = figure_runs(record, bench, figure)
    if run not in runs:
        fail(f"{RECORD}/figures.csv has no figure {bench}.{figure} in run {run}")
    return runs[run]


# reduction

@dataclass
class Summary:
    least: float
    typical: float | None
    greatest: float
    count: int
    mean: bool = False


def row_summary(entries, nominal):
    """Min, typ and max of one row's values; typ is the nominal point of the typical corner.

    Without a nominal point the typical corner's values are averaged.
    """
    if not entries:
        fail("no values to reduce")
    typical = [(point, value) for point, value in entries if point.corner == TYPICAL]
    if not typical:
        fail("no value at the typical corner")
    exact = [value for point, value in typical
             if point.sample is None and all(nominal.get(name) == setting for name, setting in point.params)]
    if len(exact) > 1:
        fail(f"{len(exact)} values at the nominal point of the typical corner")
    values = [value for _, value in entries]
    if exact:
        return Summary(min(values), exact[0], max(values), len(values))
    average = sum(value for _, value in typical) / len(typical)
    return Summary(min(values), average, max(values), len(values), mean=len(typical) > 1)


def runs_summary(runs, typical=TYPICAL):
    if typical not in runs:
        fail(f"no run {typical}")
    values = list(runs.values())
    return Summary(min(values), runs[typical], max(values), len(values))


def cells(summary):
    if summary.count == 1:
        return "", number(summary.typical), ""
    if summary.typical is None:
        typical = DASH
    else:
        typical = number(summary.typical) + (" (mean)" if summary.mean else "")
    return number(summary.least), typical, number(summary.greatest)


# configuration

def load_config(root):
    def load(name):
        with open(path_of(root, name), "rb") as handle:
            try:
                return tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                fail(f"{name}: {error}")

    project = load(CONFIG)
    if "include" not in project:
        fail(f"{CONFIG} includes no limits file")
    limits = load(project["include"])
    corners = limits.get("corner", [])
    if not any(corner.get("name") == TYPICAL for corner in corners):
        fail(f"{project['include']} has no {TYPICAL} corner")
    missing = [corner for corner in CURVE_CORNERS if corner not in [entry["name"] for entry in corners]]
    if missing:
        fail(f"{project['include']} has no corner {', '.join(missing)}")
    return {
        "corners": corners,
        "locked": limits.get("spec", []),
        "project": project.get("spec", []),
        "cells": project.get("library", {}).get("cells", []),
        "drawn": {cell["name"]: cell for cell in project.get("cell", []) if cell.get("layout")},
    }


def corner(config, name):
    for entry in config["corners"]:
        if entry["name"] == name:
            return entry
    fail(f"no corner {name}")


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        return ""
    if spec.get("statistic"):
        text = f"{spec['statistic']} {text}"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def capital(text):
    return text[:1].upper() + text[1:]


def cell_list(names):
    words = [f"the {CELL_NAMES.get(name, name)}" for name in names]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# other inputs

def read_pins(root):
    for line in read_lines(root, NETLIST):
        words = line.split()
        if words[:2] == [".subckt", "divimo"]:
            pins = words[2:]
            break
    else:
        fail(f"{NETLIST} has no subcircuit divimo")
    unknown = [pin for pin in pins if pin not in PINS]
    absent = [pin for pin in PINS if pin not in pins]
    if unknown or absent:
        fail(f"{NETLIST}: pins {unknown} have no description, and described pins {absent} are not on divimo")
    return pins


def read_nodeset(root):
    lines = [line.strip() for line in read_lines(root, FIXTURE) if line.strip().lower().startswith(".nodeset")]
    if len(lines) != 1:
        fail(f"{FIXTURE}: expected one .nodeset line, found {len(lines)}")
    return lines[0]


def read_recovery_stimulus(root):
    params = {}
    for line in read_lines(root, RECOVERY_DECK):
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)(?=\s|$)", line):
                params[name] = value
    needed = ("normal_na", "overload_ua", "overload_ms", "dip_v", "dip_us")
    missing = [name for name in needed if name not in params]
    if missing:
        fail(f"{RECOVERY_DECK} has no parameter {', '.join(missing)}")
    return {name: parse_number(params[name], RECOVERY_DECK) for name in needed}


def read_dac_mismatch(root, name=DAC_MISMATCH):
    lines = read_lines(root, name)
    tag = source_tag(lines[0], name)
    target = re.match(r"Generated by make (\S+)", lines[0]).group(1)
    numeral = r"[-+]?[0-9.]+(?:[eE][-+]?\d+)?"
    ranges, summaries, sigma = {}, {}, None
    for line in lines[1:]:
        match = re.fullmatch(r"dac \S+ mismatch: (.*)", line)
        if match:
            for item in match.group(1).split(", "):
                found = re.fullmatch(rf"(\w+)=({numeral})\.\.({numeral})\(sigma ({numeral})\)", item)
                if found:
                    ranges[found.group(1)] = tuple(parse_number(found.group(index), name)
                                                   for index in (2, 3, 4))
            continue
        match = re.fullmatch(rf"row offset_untrimmed_sigma, .*?: ({numeral}) nA .* sigma of (\d+) samples", line)
        if match:
            sigma = (parse_number(match.group(1), name), int(match.group(2)))
            continue
        match = re.fullmatch(rf"(\w+): count (\d+), least ({numeral}), greatest ({numeral}), mean ({numeral}), "
                             rf"sigma ({numeral}), negative (\d+)", line)
        if match:
            least, greatest, mean = (parse_number(match.group(index), name) for index in (3, 4, 5))
            summaries[match.group(1)] = Summary(least, mean, greatest, int(match.group(2)), mean=True)

    if "offset_untrimmed_na" not in ranges:
        fail(f"{name} has no range of offset_untrimmed_na")
    if sigma is None:
        fail(f"{name} has no row offset_untrimmed_sigma")
    for row in ("dac_covers_offset", "dac_step_mismatch"):
        if row not in summaries:
            fail(f"{name} has no summary of {row}")
    counts = {summary.count for summary in summaries.values()} | {sigma[1]}
    if len(counts) != 1:
        fail(f"{name}: sample counts {sorted(counts)} disagree")
    samples = counts.pop()
    low, high, _ = ranges["offset_untrimmed_na"]
    return {
        "tag": tag,
        "run": f"make {target}, {samples} samples",
        "offset": Summary(low, None, high, samples),
        "sigma": Summary(sigma[0], sigma[0], sigma[0], 1),
        "cover": summaries["dac_covers_offset"],
        "step": summaries["dac_step_mismatch"],
    }


def read_breakdown(root, name=BREAKDOWN):
    lines = read_lines(root, name)
    tag = source_tag(lines[0], name)
    seeds = None
    groups = {}
    header = None
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        match = re.search(r"seeds (\d+) to (\d+)", line)
        if match:
            seeds = int(match.group(2)) - int(match.group(1)) + 1
        elif words[:2] == ["group", "sigma_na"]:
            header = words
        elif header and words:
            if len(words) != len(header):
                fail(f"{name}:{line_number}: {len(words)} fields, header has {len(header)}")
            groups[words[0]] = parse_number(words[1], f"{name}:{line_number}")
    if seeds is None or not groups:
        fail(f"{name} holds no seed range or no groups")
    return {"tag": tag, "seeds": seeds, "sigma": groups}


def read_ranking(root, corner_name):
    """Noise band and contributors as (device, kind, share %, schematic names) in rank order."""
    name = f"{RECORD}/curves/model_{corner_name}_noise_ranking.txt"
    lines = read_lines(root, name)
    match = re.fullmatch(r"output noise (\S+) to (\S+) Hz, (\S+) pA rms", lines[0].strip())
    if not match:
        fail(f"{name}: first line gives no band")
    band = (parse_number(match.group(1), name), parse_number(match.group(2), name))
    if len(lines) < 2 or lines[1].split() != ["rank", "device", "kind", "fA", "rms", "share", "%", "schematic"]:
        fail(f"{name}: second line is not the column header")
    entries = []
    for line_number, line in enumerate(lines[2:], start=3):
        found = re.fullmatch(r"\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*", line)
        if not found or int(found.group(1)) != line_number - 2:
            fail(f"{name}:{line_number}: cannot read {line!r}")
        schematic = [] if found.group(6) == "-" else found.group(6).split("/")
        entries.append((found.group(2), found.group(3), parse_number(found.group(5), f"{name}:{line_number}"),
                        schematic))
    if len(entries) < 3:
        fail(f"{name}: fewer than three noise contributors")
    return band, entries


def contributor(template, device, kind, schematic, share):
    """A noise contributor by its schematic names, with the simulated name where the schematic name is unknown."""
    name = device[len("n.xdut."):] if device.startswith("n.xdut.") else device
    model = re.fullmatch(r"(.+)\.nsg13_hv_([np]mos)", name) if kind == "mos" else None
    resistor = re.fullmatch(r"(.+)\.nr1", name) if kind == "rppd" else None
    if model:
        name, label = model.group(1), model.group(2).upper()
    elif resistor:
        name, label = resistor.group(1), "rppd"
    else:
        label = kind
    if not schematic:
        return phrase(template, "contributor", "extracted", simulated=name, kind=label, share=share)
    names = " or ".join(f"``{entry}``" for entry in schematic)
    return phrase(template, "contributor", "schematic", names=names, simulated=name, kind=label, share=share)


# curves

def linearity_curves(root, record):
    curves = {}
    for name in CURVE_CORNERS:
        path = f"{RECORD}/curves/linearity_{name}_linearity.dat"
        table = read_curve(root, path, ["i-sweep", "iout"], rows=25)
        inputs, outputs = table["i-sweep"], table["iout"]
        try:
            for direction_name, points in (("source", SOURCE_INPUTS), ("sink", SINK_INPUTS)):
                found = nonlinearity_pct(points, direction(inputs, outputs, points))
                printed = figure_at(record, "linearity", f"nonlinearity_{direction_name}_pct", name)
                if abs(found - printed) > CURVE_TOLERANCE * abs(printed):
                    fail(f"{path} gives {found:.6g} % {direction_name} nonlinearity, the record {printed:.6g} %")
        except MeasurementError as error:
            fail(f"{path}: {error}")
        curves[name] = (inputs, outputs)
    return curves


def model_curves(root):
    curves = {}
    for name in CURVE_CORNERS:
        path = f"{RECORD}/curves/model_{name}_model_transfer.dat"
        table = read_curve(root, path, ["iin", "iout_transistors", "iout_model"], rows=25)
        try:
            for points in (SOURCE_INPUTS, SINK_INPUTS):
                direction(table["iin"], table["iout_model"], points)
        except MeasurementError as error:
            fail(f"{path}: {error}")
        curves[name] = (table["iin"], table["iout_transistors"], table["iout_model"])
    return curves


def noise_curves(root):
    curves = {}
    for name in CURVE_CORNERS:
        path = f"{RECORD}/curves/model_{name}_noise_density.dat"
        table = read_curve(root, path, ["frequency", "onoise_spectrum", "inoise_spectrum"])
        if np.any(table["frequency"] <= 0) or np.any(np.diff(table["frequency"]) <= 0):
            fail(f"{path}: frequency does not rise from above zero")
        curves[name] = (table["frequency"], table["onoise_spectrum"])
    return curves


def dac_curve(root):
    path = f"{RECORD}/curves/dac_typical_dac_codes.dat"
    table = read_curve(root, path, ["v-sweep", "iout"], rows=CODES.size)
    if not np.allclose(table["v-sweep"], CODES, atol=1e-6):
        fail(f"{path}: codes do not run -31..31")
    return table["iout"]


def offset_samples(record):
    """Trimmed offset of each mismatch sample at every temperature, as {sample: {temp: pA}}."""
    samples = {}
    for row in ("offset_trimmed_mismatch", "offset_over_temperature_mismatch"):
        if row not in record.values:
            fail(f"{RECORD}/values.csv has no row {row}")
        for point, value in record.values[row]:
            temps = [temp for name, temp in point.params if name == "temp"]
            if point.sample is None or len(temps) != 1:
                fail(f"{RECORD}/values.csv: row {row} has a value without a sample or a temperature")
            entry = samples.setdefault(point.sample, {})
            if temps[0] in entry:
                fail(f"{RECORD}/values.csv: sample {point.sample} has two offsets at {temps[0]:g} C")
            entry[temps[0]] = value
    temperatures = sorted({temp for entry in samples.values() for temp in entry})
    incomplete = sorted(sample for sample, entry in samples.items() if sorted(entry) != temperatures)
    if incomplete:
        fail(f"{RECORD}/values.csv: samples {incomplete} lack a temperature of {temperatures}")
    return temperatures, dict(sorted(samples.items()))


# plots

COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(os.path.join(folder, name), dpi=100, metadata={"Software": None})
    plt.close(figure)


def residual_pct(inputs, outputs, points):
    values = direction(inputs, outputs, points)
    slope, intercept = np.polyfit(points, values, 1)
    return (values - (slope * points + intercept)) / (slope * FULL_SCALE) * 100


def plot_transfer(curves, folder, name):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner_name, (inputs, outputs) in curves.items():
        colour = COLOURS[corner_name]
        top.plot(inputs * 1e9, outputs * 1e9, color=colour, marker=".", label=corner_name)
        for points in (SOURCE_INPUTS, SINK_INPUTS):
            bottom.plot(points * 1e9, residual_pct(inputs, outputs, points), color=colour, marker=".")
    top.set_ylabel("output current, nA")
    top.legend()
    top.grid(True, alpha=0.3)
    bottom.set_xlabel("input current, nA")
    bottom.set_ylabel("residual, % of full-scale output")
    bottom.grid(True, alpha=0.3)
    save(figure, folder, name)


def plot_model(curves, folder, name):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner_name, (inputs, transistors, modelled) in curves.items():
        colour = COLOURS[corner_name]
        for points in (SOURCE_INPUTS, SINK_INPUTS):
            label = corner_name if points is SOURCE_INPUTS else None
            axes.plot(points * 1e9, residual_pct(inputs, transistors, points), color=colour, label=label)
            axes.plot(points * 1e9, residual_pct(inputs, modelled, points), color=colour, linestyle="--")
    axes.set_xlabel("input current, nA")
    axes.set_ylabel("residual, % of full-scale output")
    axes.set_title("transistors solid, model dashed", fontsize=10)
    axes.legend()
    axes.grid(True, alpha=0.3)
    save(figure, folder, name)


def plot_offset(temperatures, samples, limits, folder, name):
    figure, axes = plt.subplots(figsize=(6, 4))
    for entry in samples.values():
        axes.plot(temperatures, [entry[temp] for temp in temperatures], color="tab:blue", alpha=0.5, marker=".")
    for label, value in limits:
        axes.axhline(value, color="tab:red", linestyle="--", linewidth=1)
        axes.annotate(label, (temperatures[0], value), xytext=(2, 2), textcoords="offset points",
                      color="tab:red", fontsize=8)
    axes.set_xticks(temperatures)
    axes.set_xlabel("temperature, C")
    axes.set_ylabel("trimmed output offset magnitude, pA")
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    save(figure, folder, name)


def plot_dac(outputs, folder, name):
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(CODES, outputs * 1e9, color="tab:blue", marker=".")
    axes.set_xlabel("trim code")
    axes.set_ylabel("output current at zero input, nA")
    axes.grid(True, alpha=0.3)
    save(figure, folder, name)


def plot_noise(curves, band, folder, name):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner_name, (frequency, density) in curves.items():
        axes.loglog(frequency, density * 1e15, color=COLOURS[corner_name], label=corner_name)
    axes.axvspan(band[0], band[1], color="grey", alpha=0.15, label=f"{band[0]:g} to {band[1]:g} Hz")
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("output noise density, fA/rtHz")
    axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    save(figure, folder, name)


# template

# the code picks one variant of each family, by count or by a condition
PHRASES = {
    "simulated": ("one", "many"),
    "schematic": ("none", "one", "many"),
    "labels": ("schematic", "extracted"),
    "contributor": ("schematic", "extracted"),
    "drawn": ("one", "many"),
    "undrawn": ("none", "one", "many"),
}


@dataclass
class Template:
    label: str
    document: str
    phrases: dict


def read_template(path, families=PHRASES):
    """The document, then phrases that each start at a line '@@ family.variant'.

    Phrases are inline text, so their line breaks do not count.
    """
    label = os.path.basename(path)
    if not os.path.isfile(path):
        fail(f"{label} is missing")
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    parts = [(None, [])]
    for line_number, line in enumerate(lines, start=1):
        if line.startswith("@@"):
            match = re.fullmatch(r"@@ ([a-z_]+\.[a-z_]+)", line)
            if not match:
                fail(f"{label}:{line_number}: cannot read the phrase name in {line!r}")
            if match.group(1) in [name for name, _ in parts]:
                fail(f"{label}:{line_number}: phrase {match.group(1)} is defined twice")
            parts.append((match.group(1), []))
        else:
            parts[-1][1].append(line)
    document = "\n".join(parts[0][1]).rstrip()
    if not document:
        fail(f"{label} holds no document")
    phrases = {name: " ".join(" ".join(body).split()) for name, body in parts[1:]}
    declared = {f"{family}.{variant}" for family, variants in families.items() for variant in variants}
    if set(phrases) != declared:
        fail(f"{label}: phrase {', '.join(sorted(set(phrases) - declared)) or 'none'} is unknown to the code, "
             f"and phrase {', '.join(sorted(declared - set(phrases))) or 'none'} is missing")
    return Template(label, document, phrases)


def substitute(text, values, where):
    """Fill a string.Template; every placeholder needs a value and every value a placeholder."""
    pattern = string.Template(text)
    for match in pattern.pattern.finditer(text):
        if match.group("invalid") is not None:
            line = text.count("\n", 0, match.start()) + 1
            fail(f"{where}: cannot read the placeholder at line {line}, write $$ for a dollar sign")
    names = set(pattern.get_identifiers())
    missing = sorted(names - set(values))
    if missing:
        fail(f"{where}: no value for placeholder {', '.join(missing)}")
    unused = sorted(set(values) - names)
    if unused:
        fail(f"{where}: value {', '.join(unused)} has no placeholder")
    wrong = sorted(name for name, value in values.items() if not isinstance(value, str))
    if wrong:
        fail(f"{where}: value {', '.join(wrong)} is not formatted as text")
    return pattern.substitute(values)


def phrase(template, family, variant, **values):
    name = f"{family}.{variant}"
    if name not in template.phrases:
        fail(f"{template.label} has no phrase {name}")
    return substitute(template.phrases[name], values, f"{template.label}, phrase {name}")


def counted(template, family, count, **values):
    return phrase(template, family, "none" if count == 0 else "one" if count == 1 else "many", **values)


def merge(*groups):
    values = {}
    for group in groups:
        twice = sorted(set(values) & set(group))
        if twice:
            fail(f"value {', '.join(twice)} is computed twice")
        values.update(group)
    return values


# text

HEADING = re.compile(r"([=\-~^\"'`#*+])\1*")


def paragraph(text):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 78:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""]


def blocks(text):
    found, block = [], []
    for line in text.split("\n"):
        if line.strip():
            block.append(line)
        elif block:
            found.append(block)
            block = []
    return found + [block] if block else found


def is_paragraph(block):
    if len(block) == 2 and HEADING.fullmatch(block[1]):
        return False
    return not block[0].startswith(("..", "::", "* ", "- ")) and not any(line[:1].isspace() for line in block)


def check_tables(lines, label):
    for start, line in enumerate(lines):
        if line != ".. list-table::":
            continue
        widths, rows = None, []
        for body in lines[start + 1:]:
            if body and not body.startswith(" "):
                break
            if body.startswith("   :widths:"):
                widths = len(body.split()) - 1
            elif body.startswith("   * -"):
                rows.append([body[len("   * -"):].strip()])
            elif body.startswith("     -") and rows:
                rows[-1].append(body)
        counts = {len(row) for row in rows} | ({widths} if widths else set())
        if not rows or len(counts) != 1:
            title = rows[0][0] if rows else ""
            fail(f"{label}: the table headed {title!r} has rows of {sorted({len(row) for row in rows})} cells "
                 f"and {widths} widths")


def render(template, values):
    """The filled document, with every paragraph wrapped anew at 78 characters."""
    text = substitute(template.document, values, template.label)
    lines = []
    for block in blocks(text):
        lines += paragraph(" ".join(block)) if is_paragraph(block) else block + [""]
    while lines and lines[-1] == "":
        lines.pop()
    check_tables(lines, template.label)
    return lines


def table_rows(rows):
    return "\n".join((("   * - " if index == 0 else "     - ") + text).rstrip()
                     for row in rows for index, text in enumerate(row))


@dataclass
class Entry:
    label: str
    name: str
    summary: Summary
    unit: str
    limit: str
    source: str
    run: str

    def row(self):
        return [self.label, self.name, *cells(self.summary), self.unit, self.limit, self.source, self.run]


def row_entries(config, record, tag):
    nominal = {"vctrl_error": 0.0, "temp": float(corner(config, TYPICAL)["temp"])}
    entries = []
    for spec in config["locked"] + config["project"]:
        name = spec["name"]
        if name not in record.values:
            fail(f"{RECORD}/values.csv has no value of row {name}")
        if record.units[name] != spec.get("unit", ""):
            fail(f"{RECORD}/values.csv gives row {name} in {record.units[name]!r}, the row in {spec.get('unit', '')!r}")
        try:
            summary = row_summary(record.values[name], nominal)
        except DatasheetError as error:
            fail(f"row {name}: {error}")
        bench = spec["figure"].split(".")[0]
        entries.append(Entry(spec["about"], f"``{name}``", summary, spec.get("unit", ""), limit_text(spec),
                             "model" if bench == "model" else tag, RECORD_RUN))
    return entries


def figure_entries(config, record, tag, words):
    covered = {spec["figure"] for spec in config["locked"] + config["project"] if "corners" not in spec}
    entries = []
    for label, bench, figure, unit in FIGURES:
        if f"{bench}.{figure}" in covered:
            continue
        try:
            summary = runs_summary(figure_runs(record, bench, figure))
        except DatasheetError as error:
            fail(f"{bench}.{figure}: {error}")
        entries.append(Entry(label.format(**words), f"``{bench}.{figure}``", summary, unit, "", tag, RECORD_RUN))
    return entries


def mismatch_entries(mismatch):
    return [
        Entry("Untrimmed input offset, mismatch samples", "``dac.offset_untrimmed_na``", mismatch["offset"], "nA",
              "", mismatch["tag"], mismatch["run"]),
        Entry("Sigma of the untrimmed input offset", "``dac.offset_untrimmed_na``", mismatch["sigma"], "nA",
              "", mismatch["tag"], mismatch["run"]),
        Entry("DAC range beyond the untrimmed output offset, mismatch samples", "``dac.cover_margin_pa``",
              mismatch["cover"], "pA", "", mismatch["tag"], mismatch["run"]),
        Entry("Largest input-referred DAC step, mismatch samples", "``dac.step_max_na``", mismatch["step"], "nA",
              "", mismatch["tag"], mismatch["run"]),
    ]


def area_entries(record, tag):
    entries = []
    for cell, config in [(cell, cell) for cell in LAYOUTS] + [(MACRO, "macro")]:
        if cell not in record.areas:
            fail(f"{RECORD}/areas.csv has no area of {cell}")
        area = record.areas[cell]
        label = "Area, macro" if cell == MACRO else f"Area, {cell}"
        entries.append(Entry(label, f"``{cell}.area_um2``", Summary(area, area, area, 1), "um2", "",
                             tag, f"signoff run signoff/{config}.toml, record"))
    return entries


def macro_entries(root):
    """The rows of the macro's own configuration, on its whole extraction."""
    with open(path_of(root, MACRO_CONFIG), "rb") as handle:
        try:
            rows = {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
        except tomllib.TOMLDecodeError as error:
            fail(f"{MACRO_CONFIG}: {error}")
    values, units, _ = read_values(root, f"{RECORD}/values_macro.csv")
    entries = []
    for name, spec in rows.items():
        if not spec["figure"].startswith("function."):
            continue
        if name not in values:
            fail(f"{RECORD}/values_macro.csv has no value of row {name}")
        entries.append(Entry(spec["about"], f"``{name}`` (macro)", row_summary(values[name], {}), spec.get("unit", ""),
                             limit_text(spec), "extracted", "signoff run signoff/macro.toml, record"))
    if not entries:
        fail(f"{MACRO_CONFIG} has no row on the function testbench")
    return entries


def macro_values(record, size):
    width, height = size
    return {
        "macro_width": number(width, 5),
        "macro_height": number(height, 5),
        "macro_area": f"{record.areas[MACRO]:.0f}",
        "cells_area": f"{sum(record.areas[cell] for cell in LAYOUTS):.0f}",
    }


def powerup_values(config, record):
    """Worst power-up charge and ready time over the corners, with the ramp of the function testbench."""
    values = {}
    for row, key in (("powerup_charge", "powerup_charge_pc"), ("powerup_ready", "powerup_ready_us")):
        spec_row(config, row)
        if row not in record.values:
            fail(f"{RECORD}/values.csv has no value of row {row}")
        values[key] = number(max(value for _, value in record.values[row]), 3)
    return values


def spec_row(config, name):
    for spec in config["locked"] + config["project"]:
        if spec["name"] == name:
            return spec
    fail(f"{CONFIG} and its limits file have no row {name}")


# values of the template

def condition_values(config, pins, macro_pins):
    corners = config["corners"]
    typical = corner(config, TYPICAL)
    supplies = [float(entry["vdd"]) for entry in corners]
    temps = [float(entry["temp"]) for entry in corners]
    vctrl = [value for spec in config["locked"] for name, points in spec.get("at", {}).items()
             if name == "vctrl_error" for value in (points if isinstance(points, list) else [points])]
    if not vctrl:
        fail("no row of the limits file sets vctrl_error")
    return {
        "pin_rows": table_rows([[f"``{pin}``", PINS[pin][0], *macro_pins[pin], PINS[pin][1]] for pin in pins]),
        "supply_low": f"{min(supplies):.1f}",
        "supply_high": f"{max(supplies):.1f}",
        "supply_typical": f"{float(typical['vdd']):.1f}",
        "temp_low": f"{min(temps):g}",
        "temp_high": f"{max(temps):g}",
        "temp_typical": f"{float(typical['temp']):g}",
        "vctrl_mv": f"{max(abs(value) for value in vctrl) * 1e3:g}",
        "corner_rows": table_rows([
            [entry["name"], entry["process"], f"{float(entry['vdd']):.1f}", f"{float(entry['temp']):g}",
             entry.get("res", "typical")] for entry in corners]),
    }


def netlist_values(template, config, record):
    drawn = [name for name in config["cells"] if name in config["drawn"]]
    schematic = [name for name in config["cells"] if name not in config["drawn"]]
    if not drawn:
        fail(f"{CONFIG} draws no cell, but the record is tagged extracted")
    kinds = sorted({PARASITICS.get(config["drawn"][name].get("parasitics", "c"), "") for name in drawn})
    if "" in kinds or len(kinds) != 1:
        fail(f"{CONFIG}: unknown or mixed parasitics on the drawn cells")
    simulated = counted(template, "simulated", len(drawn), cells=capital(cell_list(drawn)), parasitics=kinds[0])
    named = {"cells": cell_list(schematic)} if schematic else {}
    return {
        "config": CONFIG,
        "verdict": record.verdict,
        "netlists": counted(template, "schematic", len(schematic), simulated=simulated, **named),
        "labels": phrase(template, "labels", "schematic" if record.netlists == {"schematic"} else "extracted"),
        "locked_count": str(len(config["locked"])),
        "project_count": str(len(config["project"])),
    }


def noise_values(template, record, band, ranking):
    low, high = band
    values = {
        "noise_low": f"{low:g}",
        "noise_high": f"{high:g}",
        "integration_ms": f"{1 / (2 * high) * 1e3:g}",
        "record_s": f"{1 / low:g}",
    }
    for rank in range(1, 4):
        share = figure_at(record, "model", f"noise_share_{rank}_pct", TYPICAL)
        device, kind, listed, schematic = ranking[rank - 1]
        if abs(listed - share) > 0.01 * share:
            fail(f"noise ranking gives {listed:g} % for rank {rank}, the model bench {share:g} %")
        values[f"contributor_{rank}"] = contributor(template, device, kind, schematic, number(share, 3))
    return values


def input_pin_values(record):
    return {"input_pin_rows": table_rows([
        [name, number(figure_at(record, "linearity", "vin_v", name)),
         number(figure_at(record, "linearity", "rin_kohm", name))] for name in CURVE_CORNERS])}


def model_values(config, record, breakdown):
    rows = []
    for label, unit, figure, reference in MODEL_ROWS:
        row = [label, unit]
        for name in CURVE_CORNERS:
            row.append(number(figure_at(record, "model", figure, name)))
            if reference is None:
                row.append(DASH)
            else:
                row.append(number(figure_at(record, *reference, name)))
        rows.append(row)

    model_groups = sorted(figure[len("model_sigma_"):-len("_na")] for bench, figure in record.figures
                          if bench == "model" and re.fullmatch(r"model_sigma_\w+_na", figure))
    if not model_groups:
        fail(f"{RECORD}/figures.csv has no offset sigma terms of the model")
    groups = list(breakdown["sigma"]) + [group for group in model_groups if group not in breakdown["sigma"]]
    sigma_rows = []
    for group in groups:
        row = [f"``{group}``"]
        for name in CURVE_CORNERS:
            row.append(number(figure_at(record, "model", f"model_sigma_{group}_na", name))
                       if group in model_groups else DASH)
        row.append(number(breakdown["sigma"][group]) if group in breakdown["sigma"] else DASH)
        sigma_rows.append(row)

    values = {
        "model_rows": table_rows(rows),
        "sigma_rows": table_rows(sigma_rows),
        "breakdown_netlist": breakdown["tag"],
        "breakdown_seeds": str(breakdown["seeds"]),
        "agreement_limit": f"{spec_row(config, 'model_agreement')['max']:g}",
    }
    for name in CURVE_CORNERS:
        values[f"agreement_{name}"] = number(figure_at(record, "model", "agreement_db", name))
    return values


def layout_values(template, config):
    undrawn = [name for name in config["cells"] if name not in config["drawn"]]
    named = {"cells": capital(cell_list(undrawn))} if undrawn else {}
    return {
        "drawn": counted(template, "drawn", len(LAYOUTS), cells=capital(cell_list(LAYOUTS))),
        "undrawn": counted(template, "undrawn", len(undrawn), **named),
    }


def generate(root, output, template_path=TEMPLATE):
    template = read_template(template_path)
    config = load_config(root)
    record = load_record(root)
    tag = "extracted"
    pins = read_pins(root)
    macro_pins, macro_size = read_macro(root)
    if sorted(macro_pins) != sorted(pins):
        fail(f"{RECORD}/pins.csv lists {sorted(macro_pins)}, the top level has {sorted(pins)}")
    nodeset = read_nodeset(root)
    stimulus = read_recovery_stimulus(root)
    mismatch = read_dac_mismatch(root)
    breakdown = read_breakdown(root)
    band, ranking = read_ranking(root, TYPICAL)
    linearity = linearity_curves(root, record)
    modelled = model_curves(root)
    noise = noise_curves(root)
    codes = dac_curve(root)
    temperatures, samples = offset_samples(record)
    if sorted(config["drawn"]) != sorted(LAYOUTS):
        fail(f"{CONFIG} draws {sorted(config['drawn'])}, the datasheet shows the layouts of {list(LAYOUTS)}")
    for cell in LAYOUTS:
        path_of(root, f"doc/{cell}_layout.png")
    path_of(root, f"doc/{MACRO_PICTURE}")
    offset_limits = [(name, float(spec_row(config, name)["max"]))
                     for name in ("offset_trimmed_mismatch", "offset_over_temperature_mismatch")]

    words = {
        "noise": f"{band[0]:g} to {band[1]:g} Hz",
        "band": f"{RECOVERY_BAND * 100:g} %",
        "normal": f"{stimulus['normal_na']:g} nA",
        "overload": f"{stimulus['overload_ua']:g} uA",
        "length": f"{stimulus['overload_ms']:g} ms",
        "dip": f"{stimulus['dip_us']:g} us supply dip to {stimulus['dip_v']:g} V",
    }
    entries = row_entries(config, record, tag)
    entries += figure_entries(config, record, tag, words)
    entries += mismatch_entries(mismatch)
    entries += macro_entries(root)
    entries += area_entries(record, tag)

    values = merge(
        condition_values(config, pins, macro_pins),
        netlist_values(template, config, record),
        {"characteristic_rows": table_rows([entry.row() for entry in entries])},
        noise_values(template, record, band, ranking),
        input_pin_values(record),
        {"sample_count": str(len(samples))},
        model_values(config, record, breakdown),
        layout_values(template, config),
        macro_values(record, macro_size),
        powerup_values(config, record),
        {"nodeset": nodeset},
    )
    lines = render(template, values)

    plots = {
        "datasheet_transfer.png": (plot_transfer, linearity),
        "datasheet_offset_temperature.png": (
            plot_offset, temperatures, samples,
            [(f"{name}, at most {value:g} pA", value) for name, value in offset_limits]),
        "datasheet_dac.png": (plot_dac, codes),
        "datasheet_noise.png": (plot_noise, noise, band),
        "datasheet_model.png": (plot_model, modelled),
    }
    shown = [line[len(".. image:: "):] for line in lines if line.startswith(".. image:: ")]
    known = list(plots) + [f"{cell}_layout.png" for cell in LAYOUTS] + [MACRO_PICTURE]
    strange, hidden = sorted(set(shown) - set(known)), sorted(set(known) - set(shown))
    if strange or hidden:
        fail(f"{template.label} shows images {strange} that are neither plotted nor drawn, "
             f"and leaves out {hidden}")

    os.makedirs(output, exist_ok=True)
    for name, (draw, *data) in plots.items():
        draw(*data, output, name)
    with open(os.path.join(output, "datasheet.rst"), "w", encoding="utf-8", newline="\n") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 tools/datasheet.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    try:
        generate(ROOT, argv[1])
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
