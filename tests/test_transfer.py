import math

import numpy as np
import pytest

from divimo import (
    MeasurementError, attenuation_db, fit_line, least_output_pa, nonlinearity_pct, transfer_figures)

SWEEP = 25e-9 * np.arange(-12, 13)
SOURCE = 25e-9 * np.arange(13)


def split(source_slope, sink_slope, offset=0.0):
    return np.where(SWEEP >= 0, source_slope * SWEEP, sink_slope * SWEEP) + offset


def test_quadratic_curvature_by_hand():
    # on k = 0..12 the best line through k**2 is 12 k - 22, with worst residual 22 at both ends
    curvature = 1e4
    linear = 1 / 30 - curvature * 300e-9
    i_out = 2e-12 + linear * SWEEP + curvature * SWEEP**2
    figures = transfer_figures(SWEEP, i_out)

    assert figures["slope_source"] == pytest.approx(1 / 30, rel=1e-9)
    assert figures["attenuation_source_db"] == pytest.approx(29.542425094, abs=1e-8)
    nonlinearity = 22 * curvature * 25e-9**2 / (300e-9 / 30) * 100
    assert nonlinearity == pytest.approx(1.375)
    assert figures["nonlinearity_source_pct"] == pytest.approx(nonlinearity, rel=1e-6)

    sink_slope = 1 / 30 - 2 * curvature * 300e-9
    assert figures["slope_sink"] == pytest.approx(sink_slope, rel=1e-9)
    assert figures["nonlinearity_sink_pct"] == pytest.approx(
        22 * curvature * 25e-9**2 / (sink_slope * 300e-9) * 100, rel=1e-6)


def test_double_slope_is_6db_less():
    assert attenuation_db(1 / 15) - attenuation_db(1 / 30) == pytest.approx(-6.0206, abs=1e-4)
    figures = transfer_figures(SWEEP, split(1 / 15, 1 / 15))
    assert figures["attenuation_source_db"] == pytest.approx(20 * math.log10(15), abs=1e-9)


def test_straight_line_has_no_nonlinearity():
    assert nonlinearity_pct(SOURCE, 5e-12 + SOURCE / 30) < 1e-9
    slope, intercept = fit_line(SOURCE, 5e-12 + SOURCE / 30)
    assert slope == pytest.approx(1 / 30, rel=1e-12)
    assert intercept == pytest.approx(5e-12, rel=1e-6)


@pytest.mark.parametrize("i_out", [-SWEEP / 30, 0 * SWEEP + 1e-12, split(1 / 30, -1 / 30)],
                         ids=["inverted", "flat", "sink inverted"])
def test_no_attenuation_raises(i_out):
    with pytest.raises(MeasurementError, match="not positive"):
        transfer_figures(SWEEP, i_out)


@pytest.mark.parametrize("slope", [0.0, -1 / 30, float("nan")])
def test_attenuation_of_bad_slope_raises(slope):
    with pytest.raises(MeasurementError):
        attenuation_db(slope)


@pytest.mark.parametrize("source_slope, sink_slope", [(1 / 30, 1 / 15), (1 / 15, 1 / 30)])
def test_attenuation_difference_both_orders(source_slope, sink_slope):
    figures = transfer_figures(SWEEP, split(source_slope, sink_slope))
    assert figures["attenuation_difference_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert figures["attenuation_source_db"] == pytest.approx(-20 * math.log10(source_slope), abs=1e-9)
    assert figures["attenuation_sink_db"] == pytest.approx(-20 * math.log10(sink_slope), abs=1e-9)


@pytest.mark.parametrize("offset, least", [
    (-100e-12, 25e-9 / 30 * 1e12 - 100),
    (50e-12, 25e-9 / 30 * 1e12 - 50),
    (-1000e-12, 25e-9 / 30 * 1e12 - 1000),
], ids=["source worse", "sink worse", "wrong sign"])
def test_least_output(offset, least):
    figures = transfer_figures(SWEEP, SWEEP / 30 + offset)
    assert figures["least_output_pa"] == pytest.approx(least, abs=1e-6)
    assert figures["output_plus25_pa"] == pytest.approx(833.333333 + offset * 1e12, abs=1e-6)
    assert figures["output_minus25_pa"] == pytest.approx(-833.333333 + offset * 1e12, abs=1e-6)


def test_least_output_in_pa():
    assert least_output_pa(700e-12, -900e-12) == pytest.approx(700)
    assert least_output_pa(900e-12, -700e-12) == pytest.approx(700)
    assert least_output_pa(900e-12, 100e-12) == pytest.approx(-100)


def test_sweep_order_does_not_matter():
    forward = transfer_figures(SWEEP, split(1 / 30, 1 / 29, 3e-12))
    backward = transfer_figures(SWEEP[::-1], split(1 / 30, 1 / 29, 3e-12)[::-1])
    assert forward == pytest.approx(backward)


def test_missing_sweep_point_raises():
    with pytest.raises(MeasurementError, match="not on the sweep"):
        transfer_figures(SWEEP[:-1], SWEEP[:-1] / 30)


def test_nan_sweep_point_raises():
    sweep = SWEEP.copy()
    sweep[3] = np.nan
    with pytest.raises(MeasurementError):
        transfer_figures(sweep, SWEEP / 30)


@pytest.mark.parametrize("slope", [1.7e-21, -8.8e-22])
def test_rounding_slope_of_a_flat_line_is_no_attenuation(slope):
    with pytest.raises(MeasurementError, match="not positive"):
        attenuation_db(slope)
