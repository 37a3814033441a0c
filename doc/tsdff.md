# The dual-rail flip-flop

`atslice_tsdff_1` is the paper's SEU-tolerant flip-flop ("SEU-Tolerant Circuit
Design") with its two data inputs: DP takes S directly and DN takes S through
the delay element, so a transient shorter than TD never reaches both at once.
It is a master that is transparent while CK is low and a slave that takes the
master while CK is high. Each of the two latches is a dual interlocked storage
cell (DICE, after Calin, Nicolaidis and Velazco, "Upset hardened memory design
for submicron CMOS technology"), written at node A by DP and at node C by DN.
The schematic is `cells/atslice_tsdff_1.cdl`, the layout script
`atslice/cells/tsdff.py` and the Verilog model `cells/atslice_tsdff_1.v`.

| port | direction | role |
| --- | --- | --- |
| DP | input | data, the undelayed copy |
| DN | input | data, the copy delayed by TSDLY |
| CK | input | clock, stores on the rising edge |
| Q, QN | output | stored bit and its inverse, buffered |
| VDD, VSS | supply | rails on Metal1 |
| VSUB | body | NMOS body, tied by the row's taps |

## The latch

Each node of a latch is pulled up by one PMOS and down by one NMOS, each gated
by a neighbouring node:

| node | pulled up by a PMOS gated by | pulled down by an NMOS gated by | written by |
| --- | --- | --- | --- |
| A | D | B | DP (DPB in the master, XA in the slave) |
| B | A | C | |
| C | B | D | DN (DNB in the master, XC in the slave) |
| D | C | A | |

A and C hold one value and B and D the other. If only A is written, it fights
its own PMOS or NMOS, B and D see one changed gate each and keep their values,
and C holds. When the write gate closes, A is pulled back by the other three.
So with DP and DN apart the latch keeps its last agreed value, and with both
written together it flips. That is the behaviour the Verilog model states as
the master's second state (design review R2).

Each input goes through an inverter and a transmission gate: DP to DPB to A_M,
DN to DNB to C_M in the master, and the master's A_M and C_M through XA and XC
to A_S and C_S in the slave. A strike on one master node therefore reaches one
slave input only. The A-side write gates of both latches take their clock
from one inverter pair (CKN_A, then CKP_A) and the C-side gates from another
(CKN_C, CKP_C), because a strike on a shared CKN or CKP opened both write gates
of a latch at once (design review X1). QN is an inverter on A_S. Q has a
stage of its own, an inverter QI on A_S and then the output inverter, so a
load on QN never lies on Q's path.

## Sizes

The sizes are in `sizing/cells.yaml`:

| devices | NMOS (um) | PMOS (um) |
| --- | --- | --- |
| ring (MN_A_M to MP_D_S) | 0.30, L 0.26 | 0.30, L 0.18 |
| write gates (MN_WA_M to MP_WC_S) | 0.70 | 1.20 |
| input and master-to-slave inverters (DPB, DNB, XA, XC) | 0.60 | 1.20 |
| clock and output inverters (QN, QI, Q) | 0.50 | 1.00 |

The ring devices are drawn 0.30 um wide so that their drains take a contact
without a dogbone. Their channels are longer than the minimum to keep the
strength of a 0.15 um NMOS and a 0.22 um PMOS at 0.13 um, the sizes the plan's
review ran. The write gates have one finger each. On the schematic the
two-finger gates of the plan (1.0 and 1.5 um) gave CK to Q of 265 and 224 ps
at tt and a capture time of 145 to 154 ps. One finger of 0.70 and 1.20 um
gave 283 and 228 ps and 148 to 167 ps, and saves eight lines of layout.

## Layout

The cell is one row of 55 sites (26.40 by 3.78 um, 99.79 um2). Its devices
stand on a grid of lines 0.39 um apart, a Via1 landing plus a Metal1 space,
so any two neighbouring lines can each take a via. Line 0 lies one pitch
from the left edge, so a line's place against the router's tracks depends
on its index alone. Lines alternate between diffusion and gate. From left
to right:

| lines | contents |
| --- | --- |
| 0 to 4 | A-side clock pair (CK to CKN_A to CKP_A) |
| 6 to 13 | slave A write gate, XA, DP inverter, master A write gate |
| 14 to 18 | master ring, A_M and B_M |
| 19 to 23 | master ring spacer |
| 24 to 28 | master ring, D_M and C_M |
| 29 to 41 | master C write gate, DN inverter, C-side clock pair, XC, slave C write gate |
| 42 to 46 | slave ring, C_S and D_S |
| 47 to 51 | slave ring spacer |
| 52 to 56 | slave ring, B_S and A_S |
| 58 to 62 | QN and QI |
| 64 to 66 | Q |

A and C of each latch lie on either side of its spacer, and so do B and D,
DPB and DNB, XA and XC, and the two clock pairs, which keeps every listed
sensitive pair at least `sensitive_pair_spacing` apart. The closest pairs
are B_M with D_M and B_S with D_S, at 2.04 um across the spacers
(`reports/tsdff_pairs.md`, from `python3 -m atslice.pairs atslice_tsdff_1` on
the GDS of commit 0292ae3). Each ring
half's own connections are Metal1 straps, two of the four nets that cross a
spacer are poly buses under the node lines, and the other two ride Metal2
tracks that the cell needs anyway. The rest is routed on eight horizontal
Metal2 tracks 0.41 um apart, the lowest of which lies under the lowest via
row and is reached by a Metal2 step. Every pin has a Via1 landing on one of
the router's Metal2 tracks.

At 55 sites the cell fits between two taps of an inner row of the routed
block (60 sites) but not of its end rows (29 sites), like TSDLY.

## Results

The benches of `benches/tsdff_*.sp` are judged by the `tsdff_*` rows of
`signoff/atslice.limits.toml`, on the netlist that `signoff extract` writes.
The hold, sequence and immunity rows also run 20 mismatch samples at tt and
at ss, and every sample must hold. The figures below are from the signoff run
of `.ci/run` on a clean clone of commit 0292ae3, where every row was met.

| bench | figure | tt | ss |
| --- | --- | --- | --- |
| `tsdff_function` | D flip-flop with DP = DN | met | met |
| | CK to Q into 5 fF, Q rising / falling | 343 / 279 ps | 525 / 455 ps |
| `tsdff_hold` | four split cases held for 2.5 ns, 20 samples | met | met |
| `tsdff_sequence` | R2's sequence and its mirror, 20 samples | met | met |
| `tsdff_immunity` | one input wrong, eight cases, 20 samples | met | met |
| `tsdff_capture` | both inputs wrong before CK: shortest captured, bit 0 / bit 1 | 187 / 208 ps | 300 / 298 ps |
| `tsdff_qn_load` | CK to Q with QN loaded, worst error against the Liberty | 1.5% | 1.5% |

The capture row keeps the plan's expectation of 100 ps as a stretch goal, and
misses it. Extraction adds about 76 ps to CK to Q at tt. An ngspice run at tt
on each netlist of commit 0292ae3 that probed the nodes after CK rose (a
one-off deck, not kept in the project) put 35 ps of it in the clock pair by
the time CKP_A switches, 26 ps more by A_S and 12 ps more by QI. The slave's
A_S runs on Metal2 from its write gate near the left end to its ring and the
output stage at the right (7.3 fF of wiring), and the A-side clock nets carry
4.6 and 2.6 fF.

The Liberty's CK to Q tables are indexed by Q's load alone and are
characterised with QN unloaded, and the `tsdff_qn_load` row checks that a
load on QN leaves Q within 5% or 2 ps of them. `python3 -m atslice.qn_load`
runs `benches/tsdff_qn_load.sp` at CK slew
0.1 ns with Q at 5 and 40 fF and QN at 5 fF and at its `max_capacitance`
(40 fF), both edges, DP back at the old bit, and prints the worst
difference from the Liberty in percent, counting a difference within 2 ps
as none. A load on QN makes Q slightly faster, most likely because a slower
QN couples less back onto A_S, which we have not traced. At tt, Q rising into 5 fF takes
423.5 ps with QN at 5 fF and 421.6 ps with QN at 40 fF, against 428.2 ps in
the Liberty. With QN open the bench gives the Liberty's figure within 1%
(`tests/test_qn_load.py`).

The benches step at 10 ps. At 2 ps, on the extracted netlist of commit
0292ae3 at tt and ss, every held, stored and kept figure was the same, CK to
Q moved by at most 0.21 ps and the capture time by at most 1 ps, one step of
its bisection.

## Timing

`python3 -m atslice.characterise` runs the flip-flop's timing on the netlist
that `signoff extract` writes, at tt and ss, and `python3 -m atslice.liberty`
writes it into the Liberty (`atslice/characterise/sequential.py` holds the
benches). Every transient starts from an operating point with CK low and both
data pins at the old bit, then loads the slave with a first clock pulse, so
no latch starts undefined.

The Liberty states the master as a second state. A statetable on CK, DP and
DN drives an internal pin IQM, which holds while the two inputs differ, and
an ff takes IQM on CK rising (design review R2). A latch group in place of
the statetable, placed before or after the ff, made OpenSTA warn that the
ff's `next_state` names an unknown port, so the statetable is the form we
keep. OpenSTA and Yosys read it without a warning, and signoff's logic check
agrees with it and with the Verilog model on every step, split inputs
included, so the cell has no `legal` restriction.

| figure | how it is found |
| --- | --- |
| CK to Q and CK to QN, delay and slew | CK slew by load, 5 by 5, the other output unloaded |
| setup and hold of DP and DN, rise and fall | data slew by CK slew, 3 by 3 (0.02, 0.1 and 0.6 ns) |
| pulse width of CK, high and low | CK slew, 3 points |
| pin capacitance of DP, DN and CK | charge over swing of an edge at 0.1 ns that moves no output |
| leakage | each of the 16 states of CK, DP, DN and Q, after 20 ns of settling |
| energy | from the supply over each edge's window, less its DC current and the load's CV2 |

CK to Q depends on the data pins at the edge. With DP and DN apart, the
master keeps its bit but one of its nodes is held wrong until CK rises, and
the slave only takes the bit once that node is restored. We measure three
side states at two table points (both pins at the bit, or one of them back
at the old bit) and run the full tables for the slowest, which at both
corners is DP back at the old bit. The energy tables come from the state with both pins
agreed, because a split pair draws the master's contention current (about
120 uA at tt) for as long as it lasts, which no per-edge figure can carry.
Q and QN switch on the same edge, so each carries half of it. The internal
power of DP and DN is given for CK high only (`when : "CK"`), with the
master shut. While CK is low an edge of one data pin either writes the
master or starts that contention, and the tables carry neither, so a power
analysis under-counts the data pins there.

A constraint is the least setup, hold or width at which the cell works,
which means that Q and QN end on the right bit, neither glitches, and each
crosses 50% within 1% of its delay with the data far from the edge. That is
signoff's own rule. Setup of DP is taken with DN already at the new bit,
so the master loads only when DP arrives, and hold of DP with DN already
back at the old bit, so the master loses the stored bit if DP follows too
early. DN is the mirror. Each search is a bisection inside one ngspice
process. The first point of a table starts from a bracket of -0.6 to 1.2 ns
and takes 11 steps. Every later point, in an order where each neighbours
the one before, starts 60 ps either side of its neighbour's figure, widens
that bracket up to three times if an end is wrong, and takes 7 steps, so the
figure is within 1 ps above the boundary. A point whose bracket can't be
found stops the run.

The figures below are from the characterisation in the build of commit
0292ae3, at slews of 0.1 ns and a load of 20 fF (delays) or 5 fF (constraints),
with the kit's `sg13g2_dfrbpq_1` from its own Liberty at the same slews and
load (`reports/kit.md`):

| figure | tt | ss | `sg13g2_dfrbpq_1` tt | ss |
| --- | --- | --- | --- | --- |
| CK to Q, Q rising / falling | 475 / 512 ps | 744 / 813 ps | 251 / 240 ps | 374 / 363 ps |
| setup of DP, rise / fall | 127 / 95 ps | 210 / 141 ps | 127 ps (D, worse edge) | 208 ps |
| setup of DN, rise / fall | 126 / 104 ps | 202 / 155 ps | | |
| hold of DP, rise / fall | 101 / 42 ps | 142 / 77 ps | -43 ps (D, worse edge) | -58 ps |
| hold of DN, rise / fall | -54 / 27 ps | -74 / 42 ps | | |
| pulse width of CK, high / low | 252 / 201 ps | 374 / 339 ps | | |
| pin capacitance of DP / DN / CK | 3.07 / 3.10 / 9.75 fF | 2.96 / 2.99 / 9.57 fF | | |
| leakage with DP = DN | 0.89 to 1.11 nW | 5.1 to 7.1 nW | | |

The bench figure of CK to Q above (343 and 279 ps at tt) has both pins
agreed, a 50 ps edge and 5 fF, so it is the cell's normal case. The Liberty
gives the slowest side state, whose table entry at 50 ps and 5 fF is 406 ps
for Q rising and 442 ps for Q falling at tt. Hold of DP
is positive where the kit flop's is negative, and longer than hold of DN.
The A-side clock nets carry more wiring than the C side (above), but we have
not traced which delay sets it. Every path into DP in the routed block
starts at a kit flip-flop, whose own CK to Q is longer.

The characterisation took 916 CPU s at tt and 890 CPU s at ss, 1109 and 1120
transients, and the whole stage 289 s on 8 workers. In the CI run of commit
0292ae3 under `taskset -c 0,1` it took 954 and 923 CPU s, and the whole
stage, with the other cells, 1139 s. Signoff's arcs check then ran each
constraint, the pulse widths, the delays, the capacitances, three leakage
states and the energies again at one table point and found each within its
bound (the same build). `tests/test_constraints.py` runs second, separately
written benches (`tests/cases/tsdff_setup_trial.sp`, `tsdff_hold_trial.sp`
and `tsdff_pulse_trial.sp`) at the middle point at tt and ss, for setup of
DN and hold of DP at both edges and for the high pulse width, and checks that
the cell works 5 ps above each figure and fails 5 ps below it. The rise and fall
figures it takes lie at least 24 ps apart, so a swapped pair of tables fails
it, and so does a figure off by a factor of 2. At the 0.6 ns slews the
push-out can stay near 1% for about 25 ps of offset (QN for setup of DN
falling at tt), so there a figure is less sharply defined than the search's
1 ps suggests.

## Strikes

`python3 -m atslice.strike --corner tt --corner ss` strikes each of the 17
internal nets (A to D of both latches, DPB, DNB, XA, XC, the four clock nets
and QI) with a double-exponential current (tau_r 5 ps, tau_f 50 ps, from the
rule table) of 100 and 500 fC, in each direction its drains allow. Every net
and direction is struck with Q holding 0 and 1, in both phases of CK, and with
D equal to Q or changed to the other value before the strike, which is the
case where a strike on a clock net shows (design review X1). That is 272
cases per corner and charge. On the extracted netlist no case was upset at
either charge, at tt or at ss (`reports/tsdff_strike.md`, written from the
build of commit 0292ae3).

Q glitched and came back in 30 (tt) and 26 (ss) cases at 100 fC and in 38
(tt) and 33 (ss) at 500 fC. Every one is a node that reaches Q while it is
struck: QI, the slave's A_S, B_S and its write path XA, the master's A_M and
DPB while the slave is open, and the A-side clock nets with D different from
Q. Of the cases bisected in the report's step check, the lowest glitch
thresholds were 32 fC at tt (A_S pulled down, CK high) and 25 fC at ss (A_M
pulled up, CK high). A glitch on Q is a transient for the next stage, which its own
temporal separation must filter. The kit's `sg13g2_dfrbpq_1` is reported to
upset at 8.9 fC at its weakest net in this kind of bench (tt, schematic); we
have not rerun that figure.

With CK low and the inputs apart, the held node fights its ring:

| state | tt (uA) | ss (uA) |
| --- | --- | --- |
| DP = DN | 0.0009 | 0.005 |
| DP = 1, DN = 0 after a stored 0 | 83 | 47 |
| DP = 1, DN = 0 after a stored 1 | 122 | 66 |

`tests/test_strike.py` checks the last row against a DC operating point of
the same state, within 3%.

## Why the latch changed

The first schematic, commits 37637e8 to c67d1f3, rebuilt the paper's latch
from the text of its section, with PMOS-only and NMOS-only halves whose
nodes sit one threshold short of a rail. With DP and DN apart each half
followed its own input, so the hold on split inputs was decided by a race of
keepers at the closing edge. At ss 17 of 20 mismatch samples failed a hold
case, the capture time was 2.4 to 2.8 ns and CK to Q 2.0 ns, and a strike of
11 to 23 fC on the holding latch flipped it. The plan took the DICE instead
(design review W1, W2 and the third plan change).
