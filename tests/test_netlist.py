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


def test_bench_body_drops_title_end_and_fixture():
    from divimo.deck import bench_body
    body = bench_body("function")
    assert not body.lower().startswith("divimo")
    assert ".end\n" not in body and "fixture" not in body
    assert "ielectrode" in body
    with pytest.raises(MeasurementError, match="no bench deck"):
        bench_body("nokit")


@pytest.mark.parametrize("top, other", [("divimo", "divimo_cl"), ("divimo_cl", "divimo")])
def test_bench_body_keeps_the_restart_nodesets_of_its_top(top, other):
    from divimo.deck import bench_body, project_file
    body = bench_body("dac", top)
    assert f".include {project_file('benches/restart.spice')}\n" in body
    assert f".include {project_file(f'benches/restart_{top}.spice')}\n" in body
    assert f"restart_{other}.spice" not in body
    assert "fixture" not in body


def test_bench_body_of_a_top_without_restart_file_fails():
    from divimo.deck import bench_body
    with pytest.raises(MeasurementError, match="no restart file"):
        bench_body("dac", "nocell")
    assert "restart" not in bench_body("function", "nocell")


def test_bench_body_refuses_a_top_of_its_own(tmp_path, monkeypatch):
    from divimo import deck
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "own.sp").write_text("title\n.include circuits/divimo.spice\n.end\n")
    monkeypatch.setattr(deck, "ROOT", str(tmp_path))
    with pytest.raises(MeasurementError, match="supplies every cell"):
        deck.bench_body("own")


def test_top_cell_option():
    from divimo.deck import dut, top_cell
    assert top_cell([]) == "divimo"
    assert top_cell(["--top", "divimo_cl"]) == "divimo_cl"
    assert dut("divimo_cl").split()[-1] == "divimo_cl"
    for arguments in (["--top"], ["--cell", "divimo"], ["--top", "Divimo cl"]):
        with pytest.raises(MeasurementError):
            top_cell(arguments)


def test_loaded_top_has_the_instances_of_the_top():
    # the simulated top carries the estimated wire loads that the top for lvs leaves out
    from divimo.characterise import subcircuits
    root = CASES.parent.parent.parent
    plain = subcircuits((root / "circuits" / "divimo.spice").read_text())["divimo"]
    loaded = subcircuits((root / "circuits" / "divimo_loaded.spice").read_text())["divimo"]
    assert loaded[0] == plain[0]
    assert [words for words in loaded[1] if words[0].startswith("x")] == plain[1]
    assert all(words[0].startswith("cw_") for words in loaded[1] if not words[0].startswith("x"))


def fake_runs(monkeypatch, tmp_path, logs):
    """run_deck stand-in that writes the next log text and records each body it was given."""
    from divimo import deck
    bodies = []

    def run(path, name, header, includes, body):
        log = tmp_path / f"{name}.log"
        log.write_text(logs[len(bodies)])
        bodies.append(body)
        return str(log)

    monkeypatch.setattr(deck, "run_deck", run)
    return bodies


def test_run_solved_keeps_a_converged_run(monkeypatch, tmp_path):
    from divimo import deck
    bodies = fake_runs(monkeypatch, tmp_path, ["Note: Starting dynamic gmin stepping\n"])
    deck.run_solved(str(tmp_path), "dac", "", [], ".control\nop\n.endc\n")
    assert len(bodies) == 1


def test_run_solved_runs_again_with_another_shunt(monkeypatch, tmp_path):
    from divimo import deck
    bodies = fake_runs(monkeypatch, tmp_path, ["Note: Transient op started\n", "converged\n"])
    log = deck.run_solved(str(tmp_path), "dac", "", [], "x1\n.control\nop\n.endc\n")
    assert log.endswith("dac_retry.log")
    assert bodies[1] == f"x1\n.control\n{deck.RETRY_OPTION}op\n.endc\n"


def test_run_solved_fails_on_a_second_fallback(monkeypatch, tmp_path):
    from divimo import deck
    fake_runs(monkeypatch, tmp_path, ["Note: Transient op started\n"] * 2)
    with pytest.raises(MeasurementError, match="from a transient twice"):
        deck.run_solved(str(tmp_path), "dac", "", [], ".control\nop\n.endc\n")


def test_run_solved_needs_one_control_section(monkeypatch, tmp_path):
    from divimo import deck
    fake_runs(monkeypatch, tmp_path, ["Note: Transient op started\n"])
    with pytest.raises(MeasurementError, match="control section"):
        deck.run_solved(str(tmp_path), "dac", "", [], "op\n")
