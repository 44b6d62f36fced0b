import pathlib

import numpy as np
import pytest

from divimo import MeasurementError, codesweep
from divimo.dac import CODES

ROOT = pathlib.Path(__file__).resolve().parent.parent


def write_sweep(path, name, label, codes, iout, ibias):
    rows = [" v-sweep code iout ibias"] + [f" 0 {code:g} {out:.6e} {bias:.6e}"
                                           for code, out, bias in zip(codes, iout, ibias)]
    (path / f"{name}_{label}.dat").write_text("\n".join(rows) + "\n")


def test_codes_split_at_zero():
    assert codesweep.parts(CODES) == [("up", 0, 31, 1), ("down", -1, -31, -1)]
    assert codesweep.parts((-31, 0, 31)) == [("up", 0, 31, 31), ("down", -31, -31, 1)]
    assert codesweep.parts((-2, -1, 0, 1, 2)) == [("up", 0, 2, 1), ("down", -1, -2, -1)]
    assert codesweep.parts((3, 4, 5)) == [("up", 3, 5, 1)]
    assert codesweep.parts((-6, -5)) == [("down", -5, -6, -1)]


@pytest.mark.parametrize("codes", [(), (1, 1, 2), (0, 32), (0, 1, 3), (-3, -2, -0.5)])
def test_bad_code_lists_fail(codes):
    with pytest.raises(MeasurementError):
        codesweep.parts(codes)


def test_dac_deck_sweeps_as_the_reader_expects():
    # the plain deck writes the two sweeps that the testbench reads back
    deck = (ROOT / "benches" / "dac.sp").read_text()
    assert codesweep.control("dac_codes", CODES) in deck


def test_sweeps_are_read_back_in_code_order(tmp_path):
    codes = np.array([-3, -2, -1, 0, 1, 2])
    outputs = codes * 40e-12 + 7e-12
    write_sweep(tmp_path, "window", "up", [0, 1, 2], outputs[3:], [250e-9] * 3)
    write_sweep(tmp_path, "window", "down", [-1, -2, -3], outputs[2::-1], [251e-9, 252e-9, 253e-9])
    found, iout, ibias = codesweep.read(str(tmp_path), "window", codes)
    assert found.tolist() == codes.tolist()
    assert iout == pytest.approx(outputs, rel=1e-6)
    assert ibias.tolist() == pytest.approx([253e-9, 252e-9, 251e-9, 250e-9, 250e-9, 250e-9])


def test_sweep_of_other_codes_fails(tmp_path):
    write_sweep(tmp_path, "window", "up", [0, 2, 1], [0, 1e-12, 2e-12], [250e-9] * 3)
    with pytest.raises(MeasurementError, match="holds codes"):
        codesweep.read(str(tmp_path), "window", (0, 1, 2))


def test_missing_short_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        codesweep.read(str(tmp_path), "window", (0, 1, 2))
    write_sweep(tmp_path, "window", "up", [0, 1], [0, 1e-12], [250e-9] * 2)
    with pytest.raises(MeasurementError, match="rows"):
        codesweep.read(str(tmp_path), "window", (0, 1, 2))
    (tmp_path / "window_up.dat").write_text(" v-sweep code iout ibias\n 0 0 1e-12 x\n 0 1 2e-12 2.5e-7\n 0 2 3e-12 2.5e-7\n")
    with pytest.raises(MeasurementError):
        codesweep.read(str(tmp_path), "window", (0, 1, 2))
