* atslice_tsdff_1: dual-rail master-slave flip-flop on CK rising, tapless (NMOS body VSUB)
* Each latch is a dual interlocked storage cell (after Calin, Nicolaidis and Velazco, "Upset
* hardened memory design for submicron CMOS technology") written at A by DP and at C by DN.
* Node X is pulled up by MP_X and down by MN_X: A by D and B, B by A and C, C by B and D, D by C and A.
* The A-side and C-side write gates have their own clock pairs (CKN_A, CKP_A and CKN_C, CKP_C).
* Suffix _M is the master (transparent while CK is low), _S the slave (transparent while CK is high).
.SUBCKT atslice_tsdff_1 DP DN CK Q QN VDD VSS VSUB
*.PININFO DP:I DN:I CK:I Q:O QN:O VDD:B VSS:B VSUB:B
* clock pairs
MN_CKN_A CKN_A CK VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_CKN_A CKN_A CK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN_CKP_A CKP_A CKN_A VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_CKP_A CKP_A CKN_A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN_CKN_C CKN_C CK VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_CKN_C CKN_C CK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN_CKP_C CKP_C CKN_C VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_CKP_C CKP_C CKN_C VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
* input inverters
MN_DPB DPB DP VSS VSUB sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP_DPB DPB DP VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MN_DNB DNB DN VSS VSUB sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP_DNB DNB DN VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
* master write gates, open while CK is low
MN_WA_M A_M CKN_A DPB VSUB sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MP_WA_M A_M CKP_A DPB VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MN_WC_M C_M CKN_C DNB VSUB sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MP_WC_M C_M CKP_C DNB VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
* master ring
MP_A_M A_M D_M VDD VDD sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
MN_A_M A_M B_M VSS VSUB sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
MP_B_M B_M A_M VDD VDD sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
MN_B_M B_M C_M VSS VSUB sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
MP_C_M C_M B_M VDD VDD sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
MN_C_M C_M D_M VSS VSUB sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
MP_D_M D_M C_M VDD VDD sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
MN_D_M D_M A_M VSS VSUB sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
* master to slave, one inverter a side
MN_XA XA A_M VSS VSUB sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP_XA XA A_M VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MN_XC XC C_M VSS VSUB sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MP_XC XC C_M VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
* slave write gates, open while CK is high
MN_WA_S A_S CKP_A XA VSUB sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MP_WA_S A_S CKN_A XA VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MN_WC_S C_S CKP_C XC VSUB sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
MP_WC_S C_S CKN_C XC VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
* slave ring
MP_A_S A_S D_S VDD VDD sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
MN_A_S A_S B_S VSS VSUB sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
MP_B_S B_S A_S VDD VDD sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
MN_B_S B_S C_S VSS VSUB sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
MP_C_S C_S B_S VDD VDD sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
MN_C_S C_S D_S VSS VSUB sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
MP_D_S D_S C_S VDD VDD sg13_lv_pmos w=0.30u l=0.18u ng=1 m=1
MN_D_S D_S A_S VSS VSUB sg13_lv_nmos w=0.30u l=0.26u ng=1 m=1
* outputs: QN and QI each an inverter on the slave's A, Q from QI, so a load on QN stays off Q's path
MN_QN QN A_S VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_QN QN A_S VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN_QI QI A_S VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_QI QI A_S VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN_Q Q QI VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_Q Q QI VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ENDS
