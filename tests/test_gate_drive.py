import subprocess
import sys

import numpy as np
import pytest

import gate_drive
import waves
from conftest import ROOT, write_table


def staircase(drives, boost=1.8):
    """Hold until 0.55 us and track from 0.6 us of each 1 us, so a hold read at 0.5 us and a track read at 0.9 us."""
    time, gate, source, top, bottom = [], [], [], [], []
    for index, drive in enumerate(drives):
        level = 0.5 * index
        start = index * 1e-6
        time += [start, start + 0.55e-6, start + 0.6e-6, start + 0.999e-6]
        source += [level] * 4
        gate += [0.0, 0.0, level + drive, level + drive]
        top += [boost, boost, level + drive + 0.1, level + drive + 0.1]
        bottom += [0.0, 0.0, level, level]
    return {"time": np.array(time), "v(g)": np.array(gate), "v(vin)": np.array(source),
            "v(ct)": np.array(top), "v(cb)": np.array(bottom)}


@pytest.mark.parametrize("drives", [[1.6, 1.4], [1.4, 1.6]])
def test_least_drive_in_either_order(drives):
    table = staircase(drives)
    track = np.array([0.9e-6, 1.9e-6])
    vgs, ratio, _ = gate_drive.gate_drive(table, track, track - 0.4e-6)
    assert vgs.min() == pytest.approx(1.4)
    assert ratio.min() == pytest.approx(1.4 / 1.8)


def test_ratio_uses_the_hold_read():
    table = staircase([1.53], boost=1.8)
    vgs, ratio, _ = gate_drive.gate_drive(table, np.array([0.9e-6]), np.array([0.5e-6]))
    assert ratio[0] == pytest.approx(0.85)


def test_reads_out_of_order_fail():
    table = staircase([1.6])
    with pytest.raises(waves.WaveError, match="before its track read"):
        gate_drive.gate_drive(table, np.array([0.5e-6]), np.array([0.9e-6]))


def test_missing_vector_fails():
    table = staircase([1.6])
    del table["v(ct)"]
    with pytest.raises(waves.WaveError, match="no vector"):
        gate_drive.gate_drive(table, np.array([0.9e-6]), np.array([0.5e-6]))


def test_command_prints_both_figures(tmp_path):
    write_table(tmp_path / "drive.txt", staircase([1.6, 1.45, 1.7]))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "gate_drive.py"), str(tmp_path / "drive.txt"),
                           "--first", "0.9e-6", "--period", "1e-6", "--count", "3", "--hold-read", "0.4e-6"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "vgs_min_v = 1.4500" in done.stdout
    assert "boost_ratio_min = 0.8056" in done.stdout


def test_command_fails_on_garbled_file(cases):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "gate_drive.py"), str(cases / "garbled_table.txt"),
                           "--first", "0", "--period", "1e-9", "--count", "1", "--hold-read", "0"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "vgs_min_v" not in done.stdout
