#!/usr/bin/env python3
"""Device stress over a transient"""

import argparse
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import waves

KIT_PATH = re.compile(r"libs\.tech|sky130A|/pdk/", re.I)
MOS_MODEL = re.compile(r"sky130_fd_pr__(?:esd_)?([np])fet_(\w+)", re.I)
DIODE_MODEL = re.compile(r"sky130_fd_pr__(?:model__parasitic__)?diode_\w+", re.I)
PASSIVE_MODEL = re.compile(r"sky130_fd_pr__(?:cap|res)_\w+", re.I)
GROUND = {"0", "gnd"}


@dataclass
class Device:
    name: str
    kind: str
    model: str
    nodes: tuple


def voltage_class(model):
    if "01v8" in model:
        return "lv"
    if "g5v0" in model or "05v0" in model:
        return "hv"
    raise waves.WaveError(f"model {model} has no voltage class here")


def logical_lines(path, seen=()):
    """The netlist's lines with continuations joined, comments dropped and the project's includes read in."""
    path = Path(path)
    if not path.is_file():
        raise waves.WaveError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise waves.WaveError(f"{path}: a continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    for line in lines:
        match = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            target = match[1]
            if KIT_PATH.search(target):
                continue
            other = (path.parent / target).resolve()
            if other in seen:
                raise waves.WaveError(f"{path}: includes {other} again")
            yield from logical_lines(other, (*seen, path.resolve()))
        else:
            yield line


def parse(path):
    """Subcircuit definitions and the top level's instance lines."""
    subcircuits, top, current = {}, [], None
    in_control = False
    for line in logical_lines(path):
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        if in_control or word == ".endc":
            continue
        if word == ".subckt":
            parts = line.split()
            if len(parts) < 2 or current is not None:
                raise waves.WaveError(f"unreadable or nested .subckt line: {line}")
            ports = [part.lower() for part in parts[2:] if "=" not in part and part.lower() != "params:"]
            current = (parts[1].lower(), ports, [])
        elif word == ".ends":
            if current is None:
                raise waves.WaveError(".ends with no .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif word[0] in "xm":
            (current[2] if current else top).append(line)
    if current is not None:
        raise waves.WaveError(f".subckt {current[0]} has no .ends")
    return subcircuits, top


def split_instance(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise waves.WaveError(f"unreadable instance: {line}")
    return words[0].lower(), [node.lower() for node in positional[:-1]], positional[-1].lower()


def flatten(subcircuits, lines, prefix="", mapping=None, depth=0):
    """Every kit MOS and diode under the given instance lines, with ngspice's flat node names."""
    if depth > 20:
        raise waves.WaveError("subcircuits nest more than 20 deep")
    mapping = mapping or {}

    def net(node):
        if node in GROUND:
            return "0"
        return mapping.get(node, prefix + node)

    devices = []
    for line in lines:
        name, nodes, model = split_instance(line)
        full = prefix + name
        if MOS_MODEL.fullmatch(model):
            if len(nodes) != 4:
                raise waves.WaveError(f"{full}: a MOS needs four nodes, not {len(nodes)}")
            kind = MOS_MODEL.fullmatch(model)[1].lower()
            devices.append(Device(full, kind, model, tuple(map(net, nodes))))
        elif DIODE_MODEL.fullmatch(model):
            if len(nodes) != 2:
                raise waves.WaveError(f"{full}: a diode needs two nodes, not {len(nodes)}")
            devices.append(Device(full, "d", model, tuple(map(net, nodes))))
        elif PASSIVE_MODEL.fullmatch(model):
            continue
        elif model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise waves.WaveError(f"{full}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
            inner = dict(zip(ports, map(net, nodes)))
            devices += flatten(subcircuits, body, full + ".", inner, depth + 1)
        else:
            raise waves.WaveError(f"{full}: no subcircuit or kit device named {model}")
    return devices


class Voltages:
    def __init__(self, table):
        self.table = table
        self.zero = np.zeros_like(table["time"])

    def __call__(self, node):
        if node == "0":
            return self.zero
        for key in (node, f"v({node})"):
            if key in self.table:
                return self.table[key]
        raise waves.WaveError(f"the waveform file holds no node {node}")


def stress(devices, volts, substrate="0"):
    """Worst voltage across two terminals for each class, and the worst forward bias, each with where and when."""
    time = volts.table["time"]
    worst = {"lv": (-np.inf, ""), "hv": (-np.inf, ""), "forward": (-np.inf, "")}

    def keep(key, values, where):
        index = int(np.argmax(values))
        if values[index] > worst[key][0]:
            worst[key] = (float(values[index]), f"{where} at {time[index] * 1e6:.4f} us")

    for device in devices:
        if device.kind == "d":
            anode, cathode = device.nodes
            keep("forward", volts(anode) - volts(cathode), f"{device.name} anode to cathode")
            continue
        group = voltage_class(device.model)
        terminals = dict(zip("dgsb", device.nodes))
        for first, second in itertools.combinations("dgsb", 2):
            keep(group, np.abs(volts(terminals[first]) - volts(terminals[second])), f"{device.name} {first}-{second}")
        body = volts(terminals["b"])
        for side in "ds":
            junction = body - volts(terminals[side]) if device.kind == "n" else volts(terminals[side]) - body
            keep("forward", junction, f"{device.name} {'body to ' + side if device.kind == 'n' else side + ' to body'}")
        if device.kind == "p":
            keep("forward", volts(substrate) - body, f"{device.name} substrate to n-well")
    return worst


def main():
    parser = argparse.ArgumentParser(description="Largest device stress and junction forward bias over a transient")
    parser.add_argument("raw", help="binary raw file of the transient, every node saved")
    parser.add_argument("--netlist", default="run.sp", help="the deck that was simulated (default: run.sp in SIGNOFF_DIR)")
    parser.add_argument("--substrate", default="0", help="the substrate's node")
    args = parser.parse_args()

    try:
        netlist = waves.locate(args.netlist)
        subcircuits, top = parse(netlist)
        devices = flatten(subcircuits, top)
        counts = {group: sum(device.kind != "d" and voltage_class(device.model) == group for device in devices) for group in ("lv", "hv")}
        print(f"read {netlist}: {counts['lv']} 1.8 V MOS, {counts['hv']} 5 V MOS, "
              f"{sum(device.kind == 'd' for device in devices)} diodes")
        if not all(counts.values()):
            raise waves.WaveError("the netlist lacks a 1.8 V or a 5 V MOS, so a figure would judge nothing")
        volts = Voltages(waves.read_raw(args.raw))
        worst = stress(devices, volts, args.substrate.lower())
    except waves.WaveError as error:
        waves.fail(str(error))
    for key, label in (("lv", "1.8 V device"), ("hv", "5 V device"), ("forward", "junction")):
        print(f"worst {label}: {worst[key][0]:.4f} V, {worst[key][1]}")
    print(f"lv_max_v = {worst['lv'][0]:.4f}")
    print(f"hv_max_v = {worst['hv'][0]:.4f}")
    print(f"forward_max_v = {worst['forward'][0]:.4f}")


if __name__ == "__main__":
    main()
