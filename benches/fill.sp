* WE_FILL1, WE_FILL2, WE_FILL4 bench: both rails present and apart, on the extracted netlists
* A fill ties no well, so most of each rail's capacitance goes to a grounded substrate node and
* VDD's charge alone would miss an open VSS: each rail is ramped in turn, the smaller counts.
xfill1 vdd1 vss1 WE_FILL1
xfill2 vdd2 vss2 WE_FILL2
xfill4 vdd4 vss4 WE_FILL4
* VDD ramps from 0 to vdd in 1 ns and holds. VSS rises to vdd from 5 to 6 ns and falls back
* from 10 to 11 ns. The charge each rail draws over its rise, over vdd, is its capacitance;
* VDD's current at 20 ns is the static current.
vvdd1 vdd1 0 pwl(0 0 1n {vdd} 1 {vdd})
vvss1 vss1 0 pwl(0 0 5n 0 6n {vdd} 10n {vdd} 11n 0 1 0)
vvdd2 vdd2 0 pwl(0 0 1n {vdd} 1 {vdd})
vvss2 vss2 0 pwl(0 0 5n 0 6n {vdd} 10n {vdd} 11n 0 1 0)
vvdd4 vdd4 0 pwl(0 0 1n {vdd} 1 {vdd})
vvss4 vss4 0 pwl(0 0 5n 0 6n {vdd} 10n {vdd} 11n 0 1 0)
.control
tran 1p 20n 0 10p
meas tran v_end find v(vdd1) at=20n

* WE_FILL1
meas tran q_vdd1 integ i(vvdd1) from=0 to=2n
meas tran q_vss1 integ i(vvss1) from=4n to=8n
meas tran i_end1 find i(vvdd1) at=20n
let c_vdd1 = abs(q_vdd1) / v_end * 1e15
let c_vss1 = abs(q_vss1) / v_end * 1e15
compose c_rails1 values $&c_vdd1 $&c_vss1
let fill1_static_pa = abs(i_end1) * 1e12
let fill1_rail_cap_ff = vecmin(c_rails1)
print fill1_static_pa
print fill1_rail_cap_ff

* WE_FILL2
meas tran q_vdd2 integ i(vvdd2) from=0 to=2n
meas tran q_vss2 integ i(vvss2) from=4n to=8n
meas tran i_end2 find i(vvdd2) at=20n
let c_vdd2 = abs(q_vdd2) / v_end * 1e15
let c_vss2 = abs(q_vss2) / v_end * 1e15
compose c_rails2 values $&c_vdd2 $&c_vss2
let fill2_static_pa = abs(i_end2) * 1e12
let fill2_rail_cap_ff = vecmin(c_rails2)
print fill2_static_pa
print fill2_rail_cap_ff

* WE_FILL4
meas tran q_vdd4 integ i(vvdd4) from=0 to=2n
meas tran q_vss4 integ i(vvss4) from=4n to=8n
meas tran i_end4 find i(vvdd4) at=20n
let c_vdd4 = abs(q_vdd4) / v_end * 1e15
let c_vss4 = abs(q_vss4) / v_end * 1e15
compose c_rails4 values $&c_vdd4 $&c_vss4
let fill4_static_pa = abs(i_end4) * 1e12
let fill4_rail_cap_ff = vecmin(c_rails4)
print fill4_static_pa
print fill4_rail_cap_ff
.endc
.end
