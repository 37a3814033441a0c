"""Characterise cells at every corner into build/char on one worker pool."""

import argparse
import json
import shutil
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

from atslice.characterise import pool, sequential
from atslice.characterise.arcs import (LOADS_PF, SLEWS_NS, arcs_of, bench_of, measure_arcs, probe,
                                       result_of, stimuli)
from atslice.characterise.spice import SimulationError, Usage, load_corners, netlist
from atslice.logic import FUNCTIONS

POINTS = len(SLEWS_NS) * len(LOADS_PF)


class Cell:
    """One cell at one corner: its probe, its jobs and what they found."""

    def __init__(self, name, corner, out, step=None):
        self.name, self.corner, self.step = name, corner, step
        self.bench = bench_of(name, corner)
        self.arcs = list(enumerate(arcs_of(name)))
        self.stimuli = list(stimuli(self.arcs).values())
        self.folder = out / "run" / f"{name}.{corner.name}"
        self.weight = pool.devices(netlist(name)) if self.arcs else 0
        self.estimates = {}
        self.found = {}
        self.leakage = None
        self.jobs = []
        self.probe_usage = Usage()

    @property
    def cost(self):
        return self.weight * len(self.stimuli) * POINTS

    def run_probe(self):
        if self.arcs:
            self.estimates, self.probe_usage = probe(self.bench, self.arcs, self.folder / "probe")
        return self

    def run_job(self, number, chosen):
        start = time.monotonic()
        found, leaks, usage = measure_arcs(self.bench, chosen, self.estimates, self.folder / f"job{number}",
                                           leakage=number == 0, step=self.step)
        return number, chosen, found, leaks, usage, time.monotonic() - start

    def result(self):
        result = result_of(self.name, self.corner, [self.found[index] for index, _ in self.arcs], self.leakage)
        usage = Usage().add(self.probe_usage)
        for job in self.jobs:
            usage.add(Usage(job["cpu_s"], job["wall_s"], 1, job["transients"]))
        result["probe"] = {"transients": self.probe_usage.transients, "cpu_s": round(self.probe_usage.cpu_s, 2)}
        result["jobs"] = self.jobs
        result["usage"] = {"processes": usage.processes, "transients": usage.transients,
                           "cpu_s": round(usage.cpu_s, 2)}
        return result


class FlipFlop:
    """A flip-flop at one corner: its searches and tables as jobs, and the result they make."""

    def __init__(self, name, corner, out):
        self.name, self.corner = name, corner
        self.folder = out / "run" / f"{name}.{corner.name}"
        self.work = sequential.jobs(name, corner, out)
        self.parts = {}
        self.jobs = []

    def run_job(self, label, job):
        start = time.monotonic()
        part, usage = job()
        return label, part, usage, time.monotonic() - start

    def result(self):
        result = sequential.result_of(self.name, self.corner, self.parts)
        usage = Usage()
        for job in self.jobs:
            usage.add(Usage(job["cpu_s"], job["wall_s"], job["processes"], job["transients"]))
        result["jobs"] = self.jobs
        result["usage"] = {"processes": usage.processes, "transients": usage.transients,
                           "cpu_s": round(usage.cpu_s, 2)}
        return result


def characterise(cells, corners, out, workers, step=None):
    """Probe every cell and corner, then run its arcs in jobs cut to the pool; returns [Cell].
    A step (ns) replaces the step control at every point, for a reference run."""
    work = [Cell(name, corner, out, step) for name in cells if name not in sequential.FLIP_FLOPS
            for corner in corners]
    flops = [FlipFlop(name, corner, out) for name in cells if name in sequential.FLIP_FLOPS for corner in corners]
    for cell in work + flops:
        shutil.rmtree(cell.folder, ignore_errors=True)
    total = sum(cell.cost for cell in work)
    failures = []
    with ThreadPoolExecutor(max_workers=workers) as executor:
        # a flip-flop's searches are the longest jobs, so they start first; then the probes,
        # costliest first, each one's jobs following as soon as it is done
        waiting = {executor.submit(flop.run_job, label, job): ("flop", flop)
                   for flop in flops for label, _, job in sorted(flop.work, key=lambda item: -item[1])}
        waiting.update({executor.submit(cell.run_probe): ("probe", cell)
                        for cell in sorted(work, key=lambda cell: -cell.cost)})
        while waiting:
            done, _ = wait(waiting, return_when=FIRST_COMPLETED)
            for future in done:
                kind, cell = waiting.pop(future)
                try:
                    outcome = future.result()
                except SimulationError as error:
                    failures.append(str(error))
                    continue
                if kind == "flop":
                    label, part, usage, wall = outcome
                    cell.parts[label] = part
                    cell.jobs.append({"job": label, "processes": usage.processes, "transients": usage.transients,
                                      "cpu_s": round(usage.cpu_s, 2), "wall_s": round(wall, 2)})
                    continue
                if kind == "probe":
                    parts = pool.cut(cell.stimuli, lambda _: cell.weight * POINTS, total, workers) or [[]]
                    for number, part in enumerate(parts):
                        chosen = [item for group in part for item in group]
                        waiting[executor.submit(cell.run_job, number, chosen)] = ("job", cell)
                    continue
                number, chosen, found, leaks, usage, wall = outcome
                cell.found.update(found)
                if number == 0:
                    cell.leakage = leaks
                cell.jobs.append({"job": number, "arcs": [index for index, _ in chosen],
                                  "transients": usage.transients, "cpu_s": round(usage.cpu_s, 2),
                                  "wall_s": round(wall, 2)})
    if failures:
        raise SimulationError("\n".join(failures))
    for cell in work + flops:
        cell.jobs.sort(key=lambda job: str(job["job"]))
    return work + flops


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atslice.characterise")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell with a function)")
    parser.add_argument("--corners", nargs="*", help="corner names (default: all)")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--workers", type=int, default=pool.workers())
    parser.add_argument("--step-ps", type=float, help="one step limit for every point, for a reference run")
    args = parser.parse_args(argv)
    if args.step_ps is not None and not args.step_ps > 0:
        parser.error("--step-ps must be positive")

    corners = load_corners()
    chosen = args.corners or list(corners)
    unknown = [name for name in chosen if name not in corners]
    if unknown:
        parser.error(f"no corner {unknown[0]} in the specification")
    # a reference run's step limit is the combinational characteriser's; the flip-flop has its own
    flops = [] if args.step_ps is not None else sorted(sequential.FLIP_FLOPS)
    cells = args.cells or sorted(FUNCTIONS) + flops
    missing = [cell for cell in cells if cell not in FUNCTIONS and cell not in flops]
    if missing and missing[0] in sequential.FLIP_FLOPS:
        parser.error(f"--step-ps is for the combinational cells, and {missing[0]} is a flip-flop")
    if missing:
        parser.error(f"no function for cell {missing[0]}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        work = characterise(cells, [corners[name] for name in chosen], out, max(1, args.workers),
                            args.step_ps / 1000 if args.step_ps else None)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    wall = time.monotonic() - start

    stage = Usage()
    for cell in work:
        result = cell.result()
        (out / f"{cell.name}.{cell.corner.name}.json").write_text(json.dumps(result, indent=1) + "\n")
        usage = result["usage"]
        stage.add(Usage(usage["cpu_s"], 0, usage["processes"], usage["transients"]))
        longest = max((job["wall_s"] for job in cell.jobs), default=0)
        print(f"{cell.name} {cell.corner.name}: {len(cell.jobs)} jobs, {usage['transients']} transients, "
              f"{usage['cpu_s']:.1f} CPU s, longest job {longest:.1f} s")
    print(f"characterisation: {stage.processes} ngspice runs, {stage.transients} transients, "
          f"{stage.cpu_s:.1f} CPU s, {wall:.1f} s on {args.workers} workers")


if __name__ == "__main__":
    main()
