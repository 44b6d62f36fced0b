import os

import numpy as np

from .corners import expected
from .errors import MeasurementError
from .guard import check_alive
from .spicedata import read_table
from .transfer import FULL_SCALE

BAND = 0.01
BIAS_BAND = 0.01

# share of a hold whose mean is its settled value, and share at its end that must lie
# inside the band, or the hold is too short to tell a slow tail from a settled output
TAIL = 0.1
HOLD = 0.25

# the stimulus is written from ideal sources, so a hold repeats its value to rounding
CURRENT_TOLERANCE = 1e-12
VOLTAGE_TOLERANCE = 1e-6


def mean_over_time(time, value):
    if time.size < 2 or not time[-1] > time[0]:
        raise MeasurementError("averaging window holds fewer than two points")
    area = np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2
    return float(area / (time[-1] - time[0]))


def tail_mean(time, value, fraction=TAIL):
    """Time-weighted mean of value over the last fraction of the span of time."""
    start = time[-1] - fraction * (time[-1] - time[0])
    window = time >= start
    if np.count_nonzero(window) < 3:
        raise MeasurementError(
            f"too few points to settle {time[0]:g} s to {time[-1]:g} s")
    return mean_over_time(time[window], value[window])


def holds(current, supply):
    """Runs of samples over which the stimulus keeps one value, as (first, last) index pairs.

    Samples on an edge belong to no run.
    """
    steady = ((np.abs(np.diff(current)) <= CURRENT_TOLERANCE)
              & (np.abs(np.diff(supply)) <= VOLTAGE_TOLERANCE))
    runs = []
    first = None
    for index, flag in enumerate(steady):
        if flag and first is None:
            first = index
        elif not flag and first is not None:
            runs.append((first, index))
            first = None
    if first is not None:
        runs.append((first, steady.size))
    return runs


def recovery_time(time, current, settled, band=BAND, hold=HOLD):
    """Time from time[0] until current stays within band of settled, interpolated at the crossing."""
    if not abs(settled) > 0:
        raise MeasurementError("settled output is zero, no band to recover into")
    excess = np.abs(current - settled) - band * abs(settled)
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasurementError("output is outside its band at the end of the window")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    if crossing > time[-1] - hold * (time[-1] - time[0]):
        raise MeasurementError(
            f"output settles {(crossing - time[0]) * 1e6:g} us into a window of "
            f"{(time[-1] - time[0]) * 1e6:g} us, too short to decide")
    return float(crossing - time[0])


def settled_output(normal, output):
    """Check that an output settled for a normal input is attenuated and not dead."""
    check_alive("slope", output / normal, expected("slope"))
    return output


def event_figures(table, runs, position, name):
    """Settled outputs around the hold at runs[position] and the recovery after it."""
    label = name.replace("_", " ")
    if position == 0 or position == len(runs) - 1:
        raise MeasurementError(f"{label} lies at an end of the run, with no hold on one side")
    time, current, output = table["time"], table["iin"], table["iout"]
    before = slice(runs[position - 1][0], runs[position - 1][1] + 1)
    after = slice(runs[position + 1][0], runs[position + 1][1] + 1)
    normal = current[before.start]
    if abs(current[after.start] - normal) > CURRENT_TOLERANCE:
        raise MeasurementError(f"input after the {label} differs from the input before it")
    if not 0 < abs(normal) <= FULL_SCALE:
        raise MeasurementError(f"input {normal:g} A around the {label} is not a normal input")

    settled_before = settled_output(normal, tail_mean(time[before], output[before]))
    settled_after = settled_output(normal, tail_mean(time[after], output[after]))
    if abs(settled_after - settled_before) > BAND * abs(settled_before):
        raise MeasurementError(
            f"output settles at {settled_after:g} A after the {label} and {settled_before:g} A before it")
    figures = {
        f"{name}_recovery_us": recovery_time(time[after], output[after], settled_after) * 1e6,
        f"{name}_before_na": settled_before * 1e9,
        f"{name}_after_na": settled_after * 1e9,
    }
    return figures, before, after


def single(positions, name):
    if len(positions) != 1:
        raise MeasurementError(f"expected one {name.replace('_', ' ')}, found {len(positions)}")
    return positions[0]


def recovery_figures(table):
    time = table["time"]
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise MeasurementError("time does not increase")
    current, supply, bias = table["iin"], table["vsupply"], table["ibias"]
    runs = holds(current, supply)
    nominal = supply[0]

    sources, sinks, dips = [], [], []
    for position, (first, _) in enumerate(runs):
        dipped = abs(supply[first] - nominal) > VOLTAGE_TOLERANCE
        if dipped and supply[first] > nominal:
            raise MeasurementError(f"supply rises to {supply[first]:g} V, above {nominal:g} V")
        if dipped and abs(current[first]) > FULL_SCALE:
            raise MeasurementError("overload and supply dip overlap")
        if dipped:
            dips.append(position)
        elif current[first] > FULL_SCALE:
            sources.append(position)
        elif current[first] < -FULL_SCALE:
            sinks.append(position)

    figures = {}
    for name, positions in (("overload_source", sources), ("overload_sink", sinks)):
        found, _, _ = event_figures(table, runs, single(positions, name), name)
        figures.update(found)

    found, before, after = event_figures(table, runs, single(dips, "supply_dip"), "supply_dip")
    figures.update(found)
    bias_before = tail_mean(time[before], bias[before])
    check_alive("ibias_na", bias_before * 1e9, expected("ibias_na"))
    bias_after = tail_mean(time[after], bias[after])
    ratio = bias_after / bias_before
    if not abs(ratio - 1) <= BIAS_BAND:
        raise MeasurementError(
            f"reference current returns to {bias_after * 1e9:g} nA after the supply dip, "
            f"{bias_before * 1e9:g} nA before it")
    figures["supply_dip_bias_ratio"] = ratio
    figures["ibias_na"] = bias_before * 1e9
    return figures


def recovery(path):
    table = read_table(os.path.join(path, "recovery.dat"), ["time", "iin", "iout", "ibias", "vsupply"])
    return recovery_figures(table)
