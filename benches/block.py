#!/usr/bin/env python3
# ----------------------------------------------------------------------
# block.py   Block bench runner at one corner
# ----------------------------------------------------------------------
"""Runs one block bench deck at signoff's corner, or at --corner.

    block.py ctle [--corner ss]

The deck includes header.spice, cells.spice and levels.spice, which are
written into the run folder here. Its 'name = number' lines are printed
again, and a deck that ends without printing one fails.
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kiebitz import corner as cornerlib    # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("deck", help="name of a deck in benches/, without .sp")
    parser.add_argument("--corner", help="corner when signoff does not set one (default tt)")
    args = parser.parse_args(argv)
    deck = ROOT / "benches" / f"{args.deck}.sp"
    try:
        if not deck.is_file():
            raise cornerlib.CornerError(f"there is no bench deck {deck}")
        corner = cornerlib.from_environment(args.deck, args.corner)
        cornerlib.prepare_folder(corner.folder, corner, cornerlib.transistor_levels())
        figures = cornerlib.run_deck(corner.folder, deck)
    except (cornerlib.CornerError, cornerlib.SimulationError) as error:
        sys.exit(f"block: {error}")
    if not figures:
        sys.exit(f"block: {deck.name} printed no figure")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
