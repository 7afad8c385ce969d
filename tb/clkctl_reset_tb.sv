// clkctl's reset test: no output may be unknown once RST_N has been asserted
`timescale 1ns / 1ps

module clkctl_reset_tb;
  localparam realtime TCLK = 10.0;

  logic CLK = 1'b0, RST_N = 1'b1, SPD = 1'bz;
  logic clock_on = 1'b0;
  wire  CKS, CKS_N, SPDB, SPDB_N, PRST, PRST_N;

  clkctl dut (.CLK, .RST_N, .SPD, .CKS, .CKS_N, .SPDB, .SPDB_N, .PRST, .PRST_N);

  always #(TCLK / 2) if (clock_on) CLK = ~CLK;

  int unknowns = 0, checks = 0;
  logic checking = 1'b0;

  task automatic check_known(input string when);
    logic [5:0] outputs;
    outputs = {CKS, CKS_N, SPDB, SPDB_N, PRST, PRST_N};
    checks++;
    for (int i = 0; i < 6; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknowns++;
        if (unknowns <= 20)
          $display("UNKNOWN at %0.3f ns (%s): CKS %b%b SPDB %b%b PRST %b%b", $realtime, when,
                   CKS, CKS_N, SPDB, SPDB_N, PRST, PRST_N);
        break;
      end
  endtask

  always @(CLK) if (checking) #0.1 check_known("CLK edge");
  always @(CKS or CKS_N or SPDB or SPDB_N or PRST or PRST_N) if (checking) #0.001 check_known("output change");

  initial begin
    // power-up: every register unknown, no clock, SPD undriven
    #1 RST_N = 1'b0;
    #1 checking = 1'b1;
    check_known("reset, clock stopped");

    // clock starts in reset, SPD still undriven
    #2 clock_on = 1'b1;
    repeat (6) @(posedge CLK);

    // SPD driven, release between edges, both speeds
    SPD = 1'b1;
    #3.3 RST_N = 1'b1;
    repeat (40) @(posedge CLK);
    SPD = 1'b0;
    repeat (30) @(posedge CLK);

    // reset again in mid-run, released on a CLK rise
    #2.1 RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    RST_N = 1'b1;
    repeat (20) @(posedge CLK);

    // reset with the clock stopped, then restarted
    clock_on = 1'b0;
    #7 RST_N = 1'b0;
    #7 check_known("reset, clock stopped again");
    clock_on = 1'b1;
    #1 RST_N = 1'b1;
    repeat (20) @(posedge CLK);

    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end
endmodule
