// clkctl's self-checking testbench, inside the filter model (clkctl as RTL or as kit cells)
`timescale 1ns / 1ps

module clkctl_tb;
  localparam realtime TCLK = 10.0;
  localparam realtime TFAST = 2 * TCLK;
  localparam realtime TSLOW = 8 * TCLK;
  localparam realtime EPS = 0.001;

  // A period that starts this long after an SPD change or a reset release must be in the mode
  // that SPD asks for: two synchroniser edges and the wait for a boundary, then one whole slow
  // period on either side of the bias change.
  localparam realtime SETTLE = 3 * TCLK + 2 * TSLOW;

  localparam int EVENTS = 80;

  logic CLK = 1'b0, RST_N = 1'b1, SPD = 1'b0;
  real  VINP = 1.8, VINN = 1.8;
  real  VOUTP, VOUTN;
  logic CKOUT;

  cunbiq_model dut (
    .CLK, .RST_N, .SPD, .VINP, .VINN, .VOUTP, .VOUTN, .CKOUT
  );

  wire CKS    = dut.u_clkctl.CKS;
  wire CKS_N  = dut.u_clkctl.CKS_N;
  wire SPDB   = dut.u_clkctl.SPDB;
  wire SPDB_N = dut.u_clkctl.SPDB_N;
  wire PRST   = dut.u_clkctl.PRST;
  wire PRST_N = dut.u_clkctl.PRST_N;

  always #(TCLK / 2) CLK = ~CLK;

  // Failure count
  int failures = 0;
  task automatic fail(input string msg);
    failures++;
    if (failures <= 30) $display("FAIL at %0.3f ns: %s", $realtime, msg);
  endtask

  function automatic logic known(input logic v);
    return v === 1'b0 || v === 1'b1;
  endfunction

  function automatic logic near(input realtime a, input realtime b);
    return (a - b) < EPS && (b - a) < EPS;
  endfunction

  // Seeded random numbers
  int seed = 1;
  function automatic int unsigned pick(input int unsigned n);
    return $unsigned($random(seed)) % n;
  endfunction

  // Edge and event times
  realtime t_clk_rise = -1.0;
  realtime t_cks_rise = -1.0;
  realtime t_release = -1.0;
  realtime t_mode = 0.0;          // last SPD change or reset release
  realtime t_mode_before = 0.0;   // the change before that
  logic    spd_now = 1'b0, spd_before = 1'b0;
  int      epoch = 0;             // counts reset assertions
  logic    started = 1'b0;        // the first reset has been asserted

  always @(posedge CLK) t_clk_rise = $realtime;
  always @(posedge CKS) t_cks_rise = $realtime;
  always @(SPD) begin
    t_mode_before = t_mode;
    t_mode = $realtime;
    spd_before = spd_now;
    spd_now = SPD;
  end
  always @(negedge RST_N) epoch++;
  always @(posedge RST_N) begin
    t_release = $realtime;
    t_mode_before = t_mode;
    t_mode = $realtime;
    spd_before = spd_now;
  end

  // Known outputs and complements
  task automatic check_levels();
    if ((^{CKS, CKS_N, SPDB, SPDB_N, PRST, PRST_N}) === 1'bx)
      fail($sformatf("clkctl output unknown: CKS %b%b SPDB %b%b PRST %b%b",
                     CKS, CKS_N, SPDB, SPDB_N, PRST, PRST_N));
    else begin
      if (CKS_N !== ~CKS) fail("CKS_N is not the complement of CKS");
      if (SPDB_N !== ~SPDB) fail("SPDB_N is not the complement of SPDB");
      if (PRST_N !== ~PRST) fail("PRST_N is not the complement of PRST");
    end
  endtask

  always @(CLK) if (started) #0.1 check_levels();

  // Phase split: CKS low is p1, which the model passes out as CKOUT. Sampled at the falling CLK
  // edge, half a CLK period away from every CKS edge.
  always @(negedge CLK) if (started && known(CKS)) begin
    if (CKOUT !== ~CKS) fail($sformatf("CKOUT %b with CKS %b (CKOUT must be high in p1)", CKOUT, CKS));
  end

  // Reset state, asserted at once and held
  task automatic check_reset_state(input string when);
    if (CKS !== 1'b0) fail({when, ": CKS not held low (p1)"});
    if (PRST !== 1'b1) fail({when, ": PRST not on"});
    if (SPDB !== 1'b0) fail({when, ": bias not full (SPDB high)"});
  endtask

  always @(negedge RST_N) if (started) begin
    #0.5 if (RST_N === 1'b0) check_reset_state("0.5 ns after RST_N fell");
  end
  always @(posedge CLK) if (started && RST_N === 1'b0) #0.1 check_reset_state("in reset");

  // CKS moves only on a CLK rise
  always @(CKS) if (started && RST_N === 1'b1 && known(CKS)) begin
    realtime t;
    t = $realtime;
    #EPS if (!near(t, t_clk_rise)) fail("CKS moved away from a CLK rise");
  end

  // SPDB and PRST move only at a period boundary, and PRST rises only in reset
  always @(SPDB) if (started && RST_N === 1'b1 && known(SPDB)) begin
    realtime t;
    t = $realtime;
    #EPS if (!near(t, t_cks_rise)) fail("SPDB moved away from a CKS rise");
  end
  always @(PRST) if (started && RST_N === 1'b1 && known(PRST)) begin
    realtime t;
    t = $realtime;
    #EPS begin
      if (!near(t, t_cks_rise)) fail("PRST moved away from a CKS rise");
      if (PRST === 1'b1) fail("PRST rose out of reset");
    end
  end

  // Period monitor. A period runs from one CKS rise (p2) to the next, through the CKS fall (p1).
  // Each rise is judged a moment later, when the registers that move with it have settled.
  logic    armed = 1'b0;          // a CKS rise has been seen since the last release
  int      rises = 0;             // CKS rises since the last release
  realtime t_start = 0.0, t_fall = 0.0;
  logic    spdb_in_period = 1'b0;
  logic    prst_in_period = 1'b1;
  logic    bias_came_up = 1'b0;   // SPDB fell at the rise that began the period
  int      n_fast = 0, n_slow = 0, n_fast_tracked = 0, n_slow_tracked = 0;

  always @(negedge CKS) if (RST_N === 1'b1) t_fall = $realtime;

  always @(negedge RST_N) armed = 1'b0;

  always @(posedge CKS) if (started) begin
    realtime t, p, h, t_spd;
    int e;
    logic fast, slow, spd;
    t = $realtime;
    e = epoch;
    #EPS;
    if (e == epoch && RST_N === 1'b1) begin
      if (!armed) begin
        rises = 0;
        if (t - t_release > 3 * TCLK + EPS)
          fail($sformatf("first CKS rise %0.3f ns after the release", t - t_release));
      end else begin
        p = t - t_start;
        h = t_fall - t_start;
        fast = near(p, TFAST);
        slow = near(p, TSLOW);
        if (fast) n_fast++;
        if (slow) n_slow++;
        if (!fast && !slow) fail($sformatf("CKS period %0.3f ns", p));
        else if (!near(2 * h, p)) fail($sformatf("CKS high %0.3f ns of a %0.3f ns period", h, p));
        if (fast && spdb_in_period !== 1'b0) fail("fast period on quarter bias");
        if (fast && bias_came_up) fail("clock sped up in the period in which the bias came up");
        if (SPDB === 1'b1 && spdb_in_period === 1'b0 && !slow)
          fail("bias dropped after a period that was not slow");

        // The mode follows SPD once it has had time to. SPD may have moved at the rise itself,
        // after the period being judged, so the value before that move is taken.
        if (t_mode > t - EPS / 2) begin
          spd = spd_before;
          t_spd = t_mode_before;
        end else begin
          spd = spd_now;
          t_spd = t_mode;
        end
        if (t_start - t_spd >= SETTLE - EPS) begin
          if (spd && !slow) fail("SPD high, period not slow");
          if (!spd && !fast) fail("SPD low, period not fast");
          if (spdb_in_period !== spd) fail($sformatf("SPD %b, SPDB %b", spd, spdb_in_period));
          if (spd && slow) n_slow_tracked++;
          if (!spd && fast) n_fast_tracked++;
        end
      end
      rises++;

      // PRST covers the first whole period after the release and falls at its end
      if (rises == 1 && PRST !== 1'b1) fail("PRST off at the first CKS rise after the release");
      if (rises == 2 && PRST !== 1'b0) fail("PRST still on at the second CKS rise after the release");
      if (rises == 2 && prst_in_period !== 1'b1) fail("PRST off during the first whole period");

      bias_came_up = armed && spdb_in_period === 1'b1 && SPDB === 1'b0;
      spdb_in_period = SPDB;
      prst_in_period = PRST;
      t_start = t;
      armed = 1'b1;
    end
  end

  // Stimulus helpers
  task automatic near_clk_edge();
    // Somewhere within 50 ps of a CLK rise or fall, on either side, or exactly on it.
    realtime offsets[7] = '{-0.05, -0.01, -0.001, 0.0, 0.001, 0.01, 0.05};
    realtime off;
    off = offsets[pick(7)];
    if (pick(2) == 0) @(posedge CLK);
    else @(negedge CLK);
    if (off < 0) #(TCLK / 2 + off);
    else if (off > 0) #(off);
  endtask

  task automatic random_wait(input int max_ns);
    #(pick(max_ns * 100) / 100.0);
    if (pick(2) == 0) near_clk_edge();
  endtask

  task automatic reset_pulse();
    RST_N = 1'b0;
    random_wait(40);
    RST_N = 1'b1;
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    $display("seed = %0d", seed);

    // reset with the clock running
    #0.2 RST_N = 1'b0;
    started = 1'b1;
    #0.8 check_reset_state("reset at start");
    repeat (4) @(negedge CLK);
    #3.3 RST_N = 1'b1;

    // fast, then slow, then fast again
    #(SETTLE + 6 * TFAST);
    #7.7 SPD = 1'b1;
    #(SETTLE + 4 * TSLOW);
    #13.1 SPD = 1'b0;
    #(SETTLE + 4 * TFAST);

    // a short SPD pulse, then reset in mid-run with SPD high
    #4.2 SPD = 1'b1;
    #15 SPD = 1'b0;
    #(SETTLE + 2 * TFAST);
    SPD = 1'b1;
    #(SETTLE + 2 * TSLOW);
    @(posedge CKS) #3.1 RST_N = 1'b0;
    repeat (3) @(negedge CLK);
    #2.9 RST_N = 1'b1;
    #(SETTLE + 2 * TSLOW);

    // SPD toggles and reset pulses at random times, many near CLK edges
    for (int i = 0; i < EVENTS; i++) begin
      random_wait(pick(4) == 0 ? 400 : 120);
      if (pick(6) == 0) reset_pulse();
      else SPD = ~SPD;
    end

    // end in each mode long enough to be judged
    SPD = 1'b0;
    #(SETTLE + 4 * TFAST);
    SPD = 1'b1;
    #(SETTLE + 3 * TSLOW);

    if (n_fast_tracked == 0) fail("no fast period was judged against SPD");
    if (n_slow_tracked == 0) fail("no slow period was judged against SPD");
    $display("periods: fast %0d, slow %0d; judged against SPD: fast %0d, slow %0d",
             n_fast, n_slow, n_fast_tracked, n_slow_tracked);
    $display("failures = %0d", failures);
    $finish;
  end

  // The bench stops on simulated time, whatever the stimulus does.
  initial begin
    #200000;
    fail("testbench ran past 200 us");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
