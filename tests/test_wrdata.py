# ----------------------------------------------------------------------
# test_wrdata.py  reader of ngspice wrdata column pairs
# ----------------------------------------------------------------------
import numpy as np
import pytest

from meas import wrdata


def write(path, columns):
    np.savetxt(path, np.column_stack(columns))
    return path


def test_signals_in_their_order(tmp_path):
    axis = np.linspace(0.0, 1e-6, 20)
    path = write(tmp_path / "w.txt", (axis, 2.0 * axis, axis, -axis))
    read, (first, second) = wrdata.load(path, 2)
    assert np.allclose(read, axis)
    assert np.allclose(first, 2.0 * axis) and np.allclose(second, -axis)


def test_axes_that_differ_fail(tmp_path):
    axis = np.linspace(0.0, 1e-6, 20)
    path = write(tmp_path / "w.txt", (axis, axis, axis * 2.0, axis))
    with pytest.raises(ValueError, match="axis columns differ"):
        wrdata.load(path, 2)


def test_falling_axis_fails(tmp_path):
    axis = np.linspace(1e-6, 0.0, 20)
    with pytest.raises(ValueError, match="does not rise"):
        wrdata.load(write(tmp_path / "w.txt", (axis, axis)), 1)


@pytest.mark.parametrize("text", ["", "1 2 3\n" * 20, "1 2\n" * 5, "1 x\n" * 20, "1 inf\n" * 20])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        wrdata.load(path, 1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="none.txt"):
        wrdata.load(tmp_path / "none.txt", 1)
