* WE_BUF_X8: X = A, two inverter stages; written by hand from the circuit (doc/library.md).
.SUBCKT WE_BUF_X8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=2.24u l=0.13u ng=2
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=3.4u l=0.13u ng=2
MN1 X net1 VSS VSS sg13_lv_nmos m=1 w=6.0u l=0.13u ng=4
MP1 X net1 VDD VDD sg13_lv_pmos m=1 w=9.2u l=0.13u ng=4
.ENDS
