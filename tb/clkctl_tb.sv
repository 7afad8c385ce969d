// clkctl_tb: first-cut self-checking Icarus bench of clkctl (RTL, or with -DGATES the mapped
// netlist on the kit's Verilog cell models). CLK 100 MHz. Checks: outputs in reset, asynchronous
// assertion, PRST release a whole CKS period after the release and at a boundary, CKS period and
// duty in both modes, SPDB against the clock in both directions, complements, no unknown output
// after the first reset. Prints failures = N and unknowns = N.
`timescale 1ns / 1ps

module clkctl_tb;
  localparam realtime TCLK = 10.0;           // 100 MHz master clock
  localparam realtime TFAST = 2 * TCLK;      // fs = CLK/2
  localparam realtime TSLOW = 8 * TCLK;      // fs = CLK/8
  localparam realtime EPS = 0.01;

  logic CLK = 1'b0, RST_N = 1'b1, SPD = 1'b0;
  wire  CKS, CKS_N, SPDB, SPDB_N, PRST, PRST_N;

  clkctl dut (.CLK, .RST_N, .SPD, .CKS, .CKS_N, .SPDB, .SPDB_N, .PRST, .PRST_N);

  always #(TCLK / 2) CLK = ~CLK;

  int failures = 0, unknowns = 0;
  task automatic fail(input string msg);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, msg);
  endtask

  // ---- unknowns: every output at every CLK edge and output change after the first reset ----
  logic checking = 1'b0;
  task automatic check_known();
    if (checking && (^{CKS, CKS_N, SPDB, SPDB_N, PRST, PRST_N} === 1'bx)) begin
      unknowns++;
      if (unknowns <= 5) $display("UNKNOWN at %0.3f ns: %b", $realtime,
                                  {CKS, CKS_N, SPDB, SPDB_N, PRST, PRST_N});
    end
  endtask
  always @(CLK) #0.1 check_known();

  // ---- complements (zero-delay models: they must agree a moment after any change) ----
  always @(CKS or CKS_N or SPDB or SPDB_N or PRST or PRST_N)
    if (checking) #0.001 begin
      if (CKS_N !== ~CKS)   fail("CKS_N is not ~CKS");
      if (SPDB_N !== ~SPDB) fail("SPDB_N is not ~SPDB");
      if (PRST_N !== ~PRST) fail("PRST_N is not ~PRST");
    end

  // ---- period monitor: a period is p2 then p1, from one CKS rise to the next ----
  logic    mon = 1'b0;           // cleared by the stimulus around a reset
  realtime t_rise = -1, t_fall = -1;
  logic    spdb_at_rise = 1'bx;  // SPDB during the period that ends at the next rise
  logic    want_slow = 1'b0;     // SPDB fell at the last rise: this period must still be slow
  int      n_fast = 0, n_slow = 0;
  realtime last_period = 0;

  function automatic logic near(input realtime a, input realtime b);
    return (a - b) < EPS && (b - a) < EPS;
  endfunction

  always @(posedge CKS) if (mon) begin
    if (t_rise >= 0) begin
      realtime p, h;
      p = $realtime - t_rise;
      h = t_fall - t_rise;
      last_period = p;
      if (near(p, TFAST)) begin
        n_fast++;
        if (spdb_at_rise !== 1'b0) fail("fast period with quarter bias (SPDB 1)");
        if (want_slow) fail("clock sped up less than a whole slow period after SPDB fell");
      end else if (near(p, TSLOW)) begin
        n_slow++;
      end else
        fail($sformatf("CKS period %0.3f ns is neither %0.1f nor %0.1f", p, TFAST, TSLOW));
      if (!near(2 * h, p)) fail($sformatf("CKS duty %0.3f (high %0.3f of %0.3f ns)", h / p, h, p));
    end
    t_rise = $realtime;
    #0.001;
    want_slow = (spdb_at_rise === 1'b1 && SPDB === 1'b0);
    spdb_at_rise = SPDB;
  end
  always @(negedge CKS) if (mon) t_fall = $realtime;

  // SPDB only at a boundary; it rises only after a whole slow period with the bias still full.
  always @(SPDB) if (mon && !$isunknown(SPDB)) begin
    #0.0005;
    if (!near($realtime - 0.0005, t_rise)) fail("SPDB changed away from a CKS rise");
    if (SPDB === 1'b1 && !near(last_period, TSLOW))
      fail("SPDB rose before the clock had run a whole slow period");
  end

  // ---- reset and release ----
  task automatic expect_reset_state(input string when);
    if (CKS !== 1'b0 || CKS_N !== 1'b1) fail({when, ": CKS not held low (p1)"});
    if (PRST !== 1'b1 || PRST_N !== 1'b0) fail({when, ": PRST not on"});
    if (SPDB !== 1'b0 || SPDB_N !== 1'b1) fail({when, ": bias not full"});
  endtask

  // Releases RST_N off the clock edge and checks PRST: on for the first whole period, off at
  // the second CKS rise after the release.
  task automatic release_and_check_prst();
    realtime t_rel, t1, t2;
    t_rel = $realtime;
    RST_N = 1'b1;
    mon = 1'b1;
    t_rise = -1;
    spdb_at_rise = 1'bx;
    @(posedge CKS) t1 = $realtime;
    #0.001 if (PRST !== 1'b1) fail("PRST released at the first CKS rise");
    if (t1 - t_rel > 3 * TCLK + EPS) fail($sformatf("first CKS rise %0.1f ns after release", t1 - t_rel));
    @(posedge CKS) t2 = $realtime;
    #0.001 if (PRST !== 1'b0) fail("PRST not released at the second CKS rise");
    $display("release: first CKS rise %0.1f ns, PRST fall %0.1f ns after RST_N rise",
             t1 - t_rel, t2 - t_rel);
  endtask

  initial begin
    realtime t0;
    // reset from the start (an edge at 0.2 ns, so that every model sees it), clock running
    #0.2 RST_N = 1'b0;
    #0.8 checking = 1'b1;
    expect_reset_state("reset at start");
    repeat (4) @(negedge CLK);
    expect_reset_state("reset, clock running");
    #3.3;                                       // release between clock edges
    release_and_check_prst();

    // fast mode: 6 periods
    repeat (6) @(posedge CKS);
    if (n_fast < 6) fail("fewer than 6 fast periods");

    // SPD rises (asynchronous): clock slows first, then SPDB
    #7.7 SPD = 1'b1;
    t0 = $realtime;
    wait (SPDB === 1'b1);
    $display("SPD rise -> SPDB rise %0.1f ns", $realtime - t0);
    if ($realtime - t0 > 3 * TCLK + TFAST + TSLOW + EPS) fail("SPDB rose late");
    repeat (4) @(posedge CKS);
    if (n_slow < 4) fail("fewer than 4 slow periods");

    // SPD falls: SPDB falls first, then after a whole slow period the clock speeds up
    #13.1 SPD = 1'b0;
    t0 = $realtime;
    wait (SPDB === 1'b0);
    $display("SPD fall -> SPDB fall %0.1f ns", $realtime - t0);
    if ($realtime - t0 > 3 * TCLK + TSLOW + EPS) fail("SPDB fell late");
    begin
      int nf;
      nf = n_fast;
      @(posedge CKS);                           // that whole slow period ends here
      #0.01 if (!near(last_period, TSLOW)) fail("the period after SPDB fell was not slow");
      repeat (4) @(posedge CKS);
      #0.01 if (n_fast < nf + 4) fail("clock did not speed up after SPD fell");
    end

    // a short SPD pulse: the mode must pass (1,0) and come back without a fast quarter-bias period
    #4.2 SPD = 1'b1;
    #15 SPD = 1'b0;
    repeat (8) @(posedge CKS);
    if (SPDB !== 1'b0) fail("SPDB high after a short SPD pulse");

    // asynchronous reset in mid-run, with CKS high and SPD high, then release again
    SPD = 1'b1;
    @(posedge CKS);
    #3.1 RST_N = 1'b0;
    mon = 1'b0;
    #0.5 expect_reset_state("reset asserted between edges");
    repeat (3) @(negedge CLK);
    expect_reset_state("second reset");
    #2.9;
    release_and_check_prst();
    wait (SPDB === 1'b1);
    repeat (3) @(posedge CKS);

    $display("fast periods = %0d, slow periods = %0d", n_fast, n_slow);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #20000 $display("FAIL: bench timed out");
    $display("failures = %0d", failures + 1);
    $display("unknowns = %0d", unknowns);
    $finish;
  end
endmodule
