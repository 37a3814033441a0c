"""CPU and wall time of our characteriser against a reference commit's, on the same extracted netlists."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from atslice.characterise.arcs import output_edges
from atslice.characterise.pool import run_all
from atslice.characterise.spice import EXTRACTED, load_corners
from atslice.logic import FUNCTIONS, arcs
from atslice.tables import ROOT

TRANSIENT = re.compile(r"^\s*\.?tran\s", re.MULTILINE | re.IGNORECASE)


class BenchmarkError(RuntimeError):
    """A run that failed or left less than the table needs."""


def transients_in(folder):
    """Transients written into every deck.sp under a run folder."""
    decks = sorted(Path(folder).rglob("deck.sp"))
    if not decks:
        raise BenchmarkError(f"{folder}: no deck.sp")
    return sum(len(TRANSIENT.findall(deck.read_text())) for deck in decks)


def timed(command, cwd, env=None):
    """(CPU s of the command and every child it waited for, wall s); a failing command is an error."""
    start = time.monotonic()
    process = subprocess.Popen(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    output = process.stdout.read().decode(errors="replace")
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise BenchmarkError(f"{' '.join(command)} in {cwd} exited {process.returncode}: {output[-2000:]}")
    return usage.ru_utime + usage.ru_stime, time.monotonic() - start


def reference_tree(commit, folder):
    """A worktree of the reference commit under build/, reading our extracted netlists."""
    tree = Path(folder) / commit
    if not (tree / "atslice").is_dir():
        subprocess.run(["git", "worktree", "add", "--detach", "--force", str(tree), commit], cwd=ROOT,
                       check=True, capture_output=True)
    (tree / "build").mkdir(exist_ok=True)
    link = tree / "build" / "extracted"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(EXTRACTED.resolve(), target_is_directory=True)
    return tree


def one_job(tree, cell, corner, out):
    """One cell at one corner on one worker, timed from outside: {transients, cpu_s, wall_s}."""
    env = dict(os.environ, PYTHONPATH=str(tree))
    cpu, wall = timed([sys.executable, "-m", "atslice.characterise", cell, "--corners", corner,
                       "--workers", "1", "--out", str(out)], tree, env)
    return {"transients": transients_in(Path(out) / "run" / f"{cell}.{corner}"), "cpu_s": cpu, "wall_s": wall}


def jobs(trees, cells, corners, out, workers):
    """Every cell and corner of every tree as its own timed job, several at once.

    The trees' jobs of one cell and corner are started next to each other, the
    largest cells first and in turns (AB, BA), so a change in the load of the
    machine falls on both alike.
    """
    pairs = [(cell, corner) for cell in cells for corner in corners]
    keys = [(name, cell, corner) for number, (cell, corner) in enumerate(pairs)
            for name in (list(trees) if number % 2 == 0 else list(trees)[::-1])]
    tasks = [(len(arcs(FUNCTIONS[cell])), lambda name=name, cell=cell, corner=corner:
              one_job(trees[name], cell, corner, Path(out) / name / f"{cell}.{corner}"))
             for name, cell, corner in keys]
    found = {}
    for (name, cell, corner), entry in zip(keys, run_all(tasks, workers)):
        found.setdefault(name, {})[(cell, corner)] = entry
    return found


def stage(tree, out, workers):
    """The whole stage on a number of workers: {cpu_s, wall_s}."""
    env = dict(os.environ, PYTHONPATH=str(tree))
    cpu, wall = timed([sys.executable, "-m", "atslice.characterise", "--workers", str(workers), "--out", str(out)],
                      tree, env)
    return {"cpu_s": cpu, "wall_s": wall}


def per_transient(entry):
    if entry["transients"] <= 0:
        raise BenchmarkError("a job ran no transient")
    return entry["cpu_s"] / entry["transients"]


def table(reference, ours):
    """Markdown rows for every cell and corner, and the sums, reference beside ours."""
    if set(reference) != set(ours):
        raise BenchmarkError("the two runs hold other cells or corners")
    lines = ["| cell | corner | transients (ref / ours) | CPU s per transient (ref / ours) | CPU s (ref / ours) "
             "| wall s (ref / ours) |", "| --- | --- | --- | --- | --- | --- |"]
    for cell, corner in sorted(reference):
        old, new = reference[(cell, corner)], ours[(cell, corner)]
        lines.append(f"| {cell} | {corner} | {old['transients']} / {new['transients']} "
                     f"| {per_transient(old):.3f} / {per_transient(new):.3f} | {old['cpu_s']:.1f} / {new['cpu_s']:.1f} "
                     f"| {old['wall_s']:.1f} / {new['wall_s']:.1f} |")
    totals = [sum(entry["cpu_s"] for entry in side.values()) for side in (reference, ours)]
    counts = [sum(entry["transients"] for entry in side.values()) for side in (reference, ours)]
    lines.append(f"| all | | {counts[0]} / {counts[1]} | {totals[0] / counts[0]:.3f} / {totals[1] / counts[1]:.3f} "
                 f"| {totals[0]:.1f} / {totals[1]:.1f} | |")
    return lines, totals[1] / totals[0]


# agreement with a reference run: delays and slews within 0.5 ps or 0.5%, energy
# within 0.5% of the table's value plus the load's C VDD^2, pin capacitance within 0.5%
AGREE_SHARE = 0.005
AGREE_NS = 0.0005
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_energy", "fall_energy")


def load_results(folder):
    """{file name: result} of every characterisation result in a folder and those below it,
    such as the job folders of a benchmark."""
    paths = sorted(Path(folder).rglob("*.json"))
    if not paths:
        raise BenchmarkError(f"{folder}: no characterisation results")
    found = {}
    for path in paths:
        if path.name in found:
            raise BenchmarkError(f"{folder}: two results named {path.name}")
        try:
            found[path.name] = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise BenchmarkError(f"{path}: not readable: {error}") from error
    return found


def input_edge(sense, kind):
    """The input's edge that a table's output edge follows."""
    if sense not in ("positive_unate", "negative_unate"):
        raise BenchmarkError(f"sense {sense!r} is not unate")
    return "rise" if output_edges(sense)[0] in kind else "fall"


def agreement(reference, ours, share=AGREE_SHARE):
    """(figures beyond the bounds, figures compared, {kind: (share of its bound, where, beyond)}).

    The bounds are share of each figure, as above. A share of its bound above 1 is beyond.
    Tables are told apart by the input edge they follow (cell_fall after the input's rise,
    say), and each keeps its worst figure and its count beyond. Results that hold other
    cells, arcs or table shapes are an error.
    """
    if set(reference) != set(ours):
        raise BenchmarkError("the two runs hold other cells or corners")
    beyond, count, worst, missed = 0, 0, {}, {}

    def judge(kind, found, wanted, bound, where):
        nonlocal beyond, count
        if not all(isinstance(value, (int, float)) for value in (found, wanted)):
            raise BenchmarkError(f"{where}: {kind} is not a number")
        part = abs(found - wanted) / bound
        count += 1
        beyond += part > 1
        missed[kind] = missed.get(kind, 0) + (part > 1)
        if kind not in worst or part > worst[kind][0]:
            worst[kind] = (part, where)

    for name in sorted(reference):
        old, new = reference[name], ours[name]
        try:
            vdd, loads = old["vdd"], old["loads"]
            pairs = list(zip(old["arcs"], new["arcs"], strict=True))
            for before, after in pairs:
                if any(before[key] != after[key] for key in ("input", "output", "when", "sense")):
                    raise BenchmarkError(f"{name}: the two results list other arcs")
                label = f"{name} {before['input']}->{before['output']}"
                label += f" when {before['when']}" if before["when"] else ""
                for kind in TIME_TABLES + ENERGY_TABLES:
                    table = f"{kind} after the input's {input_edge(before['sense'], kind)}"
                    for i, (line, other) in enumerate(zip(before[kind], after[kind], strict=True)):
                        for j, (wanted, found) in enumerate(zip(line, other, strict=True)):
                            if kind in TIME_TABLES:
                                bound = max(AGREE_NS, share * abs(wanted))
                            else:
                                bound = share * (abs(wanted) + loads[j] * vdd * vdd)
                            judge(table, found, wanted, bound, f"{label} {kind} [{i}][{j}]")
                for edge in ("rise", "fall"):
                    wanted = before["capacitance"][edge]
                    judge("capacitance", after["capacitance"][edge], wanted, share * abs(wanted),
                          f"{label} capacitance {edge}")
        except (KeyError, TypeError, ValueError) as error:
            raise BenchmarkError(f"{name}: the two results do not match: {error!r}") from error
    return beyond, count, {kind: (*found, missed[kind]) for kind, found in worst.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atslice.characterise.benchmark")
    parser.add_argument("--reference", help="commit whose characteriser is timed beside ours")
    parser.add_argument("--out", default="build/benchmark")
    parser.add_argument("--workers", type=int, default=1, help="jobs at once while timing each cell and corner")
    parser.add_argument("--stages", type=int, nargs="*", default=[2, 8], help="worker counts of the whole stage")
    parser.add_argument("--agreement", nargs=2, metavar=("REFERENCE_RESULTS", "RESULTS"),
                        help="compare two result folders and time nothing")
    parser.add_argument("--share", type=float, default=AGREE_SHARE,
                        help="share of each figure that the comparison allows (default 0.005)")
    args = parser.parse_args(argv)

    if args.agreement:
        if not 0 < args.share < 1:
            parser.error("--share must lie between 0 and 1")
        beyond, count, worst = agreement(*(load_results(folder) for folder in args.agreement), args.share)
        for kind, (part, where, missed) in sorted(worst.items()):
            print(f"{kind}: {missed} beyond, worst {part:.2f} of its bound, {where}")
        print(f"{beyond} of {count} figures beyond their bounds")
        sys.exit(1 if beyond else 0)

    if not args.reference:
        parser.error("--reference is required")
    if not EXTRACTED.is_dir():
        parser.error(f"{EXTRACTED}: no extracted netlists (run make extract first)")
    out = Path(args.out).resolve()
    # the tap has no arc, so no transient to time
    cells = [cell for cell in sorted(FUNCTIONS) if arcs(FUNCTIONS[cell])]
    corners = list(load_corners())
    tree = reference_tree(args.reference, out / "reference")

    found = jobs({"reference": tree, "ours": ROOT}, cells, corners, out / "runs", args.workers)
    reference, ours = found["reference"], found["ours"]
    lines, share = table(reference, ours)
    lines += ["", f"CPU time of ours against {args.reference}: {share:.3f}", "",
              "| workers | stage wall s | stage CPU s |", "| --- | --- | --- |"]
    for count in args.stages:
        found = stage(ROOT, out / "runs" / f"stage{count}", count)
        lines.append(f"| {count} | {found['wall_s']:.1f} | {found['cpu_s']:.1f} |")
    text = "\n".join(lines) + "\n"
    (out / "table.md").write_text(text)
    (out / "runs.json").write_text(json.dumps({"reference": {f"{c} {k}": v for (c, k), v in reference.items()},
                                               "ours": {f"{c} {k}": v for (c, k), v in ours.items()}}, indent=1))
    print(text, end="")


if __name__ == "__main__":
    main()
