// lna_rnm driven with a recorded input, one rf_in value a line; writes rf_out each sample
`timescale 1fs/1fs

module lna_rnm_record_tb;

  real rf_in, rf_out, vdd, ibias, value;
  int fd_in, fd_out, code, samples;
  string in_path, out_path;

  // high gain, on
  lna_rnm dut (.rf_in(rf_in), .rf_out(rf_out), .vdd(vdd), .ibias(ibias), .gs(1'b0), .en(1'b1));

  initial begin
    if (!$value$plusargs("rec_in=%s", in_path)) $fatal(1, "lna_rnm_record_tb: +rec_in=PATH missing");
    if (!$value$plusargs("rec_out=%s", out_path)) $fatal(1, "lna_rnm_record_tb: +rec_out=PATH missing");
    if (!$value$plusargs("rec_vdd=%f", vdd)) vdd = 1.2;
    if (!$value$plusargs("rec_ibias=%f", ibias)) ibias = 100.0e-6;
    fd_in = $fopen(in_path, "r");
    if (fd_in == 0) $fatal(1, "lna_rnm_record_tb: cannot read %s", in_path);
    fd_out = $fopen(out_path, "w");
    if (fd_out == 0) $fatal(1, "lna_rnm_record_tb: cannot write %s", out_path);
    rf_in = 0.0;
    samples = 0;

    // The model samples rf_in at n T, so each value is set half a period ahead.
    wait (dut.period_fs > 0);
    $fdisplay(fd_out, "# period_fs %0d", dut.period_fs);
    #(dut.period_fs / 2);
    forever begin
      code = $fscanf(fd_in, "%f", value);
      if (code != 1) break;
      rf_in = value;
      #(dut.period_fs);
      $fdisplay(fd_out, "%.10e", rf_out);
      samples++;
    end
    if (!$feof(fd_in)) $fatal(1, "lna_rnm_record_tb: %s: not a number after %0d samples", in_path, samples);
    $fclose(fd_in);
    $fdisplay(fd_out, "# samples %0d", samples);
    $fclose(fd_out);
    $finish;
  end

endmodule
