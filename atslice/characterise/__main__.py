"""Characterise cells at every corner into build/char, one ngspice process per cell and corner."""

import argparse
import json
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from atslice.characterise.arcs import measure
from atslice.characterise.spice import SimulationError, load_corners
from atslice.logic import FUNCTIONS, arcs


def job(cell, corner, out):
    start = time.monotonic()
    folder = out / "run" / f"{cell}.{corner.name}"
    shutil.rmtree(folder, ignore_errors=True)
    result = measure(cell, corner, folder)
    result["seconds"] = round(time.monotonic() - start, 1)
    (out / f"{cell}.{corner.name}.json").write_text(json.dumps(result, indent=1) + "\n")
    return cell, corner.name, result["seconds"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atslice.characterise")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell with a function)")
    parser.add_argument("--corners", nargs="*", help="corner names (default: all)")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    corners = load_corners()
    chosen = args.corners or list(corners)
    unknown = [name for name in chosen if name not in corners]
    if unknown:
        parser.error(f"no corner {unknown[0]} in the specification")
    cells = args.cells or sorted(FUNCTIONS)
    missing = [cell for cell in cells if cell not in FUNCTIONS]
    if missing:
        parser.error(f"no function for cell {missing[0]}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # longest jobs first, so the pool ends together
    work = sorted(((cell, corners[name]) for cell in cells for name in chosen),
                  key=lambda item: -len(arcs(FUNCTIONS[item[0]])))
    failed = False
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        futures = [pool.submit(job, cell, corner, out) for cell, corner in work]
        for future in futures:
            try:
                cell, corner, seconds = future.result()
                print(f"{cell} {corner}: {seconds} s")
            except SimulationError as error:
                print(f"error: {error}", file=sys.stderr)
                failed = True
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
