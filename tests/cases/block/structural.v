// two cells and a tie, for tests/test_block.py
module top (clk, a, y);
  input clk;
  input a;
  output y;
  wire q, one, zero;
  WE_TIEHL tie (.HI(one), .LO(zero));
  WE_DFFRQ_X2 q_reg (.D(a), .CLK(clk), .RESET_B(one), .Q(q));
  WE_BUF_X8 y_buf (.A(q), .X(y));
endmodule
