"""Build the GDS of each cell from the three input tables."""

import argparse
from pathlib import Path

from atslice.cells import CELLS, draw
from atslice.tables import load_rules, load_sizing, load_template


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atslice.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

    rules, template, sizing = load_rules(), load_template(), load_sizing()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or sorted(CELLS):
        canvas = draw(name, rules, template, sizing)
        canvas.save(out / f"{name}.gds")
        print(f"{name}: {canvas.width / 1000:.2f} x {canvas.height / 1000:.2f} um")


if __name__ == "__main__":
    main()
