#!/usr/bin/env python3
"""THD of held samples"""

import argparse

import numpy as np

import waves


def thd_db(samples, cycles, orders=range(2, 11)):
    """THD of a coherent record, harmonics folded into the first Nyquist zone and added in power."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or not np.all(np.isfinite(samples)):
        raise waves.WaveError(f"{count} samples, or a sample that is not finite")
    if not 0 < cycles < count / 2 or np.gcd(int(cycles), count) != 1:
        raise waves.WaveError(f"{cycles} cycles in {count} samples is not a coherent record with one sample a phase")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise waves.WaveError("the record holds no fundamental")
    bins = []
    for order in orders:
        place = (order * cycles) % count
        place = min(place, count - place)
        if place in (0, cycles):
            raise waves.WaveError(f"harmonic {order} folds onto DC or the fundamental")
        bins.append(place)
    return 10 * np.log10(sum(spectrum[place] for place in bins) / fundamental), bins


def main():
    parser = argparse.ArgumentParser(description="THD of the held samples in a wrdata file")
    parser.add_argument("table", help="wrdata file with time and the held node")
    parser.add_argument("--node", default="v(vout)")
    parser.add_argument("--first", type=float, required=True, help="time of the first read, s")
    parser.add_argument("--period", type=float, required=True, help="sample period, s")
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True, help="signal cycles in the record")
    args = parser.parse_args()

    try:
        table = waves.read_table(args.table)
        times = args.first + args.period * np.arange(args.count)
        samples = waves.at(table, args.node, times)
        print(f"read {args.count} samples of {args.node} from {times[0]:.4g} s to {times[-1]:.4g} s")
        value, bins = thd_db(samples, args.cycles)
    except waves.WaveError as error:
        waves.fail(str(error))
    print(f"harmonic bins {bins}, swing {samples.min():.4f} V to {samples.max():.4f} V")
    print(f"thd_db = {value:.3f}")


if __name__ == "__main__":
    main()
