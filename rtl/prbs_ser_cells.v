// WE_PRBS_SER, structural: the netlist that is placed and routed (doc/prbs_ser.md).
// A PRBS7 (x^7 + x^6 + 1) advances four bits once every four clocks, and a 4:1 shift
// register sends each word first bit first. Every mux select comes straight from a
// flop, so no decoded enable sits in a one-bit path. Every flop resets to 0, so the
// seventh state bit is stored inverted and reset leaves the legal state 0000001.
module WE_PRBS_SER (clk, rst_n, sout, frame);
  input clk;
  input rst_n;
  output sout;
  output frame;

  wire one, zero;
  wire cnt0, cnt0_n, cnt1, cnt1_next, load_next;
  wire le_state, le_sh0, le_sh1, le_sh2, le_sh3, frame_q;
  wire q1, q2, q3, q4, q5, q6, q7_n, r7, r7_next_n;
  wire d1, d2, d3, d4, d5, d6, d7;
  wire n0, n1, n2, n3;
  wire sh0, sh1, sh2, sh3, e0, e1, e2, e3;

  // constants
  WE_TIEHL tie (.HI(one), .LO(zero));

  // 2-bit counter, and its count == 2 registered as the load enable
  WE_DFFRQ_X2 cnt0_reg (.D(cnt0_n), .CLK(clk), .RESET_B(rst_n), .Q(cnt0));
  WE_XOR2_X2 cnt0_toggle (.A(cnt0), .B(one), .X(cnt0_n));
  WE_DFFRQ_X2 cnt1_reg (.D(cnt1_next), .CLK(clk), .RESET_B(rst_n), .Q(cnt1));
  WE_XOR2_X2 cnt1_carry (.A(cnt1), .B(cnt0), .X(cnt1_next));
  WE_MUX2_X2 count2 (.A0(zero), .A1(cnt0_n), .S(cnt1), .X(load_next));

  // load enable, one flop for the state and one per shift stage
  WE_DFFRQ_X2 le_state_reg (.D(load_next), .CLK(clk), .RESET_B(rst_n), .Q(le_state));
  WE_DFFRQ_X2 le_sh0_reg (.D(load_next), .CLK(clk), .RESET_B(rst_n), .Q(le_sh0));
  WE_DFFRQ_X2 le_sh1_reg (.D(load_next), .CLK(clk), .RESET_B(rst_n), .Q(le_sh1));
  WE_DFFRQ_X2 le_sh2_reg (.D(load_next), .CLK(clk), .RESET_B(rst_n), .Q(le_sh2));
  WE_DFFRQ_X2 le_sh3_reg (.D(load_next), .CLK(clk), .RESET_B(rst_n), .Q(le_sh3));

  // frame: high while a word's first bit is on sout
  WE_DFFRQ_X2 frame_reg (.D(le_state), .CLK(clk), .RESET_B(rst_n), .Q(frame_q));

  // four new bits, one XOR each: n0 = s[n] = s[n-6] ^ s[n-7], ..., n3 = s[n+3]
  WE_INV_X4 r7_inv (.A(q7_n), .Y(r7));
  WE_XOR2_X2 fb0 (.A(q6), .B(r7), .X(n0));
  WE_XOR2_X2 fb1 (.A(q5), .B(q6), .X(n1));
  WE_XOR2_X2 fb2 (.A(q4), .B(q5), .X(n2));
  WE_XOR2_X2 fb3 (.A(q3), .B(q4), .X(n3));
  WE_INV_X4 r7_next_inv (.A(q3), .Y(r7_next_n));

  // state s[n-1] .. s[n-7]: hold, or advance four bits on load
  WE_MUX2_X2 st1_mux (.A0(q1), .A1(n3), .S(le_state), .X(d1));
  WE_MUX2_X2 st2_mux (.A0(q2), .A1(n2), .S(le_state), .X(d2));
  WE_MUX2_X2 st3_mux (.A0(q3), .A1(n1), .S(le_state), .X(d3));
  WE_MUX2_X2 st4_mux (.A0(q4), .A1(n0), .S(le_state), .X(d4));
  WE_MUX2_X2 st5_mux (.A0(q5), .A1(q1), .S(le_state), .X(d5));
  WE_MUX2_X2 st6_mux (.A0(q6), .A1(q2), .S(le_state), .X(d6));
  WE_MUX2_X2 st7_mux (.A0(q7_n), .A1(r7_next_n), .S(le_state), .X(d7));
  WE_DFFRQ_X2 st1_reg (.D(d1), .CLK(clk), .RESET_B(rst_n), .Q(q1));
  WE_DFFRQ_X2 st2_reg (.D(d2), .CLK(clk), .RESET_B(rst_n), .Q(q2));
  WE_DFFRQ_X2 st3_reg (.D(d3), .CLK(clk), .RESET_B(rst_n), .Q(q3));
  WE_DFFRQ_X2 st4_reg (.D(d4), .CLK(clk), .RESET_B(rst_n), .Q(q4));
  WE_DFFRQ_X2 st5_reg (.D(d5), .CLK(clk), .RESET_B(rst_n), .Q(q5));
  WE_DFFRQ_X2 st6_reg (.D(d6), .CLK(clk), .RESET_B(rst_n), .Q(q6));
  WE_DFFRQ_X2 st7_reg (.D(d7), .CLK(clk), .RESET_B(rst_n), .Q(q7_n));

  // shift register: load the word, or shift towards sout with 0 in
  WE_MUX2_X2 sh3_mux (.A0(zero), .A1(n3), .S(le_sh3), .X(e3));
  WE_MUX2_X2 sh2_mux (.A0(sh3), .A1(n2), .S(le_sh2), .X(e2));
  WE_MUX2_X2 sh1_mux (.A0(sh2), .A1(n1), .S(le_sh1), .X(e1));
  WE_MUX2_X2 sh0_mux (.A0(sh1), .A1(n0), .S(le_sh0), .X(e0));
  WE_DFFRQ_X2 sh3_reg (.D(e3), .CLK(clk), .RESET_B(rst_n), .Q(sh3));
  WE_DFFRQ_X2 sh2_reg (.D(e2), .CLK(clk), .RESET_B(rst_n), .Q(sh2));
  WE_DFFRQ_X2 sh1_reg (.D(e1), .CLK(clk), .RESET_B(rst_n), .Q(sh1));
  WE_DFFRQ_X2 sh0_reg (.D(e0), .CLK(clk), .RESET_B(rst_n), .Q(sh0));

  // outputs
  WE_BUF_X8 sout_buf (.A(sh0), .X(sout));
  WE_BUF_X8 frame_buf (.A(frame_q), .X(frame));
endmodule
