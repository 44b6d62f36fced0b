import os
import sys

import numpy as np

from . import codesweep
from .corners import expected
from .dac import CODES, cover_margin_pa, dac_figures
from .deck import command_inputs, run_bench, top_cell
from .errors import MeasurementError
from .guard import check_alive
from .recovery import mean_over_time, recovery, recovery_time
from .report import print_figures
from .resolve import merge_solved_again, solve_again
from .spicedata import read_table
from .transfer import STEP, direction, fit_line, transfer_figures

NOMINAL_DB = 20 * np.log10(30)


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return path


def alive_bias(ibias):
    ibias_na = float(np.min(ibias)) * 1e9
    check_alive("ibias_na", ibias_na, expected("ibias_na"))
    return ibias_na


def input_figures(i_in, v_in, v_ctrl):
    """Input pin voltage at zero input, the input resistance from the points at -25, 0 and +25 nA,
    the pin's offset from vctrl at zero input, and its largest move from that offset over the sweep."""
    points = STEP * np.arange(-1, 2)
    voltages = direction(i_in, v_in, points)
    slope, _ = fit_line(points, voltages)
    error = np.asarray(v_in) - np.asarray(v_ctrl)
    offset = direction(i_in, error, [0.0])[0]
    return {"vin_v": float(voltages[1]), "rin_kohm": slope / 1e3, "input_offset_mv": offset * 1e3,
            "input_shift_mv": float(np.max(np.abs(error - offset))) * 1e3}


def linearity(path):
    table = read_table(os.path.join(path, "linearity.dat"), ["i-sweep", "iout", "ibias", "vin", "vctrl"], rows=25)
    ibias_na = alive_bias(table["ibias"])
    figures = transfer_figures(table["i-sweep"], table["iout"])
    check_alive("slope", min(figures["slope_source"], figures["slope_sink"]), expected("slope"))
    del figures["least_output_pa"]
    figures["ibias_na"] = ibias_na
    figures.update(input_figures(table["i-sweep"], table["vin"], table["vctrl"]))
    return figures


def dac(path):
    codes, iout, ibias = codesweep.read(path, "dac_codes", CODES)
    iout, ibias, solved_again = merge_solved_again(path, "dac_codes", codes, iout, ibias)
    sweep = read_table(os.path.join(path, "dac_slope.dat"), ["i-sweep", "iout", "ibias"], rows=25)
    ibias_na = alive_bias(np.concatenate([ibias, sweep["ibias"]]))
    transfer = transfer_figures(sweep["i-sweep"], sweep["iout"])
    slope = min(transfer["slope_source"], transfer["slope_sink"])
    check_alive("slope", slope, expected("slope"))
    figures = dac_figures(iout, slope)
    check_alive("span_na", figures["span_na"], expected("span_na"))
    figures["ibias_na"] = ibias_na
    figures["codes_solved_again"] = solved_again
    figures["offset_untrimmed_na"] = figures["offset_untrimmed_pa"] / 1e3 / slope
    return figures


ENDS = (-31, 31)


def dac_ends(path):
    """Range of the DAC beyond the untrimmed offset, from codes -31 and +31 alone."""
    table = read_table(os.path.join(path, "dac_ends.dat"), ["code", "iout", "ibias"], rows=len(ENDS))
    if not np.allclose(table["code"], ENDS, atol=1e-6):
        raise MeasurementError("dac_ends.dat does not hold codes -31 and +31")
    (low, high), ibias, solved_again = merge_solved_again(path, "dac_ends", table["code"], table["iout"],
                                                         table["ibias"])
    ibias_na = alive_bias(ibias)
    check_alive("span_na", (high - low) * 30e9, expected("span_na"))
    return {"cover_margin_pa": cover_margin_pa(low, high), "ibias_na": ibias_na,
            "codes_solved_again": solved_again}


DRIFT_TEMPS = (0, 27, 70)


def dac_drift(path):
    """DAC span at 0 and 70 C against its 27 C value, the largest of the two in percent."""
    spans = {}
    for temp in DRIFT_TEMPS:
        table = read_table(os.path.join(path, f"dac_drift_{temp}.dat"), ["code", "iout", "ibias"], rows=2)
        if not np.allclose(table["code"], ENDS, atol=1e-6):
            raise MeasurementError(f"dac_drift_{temp}.dat does not hold codes -31 and +31")
        alive_bias(table["ibias"])
        spans[temp] = table["iout"][1] - table["iout"][0]
        check_alive("span_na", spans[temp] * 30e9, expected("span_na"))
    drift = {temp: abs(spans[temp] / spans[27] - 1) * 100 for temp in (0, 70)}
    return {"dac_span_room_pa": spans[27] * 1e12, "drift_cold": drift[0], "drift_hot": drift[70],
            "dac_span_drift_pct": max(drift.values())}


def settle_time(time, current, start, band=0.02):
    """Time after start at which current last leaves a band around its final value, floored at 0."""
    final = current[-1]
    outside = np.nonzero(np.abs(current - final) > band * abs(final))[0]
    if final <= 0:
        raise MeasurementError("reference current is zero at the end of the run")
    if outside.size == 0:
        return 0.0
    return max(0.0, time[min(outside[-1] + 1, time.size - 1)] - start)


INPUT_BAND = 10e-3


def input_settle(time, error, start):
    """Time after start until the input pin stays within INPUT_BAND of vctrl, or None when it ends outside.

    The open-loop input sits a diode below vdd and never comes near vctrl, so it has no such time.
    """
    after = time >= start
    if abs(error[-1]) > INPUT_BAND:
        return None
    # distance outside the band, offset so that recovery_time's band around INPUT_BAND is the band itself
    return recovery_time(time[after], np.abs(error[after]) + INPUT_BAND, INPUT_BAND, band=1.0)


def startup(path):
    table = read_table(os.path.join(path, "startup.dat"), ["time", "ibias_ramp", "isupply", "ramp_us", "input_error"])
    running = read_table(os.path.join(path, "startup_on.dat"), ["ibias_on"], rows=1)
    ramp_us = float(table["ramp_us"][0])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time = table["time"]
    ramp_end = ramp_us * 1e-6
    if time[-1] < ramp_end + 400e-6:
        raise MeasurementError("transient ends too soon after the ramp")

    ramped, on_state = table["ibias_ramp"], float(running["ibias_on"][0])
    check_alive("ibias_na", on_state * 1e9, expected("ibias_na"))
    figures = {
        "bias_ratio": ramped[-1] / on_state,
        "settle_us": settle_time(time, ramped, ramp_end) * 1e6,
        "ibias_na": ramped[-1] * 1e9,
    }
    settle = input_settle(time, table["input_error"], ramp_end)
    if settle is not None:
        figures["input_settle_us"] = settle * 1e6

    # power is only meaningful once the ramped copy runs, so a dead start prints none
    if ramped[-1] * 1e9 >= expected("ibias_na") / 2:
        window = time >= time[-1] - 100e-6
        figures["power_uw"] = vdd * mean_over_time(time[window], table["isupply"][window]) * 1e6
    return figures


def settled(time, current, start, stop):
    window = (time >= stop - 0.1 * (stop - start)) & (time < stop)
    if np.count_nonzero(window) < 3:
        raise MeasurementError(f"too few points to settle {start:g} s to {stop:g} s")
    return mean_over_time(time[window], current[window])


POWERUP_WINDOW = 0.5e-3

# the charge that the 50 pA offset limit gives over a 20 ms integration of the readout
POWERUP_RESIDUE = 50e-12 * 20e-3


def ramp_end(time, supply):
    """First time at which the supply is within 0.1 % of its final value."""
    reached = np.nonzero(supply >= 0.999 * supply[-1])[0]
    if supply[-1] <= 0 or reached.size == 0:
        raise MeasurementError("the supply never comes up")
    return time[reached[0]]


def powerup(time, current, supply, zero, stop):
    """Charge that out carries in the first 0.5 ms after the supply ramp, and the time after the ramp
    from which the rest of the power-up transient adds less than POWERUP_RESIDUE to an integration."""
    start = ramp_end(time, supply)
    if stop < start + POWERUP_WINDOW:
        raise MeasurementError("the zero step ends within the power-up window")
    inside = (time >= start) & (time <= stop)
    moment, excess = time[inside], current[inside] - zero
    if moment.size < 3:
        raise MeasurementError("too few points after the supply ramp")

    # remaining charge from each point to the end of the zero step
    pieces = (excess[1:] + excess[:-1]) * np.diff(moment) / 2
    remaining = np.concatenate([np.cumsum(pieces[::-1])[::-1], [0.0]])
    late = np.nonzero(np.abs(remaining) >= POWERUP_RESIDUE)[0]
    ready = moment[late[-1] + 1] - start if late.size else 0.0

    window = moment <= start + POWERUP_WINDOW
    charge = np.sum(((current[inside][1:] + current[inside][:-1]) * np.diff(moment) / 2)[window[1:]])
    return {"powerup_charge_pc": abs(charge) * 1e12, "powerup_ready_us": ready * 1e6}


# edges of the zero, +300 nA and -300 nA steps, as in benches/function.sp; the closed loop
# settles in milliseconds, so every step lasts 10 ms and the zero step also holds the power-up
EDGES = (15e-3, 25e-3, 35e-3)
SETTLE_BAND = 0.01


def step_settling(time, current, edge, stop, before, after):
    """Time after edge until current stays within SETTLE_BAND of the step from before to after."""
    window = (time >= edge) & (time < stop)
    step = after - before
    if not abs(step) > 0:
        raise MeasurementError(f"no output step at {edge * 1e3:g} ms")
    return recovery_time(time[window], current[window] - before, step, band=SETTLE_BAND)


def function(path, edges=EDGES):
    table = read_table(os.path.join(path, "function.dat"), ["time", "iout", "ibias", "vsupply"])
    time, current = table["time"], table["iout"]
    if time[-1] < edges[-1] * 0.999:
        raise MeasurementError("transient ends before the last step settles")
    alive_bias(table["ibias"][time > 0.5e-3])
    zero = settled(time, current, 0.5e-3, edges[0])
    high = settled(time, current, edges[0], edges[1])
    low = settled(time, current, edges[1], edges[2])
    source, sink = high - zero, zero - low
    errors = []
    for step in (source, sink):
        if not step > 0:
            raise MeasurementError(f"output step {step:g} A has the wrong sign, no attenuation")
        errors.append(abs(20 * np.log10(300e-9 / step) - NOMINAL_DB))

    # a reading taken before the step settles fails here rather than passing unsettled
    settling = [step_settling(time, current, edges[0], edges[1], zero, high),
                step_settling(time, current, edges[1], edges[2], high, low)]
    figures = {
        "attenuation_error_db": max(errors),
        "function_source_db": 20 * np.log10(300e-9 / source),
        "function_sink_db": 20 * np.log10(300e-9 / sink),
        "settle_us": max(settling) * 1e6,
    }
    figures.update(powerup(time, current, table["vsupply"], zero, edges[0]))
    return figures


# testbenches that solve their stray codes again themselves
CODE_SWEEPS = ("dac", "dac_ends")

BENCHES = {
    "linearity": linearity,
    "dac": dac,
    "dac_ends": dac_ends,
    "startup": startup,
    "function": function,
    "recovery": recovery,
    "dac_drift": dac_drift,
}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m divimo.bench {{{','.join(BENCHES)}}} [--top CELL]", file=sys.stderr)
        return 2
    try:
        top = top_cell(argv[2:])
        path, header = command_inputs()
        run_bench(path, argv[1], header, os.environ["SIGNOFF_NETLIST"], top,
                  again=argv[1] not in CODE_SWEEPS)
        if argv[1] == "dac":
            codes, _, ibias = codesweep.read(path, "dac_codes", CODES)
            solve_again(path, "dac_codes", header, os.environ["SIGNOFF_NETLIST"], top, codes, ibias)
        elif argv[1] == "dac_ends":
            table = read_table(os.path.join(path, "dac_ends.dat"), ["code", "ibias"], rows=len(ENDS))
            solve_again(path, "dac_ends", header, os.environ["SIGNOFF_NETLIST"], top, table["code"], table["ibias"])
        print_figures(BENCHES[argv[1]](path))
    except (MeasurementError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
