* WE_DFFRQ_X2: Q takes D on CLK rise; RESET_B low clears Q. Schematic written by hand from the
* circuit, not from the layout. Master-slave, one finger each, L = 0.13 um, 28 devices.
* - Clock: cn = !CLK, cp = !cn (NMOS 0.74 um, PMOS 1.12 um, as sg13g2_dfrbpq_2's clock inverters).
* - Master, open while CLK is low: a clocked inverter m = !D (NMOS 0.42 um, PMOS 0.55 um, each
*   in series with a clock device); ma = !m (NMOS 0.74 um, PMOS 1.00 um); a clocked NAND
*   m = !(ma & RESET_B) holds m while CLK is high (0.42 um each), and sets m high on reset.
* - Slave, open while CLK is high: a transmission gate from ma to s (NMOS 0.74 um, PMOS 1.00 um);
*   sb = !(s & RESET_B), a static NAND (1.48 um each), sets sb high on reset at once;
*   a clocked inverter s = !sb holds s while CLK is low (0.42 um each).
* - Output: Q = !sb (NMOS 1.48 um, PMOS 2.24 um, sg13g2_dfrbpq_2's output widths).
* RESET_B reaches Q through two stages (sb, Q) whatever the clock; CLK reaches Q through cn or cp,
* the gate, sb and Q.
.SUBCKT WE_DFFRQ_X2 D CLK RESET_B Q VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O VDD:B VSS:B
MN0 cn CLK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 cn CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN1 cp cn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 cp cn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN2 m cn n2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN3 n2 D VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2 m cp p2 VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP3 p2 D VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MN4 ma m VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4 ma m VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MN5 m cp n5 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN6 n5 ma n6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 n6 RESET_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP5 m cn p5 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP6 p5 ma VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP7 p5 RESET_B VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN8 s cp ma VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP8 s cn ma VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
MN9 sb s n9 VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
MN10 n9 RESET_B VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
MP9 sb s VDD VDD sg13_lv_pmos m=1 w=1.48u l=0.13u ng=1
MP10 sb RESET_B VDD VDD sg13_lv_pmos m=1 w=1.48u l=0.13u ng=1
MN11 s cn n11 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN12 n11 sb VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP11 s cp p11 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP12 p11 sb VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN13 Q sb VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=1
MP13 Q sb VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=1
.ENDS
