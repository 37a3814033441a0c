# atslice

atslice is a radiation-tolerant arithmetic cell library and datapath tiler for
the IHP SG13G2 process. The cells follow the hardening of "Mitigating Single
Event Upsets From Combinational Logic" (Hass, Gambles, Walker and Zampaglione):
gates whose rise and fall delays match for every input, so a transient does not
spread on its way to the flip-flop, and a dual-rail flip-flop whose second
input is delayed. On top of that the datapath keeps a quiet substrate. Logic
cells carry no taps, and the tap cell ties the substrate to a separate pin
`VSUB` on Metal2 that never joins the VSS rail, so the datapath can sit a few
hundred microns from an LNA or PLL.

Every polygon is drawn in Python on klayout.db by one script per cell, from
three tables:

| file | holds |
| --- | --- |
| `rules/sg13g2.yaml` | kit rule values, each with its rule name from the SG13G2 layout rules, and our hardening rules with a reason each |
| `sizing/cells.yaml` | width, length and fingers of every device, in a balanced set and, for the test-bit gates, a gate-array set |
| `templates/slice.yaml` | the row (site, rails, NWell and pSD edges, device bands) and the slice estimates |

A value the generators need is added to the tables first. No PCell is used.

## Cells

| cell | function | sites | area (um2) |
| --- | --- | --- | --- |
| `atslice_xor2_1` | X = A ^ B (NOR2 into AOI21) | 8 | 14.52 |
| `atslice_maj3_1` | X = AB + AC + BC (symmetric complex gate and inverter) | 8 | 14.52 |
| `atslice_tap_1` | ntap1 to VDD, ptap1 to VSUB | 2 | 3.63 |

The areas are signoff's `area_um2` figures from `signoff run signoff/atslice.toml`,
as run by `.ci/run` on a clean clone at commit 82c15ed (also in that run's
`build/signoff/atslice/report.json`).
Cells sit on the kit's `CoreSite` (0.48 by 3.78 um) and abut kit cells. Rails
are Metal1, 0.44 um wide, and pins are on Metal1. Every signal pin holds a
Via1 landing (0.29 by 0.21 um of Metal1) on a 0.48 um Metal2 track, clear of
the cell's own Metal2, so the router can reach it. The NMOS body of a logic cell
is the body-only port `VSUB`, and a row needs an `atslice_tap_1` at least
every `row_tap_pitch`. The rest of the cell set, the slice and the 8-bit macro
are listed in `signoff/pending` until they are built.

Each cell has a layout script (`atslice/cells/`), a CDL schematic written from
the circuit (`cells/`), a LEF written from the GDS (`lef/`), Liberty at tt and
ss (`lib/`) and a Verilog model (`verilog/`). The function of each cell is
written once, in `atslice/logic.py`, and both the Liberty and the Verilog take
it from there. GDS and extracted netlists are built, never committed.

## Characterisation

Our characteriser (`python3 -m atslice.characterise`) simulates the netlists
that `signoff extract` writes into `build/extracted`, with the kit's ngspice
models, at the two corners of `signoff/atslice.limits.toml`:

| corner | process | supply | temperature | res and cap |
| --- | --- | --- | --- | --- |
| tt | tt | 1.20 V | 25 C | typical |
| ss | ss | 1.08 V | 125 C | worst case |

It uses the kit's thresholds (50% for delay, 20 to 80% for slew) and drives
each input with a straight ramp whose 20 to 80% time is the table's slew.
Tables are 5 by 5, slews 0.02 to 0.6 ns by loads 5 to 40 fF. The slew axis
ends past the largest output slew at ss (0.575 ns, XOR2 into 40 fF in the
ss Liberty at commit 82c15ed), so a cell driven by ours stays on its table.

Every side state that sensitises an arc gets its own timing group, with
`when` and `sdf_cond`, and a default group takes the slower state at each
point. Internal energy is the supply energy of each edge, less leakage and,
for a rising output, less the load's CV2. Pin capacitance is the input charge
over the swing at 0.1 ns and 10 fF, leakage comes from an operating point at
each input vector.

All points of one cell and corner run in one ngspice process, after a short
probe that sets the settling window. Jobs share one worker pool (one per core
by default), each with its own run folder and one ngspice thread. The results
land in `build/char`, `python3 -m atslice.liberty` writes
`build/lib/atslice_tt_1p20V_25C.lib` and `build/lib/atslice_ss_1p08V_125C.lib`
from them, and `python3 -m atslice.verilog` writes the specify blocks from the
tt Liberty's table centres (slew 0.1 ns, load 20 fF).

## Balance

A gate whose rise and fall delays differ stretches or shrinks a transient
that passes through it. Our limit is 10% of the mean of rise and fall, at
every table point with slews 0.02 to 0.2 ns and loads 5 to 40 fF, at tt and
ss, with rise and fall taken in the same side state. `tests/test_balance.py`
checks this on the Liberty just built and again on a separate direct ngspice
run at each arc's worst point, where the Liberty's rise and fall must each
agree with the direct run within 1%.

| cell | worst at tt | worst at ss | kit cell beside it | its worst at tt | at ss |
| --- | --- | --- | --- | --- | --- |
| `atslice_xor2_1` | 10.7% | 8.2% | `sg13g2_xor2_1` | 49.6% | 47.8% |
| `atslice_maj3_1` | 8.4% | 6.0% | `sg13g2_a21o_1` | 44.0% | 45.5% |

The figures are from `reports/balance.md`, which `python3 -m atslice.balance`
writes from the committed Liberty, the one that `.ci/run` rebuilt and signoff
found equal on a clean clone at commit b3cc817 (see that report for the worst arc of each).
Kit tables are interpolated at our table points. Three XOR2 arcs at tt are
10.5 to 10.7% and stay listed as misses in the test and in
`signoff/pending`. In the AOI21 stage, B ends the NMOS stack at the output
but the PMOS stack at the rail, so its slew dependence differs between edges,
and no width within the cell's track plan centres it. A split NMOS stack would,
at the cost of a new layout.

MAJ3's input C sits at the output end of one series pair and at the rail end
of the other, so the B-C pairs are sized apart from the others (PMOS 1.15 um
against 1.03 um) to bring the C arcs in line with A and B.

At the table centre (slew 0.1 ns, load 20 fF) the slowest arc of
`atslice_xor2_1` is 230 ps at tt and 347 ps at ss, against 223 ps and 332 ps
for `sg13g2_xor2_1`. `atslice_maj3_1` is 215 ps and 333 ps. These delays were
read off the Liberty in `lib/` at commit b3cc817 and the kit's Liberty at that
point, with the interpolation `atslice.balance` uses.

## Routed block

`flow/block/` is an OpenROAD-flow-scripts configuration for the ihp-sg13g2
platform under `$FLOW_HOME`: a registered 8-bit adder whose carry chain is
our MAJ3 and whose sums are our XOR2, with the kit's `sg13g2_dfrbpq_1`
registers, buffers and fill. `make block` runs it into `build/block/` (none
of which is committed) and reports worst setup and hold slack at ss and tt
and the cells by kind in `build/block/summary.json`. Signoff's `routed`
check runs the kit's DRC and LVS on its GDS. `doc/block.md` gives its figures
and the run that made them.

The block changes three platform files, copied into `flow/block/`:
`tapcell.tcl` places `atslice_tap_1` in every row, in columns at most
`row_tap_pitch` apart, because our logic cells carry no taps; `pdn.tcl`
joins every `VSUB` pin to `VSS`, with a Metal2 strap over each tap column;
`make_tracks.tcl` uses the technology LEF's 0.48 um Metal2 pitch in place of
the platform's 0.42 um (see `doc/block.md`).

The kit's cells tie the substrate to `VSS`, so in a block that mixes them
with ours `VSUB` is `VSS`. The quiet substrate holds only in our macro and in
blocks built from our cells alone.

## Use

    make         # install the Python packages into build/venv, then build GDS, LEF,
                 # extraction, Liberty, Verilog and the routed block into build/
    make test    # build, run pytest, then signoff run signoff/atslice.toml

`make views` copies the rebuilt LEF, Liberty and Verilog over the committed
files after a deliberate change. Signoff's `rebuilt` check compares them on
every run.

The library is signed off by the `signoff` command installed on the machine,
configured in `signoff/atslice.toml` and `signoff/atslice.limits.toml`. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on `signoff/pending`, the list of what is not met or not built
yet, with its reason. CI (`.ci/run`) checks for the system's tools, runs
`make test` and prints the block's figures and that list.

On a clean clone at commit 50db705, `.ci/run` ended with `SIGNOFF PASS
atslice: 12 passed; not applicable: lock, spec, goals`. That covers the three
cells drawn so far and the block that uses them. The library that the plan
asks for is not finished: `signoff/pending` still lists the cells, studies,
checks and faults not built yet. No release is made while it holds a row.

## Requirements

Python 3.11 with its venv module (`make` installs klayout, PyYAML and pytest
into `build/venv` from `pyproject.toml`, and uses what the system already
has), GNU make, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and
Yosys, and the machine's `signoff` with the tools it drives (KLayout, Magic,
Netgen, ngspice) and the ihp-sg13g2 kit under `$PDK_ROOT`. Every package the request names is
served here, so no substitute is used.
