# gate-array set one step under the balanced set's widest device
atslice_nand2_1:
  balanced:
    MN_A: {w: 0.50, l: 0.13, nf: 1}
    MP_A: {w: 0.80, l: 0.13, nf: 1}
  gate_array:
    MN_A: {w: 0.795, l: 0.13, nf: 1}
    MP_A: {w: 0.795, l: 0.13, nf: 1}
