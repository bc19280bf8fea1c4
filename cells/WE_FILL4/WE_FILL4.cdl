* WE_FILL4: fill, 4 sites, no devices. Schematic written by hand.
* Rails, NWell and pSD band only, so the cell is empty.
.SUBCKT WE_FILL4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
