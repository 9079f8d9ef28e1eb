import sys

import numpy as np
import pytest

import waves
from conftest import ROOT, write_table

sys.path.insert(0, str(ROOT / "model"))
import sampler_model as model  # noqa: E402

AMPLITUDE = model.AMPLITUDE


def parameters(error=None, capacitance=1.0, on_resistance=100.0, feedthrough=0.0):
    levels = model.staircase()
    held_error = np.zeros_like(levels) if error is None else error(levels)
    return model.Parameters(levels, held_error, np.full_like(levels, on_resistance), capacitance, feedthrough, 300.0)


def cubic(coefficient):
    return lambda level: coefficient * (level - model.OFFSET) ** 3


def test_cubic_error_gives_its_third_harmonic():
    # a (A sin)^3 = a A^3 (3 sin - sin 3) / 4
    coefficient = 2e-3
    thd, _ = model.predict(parameters(cubic(coefficient)))
    third = coefficient * AMPLITUDE ** 3 / 4
    fundamental = AMPLITUDE + 3 * coefficient * AMPLITUDE ** 3 / 4
    assert thd == pytest.approx(20 * np.log10(third / fundamental), abs=0.05)


def test_double_error_reads_six_db_more():
    single, _ = model.predict(parameters(cubic(1e-3)))
    double, _ = model.predict(parameters(cubic(2e-3)))
    assert double - single == pytest.approx(6.02, abs=0.05)


def test_known_capacitance_gives_kt_over_c():
    known = parameters(capacitance=1e-12)
    assert model.noise_rms(known) == pytest.approx(64.34e-6, rel=1e-3)
    _, sndr = model.predict(known)
    expected = 20 * np.log10(AMPLITUDE / np.sqrt(2) / model.noise_rms(known))
    assert sndr == pytest.approx(expected, abs=0.3)


def test_quarter_capacitance_costs_six_db():
    _, large = model.predict(parameters(capacitance=4e-12))
    _, small = model.predict(parameters(capacitance=1e-12))
    assert large - small == pytest.approx(6.02, abs=0.5)


def test_constant_on_resistance_adds_no_distortion():
    thd, _ = model.predict(parameters(on_resistance=500.0))
    assert thd < -150


def test_feedthrough_sign_is_read_from_the_run(tmp_path):
    time = np.linspace(20e-6, 31e-6, 20001)
    vin = 1.8 + 1.7 * np.sin(2 * np.pi * model.SNDR_FREQUENCY * time)
    write_table(tmp_path / "in_phase.txt", {"time": time, "v(vin)": vin, "v(vout)": 1.8 + 2e-3 * (vin - 1.8)})
    write_table(tmp_path / "inverted.txt", {"time": time, "v(vin)": vin, "v(vout)": 1.8 - 2e-3 * (vin - 1.8)})
    assert model.read_feedthrough(tmp_path / "in_phase.txt") == pytest.approx(2e-3, rel=1e-3)
    assert model.read_feedthrough(tmp_path / "inverted.txt") == pytest.approx(-2e-3, rel=1e-3)


def test_missing_static_run_fails_clearly(tmp_path):
    with pytest.raises(waves.WaveError, match="no such file"):
        model.read_static(tmp_path / "static.txt", model.staircase())


def test_garbled_static_run_fails_clearly(tmp_path):
    (tmp_path / "static.txt").write_text("time v(src) v(vout)\n0 0.1 0.1\n1e-6 0.1 nonsense\n")
    with pytest.raises(waves.WaveError, match="not a number"):
        model.read_static(tmp_path / "static.txt", model.staircase())


def test_static_run_of_other_levels_is_refused(tmp_path):
    time = np.linspace(0, 100e-6, 2001)
    write_table(tmp_path / "static.txt", {"time": time, "v(src)": np.full_like(time, 1.0), "v(vout)": time * 0})
    with pytest.raises(model.ModelError, match="not those of the staircase"):
        model.read_static(tmp_path / "static.txt", model.staircase())


def test_missing_printed_figure_fails_clearly():
    with pytest.raises(model.ModelError, match="printed no node_capacitance_f"):
        model.echoed("some other line\n", "node_capacitance_f", "node.spice")
    with pytest.raises(model.ModelError, match="not a number"):
        model.echoed("node_capacitance_f nan-ish\n", "node_capacitance_f", "node.spice")


def test_switch_is_found_in_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core VIN VOUT G BODY\n"
                       "X31 VIN gate VOUT well sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=0.5\n"
                       "X32 VOUT gate VIN well sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=0.5\n"
                       "X33 gate VDD gm VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5\n"
                       ".ends core\n")
    lines = model.switch_devices(netlist).splitlines()
    assert len(lines) == 2
    assert lines[0].split()[1:5] == ["VIN", "g", "VOUT", "body"]


def test_netlist_without_core_fails_clearly(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hold VOUT VSS\n.ends hold\n")
    with pytest.raises(model.ModelError, match="no subcircuit core"):
        model.switch_devices(netlist)


def test_model_without_signoff_fails_clearly(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["sampler_model.py"])
    with pytest.raises(SystemExit) as stop:
        model.main()
    assert stop.value.code == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_core_instance_follows_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core VIN VOUT TRK HLDB BGND LSO LSOB VDD VSS\n.ends core\n")
    assert model.core_instance(netlist) == "xcore vin vout trk hldb bgnd lso lsob vdd 0 core"
    netlist.write_text(".subckt core VIN VOUT SPARE VDD VSS\n.ends core\n")
    with pytest.raises(model.ModelError, match="SPARE have no hold level"):
        model.core_instance(netlist)
