import pathlib

import numpy as np
import pytest
from scipy.optimize import brentq

from divimo import MeasurementError
from divimo.characterise import subcircuits
from divimo.netlist import check_single_definitions
from divimo.stability import figures, loop_figures, opened_top

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(-4, 5, 181)

# a dominant pole times a second pole, and a third pole for a gain margin
GAIN, FIRST, SECOND, THIRD = 1e4, 0.01, 300.0, 2e3


def two_poles(frequency, gain=GAIN):
    return gain / ((1 + 1j * frequency / FIRST) * (1 + 1j * frequency / SECOND))


def crossing():
    """Unity-gain frequency and phase margin of two_poles in closed form."""
    a, b, c = 1 / (FIRST * SECOND) ** 2, 1 / FIRST ** 2 + 1 / SECOND ** 2, 1 - GAIN ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - np.degrees(np.arctan(unity / FIRST) + np.arctan(unity / SECOND))


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(path, loop, ibias=250e-9, input_error=0.03e-3):
    write_table(path / "stability_op.dat", ["mid", "ibias", "input_error"], [[1.65], [ibias], [input_error]])
    write_table(path / "stability.dat", ["frequency", "loop_real", "loop_imag"],
                [FREQUENCY, loop.real, loop.imag])


def test_two_poles_give_the_closed_form_margin():
    unity, margin = crossing()
    result = loop_figures(FREQUENCY, two_poles(FREQUENCY))
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert result["unity_gain_hz"] == pytest.approx(unity, rel=5e-3)
    assert result["dc_loop_gain_db"] == pytest.approx(80.0, abs=0.01)
    assert "gain_margin_db" not in result


def test_third_pole_gives_a_gain_margin():
    loop = two_poles(FREQUENCY) / (1 + 1j * FREQUENCY / THIRD)
    reversal = brentq(lambda f: np.degrees(np.arctan(f / FIRST) + np.arctan(f / SECOND)
                                           + np.arctan(f / THIRD)) - 180, 100, 1e5)
    expected = -20 * np.log10(abs(two_poles(reversal) / (1 + 1j * reversal / THIRD)))
    result = loop_figures(FREQUENCY, loop)
    assert result["gain_margin_db"] == pytest.approx(expected, abs=0.05)
    assert 20 < result["gain_margin_db"] < 35
    assert result["phase_margin_deg"] < crossing()[1] - 2


def broken_line(magnitude, phase):
    """A loop from (log10 f, dB) and (log10 f, degrees) corners, sampled on the corners themselves."""
    grid = np.arange(-4, 5.01, 0.25)
    loop = 10 ** (np.interp(grid, *zip(*magnitude)) / 20) * np.exp(1j * np.radians(np.interp(grid, *zip(*phase))))
    return 10 ** grid, loop


# the phase falls through -180 degrees at 10**(2 + 6/7) Hz, rises through it at 10**3.25 Hz and
# falls through it again at 10**3.75 Hz
PHASE = [(-4, 0), (-2, -45), (2, -120), (3, -190), (3.5, -170), (4, -190), (5, -200)]


@pytest.mark.parametrize("magnitude, margin", [
    ([(-4, 80), (-2, 80), (5, -60)], 20 * (4 + 6 / 7) - 80),
    ([(-4, 80), (-2, 80), (2, 0), (3, -30), (3.75, -8), (4, -30), (5, -50)], 8),
    ([(-4, 80), (-2, 80), (2, 0), (3, -30), (3.25, -5), (3.5, -30), (5, -60)], 5),
])
def test_gain_margin_is_the_least_over_every_phase_reversal(magnitude, margin):
    result = loop_figures(*broken_line(magnitude, PHASE))
    assert result["gain_margin_db"] == pytest.approx(margin, abs=1e-6)


def test_doubled_gain_moves_every_figure():
    single = loop_figures(FREQUENCY, two_poles(FREQUENCY))
    double = loop_figures(FREQUENCY, two_poles(FREQUENCY, 2 * GAIN))
    assert double["dc_loop_gain_db"] - single["dc_loop_gain_db"] == pytest.approx(6.02, abs=0.01)
    assert double["unity_gain_hz"] / single["unity_gain_hz"] == pytest.approx(1.9, abs=0.1)
    assert double["phase_margin_deg"] < single["phase_margin_deg"] - 5


def test_swapped_sign_fails():
    with pytest.raises(MeasurementError, match="swapped sign"):
        loop_figures(FREQUENCY, -two_poles(FREQUENCY))


def test_loop_that_never_crosses_unity_fails():
    with pytest.raises(MeasurementError, match="never crosses"):
        loop_figures(FREQUENCY, two_poles(FREQUENCY, 0.5))
    with pytest.raises(MeasurementError, match="never crosses"):
        loop_figures(FREQUENCY[FREQUENCY < 10], two_poles(FREQUENCY[FREQUENCY < 10]))


def test_loop_that_crosses_unity_three_times_fails():
    # a resonance at 300 hz lifts the falling gain above unity once more
    peak = 1 / (1 - (FREQUENCY / 300) ** 2 + 1j * FREQUENCY / (10 * 300))
    with pytest.raises(MeasurementError, match="crosses unity 3 times"):
        loop_figures(FREQUENCY, two_poles(FREQUENCY) * peak)


def test_sweep_that_starts_on_the_slope_fails():
    start = FREQUENCY >= 0.01
    with pytest.raises(MeasurementError, match="not flat"):
        loop_figures(FREQUENCY[start], two_poles(FREQUENCY[start]))


@pytest.mark.parametrize("frequency, loop", [
    (FREQUENCY[::-1], two_poles(FREQUENCY[::-1])),
    (FREQUENCY[:2], two_poles(FREQUENCY[:2])),
    (FREQUENCY, np.where(FREQUENCY > 1, np.nan, two_poles(FREQUENCY))),
    (FREQUENCY, np.where(FREQUENCY > 1e4, 0, two_poles(FREQUENCY))),
    (FREQUENCY[:-1], two_poles(FREQUENCY)),
    (np.concatenate([[0.0], FREQUENCY[1:]]), two_poles(FREQUENCY)),
])
def test_unusable_sweeps_fail(frequency, loop):
    with pytest.raises(MeasurementError):
        loop_figures(frequency, loop)


def test_figures_from_the_run_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    write_run(tmp_path, two_poles(FREQUENCY))
    result = figures(str(tmp_path))
    assert result["phase_margin_deg"] == pytest.approx(crossing()[1], abs=0.1)
    assert result["ibias_na"] == pytest.approx(250)
    assert result["input_error_mv"] == pytest.approx(0.03)


def test_missing_garbled_and_unsettled_runs_fail(tmp_path):
    write_run(tmp_path, two_poles(FREQUENCY))
    (tmp_path / "stability.dat").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        figures(str(tmp_path))

    (tmp_path / "stability.dat").write_text((CASES / "stability_garbled.dat").read_text())
    with pytest.raises(MeasurementError, match="non-numeric"):
        figures(str(tmp_path))

    (tmp_path / "stability_op.dat").write_text((CASES / "stability_op_no_error.dat").read_text())
    with pytest.raises(MeasurementError, match="input_error"):
        figures(str(tmp_path))

    for input_error in (0.21, -0.21):
        write_run(tmp_path, two_poles(FREQUENCY), input_error=input_error)
        with pytest.raises(MeasurementError, match="not settled"):
            figures(str(tmp_path))

    write_run(tmp_path, two_poles(FREQUENCY), ibias=50e-9)
    with pytest.raises(MeasurementError, match="dead"):
        figures(str(tmp_path))


def test_opened_top_brings_inn_of_the_loop_core_out(tmp_path):
    name, port, text = opened_top(str(CASES / "stability_top.spice"), "top_cl")
    assert (name, port) == ("top_cl_open", "inn")
    ports, lines = subcircuits(text)[name]
    assert ports == ["vdd", "vss", "in", "out", "vctrl", "inn"]

    # core_cl has inn ahead of in, so only its third node moves
    assert lines[0] == ["xloop", "vdd", "vss", "inn", "in", "out", "vctrl", "nb", "core_cl"]
    assert lines[1:] == [["xbias", "vdd", "vss", "nb", "bias_cell"], ["cw_in", "in", "vss", "60f"]]

    # the copy sits beside the closed top, so the deck still defines every cell once
    (tmp_path / "opened.spice").write_text(text)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* deck\n.include {CASES / 'stability_top.spice'}\n.include {tmp_path / 'opened.spice'}\n.end\n")
    assert "top_cl_open" in check_single_definitions(deck)


def test_opened_top_takes_a_fresh_net_name():
    name, port, text = opened_top(str(CASES / "stability_inn_taken.spice"), "top_cl")
    assert port == "inn_open"
    ports, lines = subcircuits(text)[name]
    assert ports[-1] == "inn_open"
    assert lines[0] == ["xloop", "vdd", "vss", "inn_open", "in", "out", "vctrl", "inn", "core_cl"]


@pytest.mark.parametrize("case, top, message", [
    ("stability_top.spice", "nokit_top", "defined 0 times"),
    ("stability_top_defined_twice.spice", "top_cl", "defined 2 times"),
    ("stability_top_twice.spice", "top_cl", "2 instances"),
    ("stability_no_loop.spice", "top_cl", "0 instances"),
    ("stability_nokit.spice", "top_cl", "no such netlist"),
])
def test_opened_top_fails_without_exactly_one_top_and_loop_core(case, top, message):
    with pytest.raises(MeasurementError, match=message):
        opened_top(str(CASES / case), top)
