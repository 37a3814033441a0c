* atslice_xor2_1: X = A ^ B, NOR2 into AOI21, tapless (NMOS body VSUB)
.SUBCKT atslice_xor2_1 A B X VDD VSS VSUB
*.PININFO A:I B:I X:O VDD:B VSS:B VSUB:B
* NOR2 of the inputs
MN_NA NAB A VSS VSUB sg13_lv_nmos w=0.31u l=0.13u ng=1 m=1
MN_NB NAB B VSS VSUB sg13_lv_nmos w=0.31u l=0.13u ng=1 m=1
MP_NA VDD A PN VDD sg13_lv_pmos w=0.87u l=0.13u ng=1 m=1
MP_NB PN B NAB VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
* AOI21: X = !(A B + NAB)
MN_XN X NAB VSS VSUB sg13_lv_nmos w=0.31u l=0.13u ng=1 m=1
MN_XB X B NX VSUB sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1
MN_XA NX A VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP_XN X NAB PX VDD sg13_lv_pmos w=1.06u l=0.13u ng=1 m=1
MP_XB PX B VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1 m=1
MP_XA VDD A PX VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
