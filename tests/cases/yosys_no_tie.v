// No WE_TIEHL, and an assign that Yosys keeps as its own $and cell.
module NO_TIE (clk, rst_n, q, q_en);
  input clk;
  input rst_n;
  output q;
  output q_en;

  wire one, d, y, x;

  assign one = 1'b1;
  WE_XOR2_X2 toggle (.A(q), .B(one), .X(d));
  WE_MUX2_X2 hold (.A0(q), .A1(d), .S(rst_n), .X(y));
  WE_INV_X4 inv (.A(y), .Y(x));
  WE_DFFRQ_X2 flop (.D(x), .CLK(clk), .RESET_B(rst_n), .Q(q));
  WE_BUF_X8 drive (.A(q), .X());
  assign q_en = q & rst_n;
endmodule
