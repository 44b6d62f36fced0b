import math
import pathlib

import numpy as np
import pytest

from divimo import characterise, model
from divimo.deck import without_subcircuit
from divimo.errors import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parent.parent
IDEAL = model.Point(a=0.5, k=0.5, tail=2.3e-6, m=0.25, f=2 / 3, sink=205e-9, class_a=100e-9)


def flat(name, value, low=1e-9, high=5e-6):
    return model.Curve(name, np.linspace(low, high, 11), np.full(11, value))


def ideal_blocks(point=IDEAL):
    return model.Blocks(
        k=flat("k", point.k), a=flat("a", point.a), tail=flat("tail", point.tail), m=flat("m", point.m),
        f=flat("f", point.f), sink=flat("sink", point.sink), class_a=flat("class_a", point.class_a))


def test_half_sizes_pass_a_fifth():
    assert model.first_stage_gain(0.5, 0.5) == pytest.approx(0.2, rel=1e-12)
    step = model.pair_current(0.5, 0.5, 2.3e-6, 100e-9) - model.pair_current(0.5, 0.5, 2.3e-6, 0.0)
    assert step == pytest.approx(20e-9, rel=1e-12)
    assert model.pair_current(0.5, 0.5, 2.3e-6, 0.0) == pytest.approx(0.23e-6, rel=1e-12)


def test_two_level_units_pass_more():
    assert model.first_stage_gain(1.0, 0.5) == pytest.approx(2 / 7, rel=1e-12)
    assert 20 * math.log10(1 / (model.first_stage_gain(1.0, 0.5) / 6)) == pytest.approx(26.44, abs=0.01)


def test_pair_identity_holds_in_the_balance():
    a, k, tail, iin = 0.5, 0.5, 2.3e-6, 150e-9
    i9 = model.pair_current(a, k, tail, iin)
    i7 = model.saturated_current(a, tail, i9)
    i8 = tail - i7
    ip1 = i7 - iin
    assert i8 == pytest.approx(k * ip1 + i9, rel=1e-12)
    assert i9 == pytest.approx(a * (i7 - i8), rel=1e-12)


def test_whole_gain_is_a_thirtieth_and_positive():
    assert IDEAL.gain() == pytest.approx(1 / 30, rel=1e-12)
    assert IDEAL.output(300e-9) - IDEAL.output(0.0) == pytest.approx(10e-9, rel=1e-9)
    assert IDEAL.output(-300e-9) < IDEAL.output(0.0)


def test_offset_terms_add_up():
    terms = IDEAL.offset_terms()
    assert sum(terms.values()) == pytest.approx(IDEAL.output(0.0), abs=1e-18)
    assert terms["secout_sink"] < 0 < terms["class_a"]


def test_large_signal_transfer_of_ideal_blocks():
    blocks = ideal_blocks()
    figures = model.direction_figures(blocks)
    assert figures["attenuation_source_db"] == pytest.approx(20 * math.log10(30), abs=1e-6)
    assert figures["attenuation_sink_db"] == pytest.approx(20 * math.log10(30), abs=1e-6)
    assert figures["nonlinearity_source_pct"] < 1e-6
    assert blocks.output(0.0) == pytest.approx(IDEAL.output(0.0), abs=1e-18)


def test_large_signal_transfer_bends_with_the_split():
    blocks = ideal_blocks()
    currents = np.linspace(50e-9, 500e-9, 11)
    blocks.f = model.Curve("f", currents, 2 / 3 * (1 + 0.1 * (currents - currents[5]) / currents[5]))
    figures = model.direction_figures(blocks)
    assert figures["nonlinearity_source_pct"] > 0.01
    assert figures["attenuation_source_db"] != pytest.approx(figures["attenuation_sink_db"], abs=1e-3)


def test_agreement_takes_the_larger_direction_in_both_orders():
    transistors = {"attenuation_source_db": 29.5, "attenuation_sink_db": 29.5}
    assert model.agreement_db({"attenuation_source_db": 29.6, "attenuation_sink_db": 29.3}, transistors) \
        == pytest.approx(0.2)
    assert model.agreement_db({"attenuation_source_db": 29.3, "attenuation_sink_db": 29.6}, transistors) \
        == pytest.approx(0.2)


def test_curve_refuses_to_extrapolate_and_bad_sweeps():
    curve = flat("k", 0.5)
    with pytest.raises(MeasurementError):
        curve(6e-6)
    with pytest.raises(MeasurementError):
        model.Curve("k", [1, 2, 3], [1, 2, 3])
    with pytest.raises(MeasurementError):
        model.Curve("k", [1, 2, 3, 4], [1, 2, float("nan"), 4])
    with pytest.raises(MeasurementError):
        model.Curve("k", [1, 2, 2, 4], [1, 2, 3, 4])


def test_balance_outside_the_sweep_fails():
    blocks = ideal_blocks()
    blocks.k = flat("k", 0.5, low=1.0e-6, high=1.1e-6)
    with pytest.raises(MeasurementError):
        blocks.output(300e-9)


# mismatch

COEFFICIENTS = {
    "nmos": {"delvto": 0.007, "factuo": 0.005, "dw": 3e-9, "dl": 3e-9},
    "pmos": {"delvto": 0.0045, "factuo": 0.004, "dw": 3e-9, "dl": 3e-9},
}


def devices(gm_over_i=10.0):
    names = ["xp1a", "xp1b", "xp2", "xm7a", "xm7b", "xm8a", "xm8b", "xm9", "xm10", "xmc", "xpr", "xpc",
             "xnr", "xdpa", "xdpb", "xdpc", "xdpd", "xmt", "xmka", "xmkb", "xmn", "xmsa", "xmsb", "xmba",
             "xmbb", "xmbc", "xmbd", "xdaa", "xdab", "xmaa", "xmab"]
    return {name: model.Device(name, "nmos", 10e-6, 10e-6, gm_over_i) for name in names}


def test_strength_sigma_from_the_coefficients():
    device = model.Device("x", "nmos", 10e-6, 10e-6, 10.0)
    expected = math.sqrt((10 * 0.007 / 10) ** 2 + (0.005 / 10) ** 2 + 2 * (3e-9 / 10e-6) ** 2)
    assert model.strength_sigma(device, COEFFICIENTS) == pytest.approx(expected, rel=1e-9)
    assert model.strength_sigma(device, COEFFICIENTS) == pytest.approx(0.0070, rel=0.01)


def test_a_copy_error_moves_its_ratio_only():
    parts = devices()
    moved = model.perturbed(IDEAL, {"xmt": 0.01}, parts)
    assert moved.m == pytest.approx(IDEAL.m * 1.01)
    assert moved.k == IDEAL.k and moved.class_a == IDEAL.class_a
    moved = model.perturbed(IDEAL, {"xdpa": 0.04}, parts)
    assert moved.m == pytest.approx(IDEAL.m * 0.99)
    moved = model.perturbed(IDEAL, {"xmaa": 0.01}, parts)
    assert moved.class_a == pytest.approx(IDEAL.class_a * 1.005)
    moved = model.perturbed(IDEAL, {"xm9": 0.01}, parts)
    assert moved.a == pytest.approx(IDEAL.a * 1.01)


def test_reference_diode_error_cancels_with_equal_gm_over_i():
    parts = devices()
    moved = model.perturbed(IDEAL, {"xnr": 0.01}, parts)
    assert moved.sink == pytest.approx(IDEAL.sink * 0.99)
    assert moved.tail == pytest.approx(IDEAL.tail * 0.99)
    assert moved.class_a == pytest.approx(IDEAL.class_a * 0.99)


def test_offset_sigma_of_one_group():
    parts = devices()
    sigmas = model.offset_sigmas(IDEAL, parts, COEFFICIENTS)
    unit = model.strength_sigma(parts["xmt"], COEFFICIENTS)

    # xmt against the mean of four diodes moves the output by f m I9 times the ratio error
    i9 = model.pair_current(0.5, 0.5, IDEAL.tail, 0.0)
    expected = IDEAL.f * IDEAL.m * i9 * unit * math.sqrt(1 + 4 / 16) / IDEAL.gain()
    assert sigmas["firstout_mirror"] == pytest.approx(expected, rel=1e-3)
    assert sigmas["all"] == pytest.approx(math.sqrt(sum(value ** 2 for key, value in sigmas.items()
                                                        if key != "all")))


def test_roles_must_cover_the_core():
    parts = devices()
    model.check_roles(parts)
    parts["xm9b"] = parts["xm9"]
    model.check_roles(parts)
    parts["xq1"] = parts["xm9"]
    with pytest.raises(MeasurementError):
        model.check_roles(parts)
    del parts["xq1"], parts["xmt"]
    with pytest.raises(MeasurementError):
        model.check_roles(parts)


def test_the_core_schematic_has_every_role():
    sizes = characterise.core_devices()
    model.check_roles(sizes)
    assert sizes["xm9"][1:] == ("nmos", 24e-6, 48e-6)
    assert characterise.dac_unit_sizes()["dac_source"] == ("pmos", 2.83e-6, 17e-6)


def test_kit_coefficients_read_and_fail(tmp_path):
    coefficients = model.kit_coefficients(CASES / "mismatch_coefficients.lib")
    assert coefficients["nmos"]["delvto"] == 0.007
    assert coefficients["pmos"]["factuo"] == 0.004
    with pytest.raises(MeasurementError):
        model.kit_coefficients(tmp_path / "missing.lib")
    with pytest.raises(MeasurementError):
        model.kit_coefficients(CASES / "mismatch_coefficients_short.lib")
    with pytest.raises(MeasurementError):
        model.kit_coefficients(CASES / "mismatch_coefficients_garbled.lib")


# trim dac

def test_dac_from_ideal_units():
    units = 1.3e-9 * 2.0 ** np.arange(5)
    levels = model.dac_levels(units, -units, 0.0, 0.0)
    figures = model.dac_figures(levels)
    assert figures["dac_lsb_na"] == pytest.approx(1.3)
    assert figures["dac_span_na"] == pytest.approx(62 * 1.3)
    assert figures["dac_step_max_na"] == pytest.approx(1.3)
    assert figures["dac_monotonic"] == 1


def test_dac_short_top_bit_breaks_the_carry():
    units = 1.3e-9 * 2.0 ** np.arange(5)
    short = units.copy()
    short[4] -= 2 * 1.3e-9
    figures = model.dac_figures(model.dac_levels(short, -units, 0.0, 0.0))
    assert figures["dac_monotonic"] == 0
    assert figures["dac_step_max_na"] == pytest.approx(1.3)
    with pytest.raises(MeasurementError):
        model.dac_levels(units[:4], -units, 0.0, 0.0)


def test_carry_sigma():
    assert model.carry_step_sigma(0.01) == pytest.approx(math.sqrt(31) * 0.01)


# bench outputs

def test_missing_or_garbled_operating_point_fails(tmp_path, monkeypatch):
    header = ".temp 27\n.param vdd=3.3\n"
    netlist = CASES / "netlists" / "cells_with_core.spice"

    def garbled(path, name, *args):
        (pathlib.Path(path) / f"{name}.dat").write_text("v_in v_copy\n2.4 garbage\n")

    monkeypatch.setattr(characterise, "run_deck", garbled)
    with pytest.raises(MeasurementError):
        characterise.operating_point(tmp_path, header, netlist, characterise.core_devices())

    monkeypatch.setattr(characterise, "run_deck", lambda *args: None)
    with pytest.raises(MeasurementError):
        characterise.operating_point(tmp_path, header, netlist, characterise.core_devices())


def test_short_block_sweep_fails(tmp_path, monkeypatch):
    def short(path, name, *args):
        rows = "".join(f"{1e-7 * (index + 1):.6e} {0.5e-7 * (index + 1):.6e} 2.4\n" for index in range(40))
        (pathlib.Path(path) / f"{name}.dat").write_text("i-sweep ip2 vin\n" + rows)

    monkeypatch.setattr(characterise, "run_deck", short)
    point = {"id_xp1a": 0.7e-6, "id_xp1b": 0.7e-6, "v_copy": 0.8}
    with pytest.raises(MeasurementError):
        characterise.input_stage(tmp_path, ".temp 27\n", point)


def test_without_subcircuit():
    text = ".subckt core a b\nm1 a b\n.ends core\n.subckt bias c\nr1 c 0 1\n.ends\n"
    assert without_subcircuit(text, "core") == ".subckt bias c\nr1 c 0 1\n.ends\n"
    assert without_subcircuit(text, "input_stage", required=False) == text
    with pytest.raises(MeasurementError):
        without_subcircuit(text, "input_stage")
    with pytest.raises(MeasurementError):
        without_subcircuit(text + text, "core")
    with pytest.raises(MeasurementError):
        without_subcircuit(".subckt core a\nm1 a\n", "core")


def test_flat_devices_get_their_schematic_names():
    names = characterise.extracted_names(CASES / "netlists" / "core_flat.spice")
    assert names == {
        "n.xdut.xcore.x31.nsg13_hv_pmos": "xp2",
        "n.xdut.xcore.x38.nsg13_hv_nmos": "xmn",
        "n.xdut.xcore.x40.nsg13_hv_pmos": "xdaa/xdab",
    }


def test_dac_units_found_by_nets_in_the_schematic():
    units = characterise.dac_units(ROOT / "circuits" / "trim_dac.spice")
    assert units == {"dac_source": "xsrc4_0.xunit.nsg13_hv_pmos", "dac_sink": "xsnk4_0.xunit.nsg13_hv_nmos"}


def test_dac_units_found_by_nets_in_a_flat_extraction():
    # x0 is 1 % narrow and x1 sits in the 8-unit group, so the first match is x2 with drain and source swapped
    units = characterise.dac_units(CASES / "netlists" / "dac_flat.spice")
    assert units == {"dac_source": "x2.nsg13_hv_pmos", "dac_sink": "x4.nsg13_hv_nmos"}


def test_dac_units_missing_fail(tmp_path):
    with pytest.raises(MeasurementError, match="snk4"):
        characterise.dac_units(CASES / "netlists" / "dac_no_sink.spice")
    with pytest.raises(MeasurementError, match="no subcircuit trim_dac"):
        characterise.dac_units(CASES / "netlists" / "core_flat.spice")
