"""Sampled model of the gulchop loop with the first integrator's chopper reversal error.

    python3 -m model.loop --leak=-7.2e-5 --alternating=7.4e-6   # peak SQNR against the ideal loop
"""

import argparse

import numpy as np

from . import spectrum

A1 = 0.25
A2 = 0.25
B2 = 0.125
G = 8e-4
OSR = 128
SAMPLES = 2 ** 17
SIGNAL_BIN = 37


def run(u, leak=0.0, alternating=0.0, a1=A1, a2=A2, b2=B2, g=G):
    """Bitstreams (+1/-1) of the loop for input sequences u (one a row), in units of the reference.

    Every cycle reverses the chopper, and x1 leaves each reversal as x1 (1 + e) with
    e = leak + alternating in one direction and leak - alternating in the other.
    """
    u = np.atleast_2d(np.asarray(u, dtype=float))
    x1 = np.zeros(u.shape[0])
    x2 = np.zeros(u.shape[0])
    bits = np.empty(u.shape)
    for n in range(u.shape[1]):
        y = np.where(x2 >= 0, 1.0, -1.0)
        bits[:, n] = y
        error = leak + (alternating if n % 2 else -alternating)
        x1, x2 = x1 * (1 + error) + a1 * (u[:, n] - y) - g * x2, x2 + a2 * x1 - b2 * y
    return bits


def sine(amplitude_dbfs, samples=SAMPLES, signal_bin=SIGNAL_BIN, phase=0.0):
    n = np.arange(samples)
    return 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * signal_bin * n / samples + phase)


def sndr_db(bits, signal_bin=SIGNAL_BIN, osr=OSR, expected=None, phase=0.0):
    return spectrum.sndr_db(bits, signal_bin, osr, expected, phase)


def peak_sndr_db(leak=0.0, alternating=0.0, levels=(-6, -5, -4, -3), phases=8):
    """Peak over the input levels of the SNDR averaged over fixed starting phases of the sine.

    The loop's noise pattern changes with the smallest disturbance, so one run scatters by
    about 0.5 dB, and the mean of eight starts is what two settings are compared on.
    """
    starts = 2 * np.pi * np.arange(phases) / phases
    inputs = [sine(level, phase=start) for level in levels for start in starts]
    bits = run(np.array(inputs), leak, alternating)
    figures = np.array([sndr_db(row) for row in bits]).reshape(len(levels), phases)
    return figures.mean(axis=1).max()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--leak", type=float, action="append", default=[])
    parser.add_argument("--alternating", type=float, action="append", default=[])
    parser.add_argument("--phases", type=int, default=8, help="starting phases averaged")
    args = parser.parse_args()
    ideal = peak_sndr_db(phases=args.phases)
    print(f"ideal loop: peak SQNR {ideal:.2f} dB")
    for leak in args.leak:
        peak = peak_sndr_db(leak=leak, phases=args.phases)
        print(f"leak {leak:+.2e}: peak SQNR {peak:.2f} dB, cost {ideal - peak:.2f} dB")
    for alternating in args.alternating:
        peak = peak_sndr_db(alternating=alternating, phases=args.phases)
        print(f"alternating {alternating:.2e}: peak SQNR {peak:.2f} dB, cost {ideal - peak:.2f} dB")


if __name__ == "__main__":
    main()
