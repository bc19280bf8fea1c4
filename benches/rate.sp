* WE_PRBS_SER rate bench at {corner}: {gbps:.4f} Gb/s, {cycles} cycles
.include "{header}"
.include "{netlist}"

xdut {ports} WE_PRBS_SER
vvdd vdd 0 {vdd}
vvss vss 0 0

* clock: straight ramps, crossing vdd/2 at (k + 1/2) x {period_ps} ps
vclk clk 0 pulse(0 {vdd} {clk_delay_ps}p {edge_ps}p {edge_ps}p {clk_high_ps}p {period_ps}p)
* reset low from the start, released a quarter bit before a rising edge
vrst rst_n 0 pwl(0 0 {rst_start_ps}p 0 {rst_end_ps}p {vdd})

* output pins as the SDC's set_load
csout sout 0 {load_ff}f
cframe frame 0 {load_ff}f

.option {options}
.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save v(clk) v(rst_n) v(sout) v(frame)
tran {tmax_ps}p {stop_ps}p 0 {tmax_ps}p
wrdata {waves} v(clk) v(rst_n) v(sout) v(frame)
quit
.endc
.end
