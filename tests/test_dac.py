import numpy as np
import pytest

from divimo import CODES, MeasurementError, code_pins, dac_figures, trim_search

CODE = np.arange(-31, 32)
SLOPE = 1 / 30


def staircase(unit=10e-12, offset=0.0):
    return offset + unit * CODE


@pytest.mark.parametrize("code, pins", [
    (-31, (1, 1, 1, 1, 1, 0)),
    (-1, (1, 0, 0, 0, 0, 0)),
    (0, (0, 0, 0, 0, 0, 1)),
    (1, (1, 0, 0, 0, 0, 1)),
    (16, (0, 0, 0, 0, 1, 1)),
    (-18, (0, 1, 0, 0, 1, 0)),
    (31, (1, 1, 1, 1, 1, 1)),
])
def test_code_pins(code, pins):
    levels = code_pins(code)
    assert tuple(levels[f"trim{bit}"] for bit in range(6)) == pins


@pytest.mark.parametrize("code", [32, -32, 1.5, True])
def test_code_pins_out_of_range(code):
    with pytest.raises(MeasurementError):
        code_pins(code)


def test_code_list():
    assert CODES[0] == -31 and CODES[-1] == 31 and len(CODES) == 63


def test_ideal_staircase():
    figures = dac_figures(staircase(offset=-40e-12), SLOPE)
    assert figures["monotonic"] == 1
    assert figures["step_max_na"] == pytest.approx(0.3, rel=1e-9)
    assert figures["span_na"] == pytest.approx(62 * 0.3, rel=1e-9)
    assert figures["offset_untrimmed_pa"] == pytest.approx(-40, rel=1e-9)
    assert figures["cover_margin_pa"] == pytest.approx(310 - 40, rel=1e-9)
    assert figures["lsb_na"] == pytest.approx(0.3, rel=1e-9)


def test_lsb_is_the_fitted_slope_not_the_largest_step():
    # a carry step of twice the unit moves the fit by far less than a factor of 2
    outputs = staircase()
    outputs[CODE >= 16] += 10e-12
    figures = dac_figures(outputs, SLOPE)
    assert figures["step_max_na"] == pytest.approx(0.6, rel=1e-9)
    assert 0.3 < figures["lsb_na"] < 0.33
    assert dac_figures(staircase(), SLOPE / 2)["lsb_na"] == pytest.approx(0.6, rel=1e-9)
    assert dac_figures(-staircase(), SLOPE)["lsb_na"] == pytest.approx(-0.3, rel=1e-9)


@pytest.mark.parametrize("offset, margin", [(60e-12, 250), (-80e-12, 230), (-400e-12, -90)],
                         ids=["negative side worse", "positive side worse", "out of range"])
def test_cover_margin(offset, margin):
    assert dac_figures(staircase(offset=offset), SLOPE)["cover_margin_pa"] == pytest.approx(margin)


@pytest.mark.parametrize("step", [0, 61], ids=["first", "last"])
def test_step_max(step):
    outputs = staircase()
    outputs[step + 1:] += 25e-12
    figures = dac_figures(outputs, SLOPE)
    assert figures["step_max_na"] == pytest.approx(35e-12 / SLOPE * 1e9)
    assert figures["monotonic"] == 1


def test_step_max_ignores_backward_step():
    outputs = staircase()
    outputs[40:] -= 60e-12
    figures = dac_figures(outputs, SLOPE)
    assert figures["step_max_na"] == pytest.approx(0.3)
    assert figures["monotonic"] == 0


@pytest.mark.parametrize("fault", ["backward step", "equal step", "flat"])
def test_not_monotonic(fault):
    outputs = staircase()
    if fault == "backward step":
        outputs[40:] -= 15e-12
    elif fault == "equal step":
        outputs[40:] -= 10e-12
    else:
        outputs = np.full(63, 3e-12)
    assert dac_figures(outputs, SLOPE)["monotonic"] == 0


def test_dead_dac_figures():
    figures = dac_figures(np.full(63, 3e-12), SLOPE)
    assert figures["step_max_na"] == 0
    assert figures["span_na"] == 0
    assert figures["cover_margin_pa"] == pytest.approx(-3)


@pytest.mark.parametrize("slope", [0.0, -SLOPE, float("nan")])
def test_bad_slope_raises(slope):
    with pytest.raises(MeasurementError, match="not positive"):
        dac_figures(staircase(), slope)


@pytest.mark.parametrize("outputs", [np.zeros(62), np.append(staircase()[:-1], np.nan)],
                         ids=["short", "nan"])
def test_bad_outputs_raise(outputs):
    with pytest.raises(MeasurementError):
        dac_figures(outputs, SLOPE)


@pytest.mark.parametrize("offset, best", [(73e-12, -7), (-73e-12, 7), (-4e-12, 0)])
def test_trim_search(offset, best):
    assert trim_search(staircase(offset=offset)) == best


def test_trim_search_ties():
    outputs = np.full(63, 50e-12)
    outputs[CODE == -3] = 2e-12
    outputs[CODE == 5] = -2e-12
    assert trim_search(outputs) == -3

    outputs[CODE == 3] = -2e-12
    assert trim_search(outputs) == 3


@pytest.mark.parametrize("bend", [0.0, 60e-12, -60e-12], ids=["straight", "bowed up", "bowed down"])
@pytest.mark.parametrize("offset", [-200e-12, -37e-12, 0.0, 12e-12, 290e-12, 400e-12])
def test_window_search_finds_the_code_of_the_full_sweep(monkeypatch, offset, bend):
    from divimo import trim

    # a bow of 60 pA at mid-scale moves the straight-line estimate by up to 6 codes
    outputs = staircase(offset=offset) + bend * (1 - (CODE / 31.0) ** 2)
    read = []

    def sweep(path, name, header, top, codes):
        read.extend(codes)
        return outputs[np.asarray(codes) + 31]

    monkeypatch.setattr(trim, "sweep", sweep)
    code, low, high = trim.search("", "", "divimo")
    assert code == trim_search(outputs)
    assert (low, high) == (outputs[0], outputs[-1])
    assert len(read) < 30


def test_window_helpers():
    from divimo.dac import at_edge, estimate_code, window
    assert estimate_code(-310e-12, -40e-12, 310e-12) == 4
    assert estimate_code(-310e-12, 40e-12, 310e-12) == -4
    assert estimate_code(-310e-12, -900e-12, 310e-12) == 31
    with pytest.raises(MeasurementError, match="does not rise"):
        estimate_code(310e-12, 0.0, -310e-12)
    assert window(30) == (27, 28, 29, 30, 31)
    assert window(-31) == (-31, -30, -29, -28)
    assert at_edge(27, window(30)) and not at_edge(31, window(30)) and not at_edge(-31, window(-31))
    assert trim_search([3e-12, -1e-12, 1e-12], (4, 5, 6)) == 5
    with pytest.raises(MeasurementError):
        trim_search([1e-12, 2e-12], (4, 5, 6))
    with pytest.raises(MeasurementError):
        trim_search([1e-12, 2e-12], (31, 32))
