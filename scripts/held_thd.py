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


def aperture_delay(samples, fall_times, frequency):
    """Delay from each clock fall to the instant whose source value was held, from a fit of offset, gain and phase.

    The source is a sine of zero phase at t = 0, so a sample taken d after its clock fall t is
    offset + gain * sin(w (t + d)) = offset + gain cos(w d) sin(w t) + gain sin(w d) cos(w t).
    """
    samples = np.asarray(samples, dtype=float)
    fall_times = np.asarray(fall_times, dtype=float)
    if len(samples) != len(fall_times) or len(samples) < 4:
        raise waves.WaveError(f"{len(samples)} samples for {len(fall_times)} clock falls")
    if frequency <= 0:
        raise waves.WaveError(f"signal frequency {frequency} Hz is not positive")
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.ones_like(fall_times), np.sin(omega * fall_times), np.cos(omega * fall_times)])
    (_, in_phase, quadrature), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    if np.hypot(in_phase, quadrature) <= 0:
        raise waves.WaveError("the record holds no signal at the test frequency")
    return np.arctan2(quadrature, in_phase) / omega


def main():
    parser = argparse.ArgumentParser(description="THD of the held samples in a wrdata file")
    parser.add_argument("table", help="wrdata file with time and the held node")
    parser.add_argument("--node", default="v(vout)")
    parser.add_argument("--first", type=float, required=True, help="time of the first read, s")
    parser.add_argument("--period", type=float, required=True, help="sample period, s")
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True, help="signal cycles in the record")
    parser.add_argument("--fall", type=float, help="time of the clock fall that ends the first sample's track, s")
    parser.add_argument("--frequency", type=float, help="test signal frequency, Hz (with --fall)")
    args = parser.parse_args()
    if (args.fall is None) != (args.frequency is None):
        parser.error("--fall and --frequency go together")

    try:
        table = waves.read_table(args.table)
        times = args.first + args.period * np.arange(args.count)
        samples = waves.at(table, args.node, times)
        print(f"read {args.count} samples of {args.node} from {times[0]:.4g} s to {times[-1]:.4g} s")
        value, bins = thd_db(samples, args.cycles)
        if args.fall is not None:
            delay = aperture_delay(samples, args.fall + args.period * np.arange(args.count), args.frequency)
    except waves.WaveError as error:
        waves.fail(str(error))
    print(f"harmonic bins {bins}, swing {samples.min():.4f} V to {samples.max():.4f} V")
    print(f"thd_db = {value:.3f}")
    if args.fall is not None:
        print(f"aperture_ns = {delay * 1e9:.2f}")


if __name__ == "__main__":
    main()
