#!/usr/bin/env python3
"""Error and noise model of the sampler"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import waves  # noqa: E402
from held_thd import thd_db  # noqa: E402

BOLTZMANN = 1.380649e-23
DECKS = ROOT / "model" / "decks"

# Test signals and timing of the specification's benches
OFFSET = 1.8
AMPLITUDE = 1.7
THD_FREQUENCY = 54.6875e3
THD_COUNT = 128
SNDR_FREQUENCY = 476.5625e3
SNDR_COUNT = 4096
PERIOD = 1e-6
TRACK = 250e-9
READ_BEFORE_TRACK = 10e-9
SOURCE_RESISTANCE = 1e3

# Staircase of the static run
FIRST_LEVEL = 0.1
LAST_LEVEL = 3.5
LEVEL_STEP = 0.05
START_UP = 21e-6
STEP_AFTER_TRACK = 2e-9
DRIVE_BEFORE_FALL = 5e-9
ERROR_DEGREE = 9

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
SPICE_FAILURE = re.compile(r"(?im)^.*(^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|singular matrix|no convergence).*$")


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    levels: np.ndarray
    held_error: np.ndarray
    on_resistance: np.ndarray
    capacitance: float
    feedthrough: float
    temperature: float


# Equations of one held sample

def held_error(parameters, level):
    """Static error of one sample (charge injection and the p-well kick), smoothed over the levels."""
    fit = np.polynomial.chebyshev.Chebyshev.fit(parameters.levels, parameters.held_error, ERROR_DEGREE)
    return fit(level)


def time_constant(parameters, level):
    """Track-mode time constant at the input level: source and switch into the held node."""
    resistance = SOURCE_RESISTANCE + np.interp(level, parameters.levels, parameters.on_resistance)
    return resistance * parameters.capacitance


def noise_rms(parameters):
    return np.sqrt(BOLTZMANN * parameters.temperature / parameters.capacitance)


def held_samples(parameters, frequency, count, seed=1):
    """v_held = x(t - tau(x)) + e(x) + a (x(t_read) - x(t)) + n, at each clock fall t."""
    def signal(time):
        return OFFSET + AMPLITUDE * np.sin(2 * np.pi * frequency * time)

    fall = np.arange(count) * PERIOD
    read = fall + PERIOD - TRACK - READ_BEFORE_TRACK
    level = signal(fall)
    tracked = signal(fall - time_constant(parameters, level))
    static = held_error(parameters, level)
    feedthrough = parameters.feedthrough * (signal(read) - level)
    noise = np.random.default_rng(seed).normal(0.0, noise_rms(parameters), count)
    return tracked + static + feedthrough + noise


def sndr_db(samples, cycles):
    """Signal to everything else but DC, of a coherent record."""
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ModelError("the record holds no signal, or nothing but the signal")
    return 10 * np.log10(signal / rest)


def coherent_cycles(frequency, count):
    cycles = frequency * PERIOD * count
    if abs(cycles - round(cycles)) > 1e-9:
        raise ModelError(f"{frequency} Hz is not coherent over {count} samples")
    return int(round(cycles))


def predict(parameters, seed=1):
    thd_cycles = coherent_cycles(THD_FREQUENCY, THD_COUNT)
    sndr_cycles = coherent_cycles(SNDR_FREQUENCY, SNDR_COUNT)
    thd, _ = thd_db(held_samples(parameters, THD_FREQUENCY, THD_COUNT, seed), thd_cycles)
    sndr = sndr_db(held_samples(parameters, SNDR_FREQUENCY, SNDR_COUNT, seed), sndr_cycles)
    return thd, sndr


# Block runs

def staircase():
    return np.round(np.arange(FIRST_LEVEL, LAST_LEVEL + LEVEL_STEP / 2, LEVEL_STEP), 6)


def staircase_source(levels):
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        start = START_UP + index * PERIOD + STEP_AFTER_TRACK
        points += [(start, points[-1][1]), (start + 1e-9, level)]
    pairs = [f"{time:.12g} {value:.6g}" for time, value in points]
    return "\n+ ".join(" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6))


def sampler_subcircuit(path):
    """The sampler's top level from its cell file, without the includes of its blocks."""
    text = Path(path).read_text()
    match = re.search(r"(?ims)^\.subckt\s+sampler\b.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ModelError(f"{path}: no subcircuit sampler")
    return match[0]


def switch_devices(netlist):
    """The MOS lines of the core that join VIN and VOUT, with gate and body renamed g and body."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+core\b(.*?)^\.ends", text)
    if not match:
        raise ModelError(f"{netlist}: no subcircuit core")
    body = re.sub(r"\n\+", " ", match[1])
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith(("x", "m")):
            continue
        if not re.search(r"nfet_g5v0d10v5", fields[5], re.I):
            continue
        drain, gate, source, bulk = (field.lower() for field in fields[1:5])
        if {drain, source} != {"vin", "vout"}:
            continue
        devices.append((fields, gate, bulk))
    if not devices:
        raise ModelError(f"{netlist}: no NMOS between VIN and VOUT in the core")
    if len({(gate, bulk) for _, gate, bulk in devices}) != 1:
        raise ModelError(f"{netlist}: the switch's devices do not share one gate and one body")
    lines = []
    for fields, _, _ in devices:
        lines.append(" ".join(["xswitch_" + fields[0], fields[1], "g", fields[3], "body"] + fields[5:]))
    return "\n".join(lines)


HOLD_NODES = {"vin": "vin", "vout": "vout", "trk": "trk", "hldb": "hldb", "bgnd": "bgnd", "lso": "lso",
              "lsob": "lsob", "boot": "boot", "vdd": "vdd", "vss": "0"}


def core_instance(netlist):
    """An instance of the core with each port on the node deck's hold level."""
    match = re.search(r"(?im)^\.subckt\s+core\s+([^\n]*)", Path(netlist).read_text())
    if not match:
        raise ModelError(f"{netlist}: no subcircuit core")
    ports = [port for port in match[1].split() if "=" not in port]
    unknown = [port for port in ports if port.lower() not in HOLD_NODES]
    if unknown:
        raise ModelError(f"{netlist}: the core's ports {', '.join(unknown)} have no hold level in node.spice")
    return "xcore " + " ".join(HOLD_NODES[port.lower()] for port in ports) + " core"


def write_deck(folder, name, **fields):
    template = DECKS / name
    if not template.is_file():
        raise ModelError(f"{template}: no such deck")
    (folder / name).write_text(template.read_text().format(**fields))


def simulate(folder, name):
    print(f"model: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = folder / (Path(name).stem + ".log")
    log.write_text(result.stdout + result.stderr)
    failure = SPICE_FAILURE.search(result.stdout + result.stderr)
    if result.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit status {result.returncode}"
        raise ModelError(f"{name} failed: {reason} (see {log})")
    return result.stdout


def echoed(output, name, deck):
    match = re.search(rf"(?m)^{name}\s+(\S+)\s*$", output)
    if not match:
        raise ModelError(f"{deck} printed no {name}")
    try:
        value = float(match[1])
    except ValueError:
        raise ModelError(f"{deck} printed {name} as {match[1]!r}, not a number") from None
    if not np.isfinite(value):
        raise ModelError(f"{deck} printed {name} as {value}")
    return value


# Readers of the block runs

def read_static(path, levels):
    """Held error, gate and body at the end of each track, one row per level."""
    table = waves.read_table(path)
    count = len(levels)
    fall = START_UP + np.arange(count) * PERIOD + TRACK
    read = START_UP + np.arange(1, count + 1) * PERIOD - READ_BEFORE_TRACK
    source = waves.at(table, "v(src)", read)
    if np.max(np.abs(source - levels)) > 1e-6:
        raise ModelError(f"{path}: the input levels are not those of the staircase")
    error = waves.at(table, "v(vout)", read) - levels
    drive = fall - DRIVE_BEFORE_FALL
    gate = waves.at(table, "v(xdut.xcore.g)", drive)
    body = waves.at(table, "v(xdut.xcore.body)", drive)
    pump = waves.at(table, "v(xdut.vpump)", read[-1])[0]
    return error, gate, body, pump


def read_feedthrough(path):
    """Held node change per volt of input in hold, in phase, from a sine fit with offset and drift."""
    table = waves.read_table(path)
    time = waves.column(table, "time")
    keep = (time >= 22.6e-6) & (time <= 31e-6)
    if keep.sum() < 100:
        raise ModelError(f"{path}: fewer than 100 points in hold from 22.6 to 31 us")
    time = time[keep]
    omega = 2 * np.pi * SNDR_FREQUENCY
    basis = np.column_stack([np.ones_like(time), time, np.sin(omega * time), np.cos(omega * time)])

    def phasor(name):
        coefficients, *_ = np.linalg.lstsq(basis, waves.column(table, name)[keep], rcond=None)
        return complex(coefficients[2], coefficients[3])

    source = phasor("v(vin)")
    if abs(source) < 0.1:
        raise ModelError(f"{path}: the input holds no full-scale sine in hold")
    return (phasor("v(vout)") / source).real


def sweep_commands(levels, gate, body):
    lines = []
    for index, (level, gate_level, body_level) in enumerate(zip(levels, gate, body)):
        lines += [
            f"alter vin dc = {level:.6f}",
            f"alter vout dc = {level + 1e-3:.6f}",
            f"alter vgate dc = {gate_level:.6f}",
            f"alter vbody dc = {body_level:.6f}",
            "op",
            f"let current_{index} = abs(vout#branch)",
            f"echo on_current_{index} $&current_{index}",
        ]
    return "\n".join(lines)


def block_parameters(folder, netlist, header, cells, temperature):
    """Runs the four block decks at this corner and reads the model's parameters from them."""
    folder = Path(folder)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text(SPICE_INIT)
    levels = staircase()
    sampler = sampler_subcircuit(cells)
    stop = START_UP + len(levels) * PERIOD + 50e-9

    write_deck(folder, "static.spice", header=header, netlist=netlist, sampler=sampler,
               levels=staircase_source(levels), stop=f"{stop:.9g}")
    simulate(folder, "static.spice")
    error, gate, body, pump = read_static(folder / "static.txt", levels)

    switch = switch_devices(netlist)
    write_deck(folder, "switch.spice", header=header, switch=switch, sweep=sweep_commands(levels, gate, body))
    output = simulate(folder, "switch.spice")
    current = np.array([echoed(output, f"on_current_{index}", "switch.spice") for index in range(len(levels))])
    if np.any(current <= 0):
        raise ModelError("switch.spice: no current through the switch at some level")
    on_resistance = 1e-3 / current

    write_deck(folder, "node.spice", header=header, netlist=netlist, vpump=f"{pump:.4f}",
               core=core_instance(netlist))
    capacitance = echoed(simulate(folder, "node.spice"), "node_capacitance_f", "node.spice")

    middle = len(levels) // 2
    write_deck(folder, "noise.spice", header=header, netlist=netlist, switch=switch,
               level=f"{levels[middle]:.6f}", gate=f"{gate[middle]:.6f}", body=f"{body[middle]:.6f}")
    noise_output = simulate(folder, "noise.spice")
    match = re.search(r"(?m)^noise_total_v2\s+(\S+)", noise_output)
    spice_noise = float(match[1]) if match else float("nan")

    write_deck(folder, "feedthrough.spice", header=header, netlist=netlist, sampler=sampler)
    simulate(folder, "feedthrough.spice")
    feedthrough = read_feedthrough(folder / "feedthrough.txt")

    parameters = Parameters(levels, error, on_resistance, capacitance, feedthrough, temperature + 273.15)
    return parameters, spice_noise


def report(parameters, spice_noise, seed):
    thd, sndr = predict(parameters, seed)
    kt_c = noise_rms(parameters)
    spread = parameters.held_error - parameters.held_error.mean()
    print(f"error_span_mv = {np.ptp(parameters.held_error) * 1e3:.4f}")
    print(f"error_rms_mv = {np.sqrt(np.mean(spread ** 2)) * 1e3:.4f}")
    print(f"on_resistance_min_ohm = {parameters.on_resistance.min():.2f}")
    print(f"on_resistance_max_ohm = {parameters.on_resistance.max():.2f}")
    print(f"hold_capacitance_pf = {parameters.capacitance * 1e12:.4f}")
    print(f"feedthrough_db = {20 * np.log10(abs(parameters.feedthrough)):.2f}")
    print(f"noise_kt_c_uv = {kt_c * 1e6:.2f}")
    if np.isfinite(spice_noise) and spice_noise > 0:
        print(f"noise_spice_uv = {np.sqrt(spice_noise) * 1e6:.2f}")
    else:
        print(f"note: .noise of the track network gave {spice_noise} V^2, which the kit's fully-on "
              f"g5v0d10v5 thermal noise can make low or nan, so kT/C alone sets the noise estimate")
    print(f"thd_db = {thd:.3f}")
    print(f"sndr_db = {sndr:.3f}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set: run the model as signoff's command bench, or give its files")
    return value


def main():
    parser = argparse.ArgumentParser(description="Predict THD and SNDR of the sampler from block runs at one corner")
    parser.add_argument("--cells", default=str(ROOT / "cells" / "sampler.spice"), help="the sampler's top-level cell file")
    parser.add_argument("--seed", type=int, default=1, help="seed of the noise samples")
    arguments = parser.parse_args()
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        netlist = environment("SIGNOFF_NETLIST")
        header = environment("SIGNOFF_HEADER")
        temperature = float(environment("SIGNOFF_TEMP"))
        for path in (netlist, header, arguments.cells):
            if not Path(path).is_file():
                raise ModelError(f"{path}: no such file")
        parameters, spice_noise = block_parameters(folder, netlist, header, arguments.cells, temperature)
        report(parameters, spice_noise, arguments.seed)
    except (ModelError, waves.WaveError) as error:
        waves.fail(str(error))


if __name__ == "__main__":
    main()
