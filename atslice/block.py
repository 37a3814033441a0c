"""Build flow/block with OpenROAD-flow-scripts, then report its timing, cells and tap reach."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from atslice import taps
from atslice.geometry import nm
from atslice.lef import macro_sizes
from atslice.tables import ROOT, load_rules, load_sizing, load_template

PLATFORM = "ihp-sg13g2"
DESIGN = "atslice_block"
CONFIG = ROOT / "signoff" / "atslice.toml"
PENDING = ROOT / "signoff" / "pending"
FLOW = ROOT / "flow" / "block"
KIT_LIBS = {
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
CORNERS = ("ss", "tt")
CHECKS = ("setup", "hold")
EDGES = ("rise", "fall")
PREFIX = "atslice: "
KIT_PREFIX = "sg13g2_"
TSDFF = "atslice_tsdff_1"

# TSDLY's delay and TSDFF's capture time: bench, figure and its unit in ns
DELAY = ("tsdly_delay", "td_ns", 1.0)
CAPTURE = ("tsdff_capture", "capture_ps", 1e-3)
BENCH_MINUTES = 30


class BlockError(Exception):
    pass


def row_cells(config=CONFIG):
    """Our row cells that have a layout, as the signoff configuration lists them.

    A cell whose [[cell]] entry sets layout = "" is not drawn yet, and its items stay
    on signoff/pending, so the block leaves it out.
    """
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    undrawn = {entry["name"] for entry in data.get("cell", []) if entry.get("layout") == ""}
    return [cell for cell in data["library"]["cells"] if cell not in undrawn]


def routed_pending(path=PENDING, name="atslice"):
    """Cells whose routed item "uses/CELL" stands on the pending list, each with its reason."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no pending list")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise BlockError(f"{path.name}:{number}: row {key} has no reason")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "routed" and parts[2].startswith("uses/"):
            found[parts[2].removeprefix("uses/")] = reason.strip()
    return found


def our_libs(views):
    """Our Liberty per corner: the committed file names, under the built views."""
    with open(CONFIG, "rb") as handle:
        corners = {entry["name"]: entry["lib"] for entry in tomllib.load(handle)["corner"]}
    return {corner: [views / "lib" / Path(lib).name for lib in corners[corner]] for corner in CORNERS}


def inputs(views, netlist, flow_home):
    """Every file the flow reads from us or the kit, as (kind, path)."""
    found = [("netlist", netlist)]
    for cell in row_cells():
        found.append(("LEF", views / "lef" / f"{cell}.lef"))
        found.append(("GDS", views / "gds" / f"{cell}.gds"))
    for corner, libs in our_libs(views).items():
        found += [("Liberty", lib) for lib in libs]
    kit = flow_home / "platforms" / PLATFORM
    found += [("Liberty", kit / "lib" / name) for name in KIT_LIBS.values()]
    found += [("flow Makefile", flow_home / "Makefile")]
    for name in ("config.mk", "constraint.sdc", "tapcell.tcl", "pdn.tcl", "vsub.tcl", "keep.tcl", "make_tracks.tcl", "sta.tcl"):
        found.append(("flow file", FLOW / name))
    return found


def check_inputs(views, netlist, flow_home):
    missing = [f"missing {kind}: {path}" for kind, path in inputs(views, netlist, flow_home)
               if not Path(path).is_file()]
    if missing:
        raise BlockError("\n".join(missing))


def tap_plan():
    """The drawn tap's ties, the interior and end pitches (sites) that hold the reach, and the VSUB join."""
    rules, template, sizing = load_rules(), load_template(), load_sizing()
    tap_ties, tap_width = taps.ties(rules, template, sizing)
    interior, end = taps.plan(template, tap_ties, tap_width, rules["tap_reach"], nm(rules.grid))
    join = taps.vss_join(rules, template, sizing)
    return tap_ties, (interior, end), join


def check_taps(text, views, tap_ties):
    """Tap reach of every tapless cell of ours in the routed DEF, and the count of taps."""
    rules, template = load_rules(), load_template()
    measured = set(row_cells()) - {taps.TAP}
    sizes = cell_sizes([views / "lef" / f"{cell}.lef" for cell in row_cells()])
    reach = taps.check_def(text, sizes, measured, tap_ties, template, rules["tap_reach"], nm(rules.grid))
    return reach, reach.taps


def unmeasured(cells, measured):
    """Cells of ours in the block whose instances the tap check did not all measure, each with its counts.

    cells is the block's count per master, measured the tap check's count per master.
    """
    return {name: (count, measured.get(name, 0)) for name, count in sorted(cells.items())
            if not name.startswith(KIT_PREFIX) and name != taps.TAP and measured.get(name, 0) != count}


def results(out):
    return out / "results" / PLATFORM / DESIGN / "base"


def logs(out):
    return out / "logs" / PLATFORM / DESIGN / "base"


ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def route_violations(text):
    """Violations left after the detailed router's last iteration, from its log."""
    found = ROUTE_VIOLATIONS.findall(text)
    if not found:
        raise BlockError("the detailed router's log reports no violation count")
    return int(found[-1])


def run_flow(views, netlist, flow_home, out, pitches, join):
    # the flow rebuilds only what is older than its inputs, and our views are not among them
    for name in ("results", "logs", "objects", "reports"):
        shutil.rmtree(out / name, ignore_errors=True)
    for name in ("flow.log", "sta.txt", "summary.json"):
        (out / name).unlink(missing_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    variables = {
        "DESIGN_CONFIG": FLOW / "config.mk",
        "ATSLICE_ROOT": ROOT,
        "ATSLICE_VIEWS": views,
        "ATSLICE_NETLIST": netlist,
        "ATSLICE_CELLS": " ".join(row_cells()),
        "ATSLICE_TAP_PITCH": pitches[0],
        "ATSLICE_END_TAP_PITCH": pitches[1],
        "ATSLICE_VSUB_JOIN": " ".join(f"{layer} {box.left} {box.bottom} {box.right} {box.top}"
                                      for layer, box in join.items()),
        "WORK_HOME": out,
    }
    command = ["make", "-f", str(flow_home / "Makefile")] + [f"{key}={value}" for key, value in variables.items()]
    log = out / "flow.log"
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=out, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise BlockError(f"the flow failed (exit {done.returncode}); last lines of {log}:\n" + "\n".join(tail))
    for name in ("6_final.odb", "6_final.gds", "6_final.sdc", "6_final.spef"):
        if not (results(out) / name).is_file():
            raise BlockError(f"the flow left no {results(out) / name}")


def run_sta(views, flow_home, out):
    final = results(out)
    kit = flow_home / "platforms" / PLATFORM / "lib"
    libs = our_libs(views)
    env = dict(os.environ,
               ATSLICE_ODB=str(final / "6_final.odb"),
               ATSLICE_SDC=str(final / "6_final.sdc"),
               ATSLICE_SPEF=str(final / "6_final.spef"),
               **{f"ATSLICE_LIBS_{corner.upper()}": " ".join([str(kit / KIT_LIBS[corner])] + [str(lib) for lib in libs[corner]])
                  for corner in CORNERS})
    report = out / "sta.txt"
    with open(report, "w") as handle:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "sta.tcl")],
                              cwd=out, env=env, stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    if done.returncode != 0:
        raise BlockError(f"OpenSTA on the routed block failed (exit {done.returncode}); see {report}")
    return report.read_text()


def parse_report(text):
    """Slack per corner and check, cell counts and core size from sta.tcl's report."""
    slack, cells, core = {}, {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(PREFIX):
            continue
        words = line[len(PREFIX):].split()
        try:
            if words[0] == "slack" and len(words) == 4 and words[1] in CORNERS and words[2] in CHECKS:
                slack.setdefault(words[1], {})[words[2]] = float(words[3])
            elif words[0] == "cell" and len(words) == 3:
                cells[words[1]] = int(words[2])
            elif words[0] == "core" and len(words) == 3:
                core = (float(words[1]), float(words[2]))
            elif words[0] == "path" and len(words) == 3:
                pass
            elif words[0] in ("period", "dp"):
                # read by parse_setup_checks
                pass
            else:
                raise ValueError
        except ValueError:
            raise BlockError(f"line {number} of the timing report is not understood: {line!r}") from None
    for corner in CORNERS:
        for check in CHECKS:
            if check not in slack.get(corner, {}):
                raise BlockError(f"the timing report has no {check} slack at {corner}")
    if not cells:
        raise BlockError("the timing report lists no cells")
    if core is None:
        raise BlockError("the timing report has no core size")
    return slack, cells, core


def parse_setup_checks(text):
    """Clock period and the setup checks (pin, edge, slack, Liberty setup) of every DP input per corner."""
    period, checks = None, {corner: [] for corner in CORNERS}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(PREFIX):
            continue
        words = line[len(PREFIX):].split()
        if words[0] not in ("period", "dp"):
            continue
        try:
            if words[0] == "period" and len(words) == 2 and period is None:
                period = finite(words[1])
            elif words[0] == "dp" and len(words) == 6 and words[1] in CORNERS and words[3] in EDGES:
                checks[words[1]].append((words[2], words[3], finite(words[4]), finite(words[5])))
            else:
                raise ValueError
        except ValueError:
            raise BlockError(f"line {number} of the timing report is not understood: {line!r}") from None
    if period is None:
        raise BlockError("the timing report has no clock period")
    return period, checks


def finite(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(word)
    return value


def check_rails(checks, count):
    """Every one of count TSDFF has a DP check per edge at each corner, and nothing else."""
    for corner in CORNERS:
        found = {(pin, edge) for pin, edge, _slack, _setup in checks[corner]}
        pins = {pin for pin, _edge in found}
        if len(found) != len(checks[corner]):
            raise BlockError(f"the timing report lists a DP check twice at {corner}")
        if len(pins) != count or len(found) != count * len(EDGES):
            raise BlockError(f"the timing report has {len(found)} DP checks on {len(pins)} pins at {corner}, "
                             f"where the block's {count} TSDFF need {count * len(EDGES)}")


# Figures of our benches, from what `signoff sim` prints: one line
# "BENCH CORNER: name=value, ..." whose value is a number or a range "least..greatest",
# then a line for each spec row the figures touch.

def read_figure(text, bench, corner, figure):
    """The greatest value of one figure in a `signoff sim` report; a missing or garbled figure fails."""
    head = f"{bench} {corner}:"
    found = [line for line in text.splitlines() if line.startswith(head)]
    if len(found) != 1:
        raise BlockError(f"signoff sim {bench} at {corner}: {len(found)} result lines, expected 1")
    fields = dict(item.strip().partition("=")[::2] for item in found[0][len(head):].split(","))
    if figure not in fields:
        raise BlockError(f"signoff sim {bench} at {corner} printed no {figure}: {found[0]!r}")
    try:
        values = [finite(part) for part in fields[figure].split("..")]
    except ValueError:
        raise BlockError(f"signoff sim {bench} at {corner}: {figure} is not a number: {fields[figure]!r}") from None
    if len(values) > 2 or min(values) <= 0:
        raise BlockError(f"signoff sim {bench} at {corner}: {figure} = {fields[figure]} is not a time")
    return max(values)


ROW_LINE = re.compile(r"row \S+, [^:]+: ")
MISSED_LINE = re.compile(r"row \S+, missed: ")


def check_sim_output(text, returncode, bench, corner):
    """Every line of a `signoff sim` report understood, and a failed exit owed to a missed spec row alone.

    A row of the limits file can miss at a corner whose bound it does not carry (TD's
    typical bound at ss), and signoff sim then exits 1. The figure is still measured,
    so that exit is taken, but no other.
    """
    head = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.strip()]
    for line in lines:
        if not (line.startswith(head) or ROW_LINE.match(line) or line.startswith("Not a sign-off.")):
            raise BlockError(f"signoff sim {bench} at {corner} printed a line not understood: {line!r}")
    if returncode != 0 and not any(MISSED_LINE.match(line) for line in lines):
        raise BlockError(f"signoff sim {bench} at {corner} failed (exit {returncode}):\n" + text)


def run_bench(bench, corner):
    """What `signoff sim` prints for one of our benches at one corner, with its exit status."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60 * BENCH_MINUTES)
    except FileNotFoundError:
        raise BlockError("signoff is not on PATH; it runs the benches of TSDLY's delay and TSDFF's capture") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"signoff sim {bench} at {corner} took more than {BENCH_MINUTES} minutes") from None
    return done.stdout + done.stderr, done.returncode


def measure(bench, figure, unit, corner):
    text, returncode = run_bench(bench, corner)
    check_sim_output(text, returncode, bench, corner)
    return read_figure(text, bench, corner, figure) * unit


def bench_figures():
    """TSDLY's delay TD and TSDFF's capture time C (ns) per corner.

    Each bench prints two values (TSDLY's rising and falling edge, TSDFF's bit 0 and
    bit 1). We take the greater, which gives the longer hardened setup.
    """
    return {corner: {"delay": measure(*DELAY, corner), "capture": measure(*CAPTURE, corner)}
            for corner in CORNERS}


def hardened_setup(delay, capture):
    """Window W and hardened setup H (ns) from TSDLY's delay TD and TSDFF's capture time C.

    H = TD + W + 2 C with W = TD - step. The step is taken as C, the least that design
    review R5 allows, so W = TD - C and H = 2 TD + C.
    """
    window = delay - capture
    if window <= 0:
        raise BlockError(f"TD {delay:.4f} ns is no longer than the capture time {capture:.4f} ns")
    return window, delay + window + 2 * capture


def hardened_slacks(checks, setup):
    """Slack of each DP check (pin, edge) against the hardened setup in place of its Liberty setup."""
    return {(pin, edge): slack + liberty - setup for pin, edge, slack, liberty in checks}


def worst(slacks):
    """The least slack of a {key: slack} and its key."""
    if not slacks:
        raise BlockError("no slack to take the worst of")
    key = min(slacks, key=slacks.get)
    return key, slacks[key]


def period_met(period, slack):
    # Every path is single-cycle, so its slack moves one for one with the period
    # (the port delays stay at the 1 ns that the constraints give them at 5 ns).
    return period - slack


def setup_figures(report, figures, count):
    """Clock period, the hardened setup per corner with its worst DP slack, and the period
    at which the plain and the hardened setup are met."""
    period, checks = parse_setup_checks(report)
    slack, _cells, _core = parse_report(report)
    if count == 0:
        raise BlockError(f"the block holds no {TSDFF}")
    check_rails(checks, count)
    hardened, met = {}, {}
    for corner in CORNERS:
        delay, capture = figures[corner]["delay"], figures[corner]["capture"]
        window, setup = hardened_setup(delay, capture)
        (pin, edge), least = worst(hardened_slacks(checks[corner], setup))
        hardened[corner] = {"delay_ns": round(delay, 4), "capture_ns": round(capture, 4),
                            "window_ns": round(window, 4), "setup_ns": round(setup, 4),
                            "slack_ns": round(least, 4), "at": f"{pin} {edge}"}
        met[corner] = {"setup": round(period_met(period, slack[corner]["setup"]), 4),
                       "hardened": round(period_met(period, least), 4)}
    return period, hardened, met


def cell_sizes(lefs):
    """SIZE (width, height) of each MACRO in the LEF files, in um."""
    sizes = {}
    for lef in lefs:
        sizes.update(macro_sizes(lef))
    return sizes


def cell_areas(lefs):
    """Area of each MACRO in the LEF files, in um2."""
    return {name: width * height for name, (width, height) in cell_sizes(lefs).items()}


def summarise(report, views, flow_home, figures):
    slack, cells, (width, height) = parse_report(report)
    period, hardened, met = setup_figures(report, figures, cells.get(TSDFF, 0))
    for corner in CORNERS:
        slack[corner]["hardened"] = hardened[corner]["slack_ns"]
    ours = set(row_cells())
    lefs = [views / "lef" / f"{cell}.lef" for cell in ours]
    lefs.append(flow_home / "platforms" / PLATFORM / "lef" / "sg13g2_stdcell.lef")
    areas = cell_areas(lefs)
    unknown = sorted(set(cells) - set(areas))
    if unknown:
        raise BlockError(f"no LEF size for {', '.join(unknown)}")
    fill = {name for name in cells if re.fullmatch(r"sg13g2_fill_\d+", name)}
    placed = sum(areas[name] * count for name, count in cells.items() if name not in fill)
    absent = ours - set(cells)
    pending = routed_pending()
    return {
        "clock_period_ns": period,
        "slack_ns": slack,
        "period_met_ns": met,
        "hardened_setup": hardened,
        "cells": cells,
        "ours": sum(count for name, count in cells.items() if name in ours),
        "kit": sum(count for name, count in cells.items() if name not in ours and name not in fill),
        "fill": sum(cells[name] for name in fill),
        "missing_row_cells": sorted(absent - set(pending)),
        "pending_row_cells": sorted(absent & set(pending)),
        "stale_pending_cells": sorted(ours & set(cells) & set(pending)),
        "core_um": [width, height],
        "core_area_um2": round(width * height, 2),
        "utilisation": round(placed / (width * height), 4),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atslice.block", description=__doc__.splitlines()[0])
    parser.add_argument("--views", default="build", help="folder with the built lef/, lib/ and gds/")
    parser.add_argument("--netlist", default=str(FLOW / f"{DESIGN}.v"))
    parser.add_argument("--out", default="build/block")
    args = parser.parse_args(argv)
    views, netlist, out = Path(args.views).resolve(), Path(args.netlist).resolve(), Path(args.out).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    try:
        if not os.environ.get("FLOW_HOME"):
            raise BlockError("FLOW_HOME is not set; it names OpenROAD-flow-scripts' flow folder")
        check_inputs(views, netlist, flow_home)
        tap_ties, (interior, end), join = tap_plan()
        figures = bench_figures()
        start = time.monotonic()
        run_flow(views, netlist, flow_home, out, (interior, end), join)
        seconds = round(time.monotonic() - start)
        summary = summarise(run_sta(views, flow_home, out), views, flow_home, figures)
        reach, tap_count = check_taps(taps.read_def_file(results(out) / "6_final.def"), views, tap_ties)
        skipped = unmeasured(summary["cells"], reach.measured)
        if skipped:
            raise BlockError("the tap check measured only some instances of our cells: "
                             + ", ".join(f"{name} {done} of {count}" for name, (count, done) in skipped.items()))
        route_log = logs(out) / "5_2_route.log"
        if not route_log.is_file():
            raise BlockError(f"the flow left no {route_log}")
        violations = route_violations(route_log.read_text())
    except (BlockError, taps.TapError) as error:
        print(f"make block: {error}", file=sys.stderr)
        return 1
    summary["flow_seconds"] = seconds
    summary["route_violations"] = violations
    summary["taps"] = {
        "count": tap_count,
        "measured": dict(sorted(reach.measured.items())),
        "pitch_sites": {"interior": interior, "end": end},
        "worst_reach_um": {"nmos": round(reach.worst_nm["n"] / 1000, 3), "pmos": round(reach.worst_nm["p"] / 1000, 3)},
        "worst_at": {"nmos": reach.where["n"], "pmos": reach.where["p"]},
    }
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    period = summary["clock_period_ns"]
    for corner in CORNERS:
        slack, met = summary["slack_ns"][corner], summary["period_met_ns"][corner]
        hardened = summary["hardened_setup"][corner]
        print(f"{corner}: worst setup slack {slack['setup']:.3f} ns (met at {met['setup']:.3f} ns), "
              f"hold {slack['hold']:.3f} ns")
        print(f"{corner}: hardened setup {hardened['setup_ns']:.3f} ns (TD {hardened['delay_ns']:.3f}, "
              f"capture {hardened['capture_ns']:.3f}, W {hardened['window_ns']:.3f} ns), "
              f"worst DP slack {slack['hardened']:.3f} ns at {hardened['at']} (met at {met['hardened']:.3f} ns)")
        for name, label in (("setup", "setup"), ("hardened", "hardened setup")):
            if slack[name] < 0:
                print(f"{corner}: the {label} misses the {period:g} ns clock by {-slack[name]:.3f} ns")
    print(f"cells: {summary['ours']} ours, {summary['kit']} kit, {summary['fill']} fill; "
          f"core {summary['core_um'][0]:g} x {summary['core_um'][1]:g} um, "
          f"utilisation {100 * summary['utilisation']:.1f}%; flow {seconds} s")
    print(f"taps: {tap_count}, columns every {interior} sites (every {end} in the end rows); "
          f"worst reach {summary['taps']['worst_reach_um']['nmos']:.3f} um NMOS, "
          f"{summary['taps']['worst_reach_um']['pmos']:.3f} um PMOS; measured "
          + ", ".join(f"{count} {name}" for name, count in summary["taps"]["measured"].items()))
    failed = False
    if reach.problems:
        print("make block: devices out of tap reach:\n" + "\n".join(reach.problems), file=sys.stderr)
        failed = True
    if violations:
        print(f"make block: the detailed router left {violations} violations", file=sys.stderr)
        failed = True
    if summary["missing_row_cells"]:
        print(f"make block: the routed block lacks {', '.join(summary['missing_row_cells'])}", file=sys.stderr)
        failed = True
    if summary["pending_row_cells"]:
        print(f"not in the block, as signoff/pending lists: {', '.join(summary['pending_row_cells'])}")
    for name in summary["stale_pending_cells"]:
        print(f"the block holds {name}, so the row atslice:routed:uses/{name} must leave signoff/pending")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
