* atslice_fa_1: S = A ^ B ^ CI, CO = maj(A, B, CI), tapless (NMOS body VSUB)
* S: XOR2 of A and B, then CI selects P or its inverse in an AOI22, then an inverter
.SUBCKT atslice_fa_1 A B CI S CO VDD VSS VSUB
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B VSUB:B
* NOR2 of A and B
MN_NA NAB A VSS VSUB sg13_lv_nmos w=0.31u l=0.13u ng=1 m=1
MN_NB NAB B VSS VSUB sg13_lv_nmos w=0.31u l=0.13u ng=1 m=1
MP_NA VDD A PA VDD sg13_lv_pmos w=0.87u l=0.13u ng=1 m=1
MP_NB PA B NAB VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
* AOI21: P = !(A B + NAB) = A ^ B
MN_XN P NAB VSS VSUB sg13_lv_nmos w=0.31u l=0.13u ng=1 m=1
MN_XB P B NX VSUB sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1
MN_XA NX A VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP_XN P NAB PX VDD sg13_lv_pmos w=1.06u l=0.13u ng=1 m=1
MP_XB PX B VDD VDD sg13_lv_pmos w=1.06u l=0.13u ng=1 m=1
MP_XA VDD A PX VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* inverses of P and CI
MN_PB PB P VSS VSUB sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_PB PB P VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN_CB CIB CI VSS VSUB sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_CB CIB CI VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* AOI22: SB = !(P CIB + PB CI); CIB sits at the output end of both networks, CI at the rail end
MN_S1 SB CIB N1 VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN_S2 N1 P VSS VSUB sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MN_S3 SB PB N2 VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN_S4 N2 CI VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_S1 SB P PS VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP_S2 SB CIB PS VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP_S3 PS PB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP_S4 PS CI VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
* sum output
MN_S S SB VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP_S S SB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
* carry: one series pair for each pair of inputs, then an inverter
MN_CA1 N3 CI VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN_CA2 COB A N3 VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN_AB1 COB A N4 VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN_AB2 N4 B VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN_BC1 N5 B VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MN_BC2 COB CI N5 VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP_CA1 P3 CI VDD VDD sg13_lv_pmos w=1.03u l=0.13u ng=1 m=1
MP_CA2 COB A P3 VDD sg13_lv_pmos w=1.03u l=0.13u ng=1 m=1
MP_AB1 COB A P4 VDD sg13_lv_pmos w=1.03u l=0.13u ng=1 m=1
MP_AB2 P4 B VDD VDD sg13_lv_pmos w=1.03u l=0.13u ng=1 m=1
MP_BC1 P5 B VDD VDD sg13_lv_pmos w=1.15u l=0.13u ng=1 m=1
MP_BC2 COB CI P5 VDD sg13_lv_pmos w=1.15u l=0.13u ng=1 m=1
MN_CO CO COB VSS VSUB sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP_CO CO COB VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
.ENDS
