import pytest

from divimo import MeasurementError
from divimo.record import main, row_values, summary

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "values"


def test_summary_of_a_known_row():
    figures = summary(row_values(CASES / "dac_300.csv", "offset_untrimmed_sigma"))
    assert figures["count"] == 4
    assert figures["least"] == -4.0 and figures["greatest"] == 4.0
    assert figures["mean"] == pytest.approx(0.0)
    # sample sigma of 2, -2, 4, -4 is sqrt(40 / 3)
    assert figures["sigma"] == pytest.approx(3.6515, abs=1e-4)


def test_negative_count_and_order():
    figures = summary(row_values(CASES / "dac_300.csv", "dac_covers_offset"))
    assert figures["negative"] == 2
    assert figures["least"] == -40.0
    assert summary([5.0, -1.0])["least"] == summary([-1.0, 5.0])["least"] == -1.0


@pytest.mark.parametrize("case, row", [
    ("garbled.csv", "dac_covers_offset"),
    ("no_columns.csv", "dac_covers_offset"),
    ("dac_300.csv", "nokit_row"),
    ("missing.csv", "dac_covers_offset"),
])
def test_bad_input_fails(case, row):
    with pytest.raises(MeasurementError):
        row_values(CASES / case, row)


def test_command_line(capsys):
    assert main(["record", str(CASES / "dac_300.csv"), "dac_covers_offset"]) == 0
    assert "negative 2" in capsys.readouterr().out
    assert main(["record", str(CASES / "garbled.csv"), "dac_covers_offset"]) == 1
    assert main(["record"]) == 2
