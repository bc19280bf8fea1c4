* WE_FILL4: fill, 4 sites, no devices; written by hand.
.SUBCKT WE_FILL4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
