// clkctl: the clock and mode logic of cunbiq, in the DVDD domain. It divides CLK by 2 (SPD low) or
// by 8 (SPD high) into the sample clock CKS, whose low half is p1, and drops the buffers' bias to a
// quarter (SPDB) only after a whole slow period, so a fast clock never runs on quarter bias. PRST
// holds the integrators' presets through the first whole period after reset, and each output and
// its complement come from one flip-flop's Q and Q_N, for the level shifters.
`timescale 1ns / 1ps

module clkctl (
  input  logic CLK,     // master clock
  input  logic RST_N,   // asynchronous reset, active low
  input  logic SPD,     // asynchronous: 0 fs = CLK/2; 1 fs = CLK/8 and quarter bias
  output logic CKS,     // sample clock, low = p1
  output logic CKS_N,
  output logic SPDB,    // bias control, 1 = quarter bias
  output logic SPDB_N,
  output logic PRST,    // 1 = integrator presets on
  output logic PRST_N
);

  // Reset synchroniser: asserts with RST_N at once, releases two CLK edges later, on an edge,
  // so that no flip-flop below leaves reset in the middle of its recovery window.
  logic r1, r2;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {r1, r2} <= 2'b00;
    else        {r1, r2} <= {1'b1, r1};

  // SPD synchroniser: two flip-flops, since SPD is asynchronous to CLK. Reset with RST_N so
  // that no output is unknown in reset; s2 is valid by the time r2 releases the divider.
  logic s1, s2;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {s1, s2} <= 2'b00;
    else        {s1, s2} <= {SPD, s1};

  // Divider: in slow mode cnt counts the four CLK periods of each half of CKS; in fast mode it
  // stays at 0, so a change to slow starts a whole slow half period. It wraps 3 -> 0 at the
  // toggle, so a change to fast finds it at 0 again.
  logic       cks, cks_n;
  logic [1:0] cnt;
  logic       ck_slow, spdb, spdb_n;
  logic       prst, prst_n, run;

  logic tgl;      // CKS toggles at this edge
  logic bnd;      // CKS rises at this edge: a period boundary
  logic cks_nx, ck_slow_nx, spdb_nx, prst_nx;

  assign tgl = ~ck_slow | (cnt == 2'd3);
  assign bnd = ~cks & tgl;

  assign cks_nx     = cks ^ tgl;
  assign ck_slow_nx = bnd ? (s2 | spdb) : ck_slow;
  assign spdb_nx    = bnd ? (s2 & ck_slow) : spdb;
  // PRST holds through the first whole period after the release (p2 then p1, the switched caps
  // charged and X pinned to VCM), and falls at the second boundary; run marks the first.
  assign prst_nx    = bnd ? ~run : prst;

  // In reset (synchronised, so it also asserts at once): CKS low (p1, tracking), presets on,
  // fast clock with full bias (the bias is up while the clock is stopped, a safe state).
  always_ff @(posedge CLK or negedge r2)
    if (!r2) begin
      cks     <= 1'b0;  cks_n  <= 1'b1;
      cnt     <= 2'd0;
      ck_slow <= 1'b0;
      spdb    <= 1'b0;  spdb_n <= 1'b1;
      prst    <= 1'b1;  prst_n <= 1'b0;
      run     <= 1'b0;
    end else begin
      cks     <= cks_nx;      cks_n  <= ~cks_nx;
      cnt     <= ck_slow ? cnt + 2'd1 : 2'd0;
      ck_slow <= ck_slow_nx;
      spdb    <= spdb_nx;     spdb_n <= ~spdb_nx;
      prst    <= prst_nx;     prst_n <= ~prst_nx;
      run     <= run | bnd;
    end

  assign CKS    = cks;
  assign CKS_N  = cks_n;
  assign SPDB   = spdb;
  assign SPDB_N = spdb_n;
  assign PRST   = prst;
  assign PRST_N = prst_n;

endmodule
