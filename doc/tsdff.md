# The dual-rail flip-flop

`atslice_tsdff_1` is the paper's SEU-tolerant flip-flop ("SEU-Tolerant Circuit
Design"): two of its latches, a master that is transparent while CK is low and
a slave that takes the master on the rising edge. Our copy of the paper lacks
Figure 2, so the latch in `cells/atslice_tsdff_1.cdl` is rebuilt from the
section's text, with its device names (P1 to P6, N1 to N6) and nodes (PP, NN,
QP, QN). The cell has a schematic, a Verilog model and benches. It has no
layout yet, because the circuit does not hold what the plan asks of it (see
Faults below).

## The latch

DP drives the PMOS-only section and DN the NMOS-only section. P1 passes DP to
PP and N1 passes DN to NN while the clock is asserted. PP turns on P3, which
pulls QP high, and NN turns on N3, which pulls QN low. P6 and N6 drive the
latch's output from QP and QN. The keepers take their gates from the other
section, so one wrong node can't hold itself:

| device | from | to | gate | role |
| --- | --- | --- | --- | --- |
| P2 | VDD | PP | QN | keeper, weak against P1 |
| P4 | PP | VSS | NN | keeper, weak against P1 |
| N2 | NN | VSS | QP | keeper, weak against N1 |
| N4 | VDD | NN | PP | keeper, weak against N1 |
| P5 | QP | VSS | QN | pulls QP low when QN falls |
| N5 | VDD | QN | QP | pulls QN high when QP rises |

With one input wrong, its section flips and the other holds, so P6 and N6 are
both off and the output floats at its old level, as the text describes. The
master's output (QM) feeds both inputs of the slave, so while DP and DN
disagree QM keeps the master's last agreed bit on its own capacitance. CK is
buffered inside (CKN, then CKP), and Q and QN are buffered.

The Verilog model (`cells/atslice_tsdff_1.v`) states the master as a second
state, as design review R2 asks: the master loads only while DP and DN agree.
`tests/test_tsdff_function.py` replays R2's sequence (Q = 1, then (DP, DN) =
10, 00, 01 and CK rising) on the model in Icarus and on the schematic in
ngspice at tt and ss, and both store 0.

## Sizes

Every gate of this latch sees a level about one threshold short of a rail,
because a PMOS passes or pulls a 0 and an NMOS passes or pulls a 1. At ss, PP
sits at 0.45 to 0.6 V when low and NN at 0.6 to 0.7 V when high, so P3, N3, P6
and N6 have 0.1 to 0.2 V of overdrive. The first sizes (0.84 um PMOS, 0.60 um
NMOS, 0.15 um keepers) could not load a 1 into the master even at tt: N1 lost
to N2, whose gate QP rose to 1.33 V. The sizes in the sizing table are the
smallest found that pass every bench at tt and ss:

| device | master (um, fingers) | slave (um, fingers) |
| --- | --- | --- |
| P1, N1 | 3.0 (3), 2.0 (4) | 3.0 (3), 2.0 (4) |
| P2, P4, N2, N4 | 0.15 | 0.15 |
| P3, N3 | 1.5 (2), 1.5 (2) | 4.0 (4), 3.0 (4) |
| P5, N5 | 1.9 (2), 1.0 (2) | 1.0, 0.8 |
| P6, N6 | 4.5 (4), 3.0 (4) | 2.0 (2), 1.5 (2) |

In the master, P5 and N5 are about as strong as P3 and N3, against the paper's
ratio. That is what lets the master keep its bit through a closing edge with
the inputs apart, and the margin is narrow: 10% on MN5_M or MP5_M breaks a
case at tt or ss. The slave keeps the paper's ratio.

## Results on the schematic

The benches in `benches/tsdff_*.sp` are judged by the `tsdff_*` rows of
`signoff/atslice.limits.toml`. The cell has no layout, so signoff runs them on
the schematic, and every row stays on `signoff/pending` until it is drawn.
These figures are from `signoff sim signoff/atslice.toml BENCH --schematic` at
the sizes above, and the CI run of `signoff run` prints the same rows.

| bench | figure | tt | ss |
| --- | --- | --- | --- |
| `tsdff_function` | D flip-flop with DP = DN | met | met |
| | CK to Q into 5 fF, Q rising / falling | 1091 / 692 ps | 2022 / 1287 ps |
| `tsdff_hold` | four split cases held for 2.5 ns | 4 of 4 | 4 of 4 |
| `tsdff_sequence` | R2's sequence and its mirror | 2 of 2 | 2 of 2 |
| `tsdff_immunity` | one input wrong for 1 ns, or across the edge | 8 of 8 | 8 of 8 |
| `tsdff_capture` | both inputs wrong before CK: shortest captured, bit 0 / bit 1 | 1053 / 1089 ps | 2783 / 2376 ps |

With mismatch (`signoff sim ... --samples 20`), the one-input cases held in
all 20 samples at tt. The split cases did not: at tt 5 of 20 samples failed a
hold case and 7 of 20 the R2 sequence, and at ss only 3 of 20 passed all four
hold cases.

A layout of the first sizes was drawn and passed signoff's drc, abutment, lvs,
pex, lef and original checks at 53 sites (96.2 um2). It draws every device
with one finger, so it can't hold the sizes above, and it is not part of the
library.

## Strikes

`python3 -m atslice.strike --schematic` strikes each storage node of master
and slave (PP, NN, QP, QN of each latch, and the outputs QM and QS) with a
double-exponential current of 100 fC (tau_r 5 ps and tau_f 50 ps, from the
rule table), in each direction its drains allow, with both stored values and
in both phases of CK, at tt. Where Q then reads wrong, the charge is bisected
in 8 steps. The run at the sizes above (`reports/tsdff_strike.md`, on the
schematic, so with no wiring capacitance) found 4 upsets in 48 cases:

| node | pulls | CK | D | upset from |
| --- | --- | --- | --- | --- |
| QP_M | up | high | 1 | 19.5 fC |
| QN_M | down | high | 0 | 14.1 fC |
| QP_S | up | low | 1 | 10.9 fC |
| QN_S | down | low | 0 | 23.0 fC |

Each is the holding latch's QP or QN, struck towards the other value. Every
other node held up to 100 fC. The kit's `sg13g2_dfrbpq_1` slave node is
reported to upset at 10.4 fC in the same kind of bench (tt, schematic
netlist); we have not rerun that figure. At these sizes our flip-flop is
therefore not much harder than the kit's at its weakest node, which is a
third reason for the change W1 asks for.

## Faults

Two faults of the plan show here. `doc/design_review.rst` keeps them as W1
and W2.

With DP = 0 and DN = 1, each section is forced by its own input: P3 and N3
both turn on, QP goes high and QN low, whatever the last agreed bit was. Only
the floating QM remembers it. When CK rises, the master's keepers race (P2
pulls PP up, N2 pulls NN down), and the sizes pick the winner, not the
history. With the paper's ratio, R2's sequence and the hold case "master 1,
split 01" can't both pass at any sizing, and the balanced master above only
narrows the race. A strike pulse shorter than TD makes exactly this split at
the sampling edge for one polarity, so temporal separation in that polarity
rests on the race. Driving P2_M and N2_M from an inverter on QM was tried on
the schematic and failed: when the slave opens, charge sharing drags the
floating QM to about 0.55 V.

The capture time is the step of study 6, and design review R5 expected about
100 ps at ss. It is 2.4 to 2.8 ns, which is also about the setup time, so S
would have to settle TD plus 2.8 ns before the edge. That does not fit the
5 ns clock of the block.
