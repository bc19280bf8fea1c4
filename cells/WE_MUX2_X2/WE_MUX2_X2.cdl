* WE_MUX2_X2: X = S ? A1 : A0. Schematic written by hand from the circuit, not from the layout.
* Static form, one finger each, L = 0.13 um: select inverter Sb = !S (NMOS 0.55 um, PMOS 0.84 um);
* n = !(S ? A1 : A0) from two NMOS branches n-A0-(Sb)-VSS, n-A1-(S)-VSS (0.74 um each) and the
* mirror PMOS branches n-A0-(S)-VDD, n-A1-(Sb)-VDD (1.00 um each); output inverter X = !n
* (NMOS 1.48 um, PMOS 2.24 um). The sizes are sg13g2_mux2_2's for each role.
.SUBCKT WE_MUX2_X2 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 Sb S VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP0 Sb S VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN1 n A0 na0 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 na0 Sb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 n A1 na1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 na1 S VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 n A0 pa0 VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MP2 pa0 S VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MP3 n A1 pa1 VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MP4 pa1 Sb VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MN5 X n VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
MP5 X n VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=1
.ENDS
