Design review
=============

The plan was reviewed before any design work by reviewers who read only the
request and the plan. Each row below is a fault they showed with a failing
case, the fix taken into the plan, and the test or run that must show the fix.
Status says what the project holds today. Rows R1 to R8 come from the first
review. Rows S1 to S5 are the cases of a second review of the plan, found by
reading the plan and the specification without simulation. Each held when it
was checked against the plan by reasoning, and each concerns a part that is
not built yet, so its rule stands in the part's row of ``signoff/pending``
until the part lands.

The plan with S1 to S5 taken in was reviewed again by a reviewer who read only
the request and the amended plan. The reviewer ran schematic-level ngspice
stand-ins (kit PSP models, its own sizings, tt and ss) and read the kit's
Liberty files, so its figures are indicative. Rows T1 to T9 are its findings.
Each fix is taken into the plan, and since every part concerned is not built
yet, it is written into that part's row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - R1
     - On a 2-core machine, naive characterisation, setup and hold searches
       and critical-charge bisection add up to 3 to 5 CPU-hours, so CI misses
       60 minutes by a factor of 2 or more.
     - blocker
     - Budget set for 2 workers. Side states screened at one point, full
       tables for the slowest, each point's transient cut to its own
       settling window with only measured vectors saved, jobs cut so that
       the pool stays busy with process starts under 5% of the stage, a
       direct run that is compared with the Liberty on the characteriser's
       own step control, bracketed bisections, strike vectors grouped, one
       shared worker pool. No table, corner or node is dropped.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone under 60 minutes,
       each stage's time printed.
     - Stage times are printed. Characterisation of XOR2 and MAJ3 is in CI
       (every side state with a full table, one ngspice process per cell and
       corner), and so is the routed block. Under ``taskset -c 0,1`` on a
       clean clone at commit 50db705, ``.ci/run`` took 462 s: characterisation
       114 s, the block's flow 114 s, pytest 42 s and signoff 177 s. With
       the full adder and the delay element, on a clean clone of commit
       ea92206 on all 8 cores, it took 1327 s: characterisation 684 s (the
       full adder's ss job alone 683 s), the block 148 s, pytest 203 s and
       signoff 276 s. Under ``taskset -c 0,1`` on a clean clone of commit
       e90506e, whose cells and block are those of ea92206, it took 1698 s:
       characterisation 656 s, the block 108 s, pytest 313 s and signoff
       607 s. Each point's transient now runs for its own settling window at
       a step limit from its output slew, the cells' arcs are cut into jobs
       on one pool, and each balance fault reruns only MAJ3's direct points.
       ``make benchmark`` at commit 86038fc put our characterisation at
       0.398 of the CPU time of b78af23's (233 against 585 s), and runs at
       567b6e1 and 47c8dee at 0.343 and 0.353, all short of the third asked
       for. The stage took 129 s on 2 workers and 43 s on 8. At commit
       0b02bc8 every edge starts from its own operating point, which adds one
       operating point per table point, and arcs driven by one stimulus share
       their transients. Two runs of ``make benchmark`` on it gave 0.268 and
       0.296, within the third, and the stage took 93 s on 2 workers and 26 s
       on 8.
       Under ``taskset -c 0,1`` on a clean clone of commit 86038fc,
       ``.ci/run`` took 362 s: characterisation 126 s (248 CPU s), the block
       73 s, pytest 48 s and signoff 103 s, of which its two faults took
       5 s. With the delay element in the block and TSDFF's benches run on
       its schematic, on a clean clone of commit 4e29c89, ``.ci/run`` took
       347 s on all 8 cores (characterisation 35 s, the block 72 s, pytest
       91 s, signoff 140 s) and 632 s under ``taskset -c 0,1``
       (characterisation 138 s, the block 80 s, pytest 84 s, signoff 321 s,
       of which the spec benches ran 309 s). On a clean clone of commit
       0874183, with every edge characterised from its own operating point
       and XOR2, MAJ3 and the full adder resized, ``.ci/run`` took 345 s on
       all 8 cores (characterisation 29 s, the block 77 s, pytest 99 s,
       signoff 130 s) and 580 s under ``taskset -c 0,1`` (characterisation
       105 s, the block 80 s, pytest 84 s, signoff 300 s). Commit 7e4e8c2 reads
       each window's charge with ``integ()`` in place of ``meas integ``, and
       the pin capacitance's point takes its own step limit, no longer 5 ps.
       Two runs of ``make benchmark`` on it gave 0.345 (one job at a time) and
       0.299 (the two characterisers' jobs side by side), so three of the four
       runs since 0b02bc8 are within the third and one is not, and the row
       ``plan:budget:characterisation`` is back in the pending list. On a clean
       clone of commit 9da1da5, ``.ci/run`` took 418 s on all 8 cores
       (characterisation 31 s, the block 87 s, pytest 106 s, signoff 184 s),
       and on a clean clone of 7d0237d it took 637 s under ``taskset -c 0,1``
       (characterisation 126 s, the block 90 s, pytest 88 s, signoff 321 s).
       On a clean clone of commit f622c4a, with TSDFF drawn and its hold,
       sequence and immunity rows run in 20 mismatch samples at tt and ss,
       ``.ci/run`` took 1550 s under ``taskset -c 0,1`` (characterisation
       188 s, the block 141 s, pytest 185 s, signoff 1019 s, of which its
       spec benches ran 1007 s and its three faults 11 s). The TSDFF benches
       step at 10 ps, which at tt and ss moved CK to Q by at most 0.14 ps and
       the capture time by one bisection step against 2 ps. The strike study
       (1250 runs, 1851 CPU s on the extracted cell) is not run in CI.
       With TSDFF's sequential characterisation (setup and hold searches
       bracketed from the neighbouring point, inside one ngspice process per
       table) and TSDFF in the routed block, on a clean clone of commit
       8bc13b6, ``.ci/run`` took 2410 s under ``taskset -c 0,1``
       (characterisation 812 s, of which TSDFF 644 CPU s at tt and 717 at ss,
       the block 246 s, pytest 200 s, signoff 1135 s, of which its spec
       benches ran 1122 s). With Q given its own output stage and the
       ``tsdff_qn_load`` row, on a clean clone of commit 0292ae3, it took
       3078 s under ``taskset -c 0,1`` (characterisation 1139 s, of which
       TSDFF 954 CPU s at tt and 923 at ss, the block 280 s, pytest 260 s,
       signoff 1378 s, of which its spec benches ran 1362 s).
       Critical-charge bisection and most faults of the plan are not written
       yet, so the whole budget is not yet tested.
   * - R2
     - TSDFF modelled as one ff with ``IQ`` in its next state stores 1 where
       the circuit stores 0 after Q = 1 and (DP, DN) = 10, 00, 01 then CK
       rising.
     - blocker
     - The master is a second, explicit state in Liberty (latch group or
       statetable) and Verilog. ``legal = "!(DP ^ DN)"`` only with a written
       reason if OpenSTA or Yosys can't read the exact form.
     - ``signoff run --only logic,liberty`` on TSDFF at tt and ss; a pytest
       replaying 10, 00, 01, CK rising; the hold-on-disagree bench.
     - Done. The Verilog model holds the master as a second state, and
       ``tests/test_tsdff_function.py`` replays the sequence on it and on the
       extracted cell at tt and ss, storing 0 in both. The Liberty states the
       master as a statetable driving an internal pin IQM, which an ff takes
       on CK rising. A latch group in its place, before or after the ff, made
       OpenSTA warn that ``next_state`` names an unknown port; the statetable
       reads without a warning in OpenSTA and Yosys, so the configuration has
       no ``legal`` line. Signoff's logic check at tt and ss agreed with the
       Liberty and the model on every step, split inputs included, on the
       build of commit 0292ae3, and the hold-on-disagree bench holds in all
       four split cases in 20 mismatch samples at tt and ss (W1).
   * - R3
     - Gate-array sizing as widest NMOS and widest PMOS per type leaves inv,
       nand3 and nor3 equal to their balanced cells, so the carry-through
       study compares a chain with itself.
     - serious
     - Every device of a gate takes the width of the widest device of its
       balanced version. The ``_ga`` cells have their own Liberty file and
       are exempt from the balance rule.
     - The sizing loader refuses any other gate-array width;
       ``tests/test_tables.py`` checks one width equal to the balanced
       maximum and a netlist that differs.
     - Loader rule and tests in place for XOR2. The other ``_ga`` cells are
       not drawn yet (pending).
   * - R4
     - Signoff extracts, benches and faults only listed cells, and probes
       only nets labelled in the top cell, so a temporal-separation bench on
       ``atslice_dp8`` can't see net S.
     - serious
     - The slice is its own listed cell (``atslice_slice_fa``,
       ``row = false``) with S labelled in its top cell.
     - A clean ``signoff run`` passes the temporal-separation rows on the
       slice, and the DN-tied-to-DP fault fails them.
     - Slice not built yet (pending).
   * - R5
     - With a pulse of TD + step, both flip-flop inputs are wrong together
       for one step only, and a step under about 100 ps fails the long-pulse
       half at every offset. TD measured inside the faulted slice becomes 0.
     - serious
     - The step, stated per corner, is at least TSDFF's measured capture
       time with both inputs wrong. TD comes from a second extracted TSDLY
       carrying the slice's DN load. A width sweep places the boundary.
     - At tt and ss, both polarities: short pulse ignored at every offset,
       long pulse latched. Under the DN-tied fault the short pulse is
       latched.
     - The capture time is measured (``tsdff_capture``), on the schematic:
       1.05 to 1.09 ns at tt and 2.4 to 2.8 ns at ss, far above the 100 ps
       expected (W2). Slice not built yet (pending).
   * - R6
     - One guard-ring contact removed from a row at the kit's minimum pitch
       leaves a gap under any sensible pitch rule, and abutted rings mask a
       tap missing on an inner shared edge.
     - serious
     - The hardening deck derives every tap site from the rule table and
       template per slice origin and requires a contact stack at each, in the
       lone slice and in every slice of the macro. The fault is planted at
       bit 3.
     - The ``[[fault]]`` fails with a missing tap at bit 3; a short test does
       the same at bit 0's outer edge.
     - Hardening deck not written yet (pending).
   * - R7
     - The balance rule read from Liberty alone misses a swapped
       ``cell_rise``/``cell_fall`` in a balanced cell and can hide about 15%
       of imbalance inside signoff's 5%.
     - serious
     - Direct ngspice checks at each arc's worst-ratio point, and at one
       point per cell the Liberty's rise and fall each within 1% of a direct
       run.
     - Two deliberate-bug patches (tables swapped; one rise table scaled by
       1.06) each fail pytest.
     - Done. ``tests/test_balance.py`` compares the Liberty with a direct run
       at every state arc's worst point within 1%, and signoff's ``faults``
       check runs both patches (``tests/faults/balance_*.patch``), which fail
       that test.
   * - R8
     - A slew axis ending at 200 ps is below what our cells drive at ss into
       40 fF (about 313 to 333 ps).
     - minor
     - The slew axis reaches the largest output slew of the ss tables.
     - A pytest that each ss table's largest output transition is at most
       its largest slew index.
     - Done. XOR2 drives 0.575 ns into 40 fF at ss, so the axis ends at
       0.6 ns; ``test_slew_axis_covers_slow_outputs`` checks every cell. The
       full adder and the delay element reach 0.305 and 0.318 ns at ss
       (Liberty of commit ea92206), inside the same axis.
   * - S1
     - A strike that holds S wrong from 0.5 to 1.5 ns, shorter than TD =
       1.3 ns, with new data at 0 and CK at 1.4 ns: DP and DN are never both
       high before the edge, so the master keeps the old 0. Static timing
       with one TD passes.
     - serious
     - S must settle TD plus the longest tolerated pulse before the clock
       edge. That sum is TSDFF's setup on S, TD and the 5 ns target are
       recomputed with it, and the temporal-separation bench also runs with
       new data arriving at that limit.
     - Temporal-separation bench with data changing in the struck cycle.
     - Not built yet (pending).
   * - S2
     - The balance check reads tables of the slowest side state, so a rise
       from one side state and a fall from another can look balanced while a
       pulse through MAJ3 with B and C held changes width by a third of its
       mean.
     - serious
     - Rise is compared with fall within the same side state, for every side
       state that sensitises the input, over the stated slews and loads at
       both corners.
     - The balance invariant run by side state.
     - Done for XOR2, MAJ3 and the full adder, whose every sensitising side
       state has its own timing group and full table. Since commit 6614bae
       every arc is within the limit at tt and ss (8.5% at most), on the
       Liberty and in its direct run.
   * - S3
     - An ion that reaches FA's S drain and TSDLY's output drain in row 0
       sets DP and DN wrong together. Pairs are listed per cell, and neither
       cell holds state, so the pair is never listed or measured.
     - serious
     - The double-strike bench also runs on the extracted slice, and the
       pairs it finds across cells are measured in the slice and in
       ``atslice_dp8``.
     - Sensitive-pair measurement on the slice and the macro.
     - Not built yet (pending).
   * - S4
     - Strike vectors grouped by the struck node's driver inputs put every
       CK = 1 vector of TSDFF's CKN into one class, so the vector with DP and
       DN opposite to the stored bit, which upsets, can be skipped.
     - serious
     - Vectors are grouped only when the driver inputs, the stored state and
       the side inputs on every path from the struck node to an output or
       storage node are all equal.
     - A critical-charge case on CKN with both data cases.
     - Not built yet (pending).
   * - S5
     - The test bit's pulse grows in one polarity and shrinks in the other
       through the 24-gate chain, and the final XOR with D picks which. A
       study run with the shrinking polarity sizes TD too short.
     - serious
     - The carry-through study runs at a stated charge for both values of D
       and both strike directions, reports the widest pulse for each sizing,
       and TD is sized from the widest balanced one.
     - The carry-through study's report.
     - Not built yet (pending).
   * - T1
     - The S1 setup leaves out the master's capture time. New data at the
       setup limit, struck back to the old value just as DN settles, brings
       DP and DN into agreement 10 ps before the edge against a capture time
       of about 100 ps, so the old bit is stored.
     - serious
     - The setup on S is TD plus the tolerated width plus the measured
       capture time. The bench places its pulse relative to the new data's
       arrival, leading edge just before DN settles, at both polarities.
     - Temporal-separation bench, struck-cycle case.
     - Not built yet (pending). TD, the first term of that setup, now
       exists: 0.640 ns at tt and 1.019 ns at ss into the estimated
       flip-flop input (``tsdly_td`` bench, run of commit ea92206). TSDFF's
       capture time comes with TSDFF.
   * - T2
     - TSDFF's netlist holds no TSDLY, so a setup of TD plus width on DP
       can't be re-simulated from the cell and is not what a direct run of
       the cell measures.
     - serious
     - TSDFF's Liberty keeps the cell's own setup and hold. The extra margin
       is a setup constraint on the DP endpoints in the macro and block
       timing, stated in the datasheet.
     - Signoff's arcs on TSDFF; the block's timing constraints.
     - TSDFF's Liberty holds its own setup and hold, and signoff's arcs
       check passed them at tt and ss in the CI run of commit 8bc13b6. The
       block checks the hardened setup on its DP endpoints as a second
       constraint (X2). The datasheet and the macro are not built yet
       (``plan:view:datasheets``, ``plan:cell:atslice_dp8``).
   * - T3
     - With S1's longer setup, a TD of 1.3 ns at tt (about 2 ns at ss by
       the kit's tt-to-ss delay ratio) gives an 8-bit path of about 6 ns
       at ss against the 5 ns target.
     - minor
     - TD at most about 0.95 ns at tt (about 1.45 ns at ss).
     - The block's timing at ss.
     - TD is bounded by the spec row ``tsdly_td`` (0.6 to 0.95 ns at tt),
       which signoff runs in CI: 0.640 ns at tt, and 1.019 ns at ss against
       the printed row ``tsdly_td_ss`` (1.45 ns), run of commit ea92206. The
       block can't show it yet: TSDLY is too wide for the block's tap
       columns (``atslice:routed`` on pending), and TSDFF, whose setup
       adds to the path, is not drawn. The full adders' carry takes 0.27 to
       0.30 ns a bit at ss in the block, where 2.25 ns of the 5 ns are left.
       Since then TSDLY and TSDFF store every sum bit of the block. In the
       CI run of commit 8bc13b6 its worst ss path ran through the carry
       chain, bit 7's TSDLY (1.050 ns) and TSDFF's setup on DN (0.175 ns),
       and met 5 ns with 1.108 ns of slack.
   * - T4
     - S2 with full tables for every sensitising side state needs about
       9,000 runs for CMP42 alone, 55 to 68 minutes on 2 workers.
     - blocker
     - Full tables only for the state the Liberty keeps. Every other state
       is run at the four corners of the slew and load box and at its
       worst-ratio point, and balance is judged on those direct runs.
     - ``taskset -c 0,1 bash .ci/run`` under 60 minutes with the balance
       study in place.
     - Not needed yet. XOR2 and MAJ3 have two side states per arc, so every
       state gets a full table. The screening comes with CMP42 (pending).
   * - T5
     - S3 over every cross-cell node pair of the slice is about 5,700 runs,
       66 minutes on 2 workers at tt alone.
     - blocker
     - Pairs are pruned by structure. A pair can defeat TSDFF only with one
       node reaching DP and the other DN, the DN-side section or a storage
       node, so S is struck with the widest pulse and paired with TSDLY's
       nodes and TSDFF's DN-side nodes. Every FA drain stays in the spacing
       measurement.
     - The pair study's run count and time, printed in CI.
     - Not built yet (pending).
   * - T6
     - The slice's second row is flipped about the shared VDD rail, so the
       two PMOS bands are 0.96 um apart in one NWell. TSDLY's output PMOS
       drain and TSDFF's DP-side PMOS node form a sensitive pair that no
       horizontal order keeps apart.
     - serious
     - The template fixes the x ranges of TSDLY's output stage and of
       TSDFF's DP-side and DN-side devices with their gap, and that gap is
       measured in the slice and in ``atslice_dp8`` before the bit pitch is
       fixed.
     - Pair spacing on the slice and macro.
     - Not built yet (pending).
   * - T7
     - S4's finer classes raise CMP42's critical-charge search from about 63
       to 133 CPU-minutes.
     - serious
     - Bisect once per driver class, then check each finer class at the two
       bracket charges. A class that fails the check gets its own bisection.
     - The strike study's run count and time, printed in CI.
     - Not built yet (pending).
   * - T8
     - The test bit's pulse width is set mostly by the source's fall time,
       not its charge: 296 ps at 500 fC with tau_f 50 ps against 790 ps
       with 300 ps (kit inv_1 at tt in the reviewer's run), so a charge
       alone can leave TD three times short.
     - serious
     - Charge and tau_f are stated together as the threat. The study sweeps
       tau_f (50, 150 and 300 ps), TD is sized at ss for the widest pulse
       under the T3 ceiling, and the tau_f at which protection ends is
       reported.
     - Carry-through study report.
     - Not built yet (pending).
   * - T9
     - The target inverters are driven from D, so each D value allows one
       strike direction, and two of S5's four runs give no pulse, which a
       failed measurement would turn into a CI failure.
     - minor
     - The strike direction follows from D, and a run that can give no
       pulse reports "no pulse" as a stated result.
     - Carry-through study report.
     - Not built yet (pending).

The reviewer also found, in a MAJ3 sizing sweep of its own, a worst imbalance
of 8.9% with the same cyclic order of series devices in both networks and 5.9%
with opposite orders. The drawn MAJ3 uses the same order in both networks, so
its poly columns run straight. On its extracted netlist that order leaves
input C at the output end of one pair and the rail end of the other, and
with the B-C pairs sized apart from the others (PMOS 1.15 um against
1.03 um) every MAJ3 arc is within 8.4% at tt and 6.0% at ss
(``reports/balance.md``).

A change that was reviewed and not taken
----------------------------------------

TSDLY came out 39 sites wide, and the block's tap columns leave 29 sites
between them. We proposed that a row cell wider than that holds the tap of
``atslice_tap_1`` inside itself, on a tap column in place of that column's
tap cell. One reviewer read only the request and the plan with this change,
and reasoned and computed by hand. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - U1
     - A tap-reach check that takes each tap from a cell's ``VSUB`` pin
       passes a cell whose pin is drawn away from its tap, or whose tap lost
       its contacts.
     - serious
     - A ``VSUB`` pin must stand on a contacted ptap1 with a contacted ntap1
       in the same sites, checked on every drawn cell.
     - ``test_row_cell_fits_between_tap_columns``,
       ``test_vsub_pin_without_a_tap_under_it_fails``.
     - The check is in place for every cell; the change itself was not
       taken.
   * - U2
     - Other cells may pass 29 sites (the compressor, perhaps TSDFF), and a
       wide cell without a tap fits no row.
     - serious
     - Every row cell is checked against the gap.
     - ``test_row_cell_fits_between_tap_columns`` over every cell, and
       ``test_tapless_cell_just_past_the_gap_fails`` at the gap and one site
       past it.
     - Done. Since the second plan change (below) the gap of an interior
       row is 60 sites, and every cell fits it.
   * - U3
     - One tap serves at most 58 sites; two need the part between them to be
       exactly a column pitch.
     - minor
     - A cell script refuses a size it can't serve.
     - A test of the script's refusal, with the change.
     - Not taken.
   * - U4
     - The slice's row 0 (two taps, FA, TSDLY) needs more than the 54-track
       bit pitch.
     - minor
     - The slice's loader refuses a pitch its rows don't fit.
     - The loader's test, when the slice is built.
     - Pending (``plan:cell:atslice_slice_fa``).

The change was not taken. A TSDLY drawn that way (45 sites) was clean in
signoff's cell checks and was placed on a tap column, but detailed placement
refused it under the column's Metal2 VSS strap (``doc/block.md``).

The second plan change
----------------------

The tap rule became a reach in the plane (``tap_reach``, 7.5 um) with the tap
columns of alternate rows offset by half their pitch, so that TSDLY fits
between two taps, and the characterisation was to be cut into more, shorter
jobs. The change as first proposed also made TSDLY a long-channel chain that
might swallow short pulses. One reviewer read only the request and the
changed plan, and worked cases through it with kit-cell netlists at tt and
ss. Its finding:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - V1
     - At ss, with two kit long-channel delay cells as TSDLY (TD about
       1.1 ns), S rises with less than 0.8 ns of setup slack and a strike
       pulls it low 0.3 ns later for 0.5 ns. The delay swallows the 0.3 ns
       correct segment, so DN rises 1.89 ns after S, and for about 1.1 ns
       DP = 1 while DN = 0. The master keeps the old bit, and a clock edge
       in that gap stores it although S met setup.
     - serious
     - The long-channel TSDLY is withdrawn. TSDLY keeps passing a 150 ps
       pulse within 10% at tt and ss, and a pulse of TD plus one step. It
       stays 39 sites wide and is placed by the tap reach. Study 6 gains a
       case with a data edge at zero setup slack followed by a pulse of the
       old level, which bounds the exposure after a data edge to the capture
       time plus 150 ps.
     - The ``tsdly_pulse`` spec row at tt and ss. The new study 6 case when
       the slice is built.
     - TSDLY is unchanged and its ``tsdly_pulse`` row passes (0.4% at tt,
       8.7% at ss on the run of commit ea92206). The study 6 case is
       pending (``plan:study:temporal_separation``).

The reviewer also checked these parts of the change and found them sound.
With tap columns staggered between alternate rows at about 28 um in-row
pitch, the farthest NMOS point lay 6.9 to 7.1 um from a ptap1 and the
farthest PMOS point 7.0 um from an ntap1, so cells of 55 sites fit. A row kept
at 15 um holds the reach only if the tap's ntap1 is at least about 0.35 um
wide along the rail (0.30 um leaves 7.52 um). In the slice the rings carry
the reach if the ring's NWell joins the rows' NWell at the sides. A 10 ps
maximum internal step moved ``inv_1`` delays by 0.35 to 0.53 ps, but a direct
run compared with the Liberty at 1% must use the characteriser's own step
control. One ngspice start with the kit's models took 0.15 to 0.3 s.

Our own figures for the reach come from ``atslice.taps``, which measures
every point of every NMOS and PMOS device band, on the 5 nm grid, to the
nearest contacted ptap1 or ntap1 of the drawn ``atslice_tap_1``. Our tap's
ntap1 runs 0.96 um along the rail, so an end row holds the reach at a tap
every 31 sites (worst 7.30 um NMOS, 7.13 um PMOS), and the staggered rows
between hold it at a tap every 62 sites (worst 7.42 um NMOS). That leaves
60 sites between two taps of an interior row and 29 in an end row.
``tests/test_taps.py`` checks the figures and the cases of the check, and the
routed block is measured again on its DEF (``doc/block.md``).

Faults the flip-flop showed
---------------------------

Drawing TSDFF's circuit from the text of "SEU-Tolerant Circuit Design" and
simulating its schematic at tt and ss (``doc/tsdff.md``) showed two faults of
the plan. The third plan change (below) fixes both, by building each latch as
a dual interlocked storage cell.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - W1
     - The master is written 1, then DP = 0 and DN = 1 for 2.5 ns, and CK
       rises. Each section follows its own input, so only the floating QM
       keeps the bit, and the keepers' race at the closing edge decides what
       is stored. With the paper's ratios this case and R2's sequence can't
       both pass; with the master's P5 and N5 balanced against P3 and N3
       both pass at the nominal points, but at ss 17 of 20 mismatch samples
       fail a hold case. A pulse shorter than TD makes this split at the
       sampling edge for one polarity.
     - blocker
     - Each latch is a DICE written at A by DP and at C by DN, which keeps
       its last agreed value while the inputs differ and needs no race
       (third plan change). An inverter on QM driving P2_M and N2_M had
       failed on the old schematic, because charge sharing with the slave
       drags QM to about 0.55 V.
     - ``tsdff_hold`` and ``tsdff_sequence`` rows, and their rows
       ``tsdff_hold_mismatch`` and ``tsdff_sequence_mismatch`` with 20
       mismatch samples at tt and ss.
     - Closed. On the extracted cell every hold and sequence case is met at
       tt and ss, and in each of the 20 samples at both corners (``.ci/run`` on
       a clean clone of commit 0292ae3).
   * - W2
     - R5 expected TSDFF to capture with both inputs wrong in about 100 ps at
       ss. On the schematic the capture time is 2.4 to 2.8 ns at ss, and
       CK to Q 2.0 ns, because every gate of the latch sees a level one
       threshold short of a rail. Study 6's step and the setup margin on S
       then take TD plus about 2.8 ns, which the 5 ns block clock does not
       hold.
     - serious
     - The DICE of W1. Its nodes swing rail to rail.
     - ``tsdff_capture`` (printed row) and ``tsdff_function`` on the
       extracted cell.
     - Closed. The capture time is 187 to 208 ps at tt and 298 to 300 ps at
       ss, and CK to Q 369 and 307 ps at tt and 570 and 499 ps at ss (the
       same run).
       The capture row keeps the plan's 100 ps as a stretch goal, which it
       misses, so study 6's step is about 0.2 ns at tt and 0.3 ns at ss.

The third plan change
---------------------

The plan now builds each of TSDFF's latches as a DICE, written at A by DP and
at C by DN, and adds a pulse form of the balance rule. Before the review, a
schematic of the change was run on the five TSDFF benches and struck at every
internal net. One reviewer, given only the request and the changed plan,
worked cases through it in ngspice on that schematic. The rows below are its
findings, each taken into the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - X1
     - At tt, CK low, Q = 0 and DP = DN = 1, a strike of 40 fC pulls CKP up,
       opens the slave's NMOS write gates, and Q goes to 1 four nanoseconds
       before the clock edge. With one clock pair every clock node flips the
       cell at 28 to 38 fC when D differs from Q, and a strike study that
       only strikes with D equal to Q reports no upset.
     - blocker
     - Separate clock inverter pairs for the A-side and C-side write gates
       of both latches. The strike study strikes a flip-flop with D equal to
       Q and with D different.
     - The strike study on the extracted TSDFF at tt and ss, every internal
       net, with D equal to Q and different (``reports/tsdff_strike.md``).
     - Done. With the two clock pairs drawn, no case of the 272 per corner
       was upset at 100 or 500 fC, at tt or ss, on the extracted cell of
       commit 0292ae3. A
       strike on CKN_A or CKP_A with D different from Q only glitches Q.
   * - X2
     - TD 0.8 ns, step 0.2 ns at tt: S rises 1.0 ns before CK and a pulse of
       the old level, 0.6 ns wide, starts 0.4 to 0.8 ns after that edge.
       DP goes wrong again before DN has the new value, so the inputs never
       agree on it and the old bit is stored. The exposure after a data edge
       is about TD, not the capture time plus 150 ps.
     - serious
     - The plan states the exposure as about TD and defines the hardened
       setup (TD + W + 2 capture times), a second setup constraint on the
       paths into DP in the block and the macro. Study 6 runs the data-edge
       case at zero slack of the hardened setup and of the plain setup.
     - Study 6's second case at tt and ss, and the block's report of both
       setup constraints.
     - The block's half is in place: its eight sum registers are TSDFF with
       TSDLY on DN, and ``atslice.block`` reports the plain and the hardened
       setup slack of the paths into DP at tt and ss, with the period at
       which each is met (``doc/block.md``, "Two setup constraints"). Study 6
       is not built yet (``plan:study:temporal_separation``).
   * - X3
     - At tt, Q = 0, DP = DN = 1, strikes of 50 fC on both input inverters'
       outputs (DPB and DNB) 100 ps before CK rises store 0. The pair list
       named only A with C and B with D, so the spacing rule would let the
       two input inverters share a diffusion.
     - serious
     - TSDFF's sensitive pairs also include DPB with DNB, XA with XC, and
       the A-side clock pair with the C-side pair. The double-strike bench
       strikes pairs at offsets before each clock edge.
     - The pair measurement on TSDFF's GDS (``atslice.pairs``,
       ``reports/tsdff_pairs.md``) and the ``sensitive_pair`` fault; the
       double-strike bench.
     - The ten listed pairs are measured on the GDS, the closest at 2.04 um
       (B_M with D_M, and B_S with D_S) against 2.0 um, and the fault that
       draws B_M and D_M 1.26 um apart fails the measurement (GDS and
       ``faults`` check of commit 0292ae3). The
       double-strike bench is not written yet
       (``plan:study:pair_spacing``).
   * - X4
     - With the master open and DP = 1, DN = 0 the cell draws 119 uA at tt
       and 66 uA at ss. The slice is in that state for TD after every change
       of S, about 100 fC per change at tt, which no Liberty arc carries.
     - serious
     - Study 4 gains a slice-level charge per change of S, from the edge of
       S until TD plus settling, checked once against the split current
       times TD.
     - A toggle bench on S in the extracted slice at tt and ss.
     - The split current on the extracted TSDFF is 83 to 122 uA at tt and
       47 to 66 uA at ss (``reports/tsdff_strike.md``), checked against a DC
       operating point within 3%. The slice bench is not built yet
       (``plan:study:supply_current``).


A fault found in the drawn flip-flop
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Status
   * - Y1
     - With QN at 40 fF, CK to Q into 5 fF was 994 ps at ss against the
       Liberty's 646 ps (3ebb5d1), because Q was driven from QN.
     - serious
     - Q from its own inverters on A_S.
     - ``tsdff_qn_load``
     - Met.
