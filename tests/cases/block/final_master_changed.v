module top (clk,
    a,
    y);
 input clk;
 input a;
 output y;

 wire q;
 wire one;
 wire zero;
 wire clknet_0_clk;

 WE_TIEHL tie (.HI(one),
    .LO(zero));
 WE_DFFRQ_X2 q_reg (.D(a),
    .CLK(clknet_0_clk),
    .RESET_B(one),
    .Q(q));
 WE_INV_X4 y_buf (.A(q),
    .Y(y));
 WE_BUF_X8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 WE_BUF_X8 clkload0 (.A(clknet_0_clk));
endmodule
