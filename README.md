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
| `atslice_fa_1` | S = A ^ B ^ CI, CO = maj(A, B, CI) (see Full adder) | 27 | 48.99 |
| `atslice_tsdly_1` | X = A after the separation delay TD (see Delay element) | 39 | 70.76 |
| `atslice_tsdff_1` | dual-rail flip-flop on CK rising, two DICE latches (see Flip-flop) | 55 | 99.79 |
| `atslice_tap_1` | ntap1 to VDD, ptap1 to VSUB | 2 | 3.63 |

The areas are signoff's `area_um2` figures from `signoff run signoff/atslice.toml`,
as run by `.ci/run` on a clean clone at commit 82c15ed for the first three
cells, at commit ea92206 for the full adder and the delay element and at
commit 0292ae3 for the flip-flop (also in those runs'
`build/signoff/atslice/report.json`).
Cells sit on the kit's `CoreSite` (0.48 by 3.78 um) and abut kit cells. Rails
are Metal1, 0.44 um wide, and pins are on Metal1. Every signal pin holds a
Via1 landing (0.29 by 0.21 um of Metal1) on a 0.48 um Metal2 track, clear of
the cell's own Metal2, so the router can reach it. The NMOS body of a logic cell
is the body-only port `VSUB`, so the cells around it need taps: every NMOS and
PMOS device must lie within `tap_reach` (7.5 um, measured in the plane) of a
ptap1 or of an ntap1 in its own NWell (see Routed block). The rest of the cell
set, the slice and the 8-bit macro are listed in `signoff/pending` until they
are built.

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
ss Liberty at commit 82c15ed; in that of commit ea92206 the full adder and
the delay element reach 0.305 and 0.318 ns), so a cell driven by ours stays
on its table.

Every side state that sensitises an arc gets its own timing group, with `when`
and `sdf_cond`, and a default group takes the slower state at each point.
Internal energy is the supply charge of each edge's window times the supply,
less the leakage of the DC operating points before and after the edge, less
the CV2 of every loaded output that rises. Samples of the transient current at
the ends of the window would catch ngspice's ringing and the slow tails of
internal nodes instead. The charge is the trapezoid sum of the supply current
over the saved time points (ngspice's `integ()`, read at both ends of the
window), the same rule by which the simulator charges its capacitors. We don't
use `meas integ`, because it loses part of the interval that holds its `from`
time, and each window starts on the ramp's first corner, where the supply
current jumps. For the characteriser's 0.02 ns ramp into 10 fF at 1.08 V, it
gives 10.56 fC in place of 10.8 fC (`tests/test_characterise.py`), and it read
XOR2's supply charge at ss, 0.02 ns and 5 fF 10% low. A rising output that
ends its window short of the supply still owes its load that charge, and it is
added. Where two outputs switch together, each of the two arcs carries half.
Pin capacitance is the input charge over the swing at 0.1 ns and 10 fF, and
leakage comes from an operating point at each input vector.

Each table point takes two transients, one for the input's rise and one for
its fall, and each starts from the DC operating point of its input vector.
Arcs that share an input and a side state are measured from the same two
transients, so the full adder's 18 arcs take 12 stimuli (A with B and CI
apart moves S and CO, for instance). Each edge's window runs from the input's
50% crossing to 1.1 times the point's estimated settling time, the time for
every output that switches to come within 1% of its rail. A probe simulates
each stimulus first, with a 2 ns window at a 30 ps step, at four points of its
table: 0.02, 0.2 and 0.6 ns at 5 fF, and 0.02 ns at 40 fF. The estimate is
piecewise linear in slew through the three slews, plus the slope in load that
the fourth point gives. Settling time bends with the input slew, so a straight
line from 0.02 to 0.6 ns falls short in between. In the probe of commit
0b02bc8, the full adder's CI->S when A&B at tt settles 0.224 ns after the
input's fall at 0.2 ns and 5 fF, and such a line gives 0.202 ns. When a window ends, every output must be within 1% of
its rail. If one is not, the job stops with a message that names the cell,
corner, arc and point, and writes no figure. Only the measured vectors are
saved.

Some nodes of our cells float after an edge and drift for far longer than any
window. Up to commit 2063a62 one transient held both edges of a point, so the
second edge started from a drifted state, and its delay depended on the window
before it. XOR2's A->X when B at tt, 0.02 ns and 5 fF, rose in 71.3 ps after
a window of 0.18 ns, in 73.2 ps after 32 times that window, and in 74.8 ps
from the operating point. Signoff's arcs check starts each edge from the
operating point. On the Liberty committed at 2063a62 it found our second edges
up to 4.5% fast, against its limit of 5% (the full adder's CI->CO when !A&B at
tt, 0.05 ns and 5 fF: 144.4 ps in the table, 151.2 ps in its ngspice run). The
Liberty of commit 0b02bc8 gives 151.1 ps there and 74.8 ps for the XOR2 point
above. In signoff's run on the build of that commit, each of the 232 delays and
slews that its arcs check simulates lies within 0.5% of its table. With the
widths of that commit, the slower second edges put the full adder's carry and
MAJ3 at 10.3% and 10.2% of imbalance at tt, until the widths of commit
6614bae (see Balance).

With the kit's PSP models, which are OSDI modules, ngspice keeps its step at
the step limit through an edge unless a breakpoint asks for less (a full adder
transient at a 100 ps limit took 41 time points over 1.4 ns), so the limit
must be chosen. Each point's limit is 1/14 of its estimated output slew,
between 5 and 25 ps, and never above 3/14 of the stimulus's fastest probed
output slew, because the stages inside a cell (the 24 inverters of the delay
element, for instance) switch about that fast whatever the load. Each input
ramp is drawn as two straight pieces, so its middle is a breakpoint too.

`make accuracy` simulates every table point again with a 1 ps limit in the
same windows (`python3 -m atslice.characterise --step-ps 1`) and compares the
two results. Each delay and slew must agree within 0.5 ps or 0.5%, each pin
capacitance within 0.5%, and each energy within 0.5% of its value plus the
load's C VDD^2, because the table keeps what is left after the load's CV2,
which can be near zero. On commit 7e4e8c2 all 8816 figures were within their
bounds. The worst delay was at 0.87 of its bound (the delay element's rise at
tt), the worst slew at 0.62, the worst energy at 0.25 and the worst pin
capacitance at 0.23. On commits 0b02bc8 and 6614bae, which took the charge
with `meas integ`, 4 of the figures were beyond, all of them energies at 0.02 ns and 5 fF,
the worst 0.06 fJ off and 1.4 times its bound. `tests/test_characterise.py`
runs the same comparison at three points (0.02 ns and 5 fF, 0.1 ns and 10 fF,
0.6 ns and 40 fF) of XOR2's A->X when !B and when B at tt, and checks that the
delays and slews of the same points move by no more than that when the
windows are four times as long.

The probe of every cell and corner runs first on one worker pool (one worker
per core by default). As each probe ends, the cell's stimuli are cut into jobs
of at most half of one worker's share of the whole stage, counted in
transistors times transients, so the pool's workers end together on 2 cores
and on 8. Each job is one ngspice process with its own run folder and one
thread. The result of a cell and corner records each job's transients,
ngspice CPU seconds and wall time. The results land in `build/char`,
`python3 -m atslice.liberty` writes `build/lib/atslice_tt_1p20V_25C.lib` and
`build/lib/atslice_ss_1p08V_125C.lib` from them, and
`python3 -m atslice.verilog` writes the specify blocks from the tt Liberty's
table centres (slew 0.1 ns, load 20 fF). The direct balance runs and the
bench checks of pytest use the same pool, and the direct runs are cut into
jobs the same way, start each edge from its operating point and take the same
step control, with windows and step limits from the Liberty's own tables in
place of the probe.

`make benchmark` times our characteriser beside that of `REFERENCE` (commit
b78af23 by default), which it checks out under `build/benchmark/reference`
with `git worktree` and runs on our extracted netlists. Each cell and corner
runs as its own process on one worker, one at a time, the two characterisers'
jobs of each cell and corner in turns (AB, then BA for the next), so a change
in the machine's load falls on both alike. Its CPU time is that of the process
and its ngspice runs. Then our whole stage runs on 2 and on 8 workers.

On commit 0b02bc8, `make benchmark` gave the table below. Transients include
the probe's.

| cell | corner | transients (b78af23 / ours) | CPU s per transient | CPU s | wall s |
| --- | --- | --- | --- | --- | --- |
| `atslice_fa_1` | ss | 468 / 696 | 0.529 / 0.073 | 247.5 / 51.0 | 247.3 / 51.0 |
| `atslice_fa_1` | tt | 468 / 696 | 0.508 / 0.078 | 237.5 / 54.6 | 237.3 / 54.6 |
| `atslice_maj3_1` | ss | 156 / 348 | 0.203 / 0.028 | 31.7 / 9.7 | 31.7 / 9.7 |
| `atslice_maj3_1` | tt | 156 / 348 | 0.123 / 0.029 | 19.2 / 10.2 | 19.1 / 10.2 |
| `atslice_tsdly_1` | ss | 26 / 58 | 1.107 / 0.242 | 28.8 / 14.0 | 28.8 / 14.0 |
| `atslice_tsdly_1` | tt | 26 / 58 | 0.867 / 0.267 | 22.5 / 15.5 | 22.5 / 15.5 |
| `atslice_xor2_1` | ss | 104 / 232 | 0.219 / 0.028 | 22.8 / 6.6 | 22.8 / 6.6 |
| `atslice_xor2_1` | tt | 104 / 232 | 0.169 / 0.028 | 17.6 / 6.5 | 17.6 / 6.5 |
| all | | 1508 / 2668 | 0.416 / 0.063 | 627.6 / 168.1 | |

Our characterisation took 0.268 of the CPU time of b78af23's. An earlier run,
on a working copy that differs from 0b02bc8 only in edits that change no
deck, gave 0.296 (221.6 against 748.3 CPU s). Between runs one job's CPU time
moves by up to a fifth (b78af23's full adder at ss took 323.1 s in that run
and 247.5 s here), so each run compares both characterisers at once. The
whole stage took 92.8 s on 2 workers (178.3 CPU s) and 25.9 s on 8 (185.0 CPU
s). The characteriser of commit 86038fc took 0.343 to 0.398 in three runs.
It ran both edges of a point in one transient, each arc on its own, with
breakpoints 10 to 80 ps after each ramp. Grouping the full adder's arcs by
stimulus saves a third of its transients. Without those breakpoints the stage
takes 12% fewer time points (300,691 against 340,476, counted with the
constant changed in a working copy). Compared with a 1 ps run, both with and
without them, only energies at 0.02 ns and 5 fF were beyond their bounds
(five without, six with). The second
operating point of each table point costs about 14 ms of CPU time for the
full adder (109 operating points of its deck, timed alone).

On commit 7e4e8c2, which changed how charge is integrated (above) and gave the
pin capacitance's point its own step limit in place of 5 ps, two runs gave
0.345 (205.1 against 594.9 CPU s, one job at a time) and 0.299 (201.2 against
672.8 CPU s, with `--workers 2`, so the two characterisers' jobs of a cell and
corner ran side by side). One deck that holds the whole of the full adder's tt
job took 64.7, 75.5 and 68.7 CPU s in three runs within half an hour. Of the
four benchmark runs at 0b02bc8 and 7e4e8c2, three are within the third and one
is not, so the budget is listed in `signoff/pending` again. The stage took 93
to 98 s on 2 workers and 28 to 34 s on 8.

`make benchmark` also leaves b78af23's results for our extracted netlists
under `build/benchmark/runs/reference`, and
`python3 -m atslice.characterise.benchmark --agreement
build/benchmark/runs/reference build/benchmark/runs/ours --share 0.01`
compares them with ours at signoff's `rebuilt` tolerance of 1%. In the run at
7e4e8c2, every delay and slew that follows the input's rise was within 0.28
of that bound. Beyond it were 745 of the 1450 delays and 122 of the 1450
slews that follow the input's fall, which b78af23 ran after the rise in the
same transient, 484 of the 2900 energies and 31 of the 116 pin capacitances.
The worst is the full adder's
CI->S when A&B at tt, 0.02 ns and 5 fF, which falls in 102.7 ps there and in
109.7 ps here. So the Liberty can't stay within 1% of b78af23's without
putting the drift back, and this is listed in `signoff/pending` as well.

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
| `atslice_xor2_1` | 8.5% | 8.5% | `sg13g2_xor2_1` | 49.6% | 47.8% |
| `atslice_maj3_1` | 7.7% | 6.2% | `sg13g2_a21o_1` | 44.0% | 45.5% |
| `atslice_fa_1` | 7.6% | 7.6% | kit composition (see Full adder) | 49.6% | 47.8% |
| `atslice_tsdly_1` | 1.6% | 2.8% | `sg13g2_inv_1`, for scale | 18.2% | 13.9% |

The figures are from `reports/balance.md`, which `python3 -m atslice.balance`
writes from the committed Liberty of commit 6614bae (see that report for the
worst arc of each). Kit tables are interpolated at our table points. Every arc
of our cells is within the limit, on the Liberty and in its direct run.

The widths of XOR2, of MAJ3's output inverter and of the full adder's XOR
and carry inverter come from a search on the extracted layout. Each candidate
set of widths was drawn, extracted and characterised at tt and ss, and scored
by its worst imbalance over the box. A first pass changed one width at a time
to find each width's effect on the lowest and highest imbalance of every arc,
and a search over that linear model proposed the next set, which was then
simulated. The XOR2 widths below came from the second round. In XOR2 the
arcs through the NOR2 (A when !B, B when !A) swing from the fall being slower
at fast inputs and small loads to the rise being slower at slow inputs and
large loads, by about 17 points at tt, so their imbalance can't be brought
much under 8.5%. The NOR2's NMOS are at 0.31 um, and at 0.28 um their drain
contact no longer fits.

| device | role | before (um) | after (um) |
| --- | --- | --- | --- |
| MN_NA, MN_NB | NOR2 pull-down | 0.33 | 0.31 |
| MP_NA | NOR2 PMOS at the rail (A) | 1.05 | 0.87 |
| MP_NB | NOR2 PMOS at the output (B) | 1.00 | 1.20 |
| MN_XA | AOI21 NMOS at the rail (A) | 0.60 | 0.55 |
| MN_XB | AOI21 NMOS at the output (B) | 0.55 | 0.56 |
| MP_XA | AOI21 PMOS (A) | 1.06 | 1.12 |
| MP_X (MAJ3), MP_CO (full adder) | carry inverter PMOS | 0.99 | 0.90 |

| XOR2 arc | tt before | tt after | ss before | ss after |
| --- | --- | --- | --- | --- |
| A->X when !B | 10.2% | 8.5% | 8.8% | 8.3% |
| A->X when B | 11.3% | 5.5% | 5.4% | 4.3% |
| B->X when !A | 7.6% | 7.4% | 8.1% | 8.5% |
| B->X when A | 11.1% | 8.4% | 5.2% | 3.6% |

Before is the Liberty of commit 0b02bc8. The split NMOS stack that the README
proposed before (A-B in parallel with B-A in the AOI21) was not drawn. It
would put A and B at both ends of the NMOS stack, which evens out the two
direct arcs (A when B, B when A), but those are now the better ones, and it
leaves the NOR2 arcs that set the worst figure as they are. It also adds two
devices to a cell that is full at 8 sites. The widths keep the cell at 8 sites
(14.52 um2). A wider MAJ3 output NMOS (0.60 um) balanced MAJ3 as well as the
narrower PMOS, but it broke the kit's Gat.d and Cnt.e rules in the layout.

The full adder's XOR part is the XOR2 circuit, and it takes the same widths.
It drives only the cell's own AOI22 and inverter, so the XOR2's worst points
at 40 fF do not occur there, but with the XOR2 widths its worst S arc from A
or B falls from 5.8% to 4.7% at tt, and one XOR sizing serves both cells.

MAJ3's input C sits at the output end of one series pair and at the rail end
of the other, so the B-C pairs are sized apart from the others (PMOS 1.15 um
against 1.03 um) to bring the C arcs in line with A and B.

At the table centre (slew 0.1 ns, load 20 fF) the slowest arc of
`atslice_xor2_1` is 233 ps at tt and 356 ps at ss, against 223 ps and 332 ps
for `sg13g2_xor2_1`, and it was 230 and 349 ps with the widths before.
`atslice_maj3_1` is 219 ps and 338 ps. These delays were read off the Liberty
in `lib/` at commit 6614bae and the kit's Liberty at that point, with the
interpolation `atslice.balance` uses.

## Full adder

`atslice_fa_1` is drawn so that every input reaches S through the same gates
on both edges, in every side state. A and B meet first in the NOR2 and AOI21
of `atslice_xor2_1`, which gives P. An AOI22 then forms SB = !(P CIB + PB CI)
from P, its inverse PB, CI and its inverse CIB, and an inverter drives S. The
carry is the MAJ3 circuit (a symmetric majority gate and an inverter), and the
three parts share the rails in one 27-site row (XOR, carry, sum).

CI is the only input that reaches S through a single stage of logic, so its
devices take the same place in both networks of the AOI22: CIB at the output
end of the NMOS stack and of the PMOS network, CI at the rail end of both.
P and PB come from inside the cell with fixed slews, so their stack positions
only add a fixed offset, which the widths remove (MN_S2, on P at the rail end,
is 0.60 um against 0.50 um for the other AOI22 NMOS). A mirror adder, whose
sum stage reuses the inverted carry, reaches S from each input through other
gates depending on the side state, and a rise and a fall of the same state
can even take different paths, so one sizing can't balance every arc.

Where an input moves both outputs (A when B and CI differ, for instance), the
characteriser takes the supply energy less the loads it charges and gives each
of the two arcs half of it, so a tool that adds up every arc of the event
counts it once.

| design | area (um2) | slowest arc at 0.1 ns, 20 fF, tt / ss (ns) | worst imbalance, tt / ss |
| --- | --- | --- | --- |
| `atslice_fa_1` | 48.99 | 0.369 / 0.581 | 7.6% / 7.6% |
| kit composition | 52.62 | 0.347 / 0.528 | 49.6% / 47.8% |

The kit composition is two `sg13g2_xor2_1` for S and `sg13g2_nand2_1`,
`sg13g2_o21ai_1` and `sg13g2_nand2_1` for CO, timed stage by stage from the
kit's own Liberty (`atslice.compose`). `tests/test_compose.py` checks that
timing against an ngspice run of the kit's netlists at three points (within
5%). The figures are from `reports/kit.md`, which `python3 -m atslice.compare`
wrote from the Liberty of commit 6614bae. Our cell is 7% smaller, and at
the table centre 6% slower at tt and 10% at ss. Its worst imbalance is about
a sixth of the composition's.

## Delay element

`atslice_tsdly_1` will feed TSDFF's DN input in the slice, so its delay TD is
the temporal separation between the flip-flop's two inputs. It is a chain of
identical inverters (24 now, 0.66 um NMOS and 1.22 um PMOS, a smaller last
stage). Stage count and widths live in `sizing/cells.yaml`, from which the
layout script draws the chain. The CDL is written by hand from the circuit,
like every other cell's, and `tests/test_tsdly.py` checks it against the
table. Inverters are drawn in pairs that share a source.

Identical stages keep rise and fall equal: each stage's difference between
its two edges cancels against the next one's. That also makes the chain pass a
pulse at its own width, which matters because a delay that stretched pulses
would defeat the separation. What remains is the stage's settling. At ss a
short pulse arrives before a node has reached its rail, so each stage narrows
it by about a picosecond. Wide devices keep the wiring's share of each node
small. A first version of 20 stages of 0.30 and 0.62 um met TD but, after
extraction, swallowed a 150 ps pulse at ss.

The delay's benches load it with the D pin of the kit's `sg13g2_dfrbpq_1`
(1.42 fF in the kit's typical Liberty), the estimate taken before TSDFF was
drawn. TSDFF's DN drives its DNB inverter (0.60 and 1.20 um), and the slice's
temporal-separation study will take TD with that load. The benches in
`benches/` drive the extracted cell, and signoff judges them by the `[[spec]]`
rows of `signoff/atslice.limits.toml`:

| row | bench | limit | tt | ss |
| --- | --- | --- | --- | --- |
| `tsdly_td` | A to X, input slew 0.1 ns, into 1.42 fF, both edges | 0.6 to 0.95 ns at tt | 0.640 ns | 1.019 ns |
| `tsdly_td_ss` (printed only) | the same at ss | 1.45 ns | | 1.019 ns |
| `tsdly_balance` | rise against fall, slews 20 to 200 ps by loads 5 to 40 fF | 10% | 1.6% | 2.8% |
| `tsdly_pulse` | 150 ps high and low pulses, edges 50 ps, width change | 10% | 0.4% | 8.7% |

`tests/test_benches.py` checks the benches once against our Liberty, which
the characteriser measured apart from them: TD at 5 fF within 1% at tt and ss,
the balance bench within 0.5 points at tt, and the width of a settled 1 ns
pulse within 2 ps of the input width plus the difference of the two edge
delays.

| design | area (um2) | TD at tt / ss (ns) | 150 ps pulse |
| --- | --- | --- | --- |
| `atslice_tsdly_1` | 70.76 | 0.641 / 1.019 | passes, 8.7% narrower at ss |
| two `sg13g2_dlygate4sd3_1` | 32.66 | 0.774 / 1.208 | swallowed at tt |

Two of the kit's delay cells are the fewest that reach our TD (from the kit's
tables, `reports/kit.md`). Their long-channel stages filter a pulse of 150 ps
completely, which `tests/test_benches.py` shows on the kit's own netlists. The
price of passing it is more than twice the area.

TSDLY is 39 sites (18.72 um) wide. It fits between two taps of the routed
block's inner rows, which leave 60 sites, but not in its first and last rows,
which leave 29 (see Routed block).

## Flip-flop

`atslice_tsdff_1` is the paper's dual-rail flip-flop. DP takes S, and DN takes
S through the delay element. Each of its two latches is a dual interlocked
storage cell written at node A by DP and at node C by DN, so with the inputs
apart it keeps its last agreed bit, and only both inputs together flip it.
The A-side and C-side write gates have clock inverter pairs of their own,
and Q and QN are driven from the slave by separate stages, so a load on QN
does not slow Q. The cell is one row of 55 sites (99.79 um2). It fits between
two taps of the routed block's inner rows, which leave 60 sites, but not in
its end rows.
`doc/tsdff.md` gives the circuit, the sizes, the layout and the runs.

Its six benches are judged by the `tsdff_*` rows of
`signoff/atslice.limits.toml` on the netlist that `signoff extract` writes,
and the hold, sequence and immunity rows also run in 20 mismatch samples at
each corner. The bench figures below are from the `.ci/run` of commit
0292ae3. The strikes and the supply current are from `python3 -m
atslice.strike` on the build of that commit (`reports/tsdff_strike.md`).

| figure | tt | ss |
| --- | --- | --- |
| function, hold on split inputs, R2's sequence, one-input immunity | met | met |
| the same in each of 20 mismatch samples | met | met |
| CK to Q into 5 fF, Q rising / falling | 343 / 279 ps | 525 / 455 ps |
| capture time with both inputs wrong, bit 0 / bit 1 | 187 / 208 ps | 300 / 298 ps |
| CK to Q with QN at 5 or 40 fF, worst error against the Liberty | 1.5% | 1.5% |
| single-net strikes, 100 and 500 fC, 272 cases each | no upset | no upset |
| supply current, master open, DP = 1 and DN = 0 | 83 to 122 uA | 47 to 66 uA |

Beside the kit's `sg13g2_dfrbpq_1`, run through the same function bench on
its own extracted netlist (`reports/kit.md`, written by `python3 -m
atslice.compare` on the build of commit 0292ae3):

| design | area (um2) | CK to Q at tt, rise / fall | at ss |
| --- | --- | --- | --- |
| `atslice_tsdff_1` with `atslice_tsdly_1` | 170.55 | 343 / 279 ps | 525 / 455 ps |
| `sg13g2_dfrbpq_1` | 48.99 | 161 / 171 ps | 247 / 266 ps |

So the hardened bit takes 3.5 times the kit flop's area and 1.6 to 2.1
times its CK to Q. Extraction adds about 76 ps to our CK to Q at tt. About
35 ps of that is in the A-side clock pair and about 26 ps on the slave's A_S,
which runs most of the length of the cell on Metal2 (`doc/tsdff.md`).

`python3 -m atslice.characterise` also runs the flip-flop's timing on the
extracted netlist at tt and ss, and its Liberty states the master as a
statetable feeding an ff, which OpenSTA and Yosys read without a warning.
CK to Q is the slowest side state, with one data pin back at the old bit at
the edge. Setup, hold and the pulse widths are bracketed bisections run
inside ngspice, each table point starting from its neighbour's figure.
Signoff's liberty, logic and arcs checks pass on it at both corners.
`doc/tsdff.md` gives the method, and `tests/test_constraints.py` checks setup
and hold at one point against a second, separately written bench. From the
characterisation in the build of commit 0292ae3, at slews of 0.1 ns and a
load of 20 fF, beside the kit flop's own Liberty at the same slews and load
(`reports/kit.md`):

| figure | `atslice_tsdff_1` tt | ss | `sg13g2_dfrbpq_1` tt | ss |
| --- | --- | --- | --- | --- |
| CK to Q, Q rising / falling | 475 / 512 ps | 744 / 813 ps | 251 / 240 ps | 374 / 363 ps |
| setup, worse pin and edge | 127 ps | 210 ps | 127 ps | 208 ps |
| hold, worse pin and edge | 101 ps | 142 ps | -43 ps | -58 ps |
| pulse width of CK, high / low | 252 / 201 ps | 374 / 339 ps | | |

The characterisation took 916 CPU s at tt and 890 CPU s at ss (1109 and 1120
transients) on 8 workers, and 954 and 923 CPU s in the 2-core CI run of
commit 0292ae3.

The pairs of nodes whose simultaneous upset flips the cell are listed in
`sizing/cells.yaml`, and `python3 -m atslice.pairs atslice_tsdff_1` measures
the closest distance between their drains on the GDS, with the layout's nets
matched to the schematic (`reports/tsdff_pairs.md`). All ten are at least
2.04 um apart against the rule's 2.0 um. The `sensitive_pair` fault draws the
master's C side two lines closer, and the measurement reports B_M and D_M at
1.26 um.

## Routed block

`flow/block/` is an OpenROAD-flow-scripts configuration for the ihp-sg13g2
platform under `$FLOW_HOME`: a registered 8-bit adder whose bits 0 to 3 are
our full adder and whose bits 4 to 7 are our MAJ3 and XOR2. Each sum bit is
stored by our TSDFF, with the bit on DP and through its own TSDLY on DN, as
in the slice. The operands, the carry in and the carry out are stored by the
kit's `sg13g2_dfrbpq_1`, and the flow adds the kit's buffers and fill. `make
block` runs it into `build/block/` (none of which is committed) and reports
worst setup and hold slack at ss and tt, the cells by kind and the tap reach
in `build/block/summary.json`. Signoff's `routed` check runs the kit's DRC and
LVS on its GDS. `doc/block.md` gives its figures and the run that made them.
`make block` fails on any drawn row cell that the block lacks, unless
`signoff/pending` lists it.

The block also checks the hardened setup on the paths into DP, H = 2 TD + C
with TD from the `tsdly_delay` bench and C, TSDFF's capture time, from the
`tsdff_capture` bench, both run through `signoff sim` at tt and ss. It reports
the worst slack of each setup and the clock period at which each is met
(`doc/block.md`, "Two setup constraints").

Our logic cells carry no taps, so the block holds columns of `atslice_tap_1`.
Two rows that share a rail share that rail's taps, so the columns of
alternate rows are offset by half their pitch. `atslice.taps` finds the
widest pitches that keep every device band within `tap_reach` of a tie of
its kind: a tap every 62 sites in the inner rows and every 31 in the first
and last rows, whose outer rail has no neighbour. A cell of up to 60 sites
then fits between two taps of an inner row. After the flow, `atslice.block`
measures the reach again on the routed DEF, from every point of the device
bands of each of our placed cells to the nearest ptap1 and the nearest ntap1
on the same `VDD` rail.

The block changes three platform files, copied into `flow/block/`, and adds
two steps of its own. `tapcell.tcl` places the staggered columns, `pdn.tcl`
puts every `VSUB` pin on `VSS`, and `make_tracks.tcl` uses the technology
LEF's 0.48 um Metal2 pitch in place of the platform's 0.42 um. `vsub.tcl`
joins each tap's `VSUB` pin to its `VSS` rail with a Via1 and a short Metal2
wire inside the tap, and `keep.tcl` stops the flow's repair steps from
removing the delay element, whose Liberty function is a buffer (see
`doc/block.md`).

The kit's cells tie the substrate to `VSS`, so in a block that mixes them
with ours `VSUB` is `VSS`. The quiet substrate holds only in our macro and in
blocks built from our cells alone.

## Use

    make         # install the Python packages into build/venv, then build GDS, LEF,
                 # extraction, Liberty, Verilog and the routed block into build/
    make test    # build, run pytest, then signoff run signoff/atslice.toml
    make benchmark   # time characterisation against REFERENCE (default b78af23)
    make accuracy    # every table point again at a 1 ps step limit, compared with ours

`make views` copies the rebuilt LEF, Liberty and Verilog over the committed
files after a deliberate change. Signoff's `rebuilt` check compares them on
every run. The reports in `reports/` are written by `python3 -m
atslice.balance` and `python3 -m atslice.compare` from the committed Liberty,
and by `python3 -m atslice.pairs atslice_tsdff_1` and `python3 -m
atslice.strike --corner tt --corner ss` from the build.

The library is signed off by the `signoff` command installed on the machine,
configured in `signoff/atslice.toml` and `signoff/atslice.limits.toml`. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on `signoff/pending`, the list of what is not met or not built
yet, with its reason. CI (`.ci/run`) checks for the system's tools, runs
`make test` and prints the block's figures and that list.

On a clean clone at commit 0292ae3, `.ci/run` under `taskset -c 0,1` took
3078 s and ended with `SIGNOFF PASS atslice: 13 passed; not applicable: lock,
goals`. Its stages took 1139 s for characterisation (the flip-flop 954 CPU s
at tt and 923 CPU s at ss), 280 s for the block, 260 s for pytest and 1378 s
for signoff, whose spec benches ran 1362 s. The routed block met its 5 ns
clock at ss with 1.126 ns of plain setup slack (met at 3.874 ns), and the
hardened setup met it with 4 ps (met at 4.996 ns), as `doc/block.md` sets
out.
The library that the plan asks for is not finished: `signoff/pending` still
lists the cells, studies, checks and faults not built yet. No release is made
while it holds a row.

## Requirements

Python 3.11 with its venv module (`make` installs klayout, NumPy, PyYAML and
pytest into `build/venv` from `pyproject.toml`, and uses what the system already
has), GNU make, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and
Yosys, and the machine's `signoff` with the tools it drives (KLayout, Magic,
Netgen, ngspice) and the ihp-sg13g2 kit under `$PDK_ROOT`. Every package the request names is
served here, so no substitute is used.
