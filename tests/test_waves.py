import numpy as np
import pytest

import waves
from conftest import write_raw, write_table


def test_table_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_table(tmp_path / "t.txt", {"time": time, "v(vout)": 2 * time * 1e6})
    table = waves.read_table(tmp_path / "t.txt")
    assert waves.at(table, "v(vout)", 0.55e-6)[0] == pytest.approx(1.1)


def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    write_raw(tmp_path / "r.raw", {"time": time, "v(a)": time * 3})
    table = waves.read_raw(tmp_path / "r.raw")
    assert np.allclose(table["v(a)"], time * 3)


@pytest.mark.parametrize("name", ["garbled_table.txt", "headless_table.txt"])
def test_bad_table_fails(cases, name):
    with pytest.raises(waves.WaveError):
        waves.read_table(cases / name)


def test_truncated_raw_fails(cases):
    with pytest.raises(waves.WaveError, match="not a binary raw file"):
        waves.read_raw(cases / "truncated.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="no such file"):
        waves.read_table(tmp_path / "absent.txt")


def test_read_outside_record_fails(tmp_path):
    write_table(tmp_path / "t.txt", {"time": np.array([0.0, 1e-6]), "v(x)": np.array([0.0, 1.0])})
    with pytest.raises(waves.WaveError, match="outside the record"):
        waves.at(waves.read_table(tmp_path / "t.txt"), "v(x)", 2e-6)
