#!/usr/bin/env python3
"""Junctions and node levels of one block, window by window"""

import argparse

import numpy as np

import stress
import waves


def window(table, start, stop):
    """The rows of a waveform table from start to stop."""
    time = table["time"]
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise waves.WaveError(f"fewer than two points from {start:g} to {stop:g} s")
    return {name: values[keep] for name, values in table.items()}


def settled(table, node, tolerance=1e-4):
    """The time from which a node stays within the tolerance of its final value."""
    time, values = table["time"], stress.Voltages(table)(node)
    away = np.flatnonzero(np.abs(values - values[-1]) > tolerance)
    index = away[-1] + 1 if len(away) else 0
    if index >= len(time) - 1:
        raise waves.WaveError(f"{node} settles only at the end of the record")
    return float(time[index])


def lowest(table, nodes):
    """The lowest voltage of any listed node, with the node and the time."""
    time = table["time"]
    worst = (np.inf, "")
    for node in nodes:
        values = stress.Voltages(table)(node)
        index = int(np.argmin(values))
        if values[index] < worst[0]:
            worst = (float(values[index]), f"{node} at {time[index] * 1e6:.4f} us")
    return worst


def main():
    parser = argparse.ArgumentParser(description="Worst forward bias, lowest node and highest stress of one block's devices in each time window")
    parser.add_argument("raw", help="binary raw file holding every node of the block")
    parser.add_argument("--netlist", default="run.sp", help="the deck that was simulated (default: run.sp in SIGNOFF_DIR)")
    parser.add_argument("--within", required=True, help="prefix of the block's instance names, such as xdut.xpump.")
    parser.add_argument("--settled", metavar="NODE",
                        help="start every window no earlier than this node settles within 0.1 mV of its final value, such as the end of a supply ramp")
    parser.add_argument("--window", nargs=3, action="append", metavar=("NAME", "START", "STOP"), required=True,
                        help="a named time window, in seconds")
    args = parser.parse_args()

    try:
        subcircuits, top = stress.parse(waves.locate(args.netlist))
        devices = [device for device in stress.flatten(subcircuits, top) if device.name.startswith(args.within)]
        if not devices:
            raise waves.WaveError(f"no device under {args.within}")
        nodes = sorted({node for device in devices for node in device.nodes if node != "0"})
        print(f"read {len(devices)} devices under {args.within} on {len(nodes)} nodes")
        table = waves.read_raw(args.raw)
        floor = -np.inf
        if args.settled:
            floor = settled(table, args.settled.lower())
            print(f"{args.settled} settles at {floor * 1e6:.4f} us")
        results = []
        for name, start, stop in args.window:
            part = window(table, max(float(start), floor), float(stop))
            worst = stress.stress(devices, stress.Voltages(part))
            results.append((name, worst, lowest(part, nodes)))
    except waves.WaveError as error:
        waves.fail(str(error))

    # Report each window with the device or node behind it
    for name, worst, low in results:
        print(f"{name}: worst junction {worst['forward'][0]:.4f} V, {worst['forward'][1]}")
        print(f"{name}: lowest node {low[0]:.4f} V, {low[1]}")
        print(f"{name}: worst 5 V device {worst['hv'][0]:.4f} V, {worst['hv'][1]}")
        # A block with no 1.8 V device, such as the pump, gets no 1.8 V figure
        if np.isfinite(worst["lv"][0]):
            print(f"{name}: worst 1.8 V device {worst['lv'][0]:.4f} V, {worst['lv'][1]}")
    for name, worst, low in results:
        figures = {"forward": worst["forward"][0], "lowest": low[0], "hv_max": worst["hv"][0], "lv_max": worst["lv"][0]}
        for figure, value in figures.items():
            if np.isfinite(value):
                print(f"{name}_{figure}_v = {value:.4f}")


if __name__ == "__main__":
    main()
