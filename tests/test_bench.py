import math
import pathlib

import numpy as np
import pytest

from divimo import MeasurementError, bench, trim
from divimo.corners import expected

SWEEP = 25e-9 * np.arange(-12, 13)
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_codes(path, codes, iout, ibias):
    """The two restart sweeps of the dac testbench, codes from 0 upward and below 0 downward."""
    codes = np.asarray(codes)
    for label, order in (("up", np.flatnonzero(codes >= 0)), ("down", np.flatnonzero(codes < 0)[::-1])):
        write_table(path / f"dac_codes_{label}.dat", ["v-sweep", "code", "iout", "ibias"],
                    [np.zeros(order.size), codes[order], np.asarray(iout)[order], np.asarray(ibias)[order]])


@pytest.fixture
def typical(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")


def test_floors_serve_a_corner_of_any_name(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "sf")
    write_table(tmp_path / "linearity.dat", ["i-sweep", "iout", "ibias", "vin", "vctrl"],
                [SWEEP, SWEEP / 30, np.full(25, 210e-9), np.full(25, 2.4), np.full(25, 1.65)])
    assert bench.linearity(str(tmp_path))["ibias_na"] == pytest.approx(210)
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert bench.linearity(str(tmp_path))["attenuation_sink_db"] == pytest.approx(29.5424, abs=1e-3)


def test_floor_of_an_unknown_figure_fails():
    with pytest.raises(MeasurementError):
        expected("nokit_current")


def test_linearity_from_file(tmp_path, typical):
    write_table(tmp_path / "linearity.dat", ["i-sweep", "iout", "ibias", "vin", "vctrl"],
                [SWEEP, SWEEP / 30 + 5e-12, np.full(25, 250e-9), np.full(25, 2.2), np.full(25, 1.65)])
    figures = bench.linearity(str(tmp_path))
    assert figures["attenuation_source_db"] == pytest.approx(29.5424, abs=1e-3)
    assert figures["ibias_na"] == pytest.approx(250)
    assert figures["vin_v"] == pytest.approx(2.2)
    assert figures["rin_kohm"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("name, rin_kohm", [("linearity_rin.dat", 85.0), ("linearity_rin_negative.dat", -85.0)])
def test_input_resistance_and_its_sign(tmp_path, typical, name, rin_kohm):
    # the tables bend beyond 25 nA, so only the three points around zero give 85 kohm
    (tmp_path / "linearity.dat").write_text((CASES / name).read_text())
    figures = bench.linearity(str(tmp_path))
    assert figures["rin_kohm"] == pytest.approx(rin_kohm, rel=1e-6)
    assert figures["vin_v"] == pytest.approx(2.4, abs=1e-9)
    assert figures["attenuation_sink_db"] == pytest.approx(29.5424, abs=1e-3)


@pytest.mark.parametrize("bump_at, shift_mv", [(0, 0.37), (24, 0.43)], ids=["sink end", "source end"])
def test_input_offset_and_its_largest_move(tmp_path, typical, bump_at, shift_mv):
    # 2 mV of offset, 100 ohm across the sweep (30 uV at 300 nA) and a 0.4 mV bump at one end
    vin = 1.652 + 100 * SWEEP
    vin[bump_at] += 0.4e-3
    write_table(tmp_path / "linearity.dat", ["i-sweep", "iout", "ibias", "vin", "vctrl"],
                [SWEEP, SWEEP / 30, np.full(25, 250e-9), vin, np.full(25, 1.65)])
    figures = bench.linearity(str(tmp_path))
    assert figures["input_offset_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["input_shift_mv"] == pytest.approx(shift_mv, abs=1e-6)
    assert figures["rin_kohm"] == pytest.approx(0.1, rel=1e-6)


def test_input_offset_below_vctrl_is_negative(tmp_path, typical):
    write_table(tmp_path / "linearity.dat", ["i-sweep", "iout", "ibias", "vin", "vctrl"],
                [SWEEP, SWEEP / 30, np.full(25, 250e-9), np.full(25, 1.647), np.full(25, 1.65)])
    figures = bench.linearity(str(tmp_path))
    assert figures["input_offset_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["input_shift_mv"] == pytest.approx(0, abs=1e-9)


def test_linearity_without_vctrl_fails(tmp_path, typical):
    write_table(tmp_path / "linearity.dat", ["i-sweep", "iout", "ibias", "vin"],
                [SWEEP, SWEEP / 30, np.full(25, 250e-9), np.full(25, 2.4)])
    with pytest.raises(MeasurementError, match="vctrl"):
        bench.linearity(str(tmp_path))


def test_linearity_without_input_voltage_fails(tmp_path, typical):
    write_table(tmp_path / "linearity.dat", ["i-sweep", "iout", "ibias"],
                [SWEEP, SWEEP / 30, np.full(25, 250e-9)])
    with pytest.raises(MeasurementError, match="vin"):
        bench.linearity(str(tmp_path))


def test_linearity_dead_bias_fails(tmp_path, typical):
    write_table(tmp_path / "linearity.dat", ["i-sweep", "iout", "ibias", "vin", "vctrl"],
                [SWEEP, SWEEP / 30, np.full(25, 100e-9), np.full(25, 2.4), np.full(25, 1.65)])
    with pytest.raises(MeasurementError, match="dead"):
        bench.linearity(str(tmp_path))


def test_linearity_flat_transfer_fails(tmp_path, typical):
    # a slope of 1/100 is well below half of 1/30
    write_table(tmp_path / "linearity.dat", ["i-sweep", "iout", "ibias", "vin", "vctrl"],
                [SWEEP, SWEEP / 100, np.full(25, 250e-9), np.full(25, 2.4), np.full(25, 1.65)])
    with pytest.raises(MeasurementError):
        bench.linearity(str(tmp_path))


def test_dac_from_files(tmp_path, typical):
    codes = np.arange(-31, 32)
    write_codes(tmp_path, codes, (codes * 1.2e-9 + 3e-9) / 30, np.full(63, 250e-9))
    write_table(tmp_path / "dac_slope.dat", ["i-sweep", "iout", "ibias"],
                [SWEEP, SWEEP / 30 + 1e-10, np.full(25, 250e-9)])
    figures = bench.dac(str(tmp_path))
    assert figures["monotonic"] == 1
    assert figures["step_max_na"] == pytest.approx(1.2, rel=1e-6)
    assert figures["offset_untrimmed_na"] == pytest.approx(3.0, rel=1e-6)
    assert figures["cover_margin_pa"] == pytest.approx((31 * 1.2 - 3) / 30 * 1e3, rel=1e-6)


def test_dac_dead_span_fails(tmp_path, typical):
    codes = np.arange(-31, 32)
    write_codes(tmp_path, codes, codes * 1e-13, np.full(63, 250e-9))
    write_table(tmp_path / "dac_slope.dat", ["i-sweep", "iout", "ibias"],
                [SWEEP, SWEEP / 30, np.full(25, 250e-9)])
    with pytest.raises(MeasurementError, match="span"):
        bench.dac(str(tmp_path))


def ends_table(path, low, high, ibias=(250e-9, 250e-9), codes=(-31, 31)):
    write_table(path / "dac_ends.dat", ["v-sweep", "code", "iout", "ibias"],
                [[0.0, 0.0], list(codes), [low, high], list(ibias)])


@pytest.mark.parametrize("low, high, margin", [(-1.4e-9, 1.0e-9, 1000.0), (-1.0e-9, 1.4e-9, 1000.0)])
def test_dac_ends_margin_is_the_lesser_end(tmp_path, typical, low, high, margin):
    ends_table(tmp_path, low, high)
    figures = bench.dac_ends(str(tmp_path))
    assert figures["cover_margin_pa"] == pytest.approx(margin, rel=1e-9)
    assert figures["ibias_na"] == pytest.approx(250)
    assert figures["codes_solved_again"] == 0


def test_dac_ends_offset_beyond_the_range_is_negative(tmp_path, typical):
    # an offset of +1.5 nA at the output leaves code -31 above zero
    ends_table(tmp_path, 0.2e-9, 2.9e-9)
    assert bench.dac_ends(str(tmp_path))["cover_margin_pa"] == pytest.approx(-200.0, rel=1e-9)


def test_dac_ends_agrees_with_the_whole_sweep(tmp_path, typical):
    codes = np.arange(-31, 32)
    outputs = (codes * 1.2e-9 + 3e-9) / 30
    ends_table(tmp_path, outputs[0], outputs[-1])
    write_codes(tmp_path, codes, outputs, np.full(63, 250e-9))
    write_table(tmp_path / "dac_slope.dat", ["i-sweep", "iout", "ibias"],
                [SWEEP, SWEEP / 30 + 1e-10, np.full(25, 250e-9)])
    whole = bench.dac(str(tmp_path))["cover_margin_pa"]
    assert bench.dac_ends(str(tmp_path))["cover_margin_pa"] == pytest.approx(whole, rel=1e-12)


@pytest.mark.parametrize("codes", [(-31, 30), (31, -31)])
def test_dac_ends_other_codes_fail(tmp_path, typical, codes):
    ends_table(tmp_path, -1e-9, 1e-9, codes=codes)
    with pytest.raises(MeasurementError, match="codes -31 and \\+31"):
        bench.dac_ends(str(tmp_path))


def test_dac_ends_dead_span_or_bias_fails(tmp_path, typical):
    ends_table(tmp_path, -1e-12, 1e-12)
    with pytest.raises(MeasurementError, match="span"):
        bench.dac_ends(str(tmp_path))
    ends_table(tmp_path, -1e-9, 1e-9, ibias=(80e-9, 80e-9))
    with pytest.raises(MeasurementError):
        bench.dac_ends(str(tmp_path))


def test_dac_ends_missing_or_garbled_table_fails(tmp_path, typical):
    with pytest.raises(MeasurementError, match="no such file"):
        bench.dac_ends(str(tmp_path))
    (tmp_path / "dac_ends.dat").write_text(" v-sweep code iout ibias\n 0 -31 -1e-9 2.5e-7\n 0 31 1e-9\n")
    with pytest.raises(MeasurementError):
        bench.dac_ends(str(tmp_path))


def test_dac_ends_stray_end_takes_its_own_solution(tmp_path, typical):
    # code +31 landed on a bias 5 % high, so both ends lie over 1 % from their median
    ends_table(tmp_path, -1.2e-9, -0.5e-9, ibias=(250e-9, 262.5e-9))
    with pytest.raises(MeasurementError, match="no such file"):
        bench.dac_ends(str(tmp_path))
    for code, iout in ((-31, -1.2e-9), (31, 1.3e-9)):
        write_table(tmp_path / f"dac_ends_code_{code}.dat", ["a", "code", "iout", "ibias"],
                    [[0.0], [float(code)], [iout], [250e-9]])
    figures = bench.dac_ends(str(tmp_path))
    assert figures["cover_margin_pa"] == pytest.approx(1200.0, rel=1e-9)
    assert figures["codes_solved_again"] == 2


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 200e-6, 2001)
    current = 250e-9 * (1 - np.exp(-time / 10e-6))
    # within 2 % after ln(50) time constants
    assert bench.settle_time(time, current, 0.0) * 1e6 == pytest.approx(10 * math.log(50), abs=0.2)
    assert bench.settle_time(time, current, 100e-6) == 0.0


def test_mean_over_time_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert bench.mean_over_time(time, 4 * time) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        bench.mean_over_time(time[:1], time[:1])


def startup_table(path, ramped_final, on_final=250e-9, ramp_us=1.0, input_error=None):
    time = np.linspace(0, 13e-3, 13001)
    ramped = ramped_final * (1 - np.exp(-time / 10e-6))
    error = np.full(time.size, -0.85) if input_error is None else input_error(time)
    write_table(path / "startup.dat", ["time", "ibias_ramp", "isupply", "ramp_us", "input_error"],
                [time, ramped, np.full(time.size, 4e-6), np.full(time.size, ramp_us), error])
    write_table(path / "startup_on.dat", ["ibias_on"], [np.array([on_final])])


def test_startup_figures(tmp_path, typical, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    startup_table(tmp_path, 250e-9)
    figures = bench.startup(str(tmp_path))
    assert figures["bias_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert figures["power_uw"] == pytest.approx(13.2)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_startup_input_settle_of_an_exponential(tmp_path, typical, monkeypatch, sign):
    # 100 mV decaying over 1 ms after a 1 ms ramp is within 10 mV from 1 ms * ln(10) after the ramp
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    startup_table(tmp_path, 250e-9, ramp_us=1000.0,
                  input_error=lambda time: sign * 0.1 * np.exp(-np.maximum(time - 1e-3, 0) / 1e-3))
    figures = bench.startup(str(tmp_path))
    assert figures["input_settle_us"] == pytest.approx(1000 * math.log(10), rel=1e-3)


def test_startup_open_loop_input_has_no_settle_time(tmp_path, typical, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    startup_table(tmp_path, 250e-9)
    assert "input_settle_us" not in bench.startup(str(tmp_path))


def test_startup_input_entering_the_band_at_the_end_fails(tmp_path, typical, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    startup_table(tmp_path, 250e-9, input_error=lambda time: 0.1 * np.exp(-time / 5e-3))
    with pytest.raises(MeasurementError, match="too short to decide"):
        bench.startup(str(tmp_path))


def test_startup_without_input_column_fails(tmp_path, typical, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    time = np.linspace(0, 13e-3, 1301)
    write_table(tmp_path / "startup.dat", ["time", "ibias_ramp", "isupply", "ramp_us"],
                [time, np.full(time.size, 250e-9), np.full(time.size, 4e-6), np.ones(time.size)])
    write_table(tmp_path / "startup_on.dat", ["ibias_on"], [np.array([250e-9])])
    with pytest.raises(MeasurementError, match="input_error"):
        bench.startup(str(tmp_path))


def test_startup_dead_ramp_prints_no_power(tmp_path, typical, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    startup_table(tmp_path, 1e-12)
    figures = bench.startup(str(tmp_path))
    assert figures["bias_ratio"] < 1e-3
    assert "power_uw" not in figures


def function_table(path, gain_source, gain_sink, offset=20e-12, pulse=0.0, tau=100e-6, ramp=10e-6,
                   settle=(0.0, 0.0)):
    """Steps of 0, +300 and -300 nA at the edges of the function testbench; each output step
    approaches its value with the time constant of settle (source, sink)."""
    first, second, stop = bench.EDGES
    time = np.unique(np.concatenate([np.linspace(0, stop, 35001), np.linspace(0, 1e-3, 20001)]))
    step = np.where(time < first, 0.0, np.where(time < second, 300e-9, -300e-9))
    gain = np.where(step >= 0, gain_source, gain_sink)
    ideal = gain * step
    for edge, before, constant in ((first, 0.0, settle[0]), (second, 300e-9 * gain_source, settle[1])):
        if constant > 0:
            after = time >= edge
            inside = after & (time < (second if edge == first else stop))
            ideal = np.where(inside, ideal + (before - ideal) * np.exp(-(time - edge) / constant), ideal)
    transient = np.where(time >= ramp, pulse * np.exp(-(time - ramp) / tau), 0.0)
    supply = np.minimum(time / ramp, 1.0) * 3.3
    write_table(path / "function.dat", ["time", "iout", "ibias", "vsupply"],
                [time, offset + ideal + transient, np.full(time.size, 250e-9), supply])


def test_startup_dead_running_state_fails(tmp_path, typical, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    startup_table(tmp_path, 250e-9, on_final=1e-12)
    with pytest.raises(MeasurementError, match="dead"):
        bench.startup(str(tmp_path))


def test_startup_missing_running_state_fails(tmp_path, typical, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    startup_table(tmp_path, 250e-9)
    (tmp_path / "startup_on.dat").unlink()
    with pytest.raises(MeasurementError):
        bench.startup(str(tmp_path))


def test_function_exact_and_unequal_directions(tmp_path, typical):
    function_table(tmp_path, 1 / 30, 1 / 30)
    assert bench.function(str(tmp_path))["attenuation_error_db"] == pytest.approx(0, abs=1e-6)

    # the worse direction is picked whichever side it is on
    function_table(tmp_path, 1 / 15, 1 / 30)
    assert bench.function(str(tmp_path))["attenuation_error_db"] == pytest.approx(6.0206, abs=1e-3)
    function_table(tmp_path, 1 / 30, 1 / 15)
    assert bench.function(str(tmp_path))["attenuation_error_db"] == pytest.approx(6.0206, abs=1e-3)


def test_function_inverted_fails(tmp_path, typical):
    function_table(tmp_path, -1 / 30, -1 / 30)
    with pytest.raises(MeasurementError, match="wrong sign"):
        bench.function(str(tmp_path))


@pytest.mark.parametrize("pulse", [-100e-9, 100e-9], ids=["pulled", "pushed"])
def test_powerup_charge_and_ready_time(tmp_path, typical, pulse):
    # 100 nA decaying over 100 us carries 10 pC, and 1 pC remains 100 us * ln(10) after the ramp
    function_table(tmp_path, 1 / 30, 1 / 30, pulse=pulse)
    figures = bench.function(str(tmp_path))
    assert figures["powerup_charge_pc"] == pytest.approx(10 * (1 - np.exp(-5)), rel=2e-3)
    assert figures["powerup_ready_us"] == pytest.approx(100 * np.log(10), rel=1e-2)
    assert figures["attenuation_error_db"] == pytest.approx(0, abs=1e-3)


def test_powerup_without_transient(tmp_path, typical):
    function_table(tmp_path, 1 / 30, 1 / 30)
    figures = bench.function(str(tmp_path))
    assert figures["powerup_ready_us"] == 0
    assert figures["powerup_charge_pc"] == pytest.approx(20e-12 * 0.5e-3 * 1e12, rel=1e-2)


def test_powerup_dead_supply_fails(tmp_path, typical):
    time = np.linspace(0, bench.EDGES[-1], 3501)
    step = np.where(time < bench.EDGES[0], 0.0, np.where(time < bench.EDGES[1], 300e-9, -300e-9))
    write_table(tmp_path / "function.dat", ["time", "iout", "ibias", "vsupply"],
                [time, step / 30, np.full(time.size, 250e-9), np.zeros(time.size)])
    with pytest.raises(MeasurementError, match="supply"):
        bench.function(str(tmp_path))


def test_function_without_supply_column_fails(tmp_path, typical):
    time = np.linspace(0, bench.EDGES[-1], 3501)
    write_table(tmp_path / "function.dat", ["time", "iout", "ibias"],
                [time, np.zeros(time.size), np.full(time.size, 250e-9)])
    with pytest.raises(MeasurementError, match="vsupply"):
        bench.function(str(tmp_path))


@pytest.mark.parametrize("source, sink", [(1e-3, 0.3e-3), (0.3e-3, 1e-3)], ids=["source slower", "sink slower"])
def test_function_settling_of_the_slower_step(tmp_path, typical, source, sink):
    # an exponential approach stays within 1 % of its step after ln(100) time constants
    function_table(tmp_path, 1 / 30, 1 / 30, settle=(source, sink))
    figures = bench.function(str(tmp_path))
    assert figures["settle_us"] == pytest.approx(1e6 * max(source, sink) * math.log(100), rel=2e-3)
    assert figures["attenuation_error_db"] == pytest.approx(0, abs=2e-3)


def test_function_settled_steps_read_zero_settling(tmp_path, typical):
    function_table(tmp_path, 1 / 30, 1 / 30)
    assert bench.function(str(tmp_path))["settle_us"] == 0


def test_function_step_still_moving_at_its_reading_fails(tmp_path, typical):
    # 4 ms constants leave about 8 % of the step at the reading, 10 ms after the edge
    function_table(tmp_path, 1 / 30, 1 / 30, settle=(0.3e-3, 4e-3))
    with pytest.raises(MeasurementError, match="outside its band|too short to decide"):
        bench.function(str(tmp_path))


def test_function_missing_file_fails(tmp_path, typical):
    with pytest.raises(MeasurementError):
        bench.function(str(tmp_path))


def test_trim_temperature_line():
    header = ".lib models.lib mos_tt\n.temp 70\n.param vdd=3.3\n"
    assert ".temp 27\n" in trim.at_temperature(header, 27)
    assert ".temp 70" not in trim.at_temperature(header, 27)
    with pytest.raises(MeasurementError):
        trim.at_temperature(".param vdd=3.3\n", 27)


def stray_code_sweep(tmp_path):
    """A sweep of 1.2 nA steps in which code 6 landed on a bias 5 % high with its output far off."""
    codes = np.arange(-31, 32)
    iout = (codes * 1.2e-9 + 3e-9) / 30
    ibias = np.full(63, 250e-9)
    iout[37], ibias[37] = -1.1e-9, 262.5e-9
    write_codes(tmp_path, codes, iout, ibias)
    write_table(tmp_path / "dac_slope.dat", ["i-sweep", "iout", "ibias"],
                [SWEEP, SWEEP / 30 + 1e-10, np.full(25, 250e-9)])


def test_dac_takes_a_stray_code_from_its_own_solution(tmp_path, typical):
    stray_code_sweep(tmp_path)
    write_table(tmp_path / "dac_codes_code_6.dat", ["a", "code", "iout", "ibias"],
                [[0.0], [6.0], [(6 * 1.2e-9 + 3e-9) / 30], [250e-9]])
    figures = bench.dac(str(tmp_path))
    assert figures["codes_solved_again"] == 1
    assert figures["monotonic"] == 1
    assert figures["step_max_na"] == pytest.approx(1.2, rel=1e-6)


def test_dac_stray_code_without_its_own_solution_fails(tmp_path, typical):
    stray_code_sweep(tmp_path)
    with pytest.raises(MeasurementError, match="no such file"):
        bench.dac(str(tmp_path))


@pytest.mark.parametrize("code, ibias", [(6.0, 262.5e-9), (7.0, 250e-9)])
def test_dac_stray_code_still_off_or_misnamed_fails(tmp_path, typical, code, ibias):
    stray_code_sweep(tmp_path)
    write_table(tmp_path / "dac_codes_code_6.dat", ["a", "code", "iout", "ibias"],
                [[0.0], [code], [2.4e-10], [ibias]])
    with pytest.raises(MeasurementError):
        bench.dac(str(tmp_path))


def test_dac_garbled_solution_of_a_stray_code_fails(tmp_path, typical):
    stray_code_sweep(tmp_path)
    (tmp_path / "dac_codes_code_6.dat").write_text(" a code iout ibias\n 0 6 2.4e-10 x\n")
    with pytest.raises(MeasurementError):
        bench.dac(str(tmp_path))
