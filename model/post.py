"""Figures of a whole-modulator run: python3 -m model.post --input U [FILE]."""

import argparse
import os
import sys
from pathlib import Path

from .measure import (MeasureError, bits, cm_error, cycle_starts, density_error_pct, peak_swing, power, print_figures,
                      read_wrdata, sampling_instants)

VECTORS = ["clk", "dclk", "bit", "ph1e", "ph2e", "x1p", "x1n", "x2p", "x2n", "vcmo", "pavdd", "prefp", "prefn"]
SETTLE_CYCLES = 32
COUNTED_CYCLES = 256


def figures(path, u, avdd, dvdd):
    waves = read_wrdata(path, VECTORS)
    starts = cycle_starts(waves, avdd / 2)
    # The counted cycles end at the next rising edge, so one more edge is needed.
    if starts.size < SETTLE_CYCLES + COUNTED_CYCLES + 1:
        raise MeasureError(f"only {starts.size} clock edges, {SETTLE_CYCLES + COUNTED_CYCLES + 1} needed")
    stream = bits(waves, dvdd, SETTLE_CYCLES, COUNTED_CYCLES)
    instants = sampling_instants(waves, avdd, starts)
    at_settle = sampling_instants(waves, avdd, starts[SETTLE_CYCLES:SETTLE_CYCLES + 1])
    return {
        "density": stream.mean(),
        "density_error_pct": density_error_pct(stream, u),
        "peak_swing_v": peak_swing(waves, instants),
        "cm_error_mv": cm_error(waves, at_settle) * 1e3,
        "power_mw": power(waves, starts[SETTLE_CYCLES], starts[SETTLE_CYCLES + COUNTED_CYCLES]) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.post")
    parser.add_argument("--input", type=float, required=True, help="differential input in units of the reference")
    parser.add_argument("--avdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    parser.add_argument("--dvdd", type=float, default=None, help="default: $SIGNOFF_VDDD")
    parser.add_argument("file", nargs="?", default=None, help="default: modulator.dat in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        avdd = args.avdd if args.avdd is not None else float(os.environ["SIGNOFF_VDD"])
        dvdd = args.dvdd if args.dvdd is not None else float(os.environ["SIGNOFF_VDDD"])
        path = Path(args.file) if args.file else Path(os.environ["SIGNOFF_DIR"]) / "modulator.dat"
    except (KeyError, ValueError) as error:
        print(f"post: no supply or file given ({error})", file=sys.stderr)
        return 2
    try:
        found = figures(path, args.input, avdd, dvdd)
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
