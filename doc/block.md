# The routed block

`flow/block/` places and routes our row cells beside kit cells with
OpenROAD-flow-scripts on the ihp-sg13g2 platform. `make block` runs it
(`atslice.block`) into `build/block/`, and signoff's `routed` check runs the
kit's DRC and LVS on the GDS it leaves.

## The design

`atslice_block` is a registered 8-bit adder with a carry in, written as
structural Verilog (`flow/block/atslice_block.v`). Kit flip-flops
(`sg13g2_dfrbpq_1`) register A, B, the carry in, the sum and the carry out.
Bits 0 to 3 are our `atslice_fa_1`. In bits 4 to 7 our `atslice_maj3_1`
carries the chain on and two `atslice_xor2_1` form each sum. Synthesis leaves
these instances as they are. The flow adds the
clock tree, input and output buffers and fill (`sg13g2_fill_1` and `_2`
only). The clock is 5 ns at ss (`flow/block/constraint.sdc`), and ports get
a fifth of the period.

The flow optimises at ss, with the kit's slow Liberty and our
`atslice_ss_1p08V_125C.lib`. `flow/block/sta.tcl` then reads the routed
database into OpenSTA at ss and tt, with the parasitics that the flow's
OpenRCX extracted using the platform's rules. It is one RC set, used at both
corners.

## Platform files that change

Three of the platform's files are copied into `flow/block/` and changed
there. `$FLOW_HOME` is not edited.

- `tapcell.tcl`: our logic cells carry no taps, so `atslice_tap_1` goes into
  every row, in columns 31 sites (14.88 um) apart. That is the largest whole
  number of sites within `row_tap_pitch` (15 um, `rules/sg13g2.yaml`). A
  last column sits flush with each row's right end. Every row gets the same
  columns, and the script stops if rows differ or if the top row would have
  VSS at its bottom edge. After the flow, `atslice.block` reads the routed
  DEF and fails if any point of a row lies more than half of `row_tap_pitch`
  from a tap's centre. Here the most is 7.44 um.
- `pdn.tcl`: the platform's grid, plus two things. `VSUB` pins are joined to
  `VSS` by a global connection. Each tap column gets a Metal2 `VSS` strap as
  wide as the tap's `VSUB` pin, laid on the pins, with a Via1 at every `VSS`
  rail it crosses. The strap runs between the outermost `VSS` rails. The core
  therefore has an even number of rows, so that the top row's taps lie below
  its top `VSS` rail. An odd count left the top row's five taps off the
  strap: the flow's connectivity check (PSM-0069) failed on that run, and the
  tap script now refuses it.
- `make_tracks.tcl`: the technology LEF's pitches. See the next section.

The kit's cells tie the substrate to `VSS`, so in this block `VSUB` is `VSS`.
The quiet substrate holds only in our macro and in blocks built from our
cells alone.

## Metal2 tracks

The platform's track file puts Metal2 and Metal4 at 0.42 um and Metal1,
Metal3 and Metal5 at 0.48 um. The kit's technology LEF has the vertical
layers (Metal2, Metal4) at 0.48 um and the horizontal ones at 0.42 um. The
block uses the technology LEF's pitches, for three reasons:

- 0.48 um is the width of a `CoreSite`, so every vertical track crosses every
  cell at the same place. The kit's cells draw their Metal1 pins for tracks
  at multiples of 0.48 um from the cell's origin, and so do ours.
- 0.42 um divides the 3.78 um row into nine horizontal tracks.
- Our slice template counts its bit pitch in 0.48 um Metal2 tracks, and the
  macro will take its pins on that grid.

Vertical capacity drops by an eighth against 0.42 um. The core's corners lie
on both pitches and, in y, on whole rows from the die's origin. The floorplan
snaps the core to whole rows, and a core that did not start on one lost its
top row.

## Pin access

The first run stopped in pin access (DRT-0073, no access point for
`atslice_maj3_1/A`). A Via1 needs 0.29 by 0.21 um of Metal1 (V1.c and
V1.c1). Six of our seven signal pins had no Metal1 wider than 0.16 um, with
neighbours 0.18 um away. XOR2's X was wide enough only where its own Metal2
jumper (OBS in the LEF) sits over it. Each signal pin now holds a Via1 landing on a
0.48 um track, clear of the cell's own Metal2:

- XOR2: A's landing hangs below its bar, between the two jumpers' NMOS
  landings. B's stands on its bar past the end of the NAB strap. X's is on
  its PMOS bar, below the X jumper.
- MAJ3: the PMOS XB strap moved up 0.05 um, so the A and B pads can hold
  landings. C's and X's landings stand above the inverter's input pad, on
  the tracks beside C's first pad and the X bar.

`tests/test_cells.py` checks that every signal pin of every cell holds such
a landing. It failed on all seven pins of the layouts before this change.
After the change both cells pass signoff's drc, lvs, lef and abutment checks.
Device sizes are unchanged. After re-characterisation, every worst imbalance
in `reports/balance.md` is the same to 0.1%, and the table-centre delays
moved by 1 ps or less.

## The delay element

`atslice_tsdly_1` is not in the block. It is 39 sites (18.72 um) wide, and
the tap columns leave 29 sites between them, so detailed placement can't put
it in any row (DPL-0036 on the run that tried). A run before that lost it
earlier: its Liberty function is X = A, so the floorplan's timing repair
took it for a buffer and removed it ("unbuffer"). Both are on
`signoff/pending` under `atslice:routed`, and `tests/test_block.py` lists the
cell as a miss. Fitting it needs either a chain of 29 sites or fewer, which
at the drawn pitch falls short of TD, or a tap inside the cell, which the
plan does not allow yet.

We tried the second way outside the plan. A TSDLY of 45 sites with the tap of
`atslice_tap_1` between its two middle pairs (parts of 22 and 21 sites, every
transistor at least 1.0 um from the tap) was clean in signoff's drc, lvs,
abutment and lef checks. `tapcell.tcl` placed it first, with its tap on a
column in place of that column's tap cell, and a `set_dont_touch` kept it
through timing repair. Detailed placement then refused it (DPL-0010, blocked
layers), because the Metal2 VSS strap that `pdn.tcl` lays over the column
runs across a cell with signal pins. A strap that spares the cell would leave
its VSUB pin off the grid; the flow's final power check (PSM-0069) rejected
taps left off a strap in an earlier run, and this was not tried. None of that
is committed. The change to the plan was reviewed once
by a reader of the request and the changed plan, who also found that other
wide cells (the compressor, perhaps TSDFF) will meet the same limit, that one
tap serves at most 58 sites, and that the slice's row 0 no longer fits the
template's bit pitch.

## Figures

These come from `.ci/run` on a clean clone of commit ea92206, on all 8
cores, with an empty HOME (`build/block/summary.json` and
`build/block/sta.txt` of that run).

| figure | value |
| --- | --- |
| our cells | 96: 4 `atslice_fa_1`, 8 `atslice_xor2_1`, 4 `atslice_maj3_1`, 80 `atslice_tap_1` |
| kit cells | 63: 26 `sg13g2_dfrbpq_1`, 30 `sg13g2_buf_1`, 5 `sg13g2_buf_2`, 2 `sg13g2_inv_1` |
| fill cells | 418 (`sg13g2_fill_1` and `_2`) |
| core | 60.48 by 60.48 um (3658 um2), 16 rows, die 100.8 by 98.28 um |
| utilisation | 60.4% (cells other than fill, by LEF size, over the core) |
| worst setup slack, ss | 2.250 ns |
| worst hold slack, ss | 0.520 ns |
| worst setup slack, tt | 3.305 ns |
| worst hold slack, tt | 0.327 ns |
| detailed routing | 0 violations |
| flow, all 8 cores | 147 s (its `make block` stage took 148 s) |
| signoff `routed` | OPEN: LVS 1264 devices match and KLayout DRC finds no violation, but the block has no `atslice_tsdly_1` (on `signoff/pending`) |

The worst ss register path runs from bit 0's `reg_b` through the carry out
of the four full adders, the MAJ3 of bits 4 to 6 and the bit-7 sum XOR2 to
bit 7's `reg_s`. Each full adder's carry takes 0.27 to 0.30 ns and each MAJ3
0.29 ns, at 10 to 12 fF. `tests/test_block.py` sums that path again, stage by
stage, from the Liberty tables. It takes each stage's input slew and load
from the report, interpolates bilinearly and extrapolates linearly, as
OpenSTA does. On this run the sum is 2.5347 ns against OpenSTA's 2.5313 ns
(0.13%). On the run of commit b3cc817, with MAJ3 and XOR2 only, taking the
other edge at every stage moved the sum by -0.51%, so the test's 0.3% bound
catches a swapped edge, and it would catch a factor of 2.

The earlier block of commit b3cc817 (16 XOR2 and 8 MAJ3, no full adder) had
59.8% utilisation and 2.236 ns of setup slack at ss; its flow took 105 s on
8 cores and 113 s under `taskset -c 0,1`.

Signoff notes that `routed` does not judge the block's timing, antennas or
density. The flow's own antenna check found no violation. The flow adds
metal fill (`USE_FILL`), and the block's DRC ran with it, but no density
rule was run on the block.
