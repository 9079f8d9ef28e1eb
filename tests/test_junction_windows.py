import subprocess
import sys

import numpy as np
import pytest

import junction_windows
import waves
from conftest import ROOT, write_raw


def table():
    time = np.arange(11) * 1e-6
    a, b = np.ones(11), np.ones(11)
    a[3], b[8] = -0.4, -0.2
    return {"time": time, "v(a)": a, "v(b)": b}


def test_window_keeps_its_span():
    part = junction_windows.window(table(), 1.5e-6, 5.5e-6)
    assert part["time"][0] == pytest.approx(2e-6)
    assert part["time"][-1] == pytest.approx(5e-6)
    assert len(part["v(a)"]) == 4


def test_window_with_too_few_points_fails():
    with pytest.raises(waves.WaveError, match="fewer than two points"):
        junction_windows.window(table(), 2.1e-6, 2.9e-6)


def test_lowest_node_in_both_orders():
    for nodes in (["a", "b"], ["b", "a"]):
        value, where = junction_windows.lowest(table(), nodes)
        assert value == pytest.approx(-0.4)
        assert where.startswith("a at 3.0000 us")


def test_lowest_node_within_a_window():
    value, where = junction_windows.lowest(junction_windows.window(table(), 5e-6, 10e-6), ["a", "b"])
    assert value == pytest.approx(-0.2)
    assert where.startswith("b at 8.0000 us")


def run(arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "junction_windows.py"), *arguments],
                          capture_output=True, text=True)


def pump_case(tmp_path, cases, out):
    """The stress case as a block named xpump, with out given as a function of time."""
    (tmp_path / "run.sp").write_text((cases / "stress_netlist.spice").read_text().replace("xdut ", "xpump ", 1))
    time = np.linspace(0, 2e-6, 21)
    vectors = {"time": time, "v(in)": 0 * time, "v(out)": out(time), "v(hv)": 3 + 0 * time, "v(vdd)": 1.8 + 0 * time}
    for node in ("xpump.mid", "xpump.well", "xpump.pw"):
        vectors[f"v({node})"] = 0 * time + (3.0 if node.endswith("well") else 0.0)
    write_raw(tmp_path / "pump.raw", vectors)
    return [str(tmp_path / "pump.raw"), "--netlist", str(tmp_path / "run.sp")]


def test_command_reads_a_window(tmp_path, cases):
    # The stress case's HV NMOS xdut.xhn has its p-well on xdut.pw and its source on out.
    files = pump_case(tmp_path, cases, lambda time: np.where(time > 1.5e-6, -0.45, 1.0))
    done = run(files + ["--within", "xpump.", "--window", "early", "0", "1e-6", "--window", "late", "1.2e-6", "2e-6"])
    assert done.returncode == 0, done.stderr
    assert "early_forward_v = 0.0000" in done.stdout
    assert "late_forward_v = 0.4500" in done.stdout
    assert "late_lowest_v = -0.4500" in done.stdout
    assert "late_lv_max_v = 1.8000" in done.stdout


def test_command_prints_no_low_voltage_figure_without_such_a_device(tmp_path, cases):
    # Only the two 5 V devices, xpump.xhv and xpump.xhn, start with xpump.xh.
    files = pump_case(tmp_path, cases, lambda time: 1.0 + 0 * time)
    done = run(files + ["--within", "xpump.xh", "--window", "all", "0", "2e-6"])
    assert done.returncode == 0, done.stderr
    assert "all_hv_max_v = " in done.stdout
    assert "lv_max_v" not in done.stdout


def test_command_fails_on_missing_raw(tmp_path, cases):
    done = run([str(tmp_path / "none.raw"), "--netlist", str(cases / "stress_netlist.spice"),
                "--within", "xdut.", "--window", "all", "0", "1"])
    assert done.returncode != 0
    assert "no such file" in done.stderr


def ramp_table():
    time = np.arange(11) * 1e-6
    supply = np.minimum(time / 4e-6, 1.0) * 1.8
    return {"time": time, "v(vdd)": supply, "v(a)": supply - 0.2}


def test_settled_finds_the_end_of_a_ramp():
    assert junction_windows.settled(ramp_table(), "vdd") == pytest.approx(4e-6)


def test_settled_waits_for_an_overshoot():
    ramp = ramp_table()
    ramp["v(vdd)"][6] = 1.85
    assert junction_windows.settled(ramp, "vdd") == pytest.approx(7e-6)


def test_settled_fails_on_a_node_still_moving():
    ramp = ramp_table()
    ramp["v(vdd)"] = ramp["time"] * 1e5
    with pytest.raises(waves.WaveError, match="settles only at the end"):
        junction_windows.settled(ramp, "vdd")


def test_settled_fails_on_a_missing_node():
    with pytest.raises(waves.WaveError, match="no node nvdd"):
        junction_windows.settled(ramp_table(), "nvdd")


def test_command_judges_only_after_the_supply_settles(tmp_path, cases):
    # A junction forward-biased by 0.6 V during the ramp and by 0.25 V after it.
    (tmp_path / "run.sp").write_text((cases / "stress_netlist.spice").read_text().replace("xdut ", "xpump ", 1))
    time = np.linspace(0, 2e-6, 21)
    vectors = {"time": time, "v(vdd)": np.minimum(time / 1e-6, 1.0) * 1.8, "v(in)": 0 * time,
               "v(out)": np.where(time < 1e-6, -0.6, -0.25), "v(hv)": 3 + 0 * time}
    for node in ("xpump.mid", "xpump.well", "xpump.pw"):
        vectors[f"v({node})"] = 0 * time + (3.0 if node.endswith("well") else 0.0)
    write_raw(tmp_path / "ramp.raw", vectors)
    arguments = [str(tmp_path / "ramp.raw"), "--netlist", str(tmp_path / "run.sp"), "--within", "xpump.",
                 "--window", "powered", "0", "1"]
    assert "powered_forward_v = 0.6000" in run(arguments).stdout
    done = run(arguments + ["--settled", "vdd"])
    assert done.returncode == 0, done.stderr
    assert "vdd settles at 1.0000 us" in done.stdout
    assert "powered_forward_v = 0.2500" in done.stdout
