import csv
import math
import os
import re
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
LAYOUTS = ("core", "bias")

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

DIAGRAM = """\
            vdd ───────────────────────────────────────────────────────
                │            │                  │
       ┌────────┴───┐  ┌─────┴──────────┐  ┌────┴─────────────┐
in ────┤ input_stage├──┤ unbalanced_pair├──┤ output_stage     ├──── out
  │    │ diode, copy│  │ sat | triode   │  │ transconductor,  │   (readout
  │    └────────────┘  │ level device   │  │ shunt, bridging, │    node at
  │                    │ tail sink      │  │ class A source   │    vdd/2)
  │                    └───────┬────────┘  └────┬─────────────┘
  │   ┌──────────┐    vctrl ───┴────────────────┘
  └───┤ trim_dac ├── trim0 .. trim5
      └────┬─────┘
           │ dacref (temperature-flat)
      ┌────┴─────┐
      │  bias    ├── nbias to every mirror
      └──────────┘"""

# figures shown unless a row judges them at every corner: label, bench, figure, unit; the
# noise comes from the model bench but is a .noise analysis of the simulated netlist
FIGURES = [
    ("Input pin voltage, zero input", "linearity", "vin_v", "V"),
    ("Input resistance, -25 to +25 nA", "linearity", "rin_kohm", "kOhm"),
    ("Bias unit current", "linearity", "ibias_na", "nA"),
    ("Untrimmed input offset", "dac", "offset_untrimmed_na", "nA"),
    ("DAC span, input-referred", "dac", "span_na", "nA"),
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
    ("DAC LSB (transistors: span / 62)", "nA", "model_dac_lsb_na", "lsb"),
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
    """extracted or schematic, from the first line of a run file."""
    if not line.startswith("Generated by make "):
        fail(f"{name}: first line does not say which make target wrote it")
    if "core and bias extracted" in line:
        return "extracted"
    if "schematic" in line:
        return "schematic"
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


def cell_phrase(names):
    words = [f"the {CELL_NAMES.get(name, name)}" for name in names]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def netlist_sentence(config):
    drawn = [name for name in config["cells"] if name in config["drawn"]]
    schematic = [name for name in config["cells"] if name not in config["drawn"]]
    if not drawn:
        fail(f"{CONFIG} draws no cell, but the record is tagged extracted")
    kinds = sorted({PARASITICS.get(config["drawn"][name].get("parasitics", "c"), "") for name in drawn})
    if "" in kinds or len(kinds) != 1:
        fail(f"{CONFIG}: unknown or mixed parasitics on the drawn cells")
    if len(drawn) == 1:
        text = f"{capital(cell_phrase(drawn))} is simulated from its extracted layout ({kinds[0]})"
    else:
        text = f"{capital(cell_phrase(drawn))} are simulated from their extracted layouts ({kinds[0]})"
    if schematic:
        text += f" and {cell_phrase(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}"
    return text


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


def device_text(device, kind, schematic):
    """A contributor by its schematic names, with the simulated name where the schematic name is unknown."""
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
        return f"``{name}`` ({label})"
    names = " or ".join(f"``{entry}``" for entry in schematic)
    return f"{names} ({label}, ``{name}`` in the extraction)"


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


# text

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, text in enumerate(row):
            lines.append((("   * - " if index == 0 else "     - ") + text).rstrip())
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 78:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""]


def image(name, text):
    return [f".. image:: {name}", ""] + paragraph(text)


def mv(value):
    return f"{value * 1e3:g} mV"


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
        if figure == "span_na":
            lsb = {run: value / (CODES.size - 1) for run, value in figure_runs(record, bench, figure).items()}
            entries.append(Entry("DAC LSB, mean step", f"``{bench}.{figure}`` / {CODES.size - 1}",
                                 runs_summary(lsb), unit, "", tag, RECORD_RUN))
    return entries


def spec_row(config, name):
    for spec in config["locked"] + config["project"]:
        if spec["name"] == name:
            return spec
    fail(f"{CONFIG} and its limits file have no row {name}")


def introduction(pins):
    text = [".. Generated by tools/datasheet.py from the committed records in runs/. Do not edit by hand.", ""]
    text += heading("Divimo datasheet", "=")
    text += paragraph(
        "Divimo is a bidirectional current attenuator on IHP SG13G2, built from the 3.3 V sg13_hv devices. "
        "It divides an electrode current of 25 to 300 nA of either sign by 30 (29.54 dB) and delivers the "
        "result into the virtual node of a dual-slope readout held at half supply. The readout senses "
        "500 pA to 25 nA, so the attenuated current stays within its range.")
    text += paragraph(
        "The attenuator is open loop. Its core is an unbalanced differential pair with one half in triode, "
        "as in \"CMOS Current Attenuator for Electrochemical Sensing Applications\" (Section II), followed by "
        "an output stage that splits the difference current by size ratios of like devices. The attenuation "
        "is therefore set by geometry and moves little over process, supply, temperature and vctrl. A beta "
        "multiplier on rppd biases every mirror, and a 6-bit sign-magnitude trim DAC at the input cancels "
        "the offset.")

    text += heading("Block diagram", "-")
    text += ["::", ""] + [f"   {line}".rstrip() for line in DIAGRAM.splitlines()] + [""]

    text += heading("Pins", "-")
    text += list_table(["Pin", "Direction", "Function"], [[f"``{pin}``", *PINS[pin]] for pin in pins], [10, 10, 60])
    return text


def conditions(config, vctrl_reach):
    corners = config["corners"]
    typical = corner(config, TYPICAL)
    supplies = [float(entry["vdd"]) for entry in corners]
    temps = [float(entry["temp"]) for entry in corners]
    text = heading("Operating conditions", "-")
    text += list_table(["Parameter", "Condition"], [
        ["Supply voltage vdd", f"{min(supplies):.1f} to {max(supplies):.1f} V, {float(typical['vdd']):.1f} V typical"],
        ["Temperature", f"{min(temps):g} to {max(temps):g} C, {float(typical['temp']):g} C typical"],
        ["Input current into in", "25 to 300 nA of either sign"],
        ["Readout node on out", "held at vdd/2 by the readout"],
        ["vctrl", f"vdd/2 within {mv(vctrl_reach)}, gate load only"],
        ["trim0 to trim5", "0 or vdd, static"],
    ], [30, 50])
    text += paragraph("The simulations run at these corners:")
    text += list_table(["Corner", "MOS", "vdd, V", "Temperature, C", "Passives"], [
        [entry["name"], entry["process"], f"{float(entry['vdd']):.1f}", f"{float(entry['temp']):g}",
         entry.get("res", "typical")] for entry in corners], [15, 10, 10, 15, 10])
    return text


def characteristics(config, record, entries, band, shares):
    typical = corner(config, TYPICAL)
    band_text = f"{band[0]:g} to {band[1]:g} Hz"
    text = heading("Electrical characteristics", "-")
    text += paragraph(
        f"The figures come from the run of ``signoff run {CONFIG}`` that ``make record`` keeps, unless the "
        f"Run column names another run. The verdict of that run was ``{record.verdict}``. "
        f"{netlist_sentence(config)}, and these figures are tagged extracted"
        + (", although signoff labels the rows as on the schematic because of the trim DAC."
           if record.netlists == {"schematic"} else "."))
    text += paragraph(
        f"The first {len(config['locked'])} rows are the specification's and the next {len(config['project'])} "
        "are the project's own, each judged by signoff against the limit beside it. The remaining entries are "
        "figures that no row judges at every corner, named by bench and figure. Min and Max are taken over the "
        "corners, the at-points and the mismatch samples that the run holds. Typ is the value at the typical "
        f"corner with vctrl at half supply and, for the trim rows, at {float(typical['temp']):g} C. Where the "
        "typical corner holds several values and none of them is nominal, Typ is their mean. A figure "
        "with a single value is shown once, under Typ, and a dash marks a typical value that the run "
        "does not report.")
    text += list_table(["Parameter", "Name", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"],
                       [entry.row() for entry in entries], [34, 18, 8, 10, 8, 6, 10, 8, 14])
    low, high = band
    text += paragraph(
        f"The noise band of {band_text} is the noise bandwidth of a {1 / (2 * high) * 1e3:g} ms integration "
        f"over a {1 / low:g} s record. The readout resistor ``rread`` is noiseless in the noise deck "
        "(``noisy=0``), because it only stands in for the virtual node of the readout, and its noise would "
        "not count anyway, because in series with the high output impedance of ``out`` its noise current "
        "flows back through the resistor itself and hardly reaches the readout.")
    text += paragraph(
        "The three largest contributors to the output noise at the typical corner, as shares of the noise "
        f"power over the band, are {shares[0]}, {shares[1]} and {shares[2]}.")
    text += paragraph("The input pin at each corner:")
    text += list_table(["Corner", "Input pin voltage, V", "Input resistance, kOhm"], [
        [name, number(figure_at(record, "linearity", "vin_v", name)),
         number(figure_at(record, "linearity", "rin_kohm", name))] for name in CURVE_CORNERS], [20, 20, 20])
    return text


def curves_section(config, band, sample_count):
    text = heading("Characteristic curves", "-")
    text += image("datasheet_transfer.png",
                  "Transfer and nonlinearity at the three corners. The residual is taken from a line fitted to "
                  "each direction, 0 to +300 nA and 0 to -300 nA, in percent of the full-scale output.")
    text += image("datasheet_offset_temperature.png",
                  f"Trimmed output offset of the {sample_count} mismatch samples at the typical corner, each with "
                  f"the code found at {float(corner(config, TYPICAL)['temp']):g} C, with the limits of the rows.")
    text += image("datasheet_dac.png", "Output current of the trim DAC against the code at zero input, typical.")
    text += image("datasheet_noise.png",
                  f"Output noise density at the three corners, with the band of {band[0]:g} to {band[1]:g} Hz shaded.")
    return text


def model_section(config, record, breakdown):
    text = heading("Behavioural model", "-")
    text += paragraph(
        "The model bench (``python3 -m divimo.agreement``) characterises the blocks of the simulated netlist "
        "by sweeps: the copy ratio, the size ratio and the tail current of the pair, the transconductor ratio, "
        "the bridging share and the secout sink and class A currents, each against the current that sets its "
        "operating point. The model solves the large-signal balance of the input stage and the pair for every "
        "input current. The offset terms are referred to the input and nearly cancel, and the offset sigma "
        "terms are first-order sensitivities of the output to the strength of each device, with the kit's "
        "mismatch coefficients. The transistor figures are those of the same corner in the record.")
    header = ["Figure", "Unit"]
    for name in CURVE_CORNERS:
        header += [f"Model, {name}", f"Transistors, {name}"]
    rows = []
    for label, unit, figure, reference in MODEL_ROWS:
        row = [label, unit]
        for name in CURVE_CORNERS:
            row.append(number(figure_at(record, "model", figure, name)))
            if reference is None:
                row.append(DASH)
            elif reference == "lsb":
                row.append(number(figure_at(record, "dac", "span_na", name) / (CODES.size - 1)))
            else:
                row.append(number(figure_at(record, *reference, name)))
        rows.append(row)
    text += list_table(header, rows, [26, 6, 8, 8, 8, 8, 8, 8])

    model_groups = sorted(figure[len("model_sigma_"):-len("_na")] for bench, figure in record.figures
                          if bench == "model" and re.fullmatch(r"model_sigma_\w+_na", figure))
    if not model_groups:
        fail(f"{RECORD}/figures.csv has no offset sigma terms of the model")
    groups = list(breakdown["sigma"]) + [group for group in model_groups if group not in breakdown["sigma"]]
    header = ["Group"] + [f"Model, {name}" for name in CURVE_CORNERS]
    header.append(f"Transistors, {TYPICAL}, {breakdown['tag']}, {breakdown['seeds']} seeds")
    rows = []
    for group in groups:
        row = [f"``{group}``"]
        for name in CURVE_CORNERS:
            row.append(number(figure_at(record, "model", f"model_sigma_{group}_na", name))
                       if group in model_groups else DASH)
        row.append(number(breakdown["sigma"][group]) if group in breakdown["sigma"] else DASH)
        rows.append(row)
    text += paragraph(
        "Sigma of the untrimmed input offset in nA, by device group. The transistor column runs the kit's "
        "mismatch on one group at a time (``make mismatch-breakdown``).")
    text += list_table(header, rows, [20, 12, 12, 12, 20])

    agreement = [f"{number(figure_at(record, 'model', 'agreement_db', name))} dB at {name}" for name in CURVE_CORNERS]
    text += paragraph(
        "The row ``model_agreement`` takes the larger of the two attenuation differences between the model "
        f"and the transistors: {', '.join(agreement[:-1])} and {agreement[-1]}, against its limit of "
        f"{spec_row(config, 'model_agreement')['max']:g} dB.")
    text += image("datasheet_model.png", "Nonlinearity residual of the model and of the transistors at the three "
                  "corners, from the transfer of the model bench.")
    return text


def layout_section(config):
    undrawn = [name for name in config["cells"] if name not in config["drawn"]]
    layout = (f"{capital(cell_phrase(LAYOUTS))} are drawn from the kit's PCells, and their areas are given "
              "with the electrical characteristics.")
    if undrawn:
        layout += f" {capital(cell_phrase(undrawn))} {'is' if len(undrawn) == 1 else 'are'} not drawn."
    text = heading("Layout", "-") + paragraph(layout)
    for cell in LAYOUTS:
        text += image(f"{cell}_layout.png", f"Layout of the {cell}.")
    return text


def notes(config, vctrl_reach, nodeset):
    temps = [float(entry["temp"]) for entry in config["corners"]]
    text = heading("Application notes", "-")
    text += heading("Trim", "~")
    text += paragraph(
        f"Trim at {float(corner(config, TYPICAL)['temp']):g} C with zero input. Step the code over -31 to +31, "
        "read the output current at each code and keep the code of the least output magnitude, which is what "
        "the project's trim testbench does. The sign pin ``trim5`` is high for codes from 0 up, and a positive "
        f"code adds current into ``in``. The code then holds over {min(temps):g} to {max(temps):g} C without a "
        "second trim (rows ``offset_trimmed``, ``offset_over_temperature`` and their mismatch forms).")
    text += heading("vctrl", "~")
    text += paragraph(
        f"Drive ``vctrl`` within {mv(vctrl_reach)} of half supply with a gate load only. It reaches only "
        "gates and sets the levels of the tail, ``copy`` and ``secout`` nodes but no current, so it barely "
        "moves the offset (rows ``offset_trimmed_vctrl`` and ``main_figure_vctrl``) and must not be used "
        "to trim.")
    text += heading("Bias operating point", "~")
    text += paragraph(
        "The beta multiplier has a second DC solution near twice its current, which a DC sweep or an "
        "operating point can land on. Start every DC analysis from the running state with the node set of "
        "the testbench fixture, where ``xdut`` stands for the instance of divimo in the enclosing netlist:")
    text += ["::", "", f"   {nodeset}", ""]
    text += paragraph(
        "The bias starts by its static start-up branch from a supply ramp (rows ``startup_bias`` and "
        "``startup_time``). To simulate start-up, ramp the supply from 0 V with every node at 0 V (``uic``) "
        "as the start-up testbench does, because an operating point that fails to converge is silently "
        "replaced by a transient one and can leave the bias in its zero state.")

    text += heading("Logic rows", "-")
    text += paragraph(
        "The logic rows of the specification (a self-checking testbench, a reset test, an OpenROAD flow and "
        "a planted logic fault) do not apply, because Divimo contains no clocked logic. Its trim pins are "
        "static levels.")
    return text


def generate(root, output):
    config = load_config(root)
    record = load_record(root)
    tag = "extracted"
    pins = read_pins(root)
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
        if cell not in record.areas:
            fail(f"{RECORD}/areas.csv has no area of {cell}")
    offset_limits = [(name, float(spec_row(config, name)["max"]))
                     for name in ("offset_trimmed_mismatch", "offset_over_temperature_mismatch")]

    vctrl = [value for spec in config["locked"] for name, points in spec.get("at", {}).items()
             if name == "vctrl_error" for value in (points if isinstance(points, list) else [points])]
    if not vctrl:
        fail("no row of the limits file sets vctrl_error")
    vctrl_reach = max(abs(value) for value in vctrl)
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
    entries += [
        Entry("Untrimmed input offset, mismatch samples", "``dac.offset_untrimmed_na``", mismatch["offset"], "nA",
              "", mismatch["tag"], mismatch["run"]),
        Entry("Sigma of the untrimmed input offset", "``dac.offset_untrimmed_na``", mismatch["sigma"], "nA",
              "", mismatch["tag"], mismatch["run"]),
        Entry("DAC range beyond the untrimmed output offset, mismatch samples", "``dac.cover_margin_pa``",
              mismatch["cover"], "pA", "", mismatch["tag"], mismatch["run"]),
        Entry("Largest input-referred DAC step, mismatch samples", "``dac.step_max_na``", mismatch["step"], "nA",
              "", mismatch["tag"], mismatch["run"]),
    ]
    for cell in LAYOUTS:
        area = record.areas[cell]
        entries.append(Entry(f"Area, {cell}", f"``{cell}.area_um2``", Summary(area, area, area, 1), "um2", "",
                             tag, f"signoff run signoff/{cell}.toml, record"))

    shares = []
    for rank in range(1, 4):
        share = figure_at(record, "model", f"noise_share_{rank}_pct", TYPICAL)
        device, kind, listed, schematic = ranking[rank - 1]
        if abs(listed - share) > 0.01 * share:
            fail(f"noise ranking gives {listed:g} % for rank {rank}, the model bench {share:g} %")
        shares.append(f"{device_text(device, kind, schematic)} with {number(share, 3)} %")

    text = introduction(pins)
    text += conditions(config, vctrl_reach)
    text += characteristics(config, record, entries, band, shares)
    text += curves_section(config, band, len(samples))
    text += model_section(config, record, breakdown)
    text += layout_section(config)
    text += notes(config, vctrl_reach, nodeset)
    while text and text[-1] == "":
        text.pop()

    os.makedirs(output, exist_ok=True)
    plot_transfer(linearity, output, "datasheet_transfer.png")
    plot_offset(temperatures, samples, [(f"{name}, at most {value:g} pA", value) for name, value in offset_limits],
                output, "datasheet_offset_temperature.png")
    plot_dac(codes, output, "datasheet_dac.png")
    plot_noise(noise, band, output, "datasheet_noise.png")
    plot_model(modelled, output, "datasheet_model.png")
    with open(os.path.join(output, "datasheet.rst"), "w", encoding="utf-8", newline="\n") as handle:
        handle.write("\n".join(text) + "\n")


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
