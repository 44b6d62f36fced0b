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

# figures that the template quotes beside those of the rows, all at 1.5, 2.5 and 3.5 over the corners
FIGURES = [
    "linearity.vin_v", "linearity.rin_kohm", "linearity.ibias_na", "dac.offset_untrimmed_na", "dac.span_na",
    "dac.lsb_na", "dac.step_max_na", "startup.power_uw", "model.agreement_db", "model.noise_output_pa_rms",
    "model.noise_input_pa_rms", "model.noise_density_1hz_fa", "recovery.overload_source_recovery_us",
    "recovery.overload_sink_recovery_us", "recovery.supply_dip_recovery_us", "model.model_sigma_all_na",
    "model.model_sigma_pair_na", "model.transistor_attenuation_source_db", "model.transistor_attenuation_sink_db",
    "model.transistor_nonlinearity_source_pct", "model.transistor_nonlinearity_sink_pct",
] + [f"model.model_{name}" for name in (
    "attenuation_source_db", "attenuation_sink_db", "nonlinearity_source_pct", "nonlinearity_sink_pct", "offset_na",
    "offset_class_a_na", "offset_secout_sink_na", "offset_pair_quiescent_na", "dac_lsb_na", "dac_span_na",
    "dac_step_max_na")]


ROWS = [{"name": "gain", "unit": "dB"}, {"name": "offset", "unit": "pA"}, {"name": "drift", "unit": "pA"},
        {"name": "power", "unit": "uW"}, {"name": "spread", "unit": "nA"}]


def reduce_rows(path):
    return datasheet.read_rows(str(path.parent), path.name, ROWS, NOMINAL)[0]


def reversed_copy(path, folder):
    lines = path.read_text().splitlines()
    target = folder / path.name
    target.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    return target


# reduction

@pytest.mark.parametrize("order", ["file", "reversed"])
def test_rows_reduce_to_known_min_typ_max(tmp_path, order):
    path = CASES / "datasheet_values.csv"
    rows = reduce_rows(path if order == "file" else reversed_copy(path, tmp_path))

    assert (rows["gain"].least, rows["gain"].typical, rows["gain"].greatest) == (1.0, 4.0, 9.0)
    assert not rows["gain"].mean

    # no nominal point at typical, so the typical corner's two values are averaged
    assert (rows["offset"].least, rows["offset"].greatest) == (-7.0, 6.0)
    assert rows["offset"].typical == pytest.approx(-0.5) and rows["offset"].mean

    assert rows["drift"].typical == pytest.approx(5.0) and rows["drift"].mean
    assert (rows["drift"].least, rows["drift"].greatest) == (2.0, 8.0)
    assert (rows["power"].typical, rows["power"].count) == (15.0, 1)
    assert (rows["spread"].typical, rows["spread"].count) == (6.5, 1)


@pytest.mark.parametrize("order", ["file", "reversed"])
def test_figures_reduce_over_runs(tmp_path, order):
    path = CASES / "datasheet_figures.csv"
    if order == "reversed":
        path = reversed_copy(path, tmp_path)
    figures = datasheet.read_figures(str(path.parent), path.name)
    vin = figures.summary("linearity.vin_v")
    assert (vin.least, vin.typical, vin.greatest, vin.count) == (2.05, 2.4, 2.75, 4)
    span = figures.summary("dac.span_na")
    assert (span.least, span.typical, span.greatest) == (74.5, 80.6, 90.1)
    assert figures.at("linearity.vin_v", "slow_cold") == 2.05


@pytest.mark.parametrize("rows, message", [
    ([{"name": "gain", "unit": "V"}], "gives row gain in 'dB', the row in 'V'"),
    ([{"name": "gain", "unit": "dB"}, {"name": "noise", "unit": "pA"}], "no value of row noise"),
])
def test_row_in_another_unit_or_missing_fails(rows, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_rows(str(CASES), "datasheet_values.csv", rows, NOMINAL)


def test_row_without_typical_corner_fails():
    point = datasheet.parse_where("fast_hot", "case")
    with pytest.raises(datasheet.DatasheetError, match="row gain: no value at the typical corner"):
        datasheet.row_summary("gain", [(point, 1.0)], NOMINAL)


@pytest.mark.parametrize("text, corner, params, sample", [
    ("typical", "typical", (), None),
    ("slow_cold vctrl_error=0.01 temp=-40", "slow_cold", (("temp", -40.0), ("vctrl_error", 0.01)), None),
    ("typical temp=27 sample 12", "typical", (("temp", 27.0),), 12),
    ("typical, sigma of 300 samples", "typical", (), None),
])
def test_where_text_gives_its_point(text, corner, params, sample):
    assert datasheet.parse_where(text, "case") == datasheet.Point(corner, params, sample)


@pytest.mark.parametrize("text, message", [
    ("typical vctrl_error", "cannot read"),
    ("typical sample", "cannot read"),
    ("typical, sigma", "cannot read"),
    (" typical", "cannot read"),
    ("typical temp=2x7", "value '2x7' is not a number"),
    ("typical temp=nan", "not finite"),
])
def test_garbled_where_text_fails(text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.parse_where(text, "case")


def test_numbers_are_fixed_point():
    assert datasheet.number(0.031243) == "0.03124"
    assert datasheet.number(-23.0551) == "-23.06"
    assert datasheet.number(114623.24) == "114623"
    assert datasheet.number(-0.00001, digits=1) == "-0.00001"
    assert datasheet.number(0.0) == "0"
    assert "e" not in datasheet.number(1.5e-9) and datasheet.number(1.5e-9) == "0.000000001500"
    with pytest.raises(datasheet.DatasheetError, match="not finite"):
        datasheet.number(float("nan"))


# run files

def test_dac_mismatch_known_figures():
    found = datasheet.read_dac_mismatch(str(CASES), "datasheet_dac_mismatch.txt")
    assert found["tag"] == "extracted"
    assert (found["target"], found["offset"].count) == ("dac-mismatch", 4)
    assert (found["offset"].least, found["offset"].typical, found["offset"].greatest) == (-9.5, None, 7.25)
    assert found["sigma"].typical == pytest.approx(4.5125) and found["sigma"].count == 1
    assert (found["cover"].least, found["cover"].typical, found["cover"].greatest) == (100.0, 300.0, 500.0)
    assert (found["step"].least, found["step"].typical, found["step"].greatest) == (1.25, 1.5, 1.75)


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
        datasheet.read_rows(str(CASES), case, [], NOMINAL)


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
    with pytest.raises(datasheet.DatasheetError, match="startup.settle_us"):
        figures.at("startup.settle_us", "typical")
    with pytest.raises(datasheet.DatasheetError, match="power_uw in run typical"):
        figures.at("startup.power_uw", "typical")
    with pytest.raises(datasheet.DatasheetError, match="no run typical"):
        figures.summary("startup.power_uw")


# template

TEMPLATE = CASES / "datasheet_template.rst.j2"
TEMPLATE_VALUES = {
    "gain": 29.5448,
    "corner": "typical",
    "cells": ["the core", "the bias"],
    "rows": [("typical", 29.5448), ("slow_cold", None)],
    "nodeset": ".nodeset v(xdut.nbias)=0.72 v(xdut.pbias)={vdd-0.95}",
}


def test_template_fills_known_values():
    lines = datasheet.render(str(TEMPLATE), TEMPLATE_VALUES)
    assert lines == (CASES / "datasheet_template_filled.rst").read_text().splitlines()


@pytest.mark.parametrize("cells, text", [([], "and no cell is drawn within"),
                                         (["the core"], "and the core is drawn within"),
                                         (["the core", "the bias"], "and the core and the bias are drawn within")])
def test_phrase_follows_count(cells, text):
    lines = datasheet.render(str(TEMPLATE), {**TEMPLATE_VALUES, "cells": cells})
    assert text in " ".join(lines)


@pytest.mark.parametrize("change, message", [
    ({"gain": None}, r"datasheet_template.rst.j2:6: 'gain' is undefined$"),
    ({"spread": 1.5}, r"datasheet_template.rst.j2 does not use value spread$"),
    ({"gain": "29.54"}, r"datasheet_template.rst.j2:6: must be real number, not str"),
    ({"rows": [("typical", float("nan"))]}, r"value nan is not finite"),
])
def test_template_values_must_match(change, message):
    values = {name: value for name, value in {**TEMPLATE_VALUES, **change}.items() if value is not None}
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.render(str(TEMPLATE), values)


@pytest.mark.parametrize("old, new, message", [
    ("     - Gain, dB\n", "     - Gain, dB\n     - Spread\n", r"table headed 'Corner' has rows of \[2, 3\] cells"),
    ("{% endif %}\n", "", r"t.rst.j2:\d+: Unexpected end of template"),
    ("{{ corner }}", "{{ corner }", r"t.rst.j2:6: unexpected '}'"),
])
def test_garbled_template_fails(tmp_path, old, new, message):
    text = TEMPLATE.read_text()
    assert old in text
    path = tmp_path / "t.rst.j2"
    path.write_text(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.render(str(path), TEMPLATE_VALUES)


# whole generator on a small record

def write_table(path, names, columns):
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def value_entries(config):
    """A where text and a value for every point of every row: 1 + corner + 0.25 per at-point + 0.01 per sample."""
    lines = []
    for row in config["specs"].values():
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
        for name in FIGURES:
            bench, figure = name.split(".")
            figures.append((bench, corner, figure, 1.5 + index))
        figures += [("model", corner, f"noise_share_{rank}_pct", share) for rank, share in ((1, 40), (2, 30), (3, 20))]
    with open(record / "figures.csv", "w") as handle:
        handle.write("bench,run,figure,value\n")
        handle.writelines(f"{bench},{run},{figure},{value!r}\n" for bench, run, figure, value in figures)

    for label, codes in (("up", np.arange(0.0, 32.0)), ("down", np.arange(-1.0, -32.0, -1.0))):
        write_table(curves / f"dac_typical_dac_codes_{label}.dat", ["v-sweep", "code", "iout", "ibias"],
                    [np.zeros(codes.size), codes, codes * 1.3e-9 / 30, np.full(codes.size, 250e-9)])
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


def table_row(text, name, cells=3):
    """The cells after the Name column of the table row named name."""
    lines = text.splitlines()
    start = lines.index(f"     - {name}")
    return [line[len("     -"):].strip() for line in lines[start + 1:start + 1 + cells]]


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("generated")
    datasheet.generate(str(make_root(folder / "root")), str(folder / "out"))
    return (folder / "out" / "datasheet.rst").read_text()


def test_regenerating_gives_identical_output(tmp_path):
    root = make_root(tmp_path / "root")
    for folder in ("first", "second"):
        datasheet.generate(str(root), str(tmp_path / folder))
    first, second = tmp_path / "first", tmp_path / "second"
    names = sorted(path.name for path in first.iterdir())
    assert names == sorted(path.name for path in second.iterdir())
    assert names == ["datasheet.rst", "datasheet_dac.png", "datasheet_model.png", "datasheet_noise.png",
                     "datasheet_offset_temperature.png", "datasheet_transfer.png"]
    for name in names:
        assert (first / name).read_bytes() == (second / name).read_bytes(), name
    text = (first / "datasheet.rst").read_text()
    assert text.startswith(".. Generated by tools/datasheet.py")
    assert str(tmp_path) not in text and str(ROOT) not in text
    assert max(len(line) for line in text.splitlines() if not line.startswith(("   ", ".."))) <= 78


def test_generated_rows_carry_known_values(generated):
    # typical at vctrl_error -0.01, 0.0, 0.01 gives 1, 1.25, 1.5; fast_hot at 0.01 gives 3.5
    assert table_row(generated, "``attenuation_source``", 5) == ["1.000", "1.250", "3.500", "dB", "28 to 31"]
    # the over-temperature row has no nominal point at typical, so typ is the mean of 1 and 1.25
    assert table_row(generated, "``offset_over_temperature``", 5) == ["1.000", "1.125 (mean)", "3.250", "pA",
                                                                       "at most 150"]
    # a row of one value shows it under Typ alone
    assert table_row(generated, "``nonlinearity_source_stretch``", 7) == ["", "1.000", "", "%",
                                                                          "at most 1 (stretch)", "extracted",
                                                                          "signoff run, record"]
    assert table_row(generated, "``dac_offset_sigma``", 5) == ["", "2.500", "", "nA", "sigma at most 8"]
    assert table_row(generated, "``main_figure``", 5)[-1] == "at least 500"
    assert table_row(generated, "``model_agreement``", 6)[-1] == "model"
    assert table_row(generated, "``linearity.vin_v``", 7) == ["1.500", "1.500", "3.500", "V", "", "extracted",
                                                              "signoff run, record"]


def test_figures_judged_by_a_row_are_not_repeated(generated):
    assert "     - ``recovery.overload_source_recovery_us``" not in generated
    assert "     - ``overload_source_recovery``" in generated
    assert "     - ``model.noise_output_pa_rms``" in generated
    assert "Output noise, 0.1 to 25 Hz" in generated


def test_mismatch_rows_name_their_run(generated):
    run = "make dac-mismatch, 4 samples"
    lines = generated.splitlines()
    start = lines.index("   * - Untrimmed input offset, mismatch samples")
    assert [line[len("     -"):].strip() for line in lines[start + 1:start + 9]] == [
        "``dac.offset_untrimmed_na``", "-9.500", "–", "7.250", "nA", "", "extracted", run]
    assert table_row(generated, "``dac.cover_margin_pa``", 7) == ["100.0", "300.0 (mean)", "500.0", "pA", "",
                                                                  "extracted", run]


def test_noise_and_model_sections_carry_known_values(generated):
    words = " ".join(generated.split())
    assert "``xp2`` (PMOS, ``xcore.x31`` in the extraction) with 40.0 %" in words
    assert "``xmaa`` or ``xmab`` (NMOS, ``xcore.x38`` in the extraction) with 30.0 %" in words
    assert "``xbias.xr1`` (rppd) with 20.0 %" in words
    assert "bandwidth of a 20 ms integration over a 10 s record" in words
    assert ("1.500 dB at typical, 2.500 dB at slow_cold and 3.500 dB at fast_hot, against its limit of 0.3 dB"
            in words)

    # breakdown groups first, then the model's own, with a dash where a side has no value
    lines = generated.splitlines()
    start = lines.index("     - Transistors, typical, schematic, 4 seeds")
    assert lines[start + 1:start + 16] == [
        "   * - ``all``", "     - 1.500", "     - 2.500", "     - 3.500", "     - 6.000",
        "   * - ``pair``", "     - 1.500", "     - 2.500", "     - 3.500", "     - 3.500",
        "   * - ``class_a``", "     - –", "     - –", "     - –", "     - 3.250"]


def test_conditions_and_application_notes(generated):
    words = " ".join(generated.split())
    assert "3.0 to 3.6 V, 3.3 V typical" in words and "0 to 70 C, 27 C typical" in words
    assert "vdd/2 within 10 mV, gate load only" in words
    assert ("The bias, the core and the trim DAC are simulated from their extracted layouts (capacitance only), "
            "and these figures are tagged extracted, although signoff labels") in words
    assert "The core, the bias and the trim DAC are drawn from the kit's PCells, and their areas are" in words
    assert "Trimmed output offset of the 3 mismatch samples" in words
    # worst corner of the power-up rows, fast_hot
    assert "the readout sees up to 3.00 pC" in words and "at least 3.00 us after the supply ramp" in words
    assert "   .nodeset v(xdut.nbias)=0.72 v(xdut.pbias)={vdd-0.95}" in generated.splitlines()


def test_macro_pins_areas_and_powerup(generated):
    lines = generated.splitlines()
    start = lines.index("   * - ``in``")
    assert lines[start + 1:start + 5] == ["     - input", "     - Metal4", "     - top",
                                          "     - Electrode current, positive into the pin"]
    assert table_row(generated, "``divimo.area_um2``")[1] == "205090"
    assert table_row(generated, "``trim_dac.area_um2``", 7)[-1] == "signoff run signoff/trim_dac.toml, record"
    # min, typ and max over the corners of a row of the macro's configuration
    assert table_row(generated, "``powerup_ready`` (macro)") == ["290.0", "290.0", "292.0"]
    assert "     - ``tie_distance`` (macro)" not in lines
    words = " ".join(lines)
    assert "947.56 by 216.44 um (205090 um2, of which the three cells take 187439 um2)" in words


@pytest.mark.parametrize("remove, message", [
    ("runs/record/curves/dac_typical_dac_codes_down.dat", "dac_typical_dac_codes_down.dat: no such file"),
    ("runs/record/areas.csv", "areas.csv is missing"),
    ("runs/dac_mismatch.txt", "dac_mismatch.txt is missing"),
    ("runs/mismatch_breakdown.txt", "mismatch_breakdown.txt is missing"),
    ("runs/record/curves/model_fast_hot_noise_density.dat", "model_fast_hot_noise_density.dat is missing"),
    ("doc/core_layout.png", "core_layout.png is missing"),
])
def test_missing_file_fails_and_writes_nothing(tmp_path, remove, message):
    root = make_root(tmp_path / "root")
    (root / remove).unlink()
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.generate(str(root), str(tmp_path / "out"))
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("table, word, message", [
    ("figures.csv", ",noise_output_pa_rms,", "no figure model.noise_output_pa_rms"),
    ("figures.csv", ",rin_kohm,", "no figure linearity.rin_kohm"),
    ("figures.csv", ",noise_share_2_pct,", "no figure model.noise_share_2_pct"),
    ("values.csv", "function_typical,", "no value of row function_typical"),
    ("areas.csv", "bias,", "no area of bias"),
])
def test_missing_figure_or_row_fails_and_writes_nothing(tmp_path, table, word, message):
    root = make_root(tmp_path / "root")
    path = root / "runs" / "record" / table
    lines = [line for line in path.read_text().splitlines() if word not in line]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.generate(str(root), str(tmp_path / "out"))
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name, old, new, message", [
    ("runs/record/figures.csv", "linearity,typical,vin_v,1.5", "linearity,typical,vin_v,1.5x",
     r"figures.csv:\d+: value '1.5x' is not a number"),
    ("runs/record/figures.csv", "linearity,typical,vin_v,1.5", "linearity,typical,vin_v,nan", "not finite"),
    ("runs/record/values.csv", '"typical vctrl_error=0.0",1.25,', '"typical vctrl_error=0.0",1.25.0,',
     r"values.csv:\d+: value '1.25.0' is not a number"),
    ("runs/record/areas.csv", "core,114623.2404", "core,114623,2404", r"areas.csv:2: 3 fields, expected 2"),
    ("runs/dac_mismatch.txt", "count 4, least 1.25", "count 5, least 1.25", "disagree"),
    ("runs/record/curves/model_typical_noise_ranking.txt", "xp2", "xp2 xp3", r"noise_ranking.txt:3: cannot read"),
    ("runs/record/source.txt", "Verdict of that run: OPEN.", "", "expected one verdict line, found 0"),
])
def test_garbled_record_fails_and_writes_nothing(tmp_path, name, old, new, message):
    root = make_root(tmp_path / "root")
    path = root / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.generate(str(root), str(tmp_path / "out"))
    assert not (tmp_path / "out").exists()


def test_stale_curve_fails(tmp_path):
    root = make_root(tmp_path / "root")
    path = root / "runs" / "record" / "figures.csv"
    figure = "linearity,typical,nonlinearity_source_pct,"
    path.write_text(path.read_text().replace(figure, figure + "2"))
    with pytest.raises(datasheet.DatasheetError, match="linearity_typical_linearity.dat gives .* source nonlinearity"):
        datasheet.generate(str(root), str(tmp_path / "out"))
    assert not (tmp_path / "out").exists()


def test_noise_ranking_out_of_step_with_the_bench_fails(tmp_path):
    root = make_root(tmp_path / "root")
    path = root / "runs" / "record" / "figures.csv"
    path.write_text(path.read_text().replace("noise_share_1_pct,40", "noise_share_1_pct,20"))
    with pytest.raises(datasheet.DatasheetError, match="noise ranking gives 40 % for rank 1, the model bench 20 %"):
        datasheet.generate(str(root), str(tmp_path / "out"))


@pytest.mark.parametrize("old, new, message", [
    ("``{{ verdict }}``", "``{{ verdict }}`` ``{{ reviewer }}``", r"datasheet.rst.j2:\d+: 'reviewer' is undefined"),
    ("``{{ verdict }}``", "``PASS``", "does not use value verdict"),
    ('    "trim5": ("input", "Trim sign, high adds current into in, static"),\n', "", "no attribute 'trim5'"),
    ("Layout of the bias.", "Layout of the bias.\n\n.. image:: dac_layout.png", r"images \['dac_layout.png'\]"),
    (".. image:: datasheet_dac.png", "", r"leaves out \['datasheet_dac.png'\]"),
    ("     - Edge\n", "", r"table headed 'Pin' has rows of \[4, 5\] cells"),
    ("{% for pin in pins %}", "{% for pin in pins %", r"datasheet.rst.j2:\d+: unexpected '\*'"),
])
def test_template_out_of_step_with_the_code_fails(tmp_path, old, new, message):
    root = make_root(tmp_path / "root")
    path = tmp_path / "datasheet.rst.j2"
    text = (ROOT / "tools" / "datasheet.rst.j2").read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.generate(str(root), str(tmp_path / "out"), str(path))
    assert not (tmp_path / "out").exists()


def test_missing_template_fails(tmp_path):
    root = make_root(tmp_path / "root")
    with pytest.raises(datasheet.DatasheetError, match="absent.rst.j2 is missing"):
        datasheet.generate(str(root), str(tmp_path / "out"), str(tmp_path / "absent.rst.j2"))
    assert not (tmp_path / "out").exists()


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
