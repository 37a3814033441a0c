* atslice_maj3_1: X = A B + A C + B C, symmetric complex gate into an inverter, tapless (NMOS body VSUB)
.SUBCKT atslice_maj3_1 A B C X VDD VSS VSUB
*.PININFO A:I B:I C:I X:O VDD:B VSS:B VSUB:B
* pull-down: one series pair for each pair of inputs
MN_CA1 N3 C VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN_CA2 XB A N3 VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN_AB1 XB A N1 VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN_AB2 N1 B VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN_BC1 N2 B VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN_BC2 XB C N2 VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
* pull-up: the same pairs, since majority is self-dual
MP_CA1 P3 C VDD VDD sg13_lv_pmos w=1.03u l=0.13u ng=1 m=1
MP_CA2 XB A P3 VDD sg13_lv_pmos w=1.03u l=0.13u ng=1 m=1
MP_AB1 XB A P1 VDD sg13_lv_pmos w=1.03u l=0.13u ng=1 m=1
MP_AB2 P1 B VDD VDD sg13_lv_pmos w=1.03u l=0.13u ng=1 m=1
MP_BC1 P2 B VDD VDD sg13_lv_pmos w=1.15u l=0.13u ng=1 m=1
MP_BC2 XB C P2 VDD sg13_lv_pmos w=1.15u l=0.13u ng=1 m=1
* output inverter
MN_X X XB VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP_X X XB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
.ENDS
