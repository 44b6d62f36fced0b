import pytest

from divimo import MeasurementError
from divimo.resolve import off_running_bias


@pytest.mark.parametrize("ibias, stray", [
    ([250e-9, 250e-9, 262.5e-9, 250e-9, 240e-9], [2, 4]),
    ([240e-9, 250e-9, 250e-9, 262.5e-9, 250e-9], [0, 3]),
    ([250e-9, 251e-9, 249e-9, 250e-9, 250e-9], []),
])
def test_points_off_the_running_bias_above_and_below(ibias, stray):
    assert off_running_bias(ibias) == stray


def test_no_running_bias_fails():
    with pytest.raises(MeasurementError):
        off_running_bias([0.0, 0.0, 0.0])
