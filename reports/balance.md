# Rise and fall balance

Written by atslice.balance from the Liberty in lib/ and the kit's own Liberty.
Each row is the worst arc of a cell over slews 0.02 to 0.2 ns and loads 0.005 to 0.04 pF, on our table points. Kit tables are interpolated at the same points. The limit for our cells is 10% of the mean.

| cell | arc | corner | rise (ns) | fall (ns) | slew (ns) | load (pF) | imbalance |
| --- | --- | --- | --- | --- | --- | --- | --- |
| atslice_fa_1 | A->CO when !B&CI | tt | 0.1250 | 0.1348 | 0.02 | 0.005 | 7.6% |
| atslice_fa_1 | CI->S when !A&B | ss | 0.2752 | 0.2969 | 0.02 | 0.02 | 7.6% |
| atslice_maj3_1 | B->X when A&!C | tt | 0.3135 | 0.2902 | 0.2 | 0.04 | 7.7% |
| atslice_maj3_1 | B->X when A&!C | ss | 0.2700 | 0.2538 | 0.2 | 0.005 | 6.2% |
| atslice_tsdly_1 | A->X | tt | 0.7331 | 0.7447 | 0.02 | 0.04 | 1.6% |
| atslice_tsdly_1 | A->X | ss | 1.1744 | 1.2074 | 0.02 | 0.04 | 2.8% |
| atslice_xor2_1 | A->X when !B | tt | 0.3941 | 0.3618 | 0.2 | 0.04 | 8.5% |
| atslice_xor2_1 | B->X when !A | ss | 0.1653 | 0.1800 | 0.02 | 0.005 | 8.5% |
| sg13g2_xor2_1 | B->X when !A | tt | 0.2986 | 0.1799 | 0.02 | 0.04 | 49.6% |
| sg13g2_xor2_1 | B->X when !A | ss | 0.4645 | 0.2853 | 0.02 | 0.04 | 47.8% |
| sg13g2_a21o_1 | B1->X when (A1 * !A2) | tt | 0.0653 | 0.1023 | 0.02 | 0.005 | 44.0% |
| sg13g2_a21o_1 | B1->X when (A1 * !A2) | ss | 0.0986 | 0.1566 | 0.02 | 0.005 | 45.5% |
| sg13g2_inv_1 | A->Y | tt | 0.1317 | 0.1097 | 0.02 | 0.04 | 18.2% |
| sg13g2_inv_1 | A->Y | ss | 0.2008 | 0.1747 | 0.02 | 0.04 | 13.9% |
