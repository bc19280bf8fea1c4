* WE_FILL2: fill, 2 sites, no devices. Schematic written by hand.
* Rails, NWell and pSD band only, so the cell is empty.
.SUBCKT WE_FILL2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
