* WE_TAP bench: what a tap must do, on its extracted netlist (signoff supplies models and cells)
* A tap ties the NWell to VDD and the substrate to VSS and has no logic (WELTS architecture,
* section 3). In its own extracted netlist the ties are wires of VDD and VSS, so what this
* bench can judge is that both rails are there and stay apart: a rail capacitance, which an
* open VDD or VSS would not have, and no static current at vdd. The ties themselves are
* judged in a routed block, where signoff compares each transistor's body.
xtap vdd vss WE_TAP
* VDD ramps from 0 to vdd in 1 ns and holds; the charge it draws over the ramp is the
* rail capacitance, and its current at 20 ns the static current.
vvdd vdd 0 pwl(0 0 1n {vdd} 1 {vdd})
vvss vss 0 0
.control
tran 1p 20n 0 10p
meas tran q_ramp integ i(vvdd) from=0 to=2n
meas tran i_end find i(vvdd) at=20n
meas tran v_end find v(vdd) at=20n
let static_pa = abs(i_end) * 1e12
let rail_cap_ff = abs(q_ramp) / v_end * 1e15
print static_pa
print rail_cap_ff
.endc
.end
