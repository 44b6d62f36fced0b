import math

from .errors import MeasurementError


def check_alive(name, measured, expected):
    """Raise when measured is below half of the expected value for the corner, or is NaN."""
    if not (math.isfinite(expected) and expected > 0):
        raise MeasurementError(f"{name}: expected value {expected} must be positive and finite")
    if not measured >= expected / 2:
        raise MeasurementError(
            f"{name}: measured {measured:g} is below half of the expected {expected:g}, circuit is dead")
