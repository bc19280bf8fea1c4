* WE_XOR2_X2: X = A ^ B. Schematic written by hand from the circuit, not from the layout.
* Static form in two stages: n = !(A | B) (NOR2), then X = !((A & B) | n) (AOI21).
* NOR2 at the kit's sizes (sg13g2_xor2_1): NMOS 0.55 um, PMOS 1.00 um. AOI21 at twice the
* kit's, for twice its drive: NMOS 1.48 um, PMOS 2.24 um. One finger each, L = 0.13 um.
* Series order as the layout's plan needs it: B's NOR PMOS at VDD, B's AOI NMOS at X.
.SUBCKT WE_XOR2_X2 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 n A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MN1 n B VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP0 m B VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MP1 n A m VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MN2 y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
MN3 X B y VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
MN4 X n VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
MP2 p A VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=1
MP3 p B VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=1
MP4 X n p VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=1
.ENDS
