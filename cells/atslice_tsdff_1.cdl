* atslice_tsdff_1: dual-rail master-slave flip-flop on CK rising, tapless (NMOS body VSUB)
* Two SEU-tolerant latches after "SEU-Tolerant Circuit Design" (Hass, Gambles, Walker, Zampaglione).
* DP drives the PMOS-only section (PP, QP) and DN the NMOS-only section (NN, QN) of each latch.
* N2, N4 are weak against N1 and P2, P4 against P1. N5, P5 are weak against N3, P3 in the slave only.
* In the master they are about as strong, so one wrong input leaves QP or QN near its old level
* and the master keeps its bit through a closing edge with DP and DN apart. That balance is narrow.
* Suffix _M is the master (transparent while CK is low), _S the slave (transparent while CK is high).
.SUBCKT atslice_tsdff_1 DP DN CK Q QN VDD VSS VSUB
*.PININFO DP:I DN:I CK:I Q:O QN:O VDD:B VSS:B VSUB:B
* clock buffer: CKN and CKP
MN_CKN CKN CK VSS VSUB sg13_lv_nmos w=1.00u l=0.13u ng=2 m=1
MP_CKN CKN CK VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2 m=1
MN_CKP CKP CKN VSS VSUB sg13_lv_nmos w=1.00u l=0.13u ng=2 m=1
MP_CKP CKP CKN VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2 m=1
* master, PMOS-only section
MP1_M PP_M CKP DP VDD sg13_lv_pmos w=3.00u l=0.13u ng=3 m=1
MP2_M PP_M QN_M VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP4_M PP_M NN_M VSS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP3_M QP_M PP_M VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2 m=1
MP5_M QP_M QN_M VSS VDD sg13_lv_pmos w=1.90u l=0.13u ng=2 m=1
MP6_M QM QP_M VDD VDD sg13_lv_pmos w=4.50u l=0.13u ng=4 m=1
* master, NMOS-only section
MN1_M NN_M CKN DN VSUB sg13_lv_nmos w=2.00u l=0.13u ng=4 m=1
MN2_M NN_M QP_M VSS VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN4_M NN_M PP_M VDD VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN3_M QN_M NN_M VSS VSUB sg13_lv_nmos w=1.50u l=0.13u ng=2 m=1
MN5_M QN_M QP_M VDD VSUB sg13_lv_nmos w=1.00u l=0.13u ng=2 m=1
MN6_M QM QN_M VSS VSUB sg13_lv_nmos w=3.00u l=0.13u ng=4 m=1
* slave, both inputs from the master's output QM
MP1_S PP_S CKN QM VDD sg13_lv_pmos w=3.00u l=0.13u ng=3 m=1
MP2_S PP_S QN_S VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP4_S PP_S NN_S VSS VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP3_S QP_S PP_S VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=4 m=1
MP5_S QP_S QN_S VSS VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MP6_S QS QP_S VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2 m=1
MN1_S NN_S CKP QM VSUB sg13_lv_nmos w=2.00u l=0.13u ng=4 m=1
MN2_S NN_S QP_S VSS VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN4_S NN_S PP_S VDD VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN3_S QN_S NN_S VSS VSUB sg13_lv_nmos w=3.00u l=0.13u ng=4 m=1
MN5_S QN_S QP_S VDD VSUB sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MN6_S QS QN_S VSS VSUB sg13_lv_nmos w=1.50u l=0.13u ng=2 m=1
* output buffers: QN from the slave's output, Q from QN
MN_QN QN QS VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_QN QN QS VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN_Q Q QN VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP_Q Q QN VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ENDS
