* WE_FILL2: fill, 2 sites, no devices; written by hand.
.SUBCKT WE_FILL2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
