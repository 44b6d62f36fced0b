import os

from .errors import MeasurementError

# schematic values at each corner, from the bias and trim DAC block benches
EXPECTED = {
    "typical": {"ibias_na": 250.0, "slope": 1 / 30, "span_na": 75.0},
    "slow_cold": {"ibias_na": 208.0, "slope": 1 / 30, "span_na": 70.0},
    "fast_hot": {"ibias_na": 317.0, "slope": 1 / 30, "span_na": 83.0},
}


def expected(name):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in EXPECTED:
        raise MeasurementError(f"no expected values for corner {corner!r}")
    return EXPECTED[corner][name]
