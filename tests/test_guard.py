import pytest

from divimo import MeasurementError, check_alive


@pytest.mark.parametrize("measured", [0.51e-6, 1e-6, 3e-6, 0.5e-6])
def test_alive_passes(measured):
    check_alive("bias_current", measured, 1e-6)


@pytest.mark.parametrize("measured", [0.49e-6, 0.0, -1e-6, float("nan")])
def test_dead_raises(measured):
    with pytest.raises(MeasurementError, match="bias_current"):
        check_alive("bias_current", measured, 1e-6)


def test_slope_and_span():
    check_alive("slope", 0.02, 1 / 30)
    with pytest.raises(MeasurementError):
        check_alive("slope", 0.016, 1 / 30)
    with pytest.raises(MeasurementError):
        check_alive("span_na", 0.0, 18.6)


@pytest.mark.parametrize("expected", [0.0, -1e-6, float("nan")])
def test_bad_expected_raises(expected):
    with pytest.raises(MeasurementError, match="expected"):
        check_alive("bias_current", 1e-6, expected)
