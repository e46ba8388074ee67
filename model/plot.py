"""Plot of a whole-modulator run: integrator outputs at the sampling instants and the running density."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import MeasureError, crossings, cycle_starts, read_wrdata, sample, sampling_instants  # noqa: E402
from .post import SETTLE_CYCLES, VECTORS  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plot")
    parser.add_argument("data")
    parser.add_argument("png")
    parser.add_argument("--input", type=float, required=True)
    parser.add_argument("--avdd", type=float, required=True)
    parser.add_argument("--dvdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        waves = read_wrdata(args.data, VECTORS)
        starts = cycle_starts(waves, args.avdd / 2)
        instants = sampling_instants(waves, args.avdd, starts)
        edges = crossings(waves["time"], waves["dclk"], args.dvdd / 2)
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    stream = (sample(waves["time"], waves["bit"], edges) > args.dvdd / 2).astype(int)
    cycles = (instants - starts[0]) / (starts[1] - starts[0])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for positive, negative, label in (("x1p", "x1n", "x1"), ("x2p", "x2n", "x2")):
        top.plot(cycles, sample(waves["time"], waves[positive] - waves[negative], instants), ".", ms=2, label=label)
    top.set_ylabel("differential output (V)")
    top.legend(loc="upper right")
    top.grid(alpha=0.3)

    counted = np.arange(1, stream.size - SETTLE_CYCLES + 1)
    running = np.cumsum(stream[SETTLE_CYCLES:]) / counted
    bottom.plot(SETTLE_CYCLES + counted, running, label="running ones-density")
    bottom.axhline((1 + args.input) / 2, color="k", lw=0.8, ls="--", label="ideal")
    bottom.set_xlabel("clock cycle")
    bottom.set_ylabel("density")
    bottom.legend(loc="lower right")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"gulchop modulator, transistors with integ1 extracted, u = {args.input:+g}")
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
