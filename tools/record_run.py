import csv
import json
import os
import re
import shutil
import sys

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)$")
LOGS = ("post.log", "command.log")
CORNERS = ("typical", "slow_cold", "fast_hot")

# data tables kept for the plots: bench, file, runs
CURVES = [
    ("linearity", "linearity.dat", CORNERS),
    ("model", "model_transfer.dat", CORNERS),
    ("model", "noise_density.dat", CORNERS),
    ("model", "noise_ranking.txt", CORNERS),
    ("dac", "dac_codes_up.dat", ("typical",)),
    ("dac", "dac_codes_down.dat", ("typical",)),
]


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def figures(spec):
    rows = []
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for run in sorted(os.listdir(folder)):
            for log in LOGS:
                path = os.path.join(folder, run, log)
                if not os.path.isfile(path):
                    continue
                with open(path, errors="replace") as handle:
                    for line in handle:
                        match = FIGURE.match(line.strip())
                        if match:
                            rows.append((bench, run, match.group(1), match.group(2)))
    return rows


def read_lef_pins(path):
    """Pins of the one macro of a LEF: name to (direction, use, layer, rectangles), and the macro's size."""
    if not os.path.isfile(path):
        fail(f"{path} is missing; run make build/gds/divimo.gds first")
    with open(path) as handle:
        text = handle.read()
    size = re.search(r"(?m)^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text)
    if not size:
        fail(f"{path} gives no SIZE")
    pins = {}
    for name, body in re.findall(r"(?ms)^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text):
        direction = re.search(r"DIRECTION\s+(\w+)\s*;", body)
        use = re.search(r"USE\s+(\w+)\s*;", body)
        layers = set(re.findall(r"LAYER\s+(\S+)\s*;", body))
        rects = [tuple(float(value) for value in found) for found in
                 re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body)]
        if not direction or not use or len(layers) != 1 or not rects:
            fail(f"{path}: pin {name} needs one DIRECTION, one USE, one layer and a RECT")
        pins[name] = (direction.group(1), use.group(1), layers.pop(), rects)
    if not pins:
        fail(f"{path} holds no PIN")
    return pins, (float(size.group(1)), float(size.group(2)))


def pin_rows(pins, size):
    """One row a pin: the edges its shapes reach and the centre of its first shape."""
    width, height = size
    rows = []
    for name, (direction, use, layer, rects) in pins.items():
        edges = []
        for x1, y1, x2, y2 in rects:
            for edge, reached in (("left", x1 <= 0), ("right", x2 >= width), ("bottom", y1 <= 0), ("top", y2 >= height)):
                if reached and edge not in edges:
                    edges.append(edge)
        if not edges:
            fail(f"pin {name} does not reach the edge of the macro")
        x1, y1, x2, y2 = rects[0]
        edge = "ring" if len(edges) == 4 else "/".join(edges)
        rows.append((name, direction.lower(), use.lower(), layer, edge, f"{(x1 + x2) / 2:.2f}", f"{(y1 + y2) / 2:.2f}"))
    return rows


def main(argv):
    if len(argv) < 3:
        fail("usage: python3 tools/record_run.py RUN_FOLDER RECORD_FOLDER [--no-curves] [--lef MACRO_LEF] "
             "[DRAWN_RUN_FOLDER ...]")
    source, target, drawn = argv[1], argv[2], argv[3:]

    # the closed-loop version has no model testbench and no datasheet yet, so it keeps figures only
    curves = CURVES
    if drawn[:1] == ["--no-curves"]:
        curves, drawn = [], drawn[1:]
    lef = None
    if drawn[:1] == ["--lef"]:
        if len(drawn) < 2:
            fail("--lef needs a file")
        lef, drawn = drawn[1], drawn[2:]
    spec = os.path.join(source, "spec")
    report = os.path.join(source, "report.json")
    values = os.path.join(spec, "values.csv")
    for path in (spec, report, values):
        if not os.path.exists(path):
            fail(f"{path} is missing; run signoff run first")
    with open(report) as handle:
        verdict = json.load(handle).get("verdict")
    if not verdict:
        fail(f"{report} has no verdict")

    rows = figures(spec)
    if not rows:
        fail(f"no figures in the logs under {spec}")
    copies = []
    for bench, name, runs in curves:
        for run in runs:
            path = os.path.join(spec, bench, run, name)
            if not os.path.isfile(path):
                fail(f"{path} is missing")
            copies.append((path, f"{bench}_{run}_{name}"))

    areas = []
    for folder in drawn:
        name = os.path.basename(folder)
        if not os.path.isfile(os.path.join(folder, "report.json")):
            fail(f"{folder}/report.json is missing; run signoff run signoff/{name}.toml first")
        with open(os.path.join(folder, "report.json")) as handle:
            found = json.load(handle).get("figures", {})
        cells = [(figure[:-len(".area_um2")], value) for figure, value in found.items() if figure.endswith(".area_um2")]
        if not cells:
            fail(f"{folder}/report.json has no cell area")
        areas.extend(cells)
        cell_values = os.path.join(folder, "spec", "values.csv")
        if os.path.isfile(cell_values):
            copies.append((cell_values, f"values_{name}.csv"))

    pins, size = read_lef_pins(lef) if lef else ({}, None)
    pins = pin_rows(pins, size) if lef else []

    if os.path.isdir(target):
        shutil.rmtree(target)
    os.makedirs(os.path.join(target, "curves") if curves else target)
    shutil.copyfile(values, os.path.join(target, "values.csv"))
    with open(os.path.join(target, "figures.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "run", "figure", "value"])
        writer.writerows(rows)
    with open(os.path.join(target, "areas.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "area_um2"])
        writer.writerows(areas)
    if pins:
        with open(os.path.join(target, "pins.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["pin", "direction", "use", "layer", "edge", "x_um", "y_um"])
            writer.writerows(pins)
        with open(os.path.join(target, "macro.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["width_um", "height_um"])
            writer.writerow([f"{size[0]:.2f}", f"{size[1]:.2f}"])
    for path, name in copies:
        folder = target if name.startswith("values_") else os.path.join(target, "curves")
        shutil.copyfile(path, os.path.join(folder, name))
    with open(os.path.join(target, "source.txt"), "w") as handle:
        handle.write(f"Generated by make record (tools/record_run.py) from {source}, "
                     f"the folder of `signoff run signoff/{os.path.basename(source)}.toml`.\n"
                     f"Verdict of that run: {verdict}.\n")


if __name__ == "__main__":
    main(sys.argv)
