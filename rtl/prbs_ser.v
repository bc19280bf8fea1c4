// prbs_ser: behavioural reference of WE_PRBS_SER (rtl/prbs_ser_cells.v).
// A PRBS7 (x^7 + x^6 + 1) advances four bits once every four clocks and loads them into a
// shift register that sends them first bit first on sout. frame is high while a word's first
// bit is on sout. Reset leaves s[-1..-7] = 0000001, and the first load is at the fourth rising
// clk edge after rst_n rises, as in welts/prbs.py.
`timescale 1ns/1ps

module prbs_ser (
  input  wire clk,
  input  wire rst_n,
  output wire sout,
  output wire frame
);
  reg [1:0] count;
  reg load;
  reg frame_q;
  reg [7:1] state;  // state[k] = s[n-k]
  reg [3:0] word;
  reg [7:1] next_state;
  reg [3:0] next_word;
  integer i;

  // four steps of the recurrence, next_word[i] = s[n+i]
  always @* begin
    next_state = state;
    for (i = 0; i < 4; i = i + 1) begin
      next_word[i] = next_state[6] ^ next_state[7];
      next_state = {next_state[6:1], next_word[i]};
    end
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= 2'd0;
      load <= 1'b0;
      frame_q <= 1'b0;
      state <= 7'b1000000;
      word <= 4'd0;
    end else begin
      count <= count + 2'd1;
      load <= count == 2'd2;
      frame_q <= load;
      if (load) begin
        state <= next_state;
        word <= next_word;
      end else begin
        word <= {1'b0, word[3:1]};
      end
    end

  assign sout = word[0];
  assign frame = frame_q;
endmodule
