import importlib.util
import itertools
import pathlib
import shutil

import numpy as np
import pytest

from divimo.transfer import SINK_INPUTS, SOURCE_INPUTS, direction, nonlinearity_pct

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

NOMINAL = {"vctrl_error": 0.0, "temp": 27.0}
CORNERS = ("typical", "slow_cold", "fast_hot")
INPUTS = np.linspace(-300e-9, 300e-9, 25)
CONFIG_FILES = ("signoff/divimo.toml", "signoff/divimo.limits.toml", "signoff/macro.toml", "circuits/divimo.spice",
                "benches/fixture.spice", "benches/recovery.sp", "doc/core_layout.png", "doc/bias_layout.png",
                "doc/trim_dac_layout.png", "doc/divimo_macro.png")
MACRO_PINS = {"vdd": ("Metal2", "ring"), "vss": ("Metal1", "ring"), "in": ("Metal4", "top"),
              "out": ("Metal4", "top"), "vctrl": ("Metal4", "top")}


def reduce_rows(path):
    values, units, _ = datasheet.read_values(str(path.parent), path.name)
    return {row: datasheet.row_summary(entries, NOMINAL) for row, entries in values.items()}, units


def reversed_copy(path, folder):
    lines = path.read_text().splitlines()
    target = folder / path.name
    target.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    return target


# reduction

@pytest.mark.parametrize("order", ["file", "reversed"])
def test_rows_reduce_to_known_min_typ_max(tmp_path, order):
    path = CASES / "datasheet_values.csv"
    rows, units = reduce_rows(path if order == "file" else reversed_copy(path, tmp_path))

    assert (rows["gain"].least, rows["gain"].typical, rows["gain"].greatest) == (1.0, 4.0, 9.0)
    assert not rows["gain"].mean and units["gain"] == "dB"

    # no nominal point at typical, so the typical corner's two values are averaged
    assert (rows["offset"].least, rows["offset"].greatest) == (-7.0, 6.0)
    assert rows["offset"].typical == pytest.approx(-0.5) and rows["offset"].mean

    assert rows["drift"].typical == pytest.approx(5.0) and rows["drift"].mean
    assert (rows["drift"].least, rows["drift"].greatest) == (2.0, 8.0)
    assert datasheet.cells(rows["power"]) == ("", "15.00", "")
    assert datasheet.cells(rows["spread"]) == ("", "6.500", "")
    assert datasheet.cells(rows["offset"]) == ("-7.000", "-0.5000 (mean)", "6.000")


@pytest.mark.parametrize("order", ["file", "reversed"])
def test_figures_reduce_over_runs(tmp_path, order):
    path = CASES / "datasheet_figures.csv"
    if order == "reversed":
        path = reversed_copy(path, tmp_path)
    figures = datasheet.read_figures(str(path.parent), path.name)
    vin = datasheet.runs_summary(figures[("linearity", "vin_v")])
    assert (vin.least, vin.typical, vin.greatest, vin.count) == (2.05, 2.4, 2.75, 4)
    span = datasheet.runs_summary(figures[("dac", "span_na")])
    assert (span.least, span.typical, span.greatest) == (74.5, 80.6, 90.1)


def test_row_without_typical_corner_fails():
    point = datasheet.parse_where("fast_hot", "case")
    with pytest.raises(datasheet.DatasheetError, match="typical"):
        datasheet.row_summary([(point, 1.0)], NOMINAL)


def test_numbers_are_fixed_point():
    assert datasheet.number(0.031243) == "0.03124"
    assert datasheet.number(-23.0551) == "-23.06"
    assert datasheet.number(114623.24) == "114623"
    assert datasheet.number(-0.00001, digits=1) == "-0.00001"
    assert datasheet.number(0.0) == "0"
    assert "e" not in datasheet.number(1.5e-9) and datasheet.number(1.5e-9) == "0.000000001500"


def test_limit_text():
    assert datasheet.limit_text({"min": 28.0, "max": 31.0}) == "28 to 31"
    assert datasheet.limit_text({"max": 1.0, "stretch": True}) == "at most 1 (stretch)"
    assert datasheet.limit_text({"max": 8.0, "statistic": "sigma"}) == "sigma at most 8"
    assert datasheet.limit_text({"min": 500}) == "at least 500"


# run files

def test_dac_mismatch_known_figures():
    found = datasheet.read_dac_mismatch(str(CASES), "datasheet_dac_mismatch.txt")
    assert found["tag"] == "extracted"
    assert found["run"] == "make dac-mismatch, 4 samples"
    assert (found["offset"].least, found["offset"].typical, found["offset"].greatest) == (-9.5, None, 7.25)
    assert datasheet.cells(found["offset"]) == ("-9.500", datasheet.DASH, "7.250")
    assert found["sigma"].typical == pytest.approx(4.5125)
    assert (found["cover"].least, found["cover"].typical, found["cover"].greatest) == (100.0, 300.0, 500.0)


@pytest.mark.parametrize("case, message", [
    ("datasheet_dac_mismatch_no_sigma.txt", "offset_untrimmed_sigma"),
    ("datasheet_dac_mismatch_counts.txt", "disagree"),
    ("datasheet_missing.txt", "missing"),
])
def test_bad_dac_mismatch_fails(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_dac_mismatch(str(CASES), case)


@pytest.mark.parametrize("line, tag", [
    ("Generated by make x (core, bias and trim DAC extracted).", "extracted"),
    ("Generated by make x (core and bias extracted, trim DAC schematic).", "schematic"),
    ("Generated by make x (schematic).", "schematic"),
])
def test_source_tag(line, tag):
    assert datasheet.source_tag(line, "x") == tag


@pytest.mark.parametrize("line", [
    "Generated by make x (core and bias extracted).",
    "Written by hand (core, bias and trim DAC extracted).",
])
def test_source_tag_unnamed_fails(line):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_tag(line, "x")


def test_breakdown_groups():
    found = datasheet.read_breakdown(str(CASES), "datasheet_breakdown.txt")
    assert found == {"tag": "schematic", "seeds": 4, "sigma": {"all": 6.0, "pair": 3.5, "class_a": 3.25}}


# bad input

@pytest.mark.parametrize("case, message", [
    ("datasheet_values_garbled.csv", r"datasheet_values_garbled.csv:3: value '1.0x'"),
    ("datasheet_values_where.csv", "vctrl_error"),
    ("datasheet_figures.csv", "header"),
    ("datasheet_missing.csv", "missing"),
])
def test_bad_values_fail(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(str(CASES), case)


@pytest.mark.parametrize("case, message", [
    ("datasheet_figures_garbled.csv", r":3: value '2.0.5'"),
    ("datasheet_figures_nan.csv", "not finite"),
    ("datasheet_values.csv", "header"),
])
def test_bad_figures_fail(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_figures(str(CASES), case)


def test_missing_figure_fails():
    figures = datasheet.read_figures(str(CASES), "datasheet_figures.csv")
    record = datasheet.Record({}, {}, set(), figures, {}, "none")
    with pytest.raises(datasheet.DatasheetError, match="startup.settle_us"):
        datasheet.figure_at(record, "startup", "settle_us", "typical")
    with pytest.raises(datasheet.DatasheetError, match="power_uw in run typical"):
        datasheet.figure_at(record, "startup", "power_uw", "typical")
    with pytest.raises(datasheet.DatasheetError, match="no run typical"):
        datasheet.runs_summary(figures[("startup", "power_uw")])


# template

TEMPLATE_VALUES = {
    "gain": "29.54",
    "corner": "typical",
    "gain_rows": "   * - typical\n     - 29.54\n   * - slow_cold\n     -",
    "nodeset": ".nodeset v(xdut.nbias)=0.72 v(xdut.pbias)={vdd-0.95}",
}


CELLS = {"cells": ("none", "one", "many")}


def known_template():
    return datasheet.read_template(str(CASES / "datasheet_template.rst.in"), CELLS)


def test_template_fills_known_values():
    template = known_template()
    cells = datasheet.counted(template, "cells", 2, cells="the core and the bias")
    lines = datasheet.render(template, {**TEMPLATE_VALUES, "cells": cells})
    assert lines == (CASES / "datasheet_template_filled.rst").read_text().splitlines()


@pytest.mark.parametrize("count, text", [(0, "no cell is drawn"), (1, "the core is drawn"),
                                         (2, "the core and the bias are drawn")])
def test_phrase_follows_count(count, text):
    values = {"cells": "the core and the bias" if count > 1 else "the core"} if count else {}
    assert datasheet.counted(known_template(), "cells", count, **values) == text


@pytest.mark.parametrize("change, message", [
    ({"gain": None}, r"no value for placeholder gain$"),
    ({"spread": "1.5"}, r"value spread has no placeholder$"),
    ({"gain": 29.54}, r"value gain is not formatted as text"),
    ({"gain_rows": "   * - typical\n     - 29.54\n     - 3"}, r"table headed 'Corner' has rows of \[2, 3\] cells"),
])
def test_template_values_must_match_placeholders(change, message):
    template = known_template()
    values = {**TEMPLATE_VALUES, "cells": datasheet.counted(template, "cells", 0), **change}
    values = {name: value for name, value in values.items() if value is not None}
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.render(template, values)


@pytest.mark.parametrize("values, message", [
    ({}, r"phrase cells.one: no value for placeholder cells"),
    ({"cells": "the core", "area": "1"}, r"phrase cells.one: value area has no placeholder"),
])
def test_phrase_values_must_match_placeholders(values, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.counted(known_template(), "cells", 1, **values)


def test_phrases_must_match_the_code():
    with pytest.raises(datasheet.DatasheetError, match="no phrase area.one"):
        datasheet.counted(known_template(), "area", 1)
    path = str(CASES / "datasheet_template.rst.in")
    with pytest.raises(datasheet.DatasheetError, match="phrase cells.many is unknown to the code, and phrase none"):
        datasheet.read_template(path, {"cells": ("none", "one")})
    with pytest.raises(datasheet.DatasheetError, match="phrase none is unknown to the code, and phrase cells.few"):
        datasheet.read_template(path, {"cells": ("none", "one", "few", "many")})


@pytest.mark.parametrize("text, message", [
    ("Gain\n====\n\nThe gain is $5.\n", r"placeholder at line 4"),
    ("Gain\n====\n\n@@ cells\ntext\n", r":4: cannot read the phrase name"),
    ("@@ cells.one\ntext\n", r"holds no document"),
    ("Gain\n====\n\n@@ cells.one\na\n@@ cells.one\nb\n", r":6: phrase cells.one is defined twice"),
])
def test_garbled_template_fails(tmp_path, text, message):
    path = tmp_path / "datasheet.rst.in"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.render(datasheet.read_template(str(path), {}), {})


# whole generator on a small record

def write_table(path, names, columns):
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def value_entries(config):
    """A where text and a value for every point of every row: 1 + corner + 0.25 per at-point + 0.01 per sample."""
    lines = []
    for row in config["locked"] + config["project"]:
        at = {name: points if isinstance(points, list) else [points] for name, points in row.get("at", {}).items()}
        combos = list(itertools.product(*[[(name, value) for value in at[name]] for name in sorted(at)]))
        unit = row.get("unit", "")
        if row.get("statistic"):
            lines.append((row["name"], f"typical, {row['statistic']} of 3 samples", 2.5, unit))
            continue
        corners = ["typical"] if row.get("samples") else row.get("corners", list(CORNERS))
        for corner, (index, combo) in itertools.product(corners, enumerate(combos)):
            where = " ".join([corner] + [f"{name}={value}" for name, value in combo])
            base = 1 + CORNERS.index(corner) + 0.25 * index
            if row.get("samples"):
                lines += [(row["name"], f"{where} sample {sample}", base + 0.01 * sample, unit) for sample in (1, 2, 3)]
            else:
                lines.append((row["name"], where, base, unit))
    return lines


def make_root(path):
    for name in CONFIG_FILES:
        (path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, path / name)
    (path / "runs").mkdir()
    shutil.copyfile(CASES / "datasheet_dac_mismatch.txt", path / "runs" / "dac_mismatch.txt")
    shutil.copyfile(CASES / "datasheet_breakdown.txt", path / "runs" / "mismatch_breakdown.txt")
    record = path / "runs" / "record"
    curves = record / "curves"
    curves.mkdir(parents=True)
    config = datasheet.load_config(str(path))

    with open(record / "values.csv", "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row, where, value, unit in value_entries(config):
            handle.write(f'{row},"{where}",{value},{unit},schematic\n')

    figures = []
    for index, corner in enumerate(CORNERS):
        bow = (index + 1) * 20e-12
        output = INPUTS / 30 + bow * (1 - (np.abs(INPUTS) / 150e-9 - 1) ** 2)
        write_table(curves / f"linearity_{corner}_linearity.dat", ["i-sweep", "iout", "ibias", "vin"],
                    [INPUTS, output, np.full(25, 250e-9), 2.4 + INPUTS * 8e4])
        write_table(curves / f"model_{corner}_model_transfer.dat", ["iin", "iout_transistors", "iout_model"],
                    [INPUTS, output, output * 1.001])
        frequency = np.logspace(-2, 3, 40)
        write_table(curves / f"model_{corner}_noise_density.dat", ["frequency", "onoise_spectrum", "inoise_spectrum"],
                    [frequency, 1e-12 / np.sqrt(frequency), 3e-11 / np.sqrt(frequency)])
        (curves / f"model_{corner}_noise_ranking.txt").write_text(
            "output noise 0.1 to 25 Hz, 2.3 pA rms\n"
            "rank  device  kind  fA rms  share %  schematic\n"
            "   1  n.xdut.xcore.x31.nsg13_hv_pmos  mos  850  40  xp2\n"
            "   2  n.xdut.xcore.x38.nsg13_hv_nmos  mos  700  30  xmaa/xmab\n"
            "   3  n.xdut.xbias.xr1.nr1  rppd  600  20  -\n"
            "   4  n.xdut.xcore.x12.nsg13_hv_pmos  mos  400  10  xmt\n")
        for name, points in (("source", SOURCE_INPUTS), ("sink", SINK_INPUTS)):
            figures.append(("linearity", corner, f"nonlinearity_{name}_pct",
                            nonlinearity_pct(points, direction(INPUTS, output, points))))
        generic = [("linearity", "vin_v"), ("linearity", "rin_kohm"), ("linearity", "ibias_na"),
                   ("dac", "offset_untrimmed_na"), ("dac", "span_na"), ("dac", "step_max_na"),
                   ("startup", "power_uw"), ("model", "agreement_db"), ("model", "noise_output_pa_rms"),
                   ("model", "noise_input_pa_rms"), ("model", "noise_density_1hz_fa"),
                   ("recovery", "overload_source_recovery_us"), ("recovery", "overload_sink_recovery_us"),
                   ("recovery", "supply_dip_recovery_us"),
                   ("model", "model_sigma_all_na"), ("model", "model_sigma_pair_na")]
        for _, _, figure, reference in datasheet.MODEL_ROWS:
            generic.append(("model", figure))
            if isinstance(reference, tuple):
                generic.append(reference)
        figures += [(bench, corner, figure, 1.5 + index) for bench, figure in dict.fromkeys(generic)]
        figures += [("model", corner, f"noise_share_{rank}_pct", share) for rank, share in ((1, 40), (2, 30), (3, 20))]
    with open(record / "figures.csv", "w") as handle:
        handle.write("bench,run,figure,value\n")
        handle.writelines(f"{bench},{run},{figure},{value!r}\n" for bench, run, figure, value in figures)

    write_table(curves / "dac_typical_dac_codes.dat", ["v-sweep", "iout", "ibias"],
                [np.arange(-31.0, 32.0), np.arange(-31, 32) * 1.3e-9 / 30, np.full(63, 250e-9)])
    (record / "areas.csv").write_text("cell,area_um2\ncore,114623.2404\nbias,18574.7616\ntrim_dac,54241\n"
                                      "divimo,205090\n")
    with open(record / "pins.csv", "w") as handle:
        handle.write("pin,direction,use,layer,edge,x_um,y_um\n")
        for pin in ("vdd", "vss", "in", "out", "vctrl") + tuple(f"trim{bit}" for bit in range(6)):
            layer, edge = MACRO_PINS.get(pin, ("Metal3", "left"))
            handle.write(f"{pin},input,signal,{layer},{edge},1.00,2.00\n")
    (record / "macro.csv").write_text("width_um,height_um\n947.56,216.44\n")
    with open(record / "values_macro.csv", "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for index, corner in enumerate(CORNERS):
            for row, value, unit in (("function", 0.03, "dB"), ("powerup_charge", 17.6, "pC"),
                                     ("powerup_ready", 290.0, "us"), ("tie_distance", 15.45, "um")):
                handle.write(f'{row},"{corner}",{value + index},{unit},extracted\n')
    (record / "source.txt").write_text("Generated by make record.\nVerdict of that run: OPEN.\n")
    return path


def table_row(text, name):
    lines = text.splitlines()
    start = lines.index(f"     - ``{name}``")
    return [line[len("     - "):] for line in lines[start + 1:start + 4]]


def test_regenerating_gives_identical_output(tmp_path):
    root = make_root(tmp_path / "root")
    for folder in ("first", "second"):
        datasheet.generate(str(root), str(tmp_path / folder))
    first, second = tmp_path / "first", tmp_path / "second"
    names = sorted(path.name for path in first.iterdir())
    assert names == sorted(path.name for path in second.iterdir())
    assert "datasheet.rst" in names and "datasheet_transfer.png" in names
    for name in names:
        assert (first / name).read_bytes() == (second / name).read_bytes(), name
    text = (first / "datasheet.rst").read_text()
    assert text.startswith(".. Generated by tools/datasheet.py")
    assert str(tmp_path) not in text and str(ROOT) not in text


def test_generated_rows_carry_known_values(tmp_path):
    root = make_root(tmp_path / "root")
    datasheet.generate(str(root), str(tmp_path / "out"))
    text = (tmp_path / "out" / "datasheet.rst").read_text()

    # typical at vctrl_error -0.01, 0.0, 0.01 gives 1, 1.25, 1.5; fast_hot at 0.01 gives 3.5
    assert table_row(text, "attenuation_source") == ["1.000", "1.250", "3.500"]
    # the over-temperature row has no nominal point at typical, so typ is the mean of 1 and 1.25
    assert table_row(text, "offset_over_temperature") == ["1.000", "1.125 (mean)", "3.250"]
    assert table_row(text, "linearity.vin_v") == ["1.500", "1.500", "3.500"]
    words = " ".join(text.split())
    assert "``xp2`` (PMOS, ``xcore.x31`` in the extraction) with 40.0 %" in words
    assert "``xmaa`` or ``xmab`` (NMOS, ``xcore.x38`` in the extraction) with 30.0 %" in words
    assert "``xbias.xr1`` (rppd) with 20.0 %" in words


@pytest.mark.parametrize("remove, message", [
    ("runs/record/curves/dac_typical_dac_codes.dat", "dac_typical_dac_codes.dat is missing"),
    ("runs/record/areas.csv", "areas.csv is missing"),
    ("runs/dac_mismatch.txt", "dac_mismatch.txt is missing"),
    ("doc/core_layout.png", "core_layout.png is missing"),
])
def test_missing_file_fails_and_writes_nothing(tmp_path, remove, message):
    root = make_root(tmp_path / "root")
    (root / remove).unlink()
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.generate(str(root), str(tmp_path / "out"))
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("table, word, message", [
    ("figures.csv", ",noise_output_pa_rms,", "model.noise_output_pa_rms"),
    ("figures.csv", ",rin_kohm,", "linearity.rin_kohm"),
    ("values.csv", "function_typical,", "no value of row function_typical"),
])
def test_missing_figure_or_row_fails(tmp_path, table, word, message):
    root = make_root(tmp_path / "root")
    path = root / "runs" / "record" / table
    lines = [line for line in path.read_text().splitlines() if word not in line]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.generate(str(root), str(tmp_path / "out"))


@pytest.mark.parametrize("old, new, message", [
    ("``${verdict}``", "``${verdict}`` ``${reviewer}``", "no value for placeholder reviewer"),
    ("``${verdict}``", "``PASS``", "value verdict has no placeholder"),
    ("Layout of the bias.", "Layout of the bias.\n\n.. image:: dac_layout.png", r"images \['dac_layout.png'\]"),
    (".. image:: datasheet_dac.png", "", r"leaves out \['datasheet_dac.png'\]"),
    ("@@ undrawn.one", "@@ undrawn.few\n\n@@ undrawn.one", "phrase undrawn.few is unknown to the code"),
])
def test_template_out_of_step_with_the_code_fails(tmp_path, old, new, message):
    root = make_root(tmp_path / "root")
    path = tmp_path / "datasheet.rst.in"
    text = (ROOT / "tools" / "datasheet.rst.in").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.generate(str(root), str(tmp_path / "out"), str(path))
    assert not (tmp_path / "out").exists()


def test_missing_template_fails(tmp_path):
    root = make_root(tmp_path / "root")
    with pytest.raises(datasheet.DatasheetError, match="absent.rst.in is missing"):
        datasheet.generate(str(root), str(tmp_path / "out"), str(tmp_path / "absent.rst.in"))


def test_stale_curve_fails(tmp_path):
    root = make_root(tmp_path / "root")
    path = root / "runs" / "record" / "figures.csv"
    figure = "linearity,typical,nonlinearity_source_pct,"
    path.write_text(path.read_text().replace(figure, figure + "2"))
    with pytest.raises(datasheet.DatasheetError, match="nonlinearity"):
        datasheet.generate(str(root), str(tmp_path / "out"))


def test_macro_pins_areas_and_powerup(tmp_path):
    root = make_root(tmp_path / "root")
    datasheet.generate(str(root), str(tmp_path / "out"))
    lines = (tmp_path / "out" / "datasheet.rst").read_text().splitlines()
    start = lines.index("   * - ``in``")
    assert lines[start + 1:start + 4] == ["     - input", "     - Metal4", "     - top"]
    assert table_row("\n".join(lines), "divimo.area_um2")[1] == "205090"
    # min, typ and max over the corners of a row of the macro's configuration
    start = lines.index("     - ``powerup_ready`` (macro)")
    assert lines[start + 1:start + 4] == ["     - 290.0", "     - 290.0", "     - 292.0"]
    text = " ".join(lines)
    assert "947.56 by 216.44 um" in text


def test_macro_record_missing_or_out_of_step_fails(tmp_path):
    root = make_root(tmp_path / "root")
    (root / "runs" / "record" / "pins.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="pins.csv"):
        datasheet.generate(str(root), str(tmp_path / "out"))

    root = make_root(tmp_path / "again")
    pins = root / "runs" / "record" / "pins.csv"
    pins.write_text("\n".join(line for line in pins.read_text().splitlines() if not line.startswith("trim5")) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="top level has"):
        datasheet.generate(str(root), str(tmp_path / "out"))
