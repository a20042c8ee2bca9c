from pathlib import Path

import numpy as np
import pytest

from measure import wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_good_file():
    columns = wrdata.read(CASES / "wrdata_inverter.dat")
    assert list(columns) == ["v-sweep", "v(xdut.q)", "i(vdda)"]
    assert np.array_equal(columns["v-sweep"], [0.0, 0.9, 1.8])
    assert np.array_equal(columns["v(xdut.q)"], [1.8, 0.9, 0.0])
    assert columns["I(VDDA)"][1] == -2.5e-5


def test_missing_vector_names_the_file():
    columns = wrdata.read(CASES / "wrdata_inverter.dat")
    with pytest.raises(KeyError, match="wrdata_inverter.dat"):
        columns["v(xdut.qb)"]


def test_written_file_round_trips(write_wrdata):
    time = np.linspace(0, 1e-9, 11)
    path = write_wrdata("run.dat", {"time": time, "v(clk)": 1.8 * time / 1e-9})
    columns = wrdata.read(path)
    assert np.allclose(columns["v(clk)"], 1.8 * time / 1e-9, rtol=1e-14)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("time v(a)\n", "no data rows"),
    ("time v(a)\n0 1\n1e-9 1 2\n", "2 values|3 values"),
    ("time v(a)\n0 1\n1e-9\n", "1 values"),
    ("time v(a)\n0 1\n1e-9 1.8V\n", "not a number"),
    ("time v(a)\n0 1\n1e-9 nan\n", "NaN"),
    ("0 1\n1e-9 1\n", "vector names"),
    ("time time\n0 1\n", "repeated"),
])
def test_bad_file_fails(tmp_path, text, reason):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError, match=reason) as caught:
        wrdata.read(path)
    assert "bad.dat" in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="absent.dat"):
        wrdata.read(tmp_path / "absent.dat")
