import subprocess
import sys

import numpy as np
import pytest

import stress
import waves
from conftest import ROOT, write_raw

NODES = ["in", "out", "hv", "vdd", "xdut.mid", "xdut.well", "xdut.pw"]


def devices(cases):
    subcircuits, top = stress.parse(cases / "stress_netlist.spice")
    return stress.flatten(subcircuits, top)


def quiet(**changes):
    """Every node at a safe level for all time, with some nodes overridden."""
    time = np.linspace(0, 1e-6, 101)
    levels = {"in": 0.0, "out": 1.0, "hv": 3.0, "vdd": 1.8, "xdut.mid": 0.9, "xdut.well": 3.0, "xdut.pw": 0.0}
    table = {"time": time}
    for node in NODES:
        table[f"v({node})"] = np.full_like(time, levels[node])
    for node, values in changes.items():
        table[f"v({node.replace('__', '.')})"] = values(time)
    return stress.Voltages(table)


def test_flattened_names_and_classes(cases):
    found = {device.name: device for device in devices(cases)}
    assert set(found) == {"xdut.xleaf.xn", "xdut.xleaf.xp", "xdut.xhv", "xdut.xhn", "xdut.xdiode"}
    assert found["xdut.xleaf.xn"].nodes == ("in", "xdut.mid", "0", "0")
    assert found["xdut.xhn"].nodes == ("out", "xdut.mid", "0", "xdut.pw")
    assert stress.voltage_class(found["xdut.xleaf.xp"].model) == "lv"
    assert stress.voltage_class(found["xdut.xhv"].model) == "hv"


def test_quiet_circuit(cases):
    worst = stress.stress(devices(cases), quiet())
    assert worst["lv"][0] == pytest.approx(1.8)
    assert worst["hv"][0] == pytest.approx(2.1)
    assert worst["forward"][0] == pytest.approx(0.0)


@pytest.mark.parametrize("peaks", [(2.5, 2.0), (2.0, 2.5)])
def test_worst_lv_device_in_either_order(cases, peaks):
    # The NMOS sees IN against VSS (first peak), the PMOS IN against VDD (second peak).
    pulse = lambda time, peak, start: np.where((time > start) & (time < start + 1e-7), peak, 0.0)
    volts = quiet(**{"in": lambda time: pulse(time, peaks[0], 2e-7) - pulse(time, peaks[1] - 1.8, 6e-7)})
    worst = stress.stress(devices(cases), volts)
    assert worst["lv"][0] == pytest.approx(max(peaks))
    assert ("xleaf.xn" in worst["lv"][1]) == (peaks[0] > peaks[1])


def test_forward_bias_sign_of_nmos_and_pmos(cases):
    # OUT dips below the 5 V NMOS's p-well at 0 V: forward for the NMOS only.
    low = quiet(out=lambda time: np.where(time > 5e-7, -0.4, 1.0))
    worst = stress.stress(devices(cases), low)
    assert worst["forward"][0] == pytest.approx(0.4)
    assert "xdut.xhn body to d" in worst["forward"][1]
    # OUT rises above the 5 V PMOS's well at 3 V: forward for the PMOS only.
    high = quiet(out=lambda time: np.where(time > 5e-7, 3.5, 1.0))
    worst = stress.stress(devices(cases), high)
    assert worst["forward"][0] == pytest.approx(0.5)
    assert "xdut.xhv d to body" in worst["forward"][1]


def test_diode_anode_above_cathode():
    diode = stress.Device("x1", "d", "sky130_fd_pr__model__parasitic__diode_pw2dn", ("a", "c"))
    time = np.linspace(0, 1e-6, 11)
    volts = stress.Voltages({"time": time, "v(a)": np.where(time > 5e-7, 3.35, 0.0), "v(c)": np.full_like(time, 3.0)})
    worst = stress.stress([diode], volts)
    assert worst["forward"][0] == pytest.approx(0.35)
    reverse = stress.Voltages({"time": time, "v(a)": np.full_like(time, 3.0), "v(c)": np.where(time > 5e-7, 3.35, 0.0)})
    assert stress.stress([diode], reverse)["forward"][0] == pytest.approx(3.0)


def test_pmos_well_below_substrate():
    pmos = stress.Device("x1", "p", "sky130_fd_pr__pfet_g5v0d10v5", ("w", "w", "w", "w"))
    time = np.linspace(0, 1e-6, 11)
    volts = stress.Voltages({"time": time, "v(w)": np.where(time > 5e-7, -0.35, 1.0)})
    worst = stress.stress([pmos], volts)
    assert worst["forward"][0] == pytest.approx(0.35)
    assert "substrate to n-well" in worst["forward"][1]


def test_missing_node_fails(cases):
    volts = quiet()
    del volts.table["v(xdut.mid)"]
    with pytest.raises(waves.WaveError, match="no node xdut.mid"):
        stress.stress(devices(cases), volts)


def test_unknown_subcircuit_fails(tmp_path):
    (tmp_path / "bad.spice").write_text("* bad\nx1 a b nokit_device\n.end\n")
    subcircuits, top = stress.parse(tmp_path / "bad.spice")
    with pytest.raises(waves.WaveError, match="no subcircuit or kit device named nokit_device"):
        stress.flatten(subcircuits, top)


def run(tmp_path, cases, volts):
    write_raw(tmp_path / "s.raw", volts.table)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "stress.py"), str(tmp_path / "s.raw"),
                           "--netlist", str(cases / "stress_netlist.spice")], capture_output=True, text=True)


def test_command_prints_tenths_of_millivolts(tmp_path, cases):
    # Half a millivolt over 1.98 V must not print as 1.980.
    done = run(tmp_path, cases, quiet(vdd=lambda time: np.full_like(time, 1.98048)))
    assert done.returncode == 0, done.stderr
    assert "lv_max_v = 1.9805" in done.stdout
    assert "hv_max_v = 2.1000" in done.stdout


def test_command_fails_on_truncated_raw(cases):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "stress.py"), str(cases / "truncated.raw"),
                           "--netlist", str(cases / "stress_netlist.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "lv_max_v" not in done.stdout
