class MeasurementError(ValueError):
    """Raised for unusable simulator output and for figures that must not be printed."""
