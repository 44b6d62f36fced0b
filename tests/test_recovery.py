import math
import pathlib

import numpy as np
import pytest

from divimo import MeasurementError, bench, recovery

CASES = pathlib.Path(__file__).resolve().parent / "cases"

NORMAL = 100e-9
OVERLOAD = 3e-6
EDGE = 1e-6
VDD = 3.3
OFFSET = 20e-12

# event times in seconds, laid out as in the recovery testbench
DIP = (0.2e-3, 0.222e-3)
SOURCE = (1.222e-3, 2.224e-3)
SINK_STEP = 4.224e-3
SINK = (5.225e-3, 6.227e-3)
STOP = 8.227e-3


def settled(current):
    return current / 30 + OFFSET


def after(time, end, start_value, final, tau):
    """Exponential return from start_value to final from time end on."""
    return final + (start_value - final) * np.exp(-np.clip(time - end, 0, None) / tau)


def expected_us(start_value, final, tau):
    return tau * math.log(abs(start_value - final) / (0.01 * abs(final))) * 1e6


def table(source_tau=100e-6, sink_tau=50e-6, dip_tau=30e-6, bias_after=250e-9,
          sink_after=None, stop=STOP):
    corners = [0, DIP[0], DIP[1], SOURCE[0], SOURCE[0] + EDGE, SOURCE[1] - EDGE, SOURCE[1],
               SINK_STEP, SINK_STEP + EDGE, SINK[0], SINK[0] + EDGE, SINK[1] - EDGE, SINK[1], stop]
    time = np.unique(np.round(np.concatenate([np.arange(0, stop, 2e-6), corners]), 12))
    time = time[time <= stop]

    current = np.interp(time, [0, SOURCE[0], SOURCE[0] + EDGE, SOURCE[1] - EDGE, SOURCE[1],
                               SINK_STEP, SINK_STEP + EDGE, SINK[0], SINK[0] + EDGE,
                               SINK[1] - EDGE, SINK[1], stop],
                        [NORMAL, NORMAL, OVERLOAD, OVERLOAD, NORMAL, NORMAL, -NORMAL, -NORMAL,
                         -OVERLOAD, -OVERLOAD, -NORMAL, -NORMAL])
    supply = np.interp(time, [0, DIP[0], DIP[0] + EDGE, DIP[1] - EDGE, DIP[1], stop],
                       [VDD, VDD, 2.5, 2.5, VDD, VDD])

    output = settled(NORMAL) * np.ones(time.size)
    output = np.where(time >= DIP[1], after(time, DIP[1], 0.0, settled(NORMAL), dip_tau), output)
    output = np.where((time > DIP[0]) & (time < DIP[1]), 0.0, output)
    output = np.where(time >= SOURCE[1], after(time, SOURCE[1], 56e-9, settled(NORMAL), source_tau), output)
    output = np.where((time > SOURCE[0]) & (time < SOURCE[1]), 56e-9, output)

    sink_final = settled(-NORMAL) if sink_after is None else sink_after
    step = after(time, SINK_STEP, settled(NORMAL), settled(-NORMAL), 10e-6)
    output = np.where(time >= SINK_STEP, step, output)
    output = np.where(time >= SINK[1], after(time, SINK[1], -39e-9, sink_final, sink_tau), output)
    output = np.where((time > SINK[0]) & (time < SINK[1]), -39e-9, output)

    bias = np.where(time < DIP[1], 250e-9, bias_after)
    return {"time": time, "iin": current, "iout": output, "ibias": bias, "vsupply": supply}


def write(path, data):
    names = ["time", "iin", "iout", "ibias", "vsupply"]
    rows = np.column_stack([data[name] for name in names])
    lines = [" " + " ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (path / "recovery.dat").write_text("\n".join(lines) + "\n")


def test_known_recovery_times(tmp_path):
    write(tmp_path, table())
    figures = bench.BENCHES["recovery"](str(tmp_path))
    assert figures["overload_source_recovery_us"] == pytest.approx(
        expected_us(56e-9, settled(NORMAL), 100e-6), rel=0.01)
    assert figures["overload_sink_recovery_us"] == pytest.approx(
        expected_us(-39e-9, settled(-NORMAL), 50e-6), rel=0.01)
    assert figures["supply_dip_recovery_us"] == pytest.approx(
        expected_us(0.0, settled(NORMAL), 30e-6), rel=0.01)
    assert figures["overload_source_before_na"] == pytest.approx(3.35333, rel=1e-4)
    assert figures["overload_sink_after_na"] == pytest.approx(-3.31333, rel=1e-4)
    assert figures["supply_dip_bias_ratio"] == pytest.approx(1.0)
    assert figures["ibias_na"] == pytest.approx(250)


def test_each_sign_keeps_its_own_time():
    slow_source = recovery.recovery_figures(table(source_tau=150e-6, sink_tau=50e-6))
    slow_sink = recovery.recovery_figures(table(source_tau=50e-6, sink_tau=150e-6))
    assert slow_source["overload_source_recovery_us"] == pytest.approx(
        expected_us(56e-9, settled(NORMAL), 150e-6), rel=0.01)
    assert slow_source["overload_sink_recovery_us"] == pytest.approx(
        expected_us(-39e-9, settled(-NORMAL), 50e-6), rel=0.01)
    assert slow_sink["overload_source_recovery_us"] == pytest.approx(
        expected_us(56e-9, settled(NORMAL), 50e-6), rel=0.01)
    assert slow_sink["overload_sink_recovery_us"] == pytest.approx(
        expected_us(-39e-9, settled(-NORMAL), 150e-6), rel=0.01)


def test_recovery_time_of_a_ramp():
    # enters the 1 % band of 1.0 at exactly 9.5 us
    time = np.linspace(0, 100e-6, 101)
    current = 1.0 + np.clip(0.2 - 0.02 * time * 1e6, 0, None)
    assert recovery.recovery_time(time, current, 1.0) * 1e6 == pytest.approx(9.5, abs=1e-9)


def test_window_too_short_fails():
    # a 230 us time constant settles about 1.7 ms into the 2 ms source window
    with pytest.raises(MeasurementError, match="too short"):
        recovery.recovery_figures(table(source_tau=230e-6))


def test_slow_tail_inside_last_quarter_fails():
    time = np.linspace(0, 1e-3, 501)
    current = 1.0 + 0.02 * (time < 0.8e-3)
    with pytest.raises(MeasurementError, match="too short"):
        recovery.recovery_time(time, current, 1.0)


def test_output_outside_at_the_end_fails():
    time = np.linspace(0, 1e-3, 501)
    current = 1.0 + 0.02 * (time > 0.99e-3)
    with pytest.raises(MeasurementError, match="outside"):
        recovery.recovery_time(time, current, 1.0)


def test_output_that_settles_elsewhere_fails():
    with pytest.raises(MeasurementError, match="settles at"):
        recovery.recovery_figures(table(sink_after=-3.0e-9))


def test_bias_that_does_not_return_fails():
    with pytest.raises(MeasurementError, match="reference current"):
        recovery.recovery_figures(table(bias_after=225e-9))


def test_dead_bias_fails():
    data = table()
    data["ibias"] = np.full(data["time"].size, 50e-9)
    with pytest.raises(MeasurementError, match="dead"):
        recovery.recovery_figures(data)


def test_missing_overload_fails():
    data = table()
    data["iin"] = np.clip(data["iin"], -10e-6, 200e-9)
    with pytest.raises(MeasurementError, match="one overload source"):
        recovery.recovery_figures(data)


@pytest.mark.parametrize("name", ["recovery_garbled.dat", "recovery_cut.dat", "recovery_no_supply.dat"])
def test_garbled_table_fails(tmp_path, name):
    (tmp_path / "recovery.dat").write_text((CASES / name).read_text())
    with pytest.raises(MeasurementError):
        bench.BENCHES["recovery"](str(tmp_path))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        bench.BENCHES["recovery"](str(tmp_path))
