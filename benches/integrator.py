"""The integrator benches on the corner's own clock phases: python3 -m benches.integrator settle|offset|offset_frozen.

A plain deck is not told its process corner, so these benches run as commands: the corner's
phases are written into $SIGNOFF_DIR and the deck runs through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, which carry the corner, the seed and any parameter given with --at.
"""

import argparse
import os
import sys
from pathlib import Path

from benches import phases
from model import blocks
from model.measure import print_figures

DECKS = ("settle", "offset", "offset_frozen")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.integrator")
    parser.add_argument("bench", choices=DECKS)
    args = parser.parse_args(argv)
    try:
        timing = phases.timing(os.environ["SIGNOFF_CORNER"])
        figures, _ = blocks.run_deck(blocks.BENCHES / f"{args.bench}.sp", Path(os.environ["SIGNOFF_DIR"]), args.bench,
                                     os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], minutes=60, timing=timing)
    except (phases.TimingError, blocks.BlockError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
