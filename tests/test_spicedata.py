import pathlib

import numpy as np
import pytest

from divimo import MeasurementError, read_table, transfer_figures

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_dc_sweep_exact():
    table = read_table(CASES / "dc_sweep.txt", ["i-sweep", "V(B)", "i(v1)"], rows=5)
    assert list(table) == ["i-sweep", "V(B)", "i(v1)"]
    np.testing.assert_array_equal(table["i-sweep"], [-1e-7, -5e-8, 0.0, 5e-8, 1e-7])
    np.testing.assert_array_equal(table["V(B)"], [-2e-4, -1e-4, 0.0, 1e-4, 2e-4])
    np.testing.assert_array_equal(table["i(v1)"], [-1e-7, -5e-8, 0.0, 5e-8, 1e-7])


def test_op_point_exact():
    table = read_table(CASES / "op_point.txt", ["v(c)", "i(v2)"], rows=1)
    np.testing.assert_array_equal(table["v(c)"], [1.5])
    np.testing.assert_array_equal(table["i(v2)"], [-1.5e-4])


def test_divider_sweep_end_to_end():
    table = read_table(CASES / "divider_sweep.txt", ["i-sweep", "i(vout)"], rows=25)
    assert table["i-sweep"][12] == 6.6174449e-24
    assert table["i(vout)"][1] == -9.16666667e-09
    figures = transfer_figures(table["i-sweep"], table["i(vout)"])
    assert figures["attenuation_source_db"] == pytest.approx(20 * np.log10(30), abs=1e-6)
    assert figures["attenuation_sink_db"] == pytest.approx(20 * np.log10(30), abs=1e-6)
    assert figures["nonlinearity_source_pct"] < 1e-6
    assert figures["least_output_pa"] == pytest.approx(833.333333, abs=1e-6)


@pytest.mark.parametrize("name, reason", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("dc_sweep_header_only.txt", "no data rows"),
    ("dc_sweep_truncated.txt", "truncated"),
    ("dc_sweep_cut.txt", "truncated"),
    ("dc_sweep_ragged.txt", r":4: 2 values, header has 3"),
    ("dc_sweep_short_rows.txt", r":2: 2 values, header has 3"),
    ("dc_sweep_no_column.txt", r"vector i\(v1\) not in header"),
    ("dc_sweep_token.txt", "non-numeric token '-1.0000000Oe-04'"),
    ("dc_sweep_nan.txt", "value nan is not finite"),
    ("dc_sweep_inf.txt", "value inf is not finite"),
])
def test_bad_file_raises(name, reason):
    with pytest.raises(MeasurementError, match=reason):
        read_table(CASES / name, ["i-sweep", "v(b)", "i(v1)"])


def test_overflow_raises(tmp_path):
    path = tmp_path / "overflow.txt"
    path.write_text(" i-sweep v(b)\n 1.0e-07 1.0e+999\n")
    with pytest.raises(MeasurementError, match="overflows"):
        read_table(path, ["v(b)"])


def test_unknown_vector_raises():
    with pytest.raises(MeasurementError, match="not in header"):
        read_table(CASES / "dc_sweep.txt", ["i(v2)"])


@pytest.mark.parametrize("rows", [4, 6, 1])
def test_wrong_row_count_raises(rows):
    with pytest.raises(MeasurementError, match="5 rows, expected"):
        read_table(CASES / "dc_sweep.txt", ["v(b)"], rows=rows)


def test_error_is_value_error():
    assert issubclass(MeasurementError, ValueError)


def test_frequency_sweep_keeps_a_good_sweep():
    from divimo.spicedata import frequency_sweep
    frequency, values = frequency_sweep([1, 10, 100], [1 + 1j, 2, 3], 3, complex)
    assert frequency.dtype == float and values.dtype == complex
    assert values[0] == 1 + 1j


@pytest.mark.parametrize("frequency, values, reason", [
    ([1, 10], [1, 2], "3 points or more"),
    ([1, 10, 100], [1, 2], "equal 1-D arrays"),
    ([1, 10, 100], [1, float("inf"), 3], "NaN or infinity"),
    ([1, 100, 10], [1, 2, 3], "does not rise"),
    ([1, 1, 10], [1, 2, 3], "does not rise"),
])
def test_frequency_sweep_refuses_a_bad_sweep(frequency, values, reason):
    from divimo.spicedata import frequency_sweep
    with pytest.raises(MeasurementError, match=reason):
        frequency_sweep(frequency, values, 3)
