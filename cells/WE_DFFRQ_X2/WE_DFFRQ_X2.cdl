* WE_DFFRQ_X2: Q takes D on CLK rise; RESET_B low clears Q. Schematic written by hand from the
* circuit, not from the layout. Master-slave, L = 0.13 um, 28 devices; one finger each but the
* NAND's four and the output's two, drawn as two parallel fingers of half the width each
* (34 instances, the same total widths).
* - Clock: cn = !CLK, cp = !cn (NMOS 0.74 um, PMOS 1.12 um, as sg13g2_dfrbpq_2's clock inverters).
* - Master, open while CLK is low: a clocked inverter m = !D (NMOS 0.42 um, PMOS 0.55 um, each
*   in series with a clock device); ma = !m (NMOS 0.74 um, PMOS 1.00 um); a clocked NAND
*   m = !(ma & RESET_B) holds m while CLK is high (0.42 um each), and sets m high on reset.
* - Slave, open while CLK is high: a transmission gate from ma to s (NMOS 0.74 um, PMOS 1.00 um);
*   sb = !(s & RESET_B), a static NAND (1.48 um each, as 2 x 0.74 um: the NMOS stack as two
*   stacks side by side, n9a and n9b), sets sb high on reset;
*   a clocked inverter s = !sb holds s while CLK is low (0.42 um each).
* - Output: Q = !sb (NMOS 1.48 um as 2 x 0.74 um, PMOS 2.24 um as 2 x 1.12 um,
*   sg13g2_dfrbpq_2's output widths).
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
MN9A sb s n9a VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN9B sb s n9b VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN10A n9a RESET_B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN10B n9b RESET_B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP9A sb s VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MP9B sb s VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MP10A sb RESET_B VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MP10B sb RESET_B VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MN11 s cn n11 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN12 n11 sb VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP11 s cp p11 VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MP12 p11 sb VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN13A Q sb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN13B Q sb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP13A Q sb VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP13B Q sb VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
