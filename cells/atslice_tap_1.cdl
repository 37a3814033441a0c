* atslice_tap_1: row tie, ntap1 to VDD and ptap1 to the quiet substrate pin VSUB
.SUBCKT atslice_tap_1 VDD VSS VSUB
*.PININFO VDD:B VSS:B VSUB:B
.ENDS
