import subprocess
import sys

import numpy as np
import pytest

import held_thd
import waves
from conftest import ROOT, write_table

COUNT, CYCLES = 128, 7


def record(harmonics):
    phase = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT
    return 1.8 + 1.7 * np.sin(phase) + sum(amplitude * np.sin(order * phase + 0.3) for order, amplitude in harmonics.items())


def test_known_third_harmonic():
    value, _ = held_thd.thd_db(record({3: 1.7e-3}), CYCLES)
    assert value == pytest.approx(-60.0, abs=0.01)


def test_double_amplitude_reads_six_db_more():
    single, _ = held_thd.thd_db(record({2: 1.7e-3}), CYCLES)
    double, _ = held_thd.thd_db(record({2: 3.4e-3}), CYCLES)
    assert double - single == pytest.approx(6.02, abs=0.01)


def test_harmonics_add_in_power():
    value, _ = held_thd.thd_db(record({2: 1.7e-3, 5: 1.7e-3}), CYCLES)
    assert value == pytest.approx(-60.0 + 3.01, abs=0.01)


def test_folded_harmonic_is_found():
    # Harmonic 10 of bin 7 folds from bin 70 to bin 58.
    value, bins = held_thd.thd_db(record({10: 1.7e-2}), CYCLES)
    assert 58 in bins
    assert value == pytest.approx(-40.0, abs=0.01)


def test_incoherent_record_fails():
    with pytest.raises(waves.WaveError, match="coherent"):
        held_thd.thd_db(record({}), 8)


def run(arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "held_thd.py"), *arguments],
                          capture_output=True, text=True)


def test_command_reads_samples_at_their_times(tmp_path):
    # Each sample is held for 1 us and read 10 ns before the next.
    values = record({3: 1.7e-3})
    time = np.sort(np.concatenate([np.arange(COUNT) * 1e-6 + 1e-9, np.arange(COUNT) * 1e-6 + 0.999e-6]))
    write_table(tmp_path / "held.txt", {"time": time, "v(vout)": np.repeat(values, 2)})
    done = run([str(tmp_path / "held.txt"), "--first", "0.99e-6", "--period", "1e-6", "--count", "128", "--cycles", "7"])
    assert done.returncode == 0, done.stderr
    assert "thd_db = -60.0" in done.stdout


def test_command_fails_on_garbled_file(cases):
    done = run([str(cases / "garbled_table.txt"), "--first", "0", "--period", "1e-9", "--count", "2", "--cycles", "1"])
    assert done.returncode != 0
    assert "fields where the header has" in done.stderr
    assert "thd_db" not in done.stdout


def test_command_fails_on_missing_file(tmp_path):
    done = run([str(tmp_path / "none.txt"), "--first", "0", "--period", "1e-6", "--count", "128", "--cycles", "7"])
    assert done.returncode != 0
    assert "no such file" in done.stderr


FREQUENCY = 54.6875e3
FALLS = 21.2505e-6 + 1e-6 * np.arange(COUNT)


def held_at(delay, distortion=0.0):
    phase = 2 * np.pi * FREQUENCY * (FALLS + delay)
    return 1.8 + 1.7 * np.sin(phase) + distortion * np.sin(3 * phase)


def test_aperture_delay_of_a_known_sampling_instant():
    assert held_thd.aperture_delay(held_at(52e-9), FALLS, FREQUENCY) == pytest.approx(52e-9, abs=0.05e-9)


def test_aperture_delay_keeps_its_sign():
    assert held_thd.aperture_delay(held_at(-30e-9), FALLS, FREQUENCY) == pytest.approx(-30e-9, abs=0.05e-9)


def test_aperture_delay_ignores_a_cubic_error():
    delay = held_thd.aperture_delay(held_at(98e-9, distortion=1.7e-3), FALLS, FREQUENCY)
    assert delay == pytest.approx(98e-9, abs=0.5e-9)


def test_aperture_delay_at_a_wrong_frequency_is_off():
    assert abs(held_thd.aperture_delay(held_at(52e-9), FALLS, 2 * FREQUENCY) - 52e-9) > 10e-9


def test_command_prints_the_aperture_delay(tmp_path):
    values = held_at(26e-9)
    reads = FALLS + 0.74e-6
    time = np.sort(np.concatenate([FALLS + 0.01e-6, reads + 1e-9]))
    write_table(tmp_path / "held.txt", {"time": time, "v(vout)": np.repeat(values, 2)})
    done = run([str(tmp_path / "held.txt"), "--first", f"{reads[0]}", "--period", "1e-6", "--count", "128",
                "--cycles", "7", "--fall", "21.2505e-6", "--frequency", "54.6875e3"])
    assert done.returncode == 0, done.stderr
    assert "aperture_ns = 26.00" in done.stdout


def test_command_needs_both_fall_and_frequency(tmp_path):
    done = run([str(tmp_path / "held.txt"), "--first", "0", "--period", "1e-6", "--count", "128", "--cycles", "7",
                "--fall", "21.2505e-6"])
    assert done.returncode != 0
    assert "go together" in done.stderr
