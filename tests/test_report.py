import io

import numpy as np
import pytest

from divimo import MeasurementError, format_figure, print_figures


@pytest.mark.parametrize("value", [833.3333333, -1.23456789e-12, 29.542425094, 0.1, 12345678.9, -0.0031234567])
def test_five_significant_digits(value):
    name, equals, text = format_figure("least_output_pa", value).split(" ")
    assert (name, equals) == ("least_output_pa", "=")
    assert float(text) == pytest.approx(value, rel=1e-5, abs=0)


def test_integer_figure():
    assert format_figure("monotonic", 1) == "monotonic = 1"
    assert format_figure("trim_code", np.int64(-7)) == "trim_code = -7"


def test_print_figures():
    stream = io.StringIO()
    print_figures({"monotonic": 0, "span_na": 18.6}, stream)
    assert stream.getvalue() == "monotonic = 0\nspan_na = 18.6000\n"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -np.inf])
def test_not_finite_raises(value):
    stream = io.StringIO()
    with pytest.raises(MeasurementError):
        print_figures({"monotonic": 1, "span_na": value}, stream)
    assert stream.getvalue() == ""


def test_bad_name_raises():
    with pytest.raises(MeasurementError):
        format_figure("span na", 1.0)
