* Flip-flop clock to Q at typ_1p20V_25C, 96.6 ps clock slew, 46.8 fF, apart from welts.char
* history: clear, D at 1, CLK rises at 2 ns (Q rises); D falls, CLK falls at 4 ns, rises at 6 ns
.lib cornerMOSlv.lib mos_tt
.temp 25
.include dut.spice
.param ramp={96.6p/0.6}
vvdd vdd 0 1.2
vvss vss 0 0
vrb rb 0 pwl(0 0 0.5n 0 {0.5n+ramp} 1.2)
vd d 0 pwl(0 1.2 3n 1.2 {3n+ramp} 0)
vclk clk 0 pwl(0 0 2n 0 {2n+ramp} 1.2 4n 1.2 {4n+ramp} 0 6n 0 {6n+ramp} 1.2)
xdut d clk rb q vdd vss WE_DFFRQ_X2
cl q 0 46.8f
.option noinit
.control
tran 1p 8n
meas tran clk_q_rise trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran clk_q_fall trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=1
.endc
.end
