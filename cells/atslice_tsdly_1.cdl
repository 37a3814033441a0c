* atslice_tsdly_1: X = A after the separation delay TD, 24 inverters, tapless (NMOS body VSUB)
* Stages N1 to N23 between A and X; sizes as in the balanced set of the sizing table
.SUBCKT atslice_tsdly_1 A X VDD VSS VSUB
*.PININFO A:I X:O VDD:B VSS:B VSUB:B
* input stage
MN_IN N1 A VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_IN N1 A VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
* middle stages
MN_MID1 N2 N1 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID1 N2 N1 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID2 N3 N2 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID2 N3 N2 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID3 N4 N3 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID3 N4 N3 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID4 N5 N4 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID4 N5 N4 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID5 N6 N5 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID5 N6 N5 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID6 N7 N6 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID6 N7 N6 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID7 N8 N7 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID7 N8 N7 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID8 N9 N8 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID8 N9 N8 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID9 N10 N9 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID9 N10 N9 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID10 N11 N10 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID10 N11 N10 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID11 N12 N11 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID11 N12 N11 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID12 N13 N12 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID12 N13 N12 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID13 N14 N13 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID13 N14 N13 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID14 N15 N14 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID14 N15 N14 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID15 N16 N15 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID15 N16 N15 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID16 N17 N16 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID16 N17 N16 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID17 N18 N17 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID17 N18 N17 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID18 N19 N18 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID18 N19 N18 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID19 N20 N19 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID19 N20 N19 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID20 N21 N20 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID20 N21 N20 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID21 N22 N21 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID21 N22 N21 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
MN_MID22 N23 N22 VSS VSUB sg13_lv_nmos w=0.66u l=0.13u ng=1 m=1
MP_MID22 N23 N22 VDD VDD sg13_lv_pmos w=1.22u l=0.13u ng=1 m=1
* output stage
MN_OUT X N23 VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_OUT X N23 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ENDS
