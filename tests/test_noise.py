import math
import pathlib
import shutil

import numpy as np
import pytest

from divimo import MeasurementError, noise

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LOG_GRID = 0.01 * 10 ** (np.arange(101) / 20)
XM7A = "n.xdut.xcore.xpair.xm7a.nsg13_hv_nmos"
XMT = "n.xdut.xcore.xoutput.xmt.nsg13_hv_pmos"
XRC1 = "n.xdut.xbias.xrc1.nr1"


def test_flat_density_over_the_band():
    density = np.full(LOG_GRID.size, 3e-15)
    assert noise.integrated_rms(LOG_GRID, density, 0.1, 25) == pytest.approx(3e-15 * math.sqrt(24.9), rel=1e-12)
    assert noise.integrated_rms(LOG_GRID, density, 1, 2) == pytest.approx(3e-15, rel=1e-12)


def test_band_edges_between_grid_points():
    frequency = np.array([0.0, 10.0, 20.0, 30.0])
    density = np.sqrt([1.0, 1.0, 3.0, 3.0])
    # power rises linearly from 1 to 3 between 10 and 20 Hz
    assert noise.integrated_rms(frequency, density, 15, 25) ** 2 == pytest.approx(27.5)
    assert noise.integrated_rms(frequency, density, 5, 12) ** 2 == pytest.approx(7.4)


@pytest.fixture
def tone():
    frequency = np.arange(0.0, 101.0)
    power = np.full(frequency.size, 4e-30)
    power[50] = 4e-28
    return frequency, np.sqrt(power)


def test_tone_inside_the_band(tone):
    frequency, density = tone
    expected = 4e-30 * 80 + (4e-28 - 4e-30)
    assert noise.integrated_rms(frequency, density, 10, 90) ** 2 == pytest.approx(expected, rel=1e-12)


def test_tone_outside_the_band(tone):
    frequency, density = tone
    assert noise.integrated_rms(frequency, density, 60, 90) == pytest.approx(2e-15 * math.sqrt(30), rel=1e-12)
    assert noise.integrated_rms(frequency, density, 10, 49) == pytest.approx(2e-15 * math.sqrt(39), rel=1e-12)


def test_tone_cut_by_a_band_edge(tone):
    frequency, density = tone
    assert noise.integrated_rms(frequency, density, 40, 50.5) ** 2 == pytest.approx(3.885e-28, rel=1e-12)


@pytest.mark.parametrize("frequency, density, low, high, reason", [
    ([1, 2, 3], [1, 1, 1], 0.5, 3, "not inside the data"),
    ([1, 2, 3], [1, 1, 1], 1, 3.5, "not inside the data"),
    ([1, 2, 3], [1, 1, 1], 3, 1, "not inside the data"),
    ([1, 3, 2], [1, 1, 1], 1, 2, "does not rise"),
    ([1, 2, 3], [1, -1, 1], 1, 3, "negative"),
    ([1, 2, 3], [1, math.nan, 1], 1, 3, "NaN"),
    ([1, 2, 3], [1, 1], 1, 3, "equal 1-D arrays"),
    ([1], [1], 1, 1, "equal 1-D arrays"),
])
def test_bad_integration_input(frequency, density, low, high, reason):
    with pytest.raises(MeasurementError, match=reason):
        noise.integrated_rms(frequency, density, low, high)


def test_density_table():
    frequency, output, referred = noise.read_density(CASES / "noise_density.txt")
    assert frequency.size == 101
    assert noise.integrated_rms(frequency, output, *noise.BAND) == pytest.approx(2e-13 * math.sqrt(24.9), rel=1e-6)
    assert noise.density_at(frequency, referred, 1.0) == pytest.approx(6e-12)


@pytest.mark.parametrize("name, reason", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("noise_density_garbled.txt", "non-numeric token"),
    ("noise_density_short.txt", "too few"),
    ("noise_contributions.txt", "not in header"),
])
def test_bad_density_table(name, reason):
    with pytest.raises(MeasurementError, match=reason):
        noise.read_density(CASES / name)


def test_contribution_file():
    total, generators = noise.read_contributions(CASES / "noise_contributions.txt")
    assert total == 1.143197e-12
    assert (XRC1 + "_body 1/f noise", 5e-14) in generators
    assert [value for name, value in generators if name == XM7A + "_flicker"] == [0.0, 3e-13]
    assert not any(name.startswith("inoise") for name, _ in generators)


def test_devices_are_summed_from_their_generators():
    total, generators = noise.read_contributions(CASES / "noise_contributions.txt")
    ranking = noise.rank_devices(total, generators)
    assert [device for device, _, _ in ranking] == [XMT, XM7A, "rsol", XRC1]
    rms = {device: value for device, value, _ in ranking}
    assert rms[XMT] == pytest.approx(1e-12)
    assert rms[XM7A] == pytest.approx(5e-13)
    assert rms[XRC1] == pytest.approx(1.3e-13)
    assert ranking[0][2] == pytest.approx(100 / 130.69, rel=1e-5)
    assert sum(share for _, _, share in ranking) == pytest.approx(1, rel=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_ranking_in_both_orders(order):
    generators = [(XM7A, 9e-13), (XM7A + "_idid", 3e-13), (XMT, 1e-13), (XMT + "_idid", 4e-13),
                  ("rsol", 5e-15), ("rsol_thermal", 1e-13)][::order]
    ranking = noise.rank_devices(5.0990195e-13, generators)
    assert [device for device, _, _ in ranking] == [XMT, XM7A, "rsol"]
    assert ranking[0][2] == pytest.approx(16 / 26, rel=1e-6)
    assert ranking[1][2] == pytest.approx(9 / 26, rel=1e-6)


@pytest.mark.parametrize("name, reason", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("noise_contributions_garbled.txt", "unparsed line"),
    ("noise_contributions_no_total.txt", "no onoise_total"),
    ("noise_density.txt", "unparsed line"),
])
def test_bad_contribution_file(name, reason):
    with pytest.raises(MeasurementError, match=reason):
        noise.read_contributions(CASES / name)


def test_incomplete_contributions_fail():
    total, generators = noise.read_contributions(CASES / "noise_contributions_incomplete.txt")
    with pytest.raises(MeasurementError, match="add up to"):
        noise.rank_devices(total, generators)


def test_device_named_after_another():
    generators = [("rsol", 1e-13), ("rsol_thermal", 1e-13), ("rsol_b", 2e-13), ("rsol_b_thermal", 2e-13)]
    ranking = noise.rank_devices(math.sqrt(5) * 1e-13, generators)
    assert [(device, rms) for device, rms, _ in ranking] == [("rsol_b", pytest.approx(2e-13)),
                                                             ("rsol", pytest.approx(1e-13))]


def test_generator_without_device_fails():
    with pytest.raises(MeasurementError, match="belongs to no device"):
        noise.rank_devices(1e-13, [("rsol", 1e-13), ("rsol_thermal", 1e-13), ("rct_thermal", 1e-16)])


def test_cut_contribution_file_fails(tmp_path):
    text = (CASES / "noise_contributions.txt").read_text()
    (tmp_path / "cut.txt").write_text(text[:-20])
    with pytest.raises(MeasurementError):
        noise.read_contributions(tmp_path / "cut.txt")


@pytest.mark.parametrize("ranking", [
    [(XM7A, 1e-12, 0.9), ("rsol", 1e-13, 0.1)],
    [(XRC1, 1e-12, 0.9), ("rsol", 1e-13, 0.1)],
    [(XM7A, 1e-12, 0.9), (XRC1, 0.0, 0.0)],
    [("n.xdut.xdac.xref.nsg13_hv_pmos", 0.0, 0.0), ("n.xdut.xcore.xr1.nr1", 1e-12, 1.0)],
])
def test_missing_kind_fails(ranking):
    with pytest.raises(MeasurementError, match="among the noise contributors"):
        noise.check_kinds(ranking)


def test_both_kinds_pass():
    noise.check_kinds([(XM7A, 1e-12, 0.9), (XRC1, 1e-15, 0.1)])
    noise.check_kinds([("n.xdut.xbias.x4.nr1", 1e-15, 0.1), ("n.xdut.xdac.xref.nsg13_hv_pmos", 1e-12, 0.9)])


def test_noisy_readout_resistor_fails():
    noise.check_readout_quiet([(XM7A, 1e-12, 1.0), ("rread", 0.0, 0.0)])
    with pytest.raises(MeasurementError, match="rread"):
        noise.check_readout_quiet([(XM7A, 1e-12, 0.9), ("rread", 1e-13, 0.1)])


def run_folder(tmp_path, ibias=250e-9):
    shutil.copy(CASES / "noise_density.txt", tmp_path / noise.DENSITY_TABLE)
    shutil.copy(CASES / "noise_contributions.txt", tmp_path / noise.CONTRIBUTIONS)
    (tmp_path / noise.BIAS_TABLE).write_text(f" mid             ibias\n 1.65e+00  {ibias:.8e}\n")
    return tmp_path


def test_figures_from_files(tmp_path):
    output = 1.143197e-12 / math.sqrt(24.9)
    text = (CASES / "noise_density.txt").read_text()
    path = run_folder(tmp_path)
    (path / noise.DENSITY_TABLE).write_text(
        text.replace("2.00000000e-13", f"{output:.8e}").replace("6.00000000e-12", f"{30 * output:.8e}"))
    result = noise.figures(str(path))
    assert result["noise_output_pa_rms"] == pytest.approx(1.143197, rel=1e-6)
    assert result["noise_input_pa_rms"] == pytest.approx(30 * 1.143197, rel=1e-6)
    assert result["noise_density_1hz_fa"] == pytest.approx(output * 1e15, rel=1e-7)
    assert result["noise_share_1_pct"] == pytest.approx(76.517, rel=1e-4)
    assert result["noise_share_3_pct"] == pytest.approx(3.0607, rel=1e-4)
    assert result["ibias_na"] == pytest.approx(250)
    noise.write_ranking(str(path), *noise.contributors(str(path)))
    lines = (path / noise.RANKING).read_text().splitlines()
    assert len(lines) == 6 and XMT in lines[2] and "mos" in lines[2]


def test_figures_disagreeing_with_ngspice_total_fail(tmp_path):
    path = run_folder(tmp_path)
    with pytest.raises(MeasurementError, match="ngspice's own total"):
        noise.figures(str(path))


def test_figures_with_dead_bias_fail(tmp_path):
    with pytest.raises(MeasurementError, match="circuit is dead"):
        noise.figures(str(run_folder(tmp_path, ibias=20e-9)))


@pytest.mark.parametrize("lines, reason", [
    ("Using SPARSE 1.3 as Direct Linear Solver\n", None),
    ("Using KLU as Direct Linear Solver\n", "sparse solver"),
    ("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n", "sparse solver"),
    ("No. of Data Rows : 101\n", "sparse solver"),
])
def test_solver_check(tmp_path, lines, reason):
    log = tmp_path / "run.log"
    log.write_text(lines)
    if reason is None:
        noise.check_solver(str(log))
    else:
        with pytest.raises(MeasurementError, match=reason):
            noise.check_solver(str(log))


def test_decks(tmp_path, monkeypatch):
    decks = {}

    def capture(path, name, header, includes, body):
        decks[name] = (includes, body)
        log = tmp_path / f"{name}.log"
        log.write_text("Using SPARSE 1.3 as Direct Linear Solver\n")
        return str(log)

    monkeypatch.setattr(noise, "run_deck", capture)
    noise.simulate(str(tmp_path), "* typical\n", "cells.spice")
    assert set(decks) == {"noise_density", "noise_band"}
    for includes, body in decks.values():
        assert includes[0] == "cells.spice"
        assert includes[1].endswith("benches/fixture.spice")
        assert "alter rread noisy = 0" in body and "vsupply vdd_set 0 {vdd}" in body
    assert "noise v(sense) ifar dec 20 0.01 1k" in decks["noise_density"][1]
    assert "noise v(sense) ifar lin 250 0.1 25.0 1" in decks["noise_band"][1]
