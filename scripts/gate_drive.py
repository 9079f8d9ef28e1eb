#!/usr/bin/env python3
"""Switch gate drive over a staircase"""

import argparse

import numpy as np

import waves


def gate_drive(table, track_reads, hold_reads, gate="v(g)", source="v(vin)", top="v(ct)", bottom="v(cb)"):
    """Vgs at the end of each track, and its share of the boost capacitor's voltage at the end of the hold before."""
    if len(track_reads) != len(hold_reads) or not np.all(np.asarray(hold_reads) < np.asarray(track_reads)):
        raise waves.WaveError("each hold read must come before its track read")
    vgs = waves.at(table, gate, track_reads) - waves.at(table, source, track_reads)
    boost = waves.at(table, top, hold_reads) - waves.at(table, bottom, hold_reads)
    if np.any(boost <= 0):
        raise waves.WaveError("the boost capacitor holds no charge before a track phase")
    return vgs, vgs / boost, waves.at(table, source, track_reads)


def main():
    parser = argparse.ArgumentParser(description="Least gate drive and boost ratio over a staircase input")
    parser.add_argument("table", help="wrdata file with time, gate, input and both boost capacitor plates")
    parser.add_argument("--first", type=float, required=True, help="end of the first measured track phase, s")
    parser.add_argument("--period", type=float, required=True, help="sample period, s")
    parser.add_argument("--count", type=int, required=True, help="staircase levels")
    parser.add_argument("--hold-read", type=float, required=True, help="read of the boost capacitor, s before each track read")
    parser.add_argument("--gate", default="v(g)")
    parser.add_argument("--source", default="v(vin)")
    parser.add_argument("--top", default="v(ct)")
    parser.add_argument("--bottom", default="v(cb)")
    args = parser.parse_args()

    try:
        table = waves.read_table(args.table)
        track_reads = args.first + args.period * np.arange(args.count)
        vgs, ratio, levels = gate_drive(table, track_reads, track_reads - args.hold_read,
                                        args.gate, args.source, args.top, args.bottom)
    except waves.WaveError as error:
        waves.fail(str(error))
    for level, drive, share in zip(levels, vgs, ratio):
        print(f"input {level:7.4f} V: Vgs {drive:.4f} V, boost ratio {share:.4f}")
    print(f"vgs_min_v = {vgs.min():.4f}")
    print(f"boost_ratio_min = {ratio.min():.4f}")


if __name__ == "__main__":
    main()
