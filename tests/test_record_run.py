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


def make_run(root, verdict="PASS"):
    """A small signoff run folder: one figure in one bench log and every curve file the record copies."""
    spec = root / "divimo" / "spec"
    (spec / "dac" / "typical").mkdir(parents=True)
    (spec / "dac" / "typical" / "command.log").write_text("step_max_na = 1.25\nnot a figure\n")
    for bench, name, runs in record_run.CURVES:
        for run in runs:
            (spec / bench / run).mkdir(parents=True, exist_ok=True)
            (spec / bench / run / name).write_text("x y\n")
    (spec / "values.csv").write_text("row,value\n")
    (root / "divimo" / "report.json").write_text('{"verdict": "%s"}' % verdict)
    drawn = root / "core"
    (drawn / "spec").mkdir(parents=True)
    (drawn / "report.json").write_text('{"figures": {"core.area_um2": 114623.2}}')
    (drawn / "spec" / "values.csv").write_text("row,value\ncore_row,2\n")
    return root / "divimo", drawn


def test_record_keeps_the_figures_beside_a_drawn_cell(tmp_path):
    source, drawn = make_run(tmp_path)
    target = tmp_path / "record"
    record_run.main(["record_run.py", str(source), str(target), str(drawn)])
    assert (target / "figures.csv").read_text().splitlines() == [
        "bench,run,figure,value", "dac,typical,step_max_na,1.25"]
    assert (target / "areas.csv").read_text().splitlines() == ["cell,area_um2", "core,114623.2"]
    assert (target / "values_core.csv").read_text() == "row,value\ncore_row,2\n"
    assert "Verdict of that run: PASS." in (target / "source.txt").read_text()


def test_record_of_figures_alone_needs_no_curves(tmp_path):
    source, _ = make_run(tmp_path)
    for bench, name, runs in record_run.CURVES:
        for run in runs:
            (source / "spec" / bench / run / name).unlink()
    target = tmp_path / "record"
    record_run.main(["record_run.py", str(source), str(target), "--no-curves"])
    assert (target / "figures.csv").read_text().splitlines()[1] == "dac,typical,step_max_na,1.25"
    assert not (target / "curves").exists()
    with pytest.raises(SystemExit):
        record_run.main(["record_run.py", str(source), str(tmp_path / "again")])


def test_record_without_a_report_fails(tmp_path):
    source, drawn = make_run(tmp_path)
    (source / "report.json").unlink()
    with pytest.raises(SystemExit):
        record_run.main(["record_run.py", str(source), str(tmp_path / "record"), str(drawn)])
