// lna_rnm driven with one tone (or silence) at one supply; writes rf_in and rf_out each sample
`timescale 1fs/1fs

module lna_rnm_tb;

  real rf_in, rf_out, vdd, ibias;
  real freq, amp, period_s;
  int samples, fd;
  string out_path;

  lna_rnm dut (.rf_in(rf_in), .rf_out(rf_out), .vdd(vdd), .ibias(ibias));

  initial begin
    if (!$value$plusargs("tb_freq=%f", freq)) freq = 6.0e9;
    if (!$value$plusargs("tb_amp=%f", amp)) amp = 0.0;
    if (!$value$plusargs("tb_vdd=%f", vdd)) vdd = 1.2;
    if (!$value$plusargs("tb_ibias=%f", ibias)) ibias = 100.0e-6;
    if (!$value$plusargs("tb_samples=%d", samples) || samples < 1)
      $fatal(1, "lna_rnm_tb: +tb_samples=N missing");
    if (!$value$plusargs("tb_out=%s", out_path)) $fatal(1, "lna_rnm_tb: +tb_out=PATH missing");
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "lna_rnm_tb: cannot write %s", out_path);
    rf_in = 0.0;

    // The model samples rf_in at n T, so each value is set half a period ahead.
    wait (dut.period_fs > 0);
    period_s = dut.period_fs * 1.0e-15;
    #(dut.period_fs / 2);
    for (int n = 1; n <= samples; n++) begin
      rf_in = amp * $sin(2.0 * 3.14159265358979323846 * freq * n * period_s);
      #(dut.period_fs);
      $fdisplay(fd, "%.10e %.10e", rf_in, rf_out);
    end
    $fclose(fd);
    $finish;
  end

endmodule
