# Rise and fall balance

Written by atslice.balance from the Liberty in lib/ and the kit's own Liberty.
Each row is the worst arc of a cell over slews 0.02 to 0.2 ns and loads 0.005 to 0.04 pF, on our table points. Kit tables are interpolated at the same points. The limit for our cells is 10% of the mean.

| cell | arc | corner | rise (ns) | fall (ns) | slew (ns) | load (pF) | imbalance |
| --- | --- | --- | --- | --- | --- | --- | --- |
| atslice_fa_1 | A->CO when !B&CI | tt | 0.1228 | 0.1337 | 0.02 | 0.005 | 8.5% |
| atslice_fa_1 | CI->S when !A&B | ss | 0.2752 | 0.2968 | 0.02 | 0.02 | 7.6% |
| atslice_maj3_1 | A->X when !B&C | tt | 0.1193 | 0.1297 | 0.02 | 0.005 | 8.4% |
| atslice_maj3_1 | A->X when B&!C | ss | 0.3339 | 0.3545 | 0.02 | 0.03 | 6.0% |
| atslice_tsdly_1 | A->X | tt | 0.7311 | 0.7428 | 0.02 | 0.04 | 1.6% |
| atslice_tsdly_1 | A->X | ss | 1.1719 | 1.2049 | 0.02 | 0.04 | 2.8% |
| atslice_xor2_1 | A->X when !B | tt | 0.3896 | 0.3502 | 0.2 | 0.04 | 10.7% |
| atslice_xor2_1 | A->X when !B | ss | 0.1641 | 0.1781 | 0.02 | 0.005 | 8.2% |
| sg13g2_xor2_1 | B->X when !A | tt | 0.2986 | 0.1799 | 0.02 | 0.04 | 49.6% |
| sg13g2_xor2_1 | B->X when !A | ss | 0.4645 | 0.2853 | 0.02 | 0.04 | 47.8% |
| sg13g2_a21o_1 | B1->X when (A1 * !A2) | tt | 0.0653 | 0.1023 | 0.02 | 0.005 | 44.0% |
| sg13g2_a21o_1 | B1->X when (A1 * !A2) | ss | 0.0986 | 0.1566 | 0.02 | 0.005 | 45.5% |
| sg13g2_inv_1 | A->Y | tt | 0.1317 | 0.1097 | 0.02 | 0.04 | 18.2% |
| sg13g2_inv_1 | A->Y | ss | 0.2008 | 0.1747 | 0.02 | 0.04 | 13.9% |
