* WE_FILL1: fill, 1 site, no devices; written by hand.
.SUBCKT WE_FILL1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
