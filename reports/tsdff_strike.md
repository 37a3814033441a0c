# atslice_tsdff_1: first strike look

Written by `python3 -m atslice.strike` from its runs at tt on the schematic (`cells/atslice_tsdff_1.cdl`). Each storage node takes a double-exponential current (tau_r 5 ps, tau_f 50 ps) of 100 fC in each direction its drains allow, with the flip-flop holding 0 and 1 and the strike in either phase of CK. A case is upset when Q reads wrong at the end of the struck phase or after the next rising edge of CK, and then its charge is bisected in 8 steps; the figure is the least charge found to flip it.

48 cases, 4 upset at 100 fC.

| node | pulls | CK | D | result |
| --- | --- | --- | --- | --- |
| PP_M | up | high | 0 | no upset up to 100 fC |
| PP_M | up | high | 1 | no upset up to 100 fC |
| PP_M | up | low | 0 | no upset up to 100 fC |
| PP_M | up | low | 1 | no upset up to 100 fC |
| NN_M | down | high | 0 | no upset up to 100 fC |
| NN_M | down | high | 1 | no upset up to 100 fC |
| NN_M | down | low | 0 | no upset up to 100 fC |
| NN_M | down | low | 1 | no upset up to 100 fC |
| QP_M | up | high | 0 | no upset up to 100 fC |
| QP_M | up | high | 1 | upset from 19.5 fC |
| QP_M | up | low | 0 | no upset up to 100 fC |
| QP_M | up | low | 1 | no upset up to 100 fC |
| QN_M | down | high | 0 | upset from 14.1 fC |
| QN_M | down | high | 1 | no upset up to 100 fC |
| QN_M | down | low | 0 | no upset up to 100 fC |
| QN_M | down | low | 1 | no upset up to 100 fC |
| QM | down | high | 0 | no upset up to 100 fC |
| QM | down | high | 1 | no upset up to 100 fC |
| QM | down | low | 0 | no upset up to 100 fC |
| QM | down | low | 1 | no upset up to 100 fC |
| QM | up | high | 0 | no upset up to 100 fC |
| QM | up | high | 1 | no upset up to 100 fC |
| QM | up | low | 0 | no upset up to 100 fC |
| QM | up | low | 1 | no upset up to 100 fC |
| PP_S | up | high | 0 | no upset up to 100 fC |
| PP_S | up | high | 1 | no upset up to 100 fC |
| PP_S | up | low | 0 | no upset up to 100 fC |
| PP_S | up | low | 1 | no upset up to 100 fC |
| NN_S | down | high | 0 | no upset up to 100 fC |
| NN_S | down | high | 1 | no upset up to 100 fC |
| NN_S | down | low | 0 | no upset up to 100 fC |
| NN_S | down | low | 1 | no upset up to 100 fC |
| QP_S | up | high | 0 | no upset up to 100 fC |
| QP_S | up | high | 1 | no upset up to 100 fC |
| QP_S | up | low | 0 | no upset up to 100 fC |
| QP_S | up | low | 1 | upset from 10.9 fC |
| QN_S | down | high | 0 | no upset up to 100 fC |
| QN_S | down | high | 1 | no upset up to 100 fC |
| QN_S | down | low | 0 | upset from 23.0 fC |
| QN_S | down | low | 1 | no upset up to 100 fC |
| QS | down | high | 0 | no upset up to 100 fC |
| QS | down | high | 1 | no upset up to 100 fC |
| QS | down | low | 0 | no upset up to 100 fC |
| QS | down | low | 1 | no upset up to 100 fC |
| QS | up | high | 0 | no upset up to 100 fC |
| QS | up | high | 1 | no upset up to 100 fC |
| QS | up | low | 0 | no upset up to 100 fC |
| QS | up | low | 1 | no upset up to 100 fC |
