* WE_TAP: well ties, no devices. Schematic written by hand.
* The NWell tie (VDD) and the substrate tie (VSS) are wires to LVS, so the cell is empty.
.SUBCKT WE_TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
