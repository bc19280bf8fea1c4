* WE_INV_X4: Y = !A. Schematic written by hand from the circuit, not from the layout.
* Two fingers each side: NMOS 2 x 1.50 um, PMOS 2 x 2.30 um, L = 0.13 um
* (the reasons are in doc/library.md).
.SUBCKT WE_INV_X4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=3.0u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=4.6u l=0.13u ng=2
.ENDS
