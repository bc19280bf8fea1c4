* WE_DFFRQ_X2 setup, D falling, after a clock cycle that stored Q = 1; typ_1p20V_25C, 18.6 ps, 1 fF
* clear until 0.5 ns; CLK rises at 2 ns (Q rises), falls at 3.5 ns, rises at 5 ns; D falls gap before it
.lib cornerMOSlv.lib mos_tt
.temp 25
.include dut.spice
.param ramp={18.6p/0.6}
.param gap=0.8n
vvdd vdd 0 1.2
vvss vss 0 0
vrb rb 0 pwl(0 0 0.5n 0 {0.5n+ramp} 1.2)
vd d 0 pwl(0 1.2 {5n-gap-ramp/2} 1.2 {5n-gap+ramp/2} 0)
vclk clk 0 pwl(0 0 {2n-ramp/2} 0 {2n+ramp/2} 1.2 {3.5n-ramp/2} 1.2 {3.5n+ramp/2} 0 {5n-ramp/2} 0 {5n+ramp/2} 1.2)
xdut d clk rb q vdd vss WE_DFFRQ_X2
cl q 0 1f
.option noinit
.control
tran 1p 7n
meas tran q_before find v(q) at=4.9n
meas tran clk_q trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=1
meas tran q_end find v(q) at=7n
.endc
.end
