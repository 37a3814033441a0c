"""CK to Q of the flip-flop with a load on QN as well, against the Liberty's CK to Q.

The Liberty indexes CK to Q by Q's load alone, which holds only while a load on QN
leaves Q's delay where it was. signoff runs this as the command of the bench
tsdff_qn_load, once for each corner, and judges the error_pct that it prints.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from atslice.benches import run_bench
from atslice.characterise.spice import SimulationError, load_corners, netlist
from atslice.compare import table_at
from atslice.liberty import LibertyError, library_name, read
from atslice.tables import ROOT

CELL = "atslice_tsdff_1"
DECK = ROOT / "benches" / "tsdff_qn_load.sp"
CLOCK_SLEW_NS = 0.1
Q_LOADS_PF = (0.005, 0.04)
QN_LIGHT_PF = 0.005

# the tolerance of signoff's arcs check: 5%, or 2 ps where that is more
FLOOR_PS = 2.0


@dataclass(frozen=True)
class Case:
    q_pf: float
    qn_pf: float
    new: int  # the bit that the edge stores, so Q rises for 1

    @property
    def kind(self):
        return "cell_rise" if self.new else "cell_fall"

    @property
    def label(self):
        edge = "rising" if self.new else "falling"
        return f"Q {edge} into {self.q_pf * 1000:g} fF, QN into {self.qn_pf * 1000:g} fF"


@dataclass(frozen=True)
class Row:
    case: Case
    found_ps: float
    table_ps: float
    error: float


def cell_group(library):
    groups = [group for group in library.find("cell") if group.args == [CELL]]
    if len(groups) != 1:
        raise LibertyError(f"{library.args[0]}: no cell {CELL}")
    return groups[0]


def qn_limit(library):
    """max_capacitance of QN (pF)."""
    pins = [pin for pin in cell_group(library).find("pin") if pin.args == ["QN"]]
    if len(pins) != 1 or "max_capacitance" not in pins[0].attributes:
        raise LibertyError(f"{library.args[0]}: {CELL} has no max_capacitance on QN")
    try:
        value = float(pins[0].attributes["max_capacitance"])
    except ValueError as error:
        raise LibertyError(f"{library.args[0]}: max_capacitance of QN is not a number") from error
    if value <= 0:
        raise LibertyError(f"{library.args[0]}: max_capacitance of QN is {value:g}")
    return value


def cases(limit_pf):
    return [Case(q_pf, qn_pf, new) for q_pf in Q_LOADS_PF for qn_pf in (QN_LIGHT_PF, limit_pf) for new in (1, 0)]


def liberty_ps(library, case):
    return table_at(library, CELL, "Q", "rising_edge", case.kind, CLOCK_SLEW_NS, case.q_pf) * 1000


def error_pct(found_ps, table_ps, floor_ps=FLOOR_PS):
    """|found - table| in percent of the table, or 0 where it is within floor_ps."""
    if table_ps <= 0:
        raise LibertyError(f"a CK to Q of {table_ps:g} ps in the Liberty")
    miss = abs(found_ps - table_ps)
    return 0.0 if miss <= floor_ps else 100 * miss / table_ps


def worst(rows):
    if not rows:
        raise SimulationError("no case was run")
    return max(rows, key=lambda row: row.error)


def simulate(case, corner, cell_netlist, folder, models=None):
    """CK to Q (ps) of one case; Q must hold the old bit before the edge and end on the new one."""
    params = {"cload_q": f"{case.q_pf * 1000:g}f", "cload_qn": f"{case.qn_pf * 1000:g}f", "old": 1 - case.new,
              "slew": f"{CLOCK_SLEW_NS:g}n"}
    found = run_bench(DECK, corner, [cell_netlist], folder, ["ck_q_ps", "q_before_v", "q_end_v"], params, models)
    for name, bit in (("q_before_v", 1 - case.new), ("q_end_v", case.new)):
        if abs(found[name][0] - bit * corner.vdd) > 0.1 * corner.vdd:
            raise SimulationError(f"{case.label}: Q is {found[name][0]:.3f} V at {name[:-2]}, not {bit}")
    return found["ck_q_ps"][0]


def measure(corner, library, cell_netlist, folder, models=None):
    rows = []
    for number, case in enumerate(cases(qn_limit(library))):
        table = liberty_ps(library, case)
        found = simulate(case, corner, cell_netlist, Path(folder) / f"case{number}", models)
        rows.append(Row(case, found, table, error_pct(found, table)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atslice.qn_load")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="model lines to use in place of our own (signoff's)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/qn_load"))
    parser.add_argument("--lib", default=str(ROOT / "lib"))
    args = parser.parse_args(argv)

    try:
        corners = load_corners()
        if args.corner not in corners:
            raise SimulationError(f"no corner {args.corner!r} in the specification")
        corner = corners[args.corner]
        cell_netlist = Path(args.netlist) if args.netlist else netlist(CELL)
        models = None
        if args.header:
            if not Path(args.header).is_file():
                raise SimulationError(f"{args.header}: no model header")
            models = Path(args.header).read_text()
        library = read(Path(args.lib) / f"{library_name(corner)}.lib")
        rows = measure(corner, library, cell_netlist, args.out, models)
    except (SimulationError, LibertyError) as error:
        sys.exit(f"atslice.qn_load: {error}")

    print(f"{CELL} at {corner.name}, CK slew {CLOCK_SLEW_NS:g} ns, DP back at the old bit at the edge")
    for row in rows:
        print(f"  {row.case.label}: {row.found_ps:.1f} ps, Liberty {row.table_ps:.1f} ps ({row.error:.1f}%)")
    print(f"error_pct = {worst(rows).error:.3f}")


if __name__ == "__main__":
    main()
