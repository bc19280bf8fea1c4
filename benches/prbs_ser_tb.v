// WE_PRBS_SER bench: writes sout and frame of every bit period for welts.prbs to compare.
`timescale 1ns/1ps

`ifndef DUT
`define DUT prbs_ser
`endif

module prbs_ser_tb;
  parameter CYCLES = 266;
  parameter real PERIOD = 0.8;
  // sample this long before each rising edge
  parameter real EARLY = 0.05;

  reg clk = 1'b0;
  reg rst_n;
  wire sout, frame;
  integer fd, t;
  reg [1023:0] capture;

  `DUT dut (.clk(clk), .rst_n(rst_n), .sout(sout), .frame(frame));

  // rising edges at 0.4, 1.2, 2.0, 2.8 ns, ...
  always #(PERIOD / 2) clk = ~clk;

`ifdef SDF
  // typical values; Icarus applies the delays and ignores every timing check
  initial begin
    $sdf_annotate(`SDF, dut);
    $display("prbs_ser_tb: %0s annotated; Icarus does not check setup and hold", `SDF);
  end
`endif

`ifdef PROBE
  // CLK->Q at the flop's own pins, so no INTERCONNECT delay is in it
  real clk_at = -1.0;
  always @(posedge dut.`PROBE.CLK) clk_at = $realtime;
  always @(dut.`PROBE.Q)
    if (dut.`PROBE.RESET_B === 1'b1 && clk_at >= 0.0)
      $display("prbs_ser_tb: probe %b %.6f", dut.`PROBE.Q, $realtime - clk_at);
`endif

  // reset asserted before the first clock edge, so only the asynchronous clear sets the flops;
  // released at 2.6 ns, half way between a falling edge and edge 1 at 2.8 ns
  initial begin
    #(PERIOD / 8) rst_n = 1'b0;
    #(3.25 * PERIOD - PERIOD / 8) rst_n = 1'b1;
  end

  // cycle t ends at edge t+1
  initial begin
    if (!$value$plusargs("capture=%s", capture))
      capture = "capture.txt";
    fd = $fopen(capture, "w");
    if (fd == 0)
      $fatal(1, "prbs_ser_tb: cannot write %0s", capture);

    #(3.5 * PERIOD - EARLY);
    for (t = 0; t < CYCLES; t = t + 1) begin
      $fwrite(fd, "bit %0d %b %b\n", t, sout, frame);
      #(PERIOD);
    end
    $fclose(fd);
    $display("prbs_ser_tb: %0d cycles of %0.3f ns", CYCLES, PERIOD);
    $finish;
  end
endmodule
