import math

import numpy as np

from .errors import MeasurementError

STEP = 25e-9
FULL_SCALE = 300e-9
SOURCE_INPUTS = STEP * np.arange(13)
SINK_INPUTS = -SOURCE_INPUTS

# sweep values from ngspice carry rounding of order 1e-23 A
MATCH_TOLERANCE = 1e-12

# a flat transfer fits a slope of either sign near 1e-21, depending on the BLAS kernel,
# so anything below 1e-5 (100 dB) counts as no transfer at all
MIN_SLOPE = 1e-5


def fit_line(i_in, i_out):
    """Least-squares line through the points, returned as (slope, intercept)."""
    i_in = np.asarray(i_in, dtype=float)
    i_out = np.asarray(i_out, dtype=float)
    if i_in.shape != i_out.shape or i_in.ndim != 1 or i_in.size < 2:
        raise MeasurementError("transfer needs two equal 1-d arrays of at least two points")
    if not (np.all(np.isfinite(i_in)) and np.all(np.isfinite(i_out))):
        raise MeasurementError("transfer contains NaN or infinity")
    slope, intercept = np.polyfit(i_in, i_out, 1)
    return float(slope), float(intercept)


def attenuation_db(slope):
    if not slope > MIN_SLOPE:
        raise MeasurementError(f"slope {slope:g} is not positive above {MIN_SLOPE:g}, no attenuation")
    return 20.0 * math.log10(1.0 / slope)


def nonlinearity_pct(i_in, i_out, full_scale=FULL_SCALE):
    slope, intercept = fit_line(i_in, i_out)
    if not slope > MIN_SLOPE:
        raise MeasurementError(f"slope {slope:g} is not positive above {MIN_SLOPE:g}, no nonlinearity")
    residual = np.asarray(i_out, dtype=float) - (slope * np.asarray(i_in, dtype=float) + intercept)
    return float(np.max(np.abs(residual))) / (slope * full_scale) * 100.0


def output_at(i_in, i_out, point):
    """Output current at the sweep point nearest to point, which must be on the sweep."""
    i_in = np.asarray(i_in, dtype=float)
    index = int(np.argmin(np.abs(i_in - point)))
    if not abs(i_in[index] - point) <= MATCH_TOLERANCE:
        raise MeasurementError(f"input {point:g} A is not on the sweep")
    return float(np.asarray(i_out, dtype=float)[index])


def direction(i_in, i_out, points):
    """The outputs at the given input points, in the order of points."""
    return np.array([output_at(i_in, i_out, point) for point in points])


def least_output_pa(out_plus25, out_minus25):
    return min(out_plus25, -out_minus25) * 1e12


def transfer_figures(i_in, i_out):
    """Linearity figures from a DC sweep that covers -300 nA to +300 nA in 25 nA steps."""
    source = direction(i_in, i_out, SOURCE_INPUTS)
    sink = direction(i_in, i_out, SINK_INPUTS)

    source_slope, _ = fit_line(SOURCE_INPUTS, source)
    sink_slope, _ = fit_line(SINK_INPUTS, sink)
    source_db = attenuation_db(source_slope)
    sink_db = attenuation_db(sink_slope)

    plus25 = output_at(i_in, i_out, STEP)
    minus25 = output_at(i_in, i_out, -STEP)

    return {
        "slope_source": source_slope,
        "slope_sink": sink_slope,
        "attenuation_source_db": source_db,
        "attenuation_sink_db": sink_db,
        "attenuation_difference_db": abs(source_db - sink_db),
        "nonlinearity_source_pct": nonlinearity_pct(SOURCE_INPUTS, source),
        "nonlinearity_sink_pct": nonlinearity_pct(SINK_INPUTS, sink),
        "output_plus25_pa": plus25 * 1e12,
        "output_minus25_pa": minus25 * 1e12,
        "least_output_pa": least_output_pa(plus25, minus25),
    }
