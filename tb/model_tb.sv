// model_tb: runs cunbiq_model on a file of input samples and writes what the ADC takes at CKOUT
`timescale 1ns / 1ps

module model_tb;
  logic CLK = 1'b0, RST_N = 1'b1, SPD = 1'b0;
  real  VINP = 1.8, VINN = 1.8;
  real  VOUTP, VOUTN;
  logic CKOUT;

  cunbiq_model dut (.*);

  real tclk_ns = 10.0;
  always #(tclk_ns / 2) CLK = ~CLK;

  // differential input samples, one a line; sample k is applied as p1 number k begins
  real    samples [$];
  string  in_path, out_path, line;
  int     fd_in, fd_out, spd, applied = 0, written = 0;
  real    value, vin_now = 0.0;

  initial begin
    if (!$value$plusargs("model_input=%s", in_path)) $fatal(1, "model_tb: no +model_input=FILE");
    if (!$value$plusargs("model_output=%s", out_path)) $fatal(1, "model_tb: no +model_output=FILE");
    if ($value$plusargs("spd=%d", spd)) SPD = spd[0];
    void'($value$plusargs("tclk_ns=%f", tclk_ns));
    fd_in = $fopen(in_path, "r");
    if (fd_in == 0) $fatal(1, "model_tb: can't open %s", in_path);
    while ($fgets(line, fd_in)) begin
      if ($sscanf(line, "%f", value) != 1) $fatal(1, "model_tb: unparsed input line: %s", line);
      samples.push_back(value);
    end
    $fclose(fd_in);
    if (samples.size() == 0) $fatal(1, "model_tb: %s holds no samples", in_path);
    fd_out = $fopen(out_path, "w");
    if (fd_out == 0) $fatal(1, "model_tb: can't write %s", out_path);

    // reset, asserted and released between CLK edges
    #1 RST_N = 1'b0;
    #(3.3 * tclk_ns) RST_N = 1'b1;
  end

  always @(posedge CKOUT) begin
    if (applied < samples.size()) vin_now = samples[applied];
    else vin_now = 0.0;
    applied++;
    VINP = dut.vcm + vin_now / 2;
    VINN = dut.vcm - vin_now / 2;
  end

  // CKOUT falls after OUT has taken its new value, so the sample is read at the edge
  always @(negedge CKOUT) begin
    $fdisplay(fd_out, "%.6f %.15e %.15e", $realtime, vin_now, VOUTP - VOUTN);
    written++;
    if (written == samples.size()) begin
      $fclose(fd_out);
      $finish;
    end
  end

  // a clock that stops would hang the run
  initial begin
    #1;
    wait (samples.size() > 0);
    #(samples.size() * 8.0 * tclk_ns * 1.5 + 1000.0);
    $fatal(1, "model_tb: CKOUT fell only %0d times for %0d samples", written, samples.size());
  end

endmodule
