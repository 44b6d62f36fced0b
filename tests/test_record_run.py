import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("record_run", ROOT / "tools" / "record_run.py")
record_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record_run)


def test_pins_with_their_layer_and_edge():
    rows = record_run.pin_rows(*record_run.read_lef_pins(CASES / "macro_pins.lef"))
    assert rows == [
        ("vss", "inout", "ground", "Metal1", "ring", "50.00", "1.00"),
        ("trim0", "input", "signal", "Metal3", "left", "1.00", "8.70"),
        ("out", "output", "analog", "Metal4", "top", "60.50", "49.00"),
    ]


@pytest.mark.parametrize("case", ["macro_pins_inside.lef", "macro_pins_garbled.lef", "nokit.lef"])
def test_pin_off_the_edge_or_garbled_fails(case):
    with pytest.raises(SystemExit):
        record_run.pin_rows(*record_run.read_lef_pins(CASES / case))
