import pytest

from divimo import MeasurementError
from divimo.breakdown import group_netlist, switch_off
from divimo.netlist import check_single_definitions, definitions

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "netlists"


def test_single_definitions_pass():
    assert check_single_definitions(CASES / "top_single.sp") == ["core", "stage"]


def test_second_definition_through_nested_include_fails():
    names = [name for name, _ in definitions(CASES / "top_twice.sp")]
    assert names.count("core") == 2
    with pytest.raises(MeasurementError, match="core is defined twice"):
        check_single_definitions(CASES / "top_twice.sp")


def test_missing_include_fails():
    with pytest.raises(MeasurementError, match="no such netlist"):
        check_single_definitions(CASES / "top_missing.sp")


def test_switch_off_marks_only_devices_outside_the_group():
    text = ("xa d g s b sg13_hv_nmos w=1u l=1u ; unit\n"
            "xb d g s b sg13_hv_pmos w=1u l=1u\n"
            "xr a b vss rppd w=1u l=10u\n"
            "xc a b stage\n")
    lines = switch_off(text, {"xb"}).splitlines()
    assert lines[0] == "xa d g s b sg13_hv_nmos w=1u l=1u mm_ok=0 ; unit"
    assert lines[1] == "xb d g s b sg13_hv_pmos w=1u l=1u"
    assert lines[2].endswith("mm_ok=0")
    assert lines[3] == "xc a b stage"
    assert switch_off(text, None) == text


def test_group_netlist_keeps_mismatch_on_the_group_alone():
    netlist = group_netlist("class_a")
    kept = [line.split()[0] for line in netlist.splitlines()
            if "sg13_hv_" in line and "mm_ok=0" not in line and line.startswith("x")]
    assert sorted(kept) == ["xdaa", "xdab", "xmaa", "xmab", "xmn"]
    with pytest.raises(MeasurementError):
        group_netlist("nokit_group")


def test_post_checks_the_run_folder(tmp_path, monkeypatch):
    from divimo import netlist
    (tmp_path / "run.sp").write_text((CASES / "top_twice.sp").read_text().replace(
        "cells_single.spice", str(CASES / "cells_single.spice")).replace(
        "level_above.spice", str(CASES / "level_above.spice")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="twice"):
        netlist.main()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(MeasurementError):
        netlist.main()
