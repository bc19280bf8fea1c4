* WE_FILL1: fill, 1 site, no devices. Schematic written by hand.
* Rails, NWell and pSD band only, so the cell is empty.
.SUBCKT WE_FILL1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
