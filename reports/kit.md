# Beside the kit

Written by atslice.compare from the Liberty in lib/, the kit's own Liberty, and runs of benches/tsdly_delay.sp on the extracted TSDLY and of benches/tsdff_function.sp on the extracted TSDFF and sg13g2_dfrbpq_1.

## Full adder

Delays are the slowest arc at slew 0.1 ns and load 20 fF. Imbalance is the worst over slews 0.02 to 0.2 ns and loads 5 to 40 fF. The kit composition is two sg13g2_xor2_1 for S and sg13g2_nand2_1, sg13g2_o21ai_1 and sg13g2_nand2_1 for CO, timed stage by stage from the kit's tables.

| design | area (um2) | corner | slowest delay (ns) | worst imbalance | worst arc |
| --- | --- | --- | --- | --- | --- |
| atslice_fa_1 | 48.99 | tt | 0.369 | 7.6% | A->CO when !B&CI |
| kit composition | 52.62 | tt | 0.347 | 49.6% | CI->S when !A&!B |
| atslice_fa_1 | 48.99 | ss | 0.581 | 7.6% | CI->S when !A&B |
| kit composition | 52.62 | ss | 0.528 | 47.8% | CI->S when !A&!B |

## Delay element

TD is the slower edge from A to X at slew 0.1 ns into 1.42 fF, the D pin of the kit's sg13g2_dfrbpq_1. The kit chain is the fewest sg13g2_dlygate4sd3_1 in series that reach our TD.

| corner | atslice_tsdly_1 TD (ns) | its area (um2) | kit chain | chain delay (ns) | chain area (um2) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.641 | 70.76 | 2 | 0.774 | 32.66 |
| ss | 1.019 | 70.76 | 2 | 1.208 | 32.66 |

## Flip-flop

CK to Q is measured by benches/tsdff_function.sp, CK edge 50 ps (20 to 80%), Q and QN each into 5 fF, on the netlists that signoff extract writes. sg13g2_dfrbpq_1 takes DP on its D, its reset held off, and has no QN. Our area is TSDFF's LEF size plus TSDLY's, the pair that stores one bit with temporal separation.

| corner | TSDFF CK to Q rise / fall (ps) | sg13g2_dfrbpq_1 rise / fall (ps) |
| --- | --- | --- |
| tt | 343 / 279 | 161 / 171 |
| ss | 525 / 455 | 247 / 266 |

From the Liberty: CK to Q at CK slew 0.1 ns into 20 fF, and setup and hold at data and clock slews of 0.1 ns, each the worse data edge (and for TSDFF the worse of DP and DN). Ours is the slowest side state, a data pin split from the other at the edge; the kit's figures are its own Liberty's, interpolated.

| corner | design | CK to Q rise / fall (ps) | setup (ps) | hold (ps) |
| --- | --- | --- | --- | --- |
| tt | atslice_tsdff_1 | 475 / 512 | 127 | 101 |
| tt | sg13g2_dfrbpq_1 | 251 / 240 | 127 | -43 |
| ss | atslice_tsdff_1 | 744 / 813 | 210 | 142 |
| ss | sg13g2_dfrbpq_1 | 374 / 363 | 208 | -58 |

| design | area (um2) |
| --- | --- |
| atslice_tsdff_1 with atslice_tsdly_1 | 170.55 |
| sg13g2_dfrbpq_1 | 48.99 |
