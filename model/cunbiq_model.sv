// cunbiq_model: real-number model of the whole filter around its clock and mode logic (clkctl).
// Once per transfer phase p1 (CKS low) each half balances the charge at X1 and X2 with the
// buffers' gains, offsets and cubic terms and the strays at X and at the switched plates, and lets
// the loop settle over p1 as exp(-t/tau). CKOUT falls with OUT at that settled value, just before
// the X-side switches open; their charge then steps X1, X2 and the held Vh, the track-and-hold
// holds VIN, and the capacitors sample in p2.
`timescale 1ns / 1ps

module cunbiq_model (
  input  logic CLK,
  input  logic RST_N,
  input  logic SPD,
  input  real  VINP,
  input  real  VINN,
  output real  VOUTP,
  output real  VOUTN,
  output logic CKOUT
);

  // clock and mode logic (rtl/clkctl.sv or its Yosys netlist, chosen by the file list)
  logic CKS, CKS_N, SPDB, SPDB_N, PRST, PRST_N;

  clkctl u_clkctl (.CLK, .RST_N, .SPD, .CKS, .CKS_N, .SPDB, .SPDB_N, .PRST, .PRST_N);

  // parameters: VCM and the offsets (from VCM) in V, capacitors and strays in units of Cu, times in ns
  real vcm;
  real ca, cb, cc, cd, ce1, ce2, ci1, ci2;
  real a_th, a1, a2, vos_th, vos1, vos2, k3_th, k3_1, k3_2;
  real stray1, stray2, cp_ca, cp_cb, cp_cd, cp_ce1, cp_ce2;
  real tau1_ns, tau2_ns, tau1_q_ns, tau2_q_ns, p1_extra_ns;
  real hold_th, hold1, hold2;

  localparam int NPARAM = 33;
  string names [NPARAM] = '{"vcm", "ca", "cb", "cc", "cd", "ce1", "ce2", "ci1", "ci2",
                            "a_th", "a1", "a2", "vos_th", "vos1", "vos2", "k3_th", "k3_1", "k3_2",
                            "stray1", "stray2", "cp_ca", "cp_cb", "cp_cd", "cp_ce1", "cp_ce2",
                            "tau1_ns", "tau2_ns", "tau1_q_ns", "tau2_q_ns", "p1_extra_ns",
                            "hold_th", "hold1", "hold2"};

  // Every parameter must be given exactly once, so that a stale or garbled file stops the run
  // instead of leaving a value at zero.
  task automatic load_parameters();
    string path, line, name;
    int    fd, count, index;
    real   value;
    real   values [NPARAM];
    bit    given [NPARAM];

    // No file named: the ideal filter (matched capacitors, unit gains, no strays, full settling)
    if (!$value$plusargs("model_params=%s", path)) begin
      vcm = 1.8;
      ca = 0.341341149;  cb = 0.361802299;  cc = 0.1596;  cd = 0.3887;
      ce1 = 0.957;  ce2 = 0.957;  ci1 = 0.8404;  ci2 = 0.8404;
      a_th = 1.0;  a1 = 1.0;  a2 = 1.0;
      vos_th = 0.0;  vos1 = 0.0;  vos2 = 0.0;  k3_th = 0.0;  k3_1 = 0.0;  k3_2 = 0.0;
      stray1 = 0.0;  stray2 = 0.0;
      cp_ca = 0.0;  cp_cb = 0.0;  cp_cd = 0.0;  cp_ce1 = 0.0;  cp_ce2 = 0.0;
      tau1_ns = 0.0;  tau2_ns = 0.0;  tau1_q_ns = 0.0;  tau2_q_ns = 0.0;  p1_extra_ns = 0.0;
      hold_th = 1.0;  hold1 = 1.0;  hold2 = 1.0;
      $display("cunbiq_model: no +model_params=FILE, so the ideal filter runs");
      return;
    end
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cunbiq_model: can't open the parameter file %s", path);
    foreach (given[i]) given[i] = 1'b0;
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "cunbiq_model: unparsed line in %s: %s", path, line);
      index = -1;
      foreach (names[i]) if (names[i] == name) index = i;
      if (index < 0) $fatal(1, "cunbiq_model: unknown parameter %s in %s", name, path);
      if (given[index]) $fatal(1, "cunbiq_model: %s given twice in %s", name, path);
      given[index] = 1'b1;
      values[index] = value;
    end
    $fclose(fd);
    foreach (names[i])
      if (!given[i]) $fatal(1, "cunbiq_model: %s missing from %s", names[i], path);

    vcm = values[0];
    ca = values[1];    cb = values[2];    cc = values[3];    cd = values[4];
    ce1 = values[5];  ce2 = values[6];  ci1 = values[7];  ci2 = values[8];
    a_th = values[9];  a1 = values[10];  a2 = values[11];
    vos_th = values[12];  vos1 = values[13];  vos2 = values[14];
    k3_th = values[15];  k3_1 = values[16];  k3_2 = values[17];
    stray1 = values[18];  stray2 = values[19];
    cp_ca = values[20];  cp_cb = values[21];  cp_cd = values[22];
    cp_ce1 = values[23];  cp_ce2 = values[24];
    tau1_ns = values[25];  tau2_ns = values[26];
    tau1_q_ns = values[27];  tau2_q_ns = values[28];
    p1_extra_ns = values[29];
    hold_th = values[30];  hold1 = values[31];  hold2 = values[32];
    if (ci1 <= 0 || ci2 <= 0 || a1 <= 0 || a2 <= 0 || tau1_ns < 0 || tau2_ns < 0 || tau1_q_ns < 0 || tau2_q_ns < 0)
      $fatal(1, "cunbiq_model: a capacitor, gain or tau in %s is out of range", path);
  endtask

  // buffer: gain, cubic term and offset (the level shift), from VCM
  function automatic real buffer(input real x, input real a, input real k3, input real vos);
    return a * x + k3 * x * x * x + vos;
  endfunction

  // Transfer phase of one integrator. X holds charge q before the switches close (its own
  // capacitance and what the plates bring); the capacitors csum then sit across the buffer, whose
  // output starts at y_old. X first shares charge with y_old fixed (x0), and the loop then settles
  // towards the balance (cx + cp) x + csum (x - y(x)) = q for a time t with constant tau.
  function automatic real transfer(input real q, input real cx, input real csum, input real cp,
                                   input real a, input real k3, input real vos, input real y_old,
                                   input real t, input real tau);
    real x0, x, f, df;

    x0 = (q + csum * y_old) / (cx + cp + csum);
    x = x0;
    for (int i = 0; i < 20; i++) begin
      f = (cx + cp) * x + csum * (x - buffer(x, a, k3, vos)) - q;
      df = cx + cp + csum * (1.0 - a - 3.0 * k3 * x * x);
      x = x - f / df;
    end
    if (tau <= 0.0) return x;
    return x + (x0 - x) * $exp(-t / tau);
  endfunction

  // state of each half (0: P, 1: N), from VCM
  real x1 [2], x2 [2];      // X1, X2 as held in p2
  real v1 [2], y [2];       // int_a's and int_b's buffer outputs
  real y_adc [2];           // OUT as the ADC takes it, at the end of p1
  real vh [2];              // Vh held in p2
  real s_vh [2], s_v1 [2], s_y [2];    // as the capacitors sampled them in p2
  real vin [2];
  real t_p1_start, t_p1;
  logic preset_at_start;

  initial begin
    load_parameters();
    foreach (x1[h]) begin
      x1[h] = 0.0;  x2[h] = 0.0;
      v1[h] = buffer(0.0, a1, k3_1, vos1);
      y[h] = buffer(0.0, a2, k3_2, vos2);
      y_adc[h] = y[h];
      vh[h] = buffer(0.0, a_th, k3_th, vos_th);
      s_vh[h] = vh[h];  s_v1[h] = v1[h];  s_y[h] = y[h];
    end
    VOUTP = vcm + y[0];
    VOUTN = vcm + y[1];
    t_p1_start = 0.0;
    preset_at_start = 1'b1;
  end

  // p1 begins: the track-and-hold tracks, the capacitors go across the buffers
  always @(CKS) begin
    if (CKS === 1'b0) begin
      t_p1_start = $realtime;
      preset_at_start = PRST;
      CKOUT <= 1'b1;
    end else if (CKS !== 1'b1) begin
      CKOUT <= 1'bx;
    end
  end

  // p1 ends: the transfer of both integrators, then p2 samples; the ADC takes OUT at CKOUT's fall
  always @(posedge CKS) begin
    real tau1, tau2, vh_track, q1, q2, csum1, csum2, cp1, cp2;

    t_p1 = $realtime - t_p1_start + p1_extra_ns;
    tau1 = SPDB ? tau1_q_ns : tau1_ns;
    tau2 = SPDB ? tau2_q_ns : tau2_ns;
    vin[0] = VINP - vcm;
    vin[1] = VINN - vcm;
    csum1 = ca + cb;
    cp1 = cp_ca + cp_cb;
    csum2 = ce1 + ce2 + cd;
    cp2 = cp_ce1 + cp_ce2 + cp_cd;

    foreach (vin[h]) begin
      // the track-and-hold: Vh as it tracks at the end of p1
      vh_track = buffer(vin[h], a_th, k3_th, vos_th);

      // X1: +Ca brings Vh (its Vh plate and that plate's stray meet X1), -Cb brings OUT
      q1 = (ci1 + stray1) * x1[h] + ca * s_vh[h] - cb * s_y[h] + cp_ca * s_vh[h];
      // X2: +Ce1 brings V1, -Ce2 brings OUT, +Cd brings Vh, and Cc couples Vh's step
      q2 = (ci2 + cc + stray2) * x2[h] + ce1 * s_v1[h] - ce2 * s_y[h] + cd * s_vh[h]
         + cp_ce1 * s_v1[h] + cp_cd * s_vh[h] + cc * (vh_track - vh[h]);

      x1[h] = transfer(q1, ci1 + stray1, csum1, cp1, a1, k3_1, vos1, v1[h], t_p1, tau1);
      x2[h] = transfer(q2, ci2 + cc + stray2, csum2, cp2, a2, k3_2, vos2, y[h], t_p1, tau2);

      // presets: X1 and X2 held at VCM
      if (preset_at_start || PRST) begin
        x1[h] = 0.0;
        x2[h] = 0.0;
      end

      // the ADC's sample: CKOUT falls ahead of P1A
      y_adc[h] = buffer(x2[h], a2, k3_2, vos2);

      // The X-side switches open: their channel charge steps X1 and X2 in proportion to the
      // signal, and the hold switch does the same to the track-and-hold's capacitor.
      x1[h] = hold1 * x1[h];
      x2[h] = hold2 * x2[h];
      v1[h] = buffer(x1[h], a1, k3_1, vos1);
      y[h] = buffer(x2[h], a2, k3_2, vos2);
      vh[h] = buffer(hold_th * vin[h], a_th, k3_th, vos_th);

      // p2: the capacitors sample Vh, V1 and OUT (their other plates on VCM)
      s_vh[h] = vh[h];
      s_v1[h] = v1[h];
      s_y[h] = y[h];
    end

    VOUTP = vcm + y_adc[0];
    VOUTN = vcm + y_adc[1];
    CKOUT <= 1'b0;
  end

endmodule
