from .errors import MeasurementError

# least values over every process, supply and temperature in the operating range (schematic:
# slow_cold for the unit current, the lowest dacref crossing for the span); each guard fails
# below half of them, so the same floor serves any corner of any name
EXPECTED = {"ibias_na": 208.0, "slope": 1 / 30, "span_na": 64.0}


def expected(name):
    if name not in EXPECTED:
        raise MeasurementError(f"no expected value for {name!r}")
    return EXPECTED[name]
