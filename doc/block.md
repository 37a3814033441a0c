# The routed block

`flow/block/` places and routes our row cells beside kit cells with
OpenROAD-flow-scripts on the ihp-sg13g2 platform. `make block` runs it
(`atslice.block`) into `build/block/`, and signoff's `routed` check runs the
kit's DRC and LVS on the GDS it leaves.

## The design

`atslice_block` is a registered 8-bit adder with a carry in, written as
structural Verilog (`flow/block/atslice_block.v`). Kit flip-flops
(`sg13g2_dfrbpq_1`) register A, B, the carry in and the carry out. Bits 0 to
3 are our `atslice_fa_1`. In bits 4 to 7 our `atslice_maj3_1` carries the
chain on and two `atslice_xor2_1` form each sum. Each sum bit is registered
by our `atslice_tsdff_1`, which takes the bit on DP and through its own
`atslice_tsdly_1` on DN, as the slice will. TSDFF has no reset, and its QN is
left open. Synthesis leaves these instances as they are. The flow adds the
clock tree, input and output buffers and fill (`sg13g2_fill_1` and `_2`
only). The clock is 5 ns at ss (`flow/block/constraint.sdc`), and ports get
a fifth of the period.

The flow optimises at ss, with the kit's slow Liberty and our
`atslice_ss_1p08V_125C.lib`. `flow/block/sta.tcl` then reads the routed
database into OpenSTA at ss and tt, with the parasitics that the flow's
OpenRCX extracted using the platform's rules. It is one RC set, used at both
corners.

## Taps

Our logic cells carry no taps, so the block holds columns of `atslice_tap_1`.
The rule is a distance: every NMOS device must lie within `tap_reach`
(7.5 um, `rules/sg13g2.yaml`) of a ptap1, and every PMOS device within it of
an ntap1 in its own NWell, measured in the plane. Two rows that share a rail
share that rail's taps, because the ntap1 sits under the shared `VDD` rail and
the ptap1 of either row lies 1.0 um from the near edge of the other row's NMOS
band across the shared `VSS` rail. So the
columns of alternate rows are offset by half their pitch, and along each
shared rail the taps of the two rows alternate.

`atslice.taps` sets the pitches. It takes the ties of the drawn tap (a ptap1
of 0.30 by 0.64 um in the NMOS band, and an ntap1 of 0.96 by 0.30 um centred
on the `VDD` rail) and the template's device bands, builds rows flipped in
turn with taps placed by the same rule as `tapcell.tcl`, and measures the
distance from every point of every band, on the 5 nm grid, to the nearest tie
of its kind. An ntap1 counts for a PMOS band only on the same `VDD` rail. The
widest pitches that hold the reach are:

| rows | tap every | sites between two taps | worst reach in the model |
| --- | --- | --- | --- |
| first and last (one rail without a neighbour) | 31 sites (14.88 um) | 29 | 7.30 um NMOS, 7.13 um PMOS |
| the rows between, staggered | 62 sites (29.76 um) | 60 | 7.42 um NMOS |

Every row also takes a tap flush with its right end, unless the row across
its `VSS` rail already has one there. Two taps facing each other across a
`VSS` rail put their `VSUB` vias 0.1 um apart, under V1.b (0.22 um), and the
first routed run with the stagger failed the kit's DRC there. The rule wants
an even row count, so that the top row has `VSS` on its top edge, and the tap
script refuses an odd one.

After the flow, `atslice.block` reads the routed DEF and measures the reach
again for every placed cell of ours other than the tap, from its device bands
to the ties of the placed taps. Kit cells hold their own ties and are not
measured. `tests/test_block.py` also checks that every site of every row
holds a cell, so that one NWell runs along each `VDD` rail, which the
same-rail rule takes for granted (the kit's fill cells carry the row's NWell).

The plan's review of this rule, and the figures it checked, are in
`doc/design_review.rst` ("The second plan change").

## Platform files that change

Three of the platform's files are copied into `flow/block/` and changed
there, and two steps of our own are added. `$FLOW_HOME` is not edited.

- `tapcell.tcl` places the tap columns as above, from the two pitches that
  `atslice.block` passes in.
- `pdn.tcl` is the platform's grid with every `VSUB` pin on the `VSS` net.
- `vsub.tcl` (after the grid) joins each tap's `VSUB` pin to its `VSS` rail: a
  Via1 on the rail's inner half and a Metal2 wire up the pin, all inside the
  tap's outline, as a special wire of `VSS`. It replaces the Metal2 strap that
  ran over each tap column before the stagger. With staggered columns such a
  strap would cross other cells' Metal2 and pins. A via centred on the rail
  reaches 0.145 um into the row across it, and detailed placement then
  refused `atslice_tsdly_1` beside it (DPL-0010, blocked layers), so the via
  stands on the tap's side of the rail. The flow's final power check
  (PSM-0069) needs the `VSUB` pin itself on a special wire, which the Metal2
  wire gives.
- `keep.tcl` (before the floorplan) marks our cells other than TSDFF as not
  to be touched. The delay element's Liberty function is X = A, so the
  floorplan's timing repair took it for a buffer and removed it on an earlier
  run. TSDFF is left free, because clock tree synthesis must move its CK pin
  onto a clock buffer and stopped on a kept instance ("Attempt to disconnect
  term CK of dont_touch instance"). `global_connect`
  skips an instance that is not to be touched, so the script joins the supply
  pins first. A run without that failed signoff's LVS, with the supply pins of
  our cells (the first named were those of the MAJ3 in bits 4 and 5) off `VDD`
  and `VSS` in the netlist that LVS compares against.
- `make_tracks.tcl` uses the technology LEF's pitches. See the next section.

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

## The flip-flop and the delay element

Each sum bit has an `atslice_tsdly_1` (39 sites) in front of its
`atslice_tsdff_1` (55 sites). Both fit between two taps of an inner row (60
sites), not in the first or last row (29 sites), and detailed placement puts
them in inner rows. With sixteen such cells the core grew from 126 sites by
16 rows to 154 by 20, so that the cells fill about half of it before the taps.
In the smaller core the block routed, but global placement could not hold its
density and legalisation moved cells by up to 62 um to reach the inner rows'
gaps. In the larger core the largest move was 12.8 um (run of commit 0292ae3). Before the stagger every row had a tap
every 31 sites, and the cell could not be placed at all (DPL-0036). A TSDLY
with a tap of its own (45 sites) was tried then and not taken. Its review is
in `doc/design_review.rst` ("A change that was reviewed and not taken").

## Two setup constraints

The plain setup is TSDFF's own, from its Liberty, and the block is built to
meet 5 ns at ss with it. The hardened setup is a second constraint on the
paths into DP. A strike that pulls S back to its old level for W, shortly
after S changed, keeps DP and DN from agreeing on the new bit until the
pulse has passed through TSDLY too, so the new bit is safe only when S
settles TD + W + 2 capture times before CK rises (the plan's "Row cells").
We take W as TD minus one step and the step as the capture time C, the least
that design review R5 allows, so the hardened setup is H = 2 TD + C.

`atslice.block` runs our own benches through `signoff sim` before the flow:
`tsdly_delay` for TD (the slower edge) and `tsdff_capture` for C (the slower
bit), at tt and ss. After the flow, `sta.tcl` prints the setup slack and the
Liberty setup of each TSDFF's DP pin for each edge, and the hardened slack of
a pin is its slack plus that setup less H. Every path is single-cycle, so
each constraint is met at the clock period less its worst slack, with the
ports' delays held at 1 ns. Note that the bench's TD drives 1.42 fF, the kit
flop's D pin, where in the block TSDLY drives TSDFF's DN (3.0 to 3.1 fF) and
its wire, so the block's own TD is somewhat longer than the figure used.

## Figures

These come from `.ci/run` on a clean clone of commit 0292ae3 under
`taskset -c 0,1`, with an empty HOME (`build/block/summary.json`,
`build/block/sta.txt`, the flow's logs and `build/signoff/atslice/report.json`
of that run).

| figure | value |
| --- | --- |
| our cells | 98: 4 `atslice_fa_1`, 8 `atslice_xor2_1`, 4 `atslice_maj3_1`, 8 `atslice_tsdly_1`, 8 `atslice_tsdff_1`, 66 `atslice_tap_1` |
| kit cells | 54: 18 `sg13g2_dfrbpq_1`, 29 `sg13g2_buf_1`, 5 `sg13g2_buf_4`, 2 `sg13g2_inv_8` |
| fill cells | 684 (`sg13g2_fill_1` and `_2`) |
| core | 73.92 by 75.6 um (5588 um2), 20 rows, die 114.24 by 113.4 um |
| utilisation | 56.8% (cells other than fill, by LEF size, over the core) |
| taps | 66, a column every 62 sites in the inner rows and every 31 in the end rows |
| worst tap reach | 7.423 um NMOS, 7.135 um PMOS (both at a full adder), against 7.5 um, with all 8 TSDFF and 8 TSDLY measured |
| worst setup slack, ss / tt | 1.126 / 2.603 ns, met at 3.874 / 2.397 ns |
| worst hold slack, ss / tt | 0.401 / 0.248 ns |
| hardened setup H, ss / tt | 2.337 ns (TD 1.018, C 0.300) / 1.490 ns (TD 0.641, C 0.208) |
| worst hardened slack, ss / tt | 0.004 / 1.865 ns, met at 4.996 / 3.135 ns, both at bit 7's DP for a falling edge |
| detailed routing | 0 violations |
| flow, 2 cores | 128 s (its `make block` stage took 280 s, most of the rest in the four bench runs) |
| signoff `routed` | passed: LVS 1756 devices match, KLayout DRC finds no violation, and the block uses every row cell, TSDFF included, as now drawn |

So the plain setup meets the 5 ns clock at ss with 1.1 ns to spare, and the
hardened setup meets it with 4 ps. In the block, bit 7's TSDLY takes 1.046 ns
at ss from A to X, 28 ps more than the bench's TD, where it drives TSDFF's
DN and a wire in place of the bench's 1.42 fF. With that TD, H would be
2.393 ns, the hardened slack at ss -0.052 ns and the period at which it is
met 5.052 ns. The block does not take
its own TD yet.

Before the stagger, the block of commit b78af23 held 80 taps, a column every
31 sites in every row, and no delay element. We ran that commit's flow on
the views built from this commit's cells (which are the same) and measured
its routed DEF with `atslice.taps`: the worst reach was 7.295 um NMOS and
7.135 um PMOS. The stagger takes 35 taps out, and the worst NMOS reach grows
by 0.13 um, still inside 7.5 um.

The worst ss register path runs from the carry-in register through the carry
out of the four full adders, the MAJ3 of bits 4 to 6 and the bit-7 sum XOR2,
then through bit 7's `atslice_tsdly_1` to its TSDFF's DN. Each full adder's
carry takes 0.28 to 0.30 ns and each MAJ3 0.30 to 0.31 ns, the delay element
1.046 ns, and TSDFF's setup on DN is 0.173 ns (run of commit 0292ae3).
`tests/test_block.py` sums that path again, stage by stage, from the Liberty
tables. It takes each stage's input slew and load from the
report, interpolates bilinearly and extrapolates linearly, as OpenSTA does,
and must agree within 0.3%. On the run of commit b3cc817, with MAJ3 and XOR2
only, taking the other edge at every stage moved the sum by -0.51%, so the
bound catches a swapped edge, and it would catch a factor of 2.

Signoff notes that `routed` does not judge the block's timing, antennas or
density. The flow's own antenna check found no violation (GRT-0012, run of
commit 0292ae3). The flow adds
metal fill (`USE_FILL`), and the block's DRC ran with it, but no density
rule was run on the block.
