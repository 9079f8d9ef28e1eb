#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import waves  # noqa: E402
from gate_drive import gate_drive  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import sampler_model  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")
WIDTH, HEIGHT, DPI = 5.0, 3.2, 110


def run_file(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise waves.WaveError(f"{path}: no such file; give --run the folder of a sign-off run that ran {bench} at {corner}")
    return path


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, out, name):
    path = Path(out) / name
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)")


def spectrum(run, out):
    table = waves.read_table(run_file(run, "thd", "tt", "held.txt"))
    samples = waves.at(table, "v(vout)", 21.99e-6 + 1e-6 * np.arange(128))
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    level = 10 * np.log10(np.maximum(power / power.max(), 1e-16))
    fig, axes = figure("Held samples at tt, 54.6875 kHz, 128 samples", "Frequency (kHz)", "Power (dBc)")
    frequency = np.arange(len(level)) * 1e3 / 128
    axes.vlines(frequency, -160, level, linewidth=1)
    axes.set_ylim(-140, 5)
    save(fig, out, "spectrum_tt.png")


def drive(run, out):
    fig, axes = figure("Switch gate drive at the end of track", "Input (V)", "Gate to source (V)")
    for corner in CORNERS:
        table = waves.read_table(run_file(run, "vgs", corner, "drive.txt"))
        reads = 21.24e-6 + 1e-6 * np.arange(15)
        vgs, _, levels = gate_drive(table, reads, reads - 0.25e-6, "v(xdut.xcore.g)", "v(vin)",
                                    "v(xdut.xcore.ct)", "v(xdut.xcore.cb)")
        axes.plot(levels, vgs, marker="o", markersize=3, label=corner)
    axes.legend(fontsize=8)
    save(fig, out, "gate_drive.png")


def pump(run, out):
    fig, axes = figure("Pump output from the first clock edge", "Time (us)", "VPUMP (V)")
    for corner in CORNERS:
        table = waves.read_table(run_file(run, "pump", corner, "pump.txt"))
        axes.plot(waves.column(table, "time") * 1e6, waves.column(table, "v(xdut.vpump)"), linewidth=0.8, label=corner)
    axes.legend(fontsize=8)
    save(fig, out, "pump_startup.png")


def held_error(run, out):
    levels = sampler_model.staircase()
    error, *_ = sampler_model.read_static(run_file(run, "model", "tt", "static.txt"), levels)
    parameters = sampler_model.Parameters(levels, error, np.zeros_like(levels), 1.0, 0.0, 300.0)
    fine = np.linspace(levels[0], levels[-1], 400)
    fig, axes = figure("Static held error at tt", "Input (V)", "Held error (mV)")
    axes.plot(levels, error * 1e3, "o", markersize=3, label="transistors, extracted core")
    axes.plot(fine, sampler_model.held_error(parameters, fine) * 1e3, linewidth=1, label="model fit")
    axes.legend(fontsize=8)
    save(fig, out, "held_error.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run's folder")
    parser.add_argument("--run", default="build/signoff/sampler", help="folder of a signoff run of signoff/sampler.toml")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    try:
        for plot in (spectrum, drive, pump, held_error):
            plot(args.run, args.out)
    except (waves.WaveError, sampler_model.ModelError) as error:
        waves.fail(str(error))


if __name__ == "__main__":
    main()
