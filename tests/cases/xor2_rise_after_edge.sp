* WE_XOR2_X2 X rise from B falling 1 ns after B rose, A = 1; typ_1p20V_25C, 329.4 ps, 1 fF
.lib cornerMOSlv.lib mos_tt
.temp 25
.include dut.spice
.param ramp={329.4p/0.6}
vvdd vdd 0 1.2
vvss vss 0 0
va a 0 1.2
vb b 0 pwl(0 0 {1n-ramp/2} 0 {1n+ramp/2} 1.2 {2n-ramp/2} 1.2 {2n+ramp/2} 0)
xdut a b x vdd vss WE_XOR2_X2
cl x 0 1f
.option noinit
.control
tran 1p 4n
meas tran x_low find v(x) at=1.95n
meas tran rise_slew trig v(x) val=0.24 td=1.9n rise=1 targ v(x) val=0.96 td=1.9n rise=1
.endc
.end
