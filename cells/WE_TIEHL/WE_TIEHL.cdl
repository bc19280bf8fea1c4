* WE_TIEHL: HI = 1, LO = 0, output pair and diode-connected starters; written by hand.
.SUBCKT WE_TIEHL HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MPO HI LO VDD VDD sg13_lv_pmos m=1 w=1.155u l=0.13u ng=1
MNO LO HI VSS VSS sg13_lv_nmos m=1 w=0.88u l=0.13u ng=1
MPK HI HI VDD VDD sg13_lv_pmos m=1 w=1.155u l=0.13u ng=1
MNK LO LO VSS VSS sg13_lv_nmos m=1 w=0.88u l=0.13u ng=1
.ENDS
