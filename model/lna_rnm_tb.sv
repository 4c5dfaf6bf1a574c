// lna_rnm driven with tones (or silence) in one mode, or with +tb_sequence=1 through the modes
`timescale 1fs/1fs

module lna_rnm_tb;

  localparam real PI = 3.14159265358979323846;
  localparam real SETTLE_DB = 0.5;

  real rf_in, rf_out, vdd, ibias;
  logic gs, en;
  real freq, amp, period_s, spacing;
  int samples, fd, flag, sequenced, tones;
  real t_en_ns, t_lg_ns, t_hg_ns;
  string out_path;

  // envelope: a sliding DFT over a window of whole tone periods
  int window;
  real ring_re[$], ring_im[$], sum_re, sum_im;
  real gains[$];
  int edge_sample;
  string edge_name;

  lna_rnm dut (.rf_in(rf_in), .rf_out(rf_out), .vdd(vdd), .ibias(ibias), .gs(gs), .en(en));

  function automatic int whole_periods_window(real f, real t);
    real periods;
    for (int n = 1; n <= 1000; n++) begin
      periods = n * f * t;
      if (periods >= 1.0 && $abs(periods - $floor(periods + 0.5)) < 1.0e-6) return n;
    end
    $fatal(1, "lna_rnm_tb: no window of up to 1000 samples holds whole periods of %g Hz", f);
    return 0;
  endfunction

  task automatic envelope_step(int n);
    real phase, in_re, in_im;
    phase = 2.0 * PI * freq * n * period_s;
    in_re = rf_out * $cos(phase);
    in_im = -rf_out * $sin(phase);
    ring_re.push_back(in_re);
    ring_im.push_back(in_im);
    sum_re += in_re;
    sum_im += in_im;
    if (ring_re.size() > window) begin
      sum_re -= ring_re.pop_front();
      sum_im -= ring_im.pop_front();
    end
    if (ring_re.size() == window)
      gains.push_back(20.0 * $log10(2.0 * $sqrt(sum_re * sum_re + sum_im * sum_im) / window / amp + 1.0e-30));
  endtask

  // the state that the last edge entered, settled at the end of its record
  task automatic report_state;
    real settled;
    int last_out;
    if (gains.size() == 0) $fatal(1, "lna_rnm_tb: %s: too short to read its envelope", edge_name);
    settled = gains[gains.size() - 1];
    if (edge_sample < 0) begin
      $display("lna_rnm_tb: %s: gain %.3f dB", edge_name, settled);
    end else begin
      last_out = -1;
      for (int i = 0; i < gains.size(); i++)
        if ($abs(gains[i] - settled) > SETTLE_DB) last_out = i;
      $display("lna_rnm_tb: %s: gain %.3f dB, within %.1f dB after %.3f ns", edge_name, settled,
               SETTLE_DB, (last_out + 1) * period_s * 1.0e9);
    end
    gains.delete();
  endtask

  initial begin
    if (!$value$plusargs("tb_freq=%f", freq)) freq = 6.0e9;
    // more tones: +tb_tones=N of amplitude amp each, spaced +tb_spacing=HZ from tb_freq
    if (!$value$plusargs("tb_tones=%d", tones)) tones = 1;
    if (!$value$plusargs("tb_spacing=%f", spacing)) spacing = 0.0;
    if (tones < 1 || tones > 1 && !(spacing > 0.0)) $fatal(1, "lna_rnm_tb: +tb_tones=N needs N >= 1 and a spacing");
    if (!$value$plusargs("tb_vdd=%f", vdd)) vdd = 1.2;
    if (!$value$plusargs("tb_ibias=%f", ibias)) ibias = 100.0e-6;
    if (!$value$plusargs("tb_sequence=%d", sequenced)) sequenced = 0;
    if (!$value$plusargs("tb_gs=%d", flag)) flag = 0;
    gs = flag != 0;
    if (!$value$plusargs("tb_en=%d", flag)) flag = 1;
    en = flag != 0;
    if (!$value$plusargs("tb_t_en_ns=%f", t_en_ns)) t_en_ns = 5.0;
    if (!$value$plusargs("tb_t_lg_ns=%f", t_lg_ns)) t_lg_ns = 800.0;
    if (!$value$plusargs("tb_t_hg_ns=%f", t_hg_ns)) t_hg_ns = 850.0;
    // -30 dBm available from 50 ohm for the sequence: 10 mV incident
    if (!$value$plusargs("tb_amp=%f", amp)) amp = sequenced ? 0.01 : 0.0;
    if (sequenced) begin
      if (!(0.0 < t_en_ns && t_en_ns < t_lg_ns && t_lg_ns < t_hg_ns))
        $fatal(1, "lna_rnm_tb: the sequence needs 0 < t_en < t_lg < t_hg");
      if (!(amp > 0.0) || tones != 1) $fatal(1, "lna_rnm_tb: the sequence needs one tone");
      en = 0;
      gs = 0;
    end
    if (!$value$plusargs("tb_samples=%d", samples)) samples = 0;
    if (!$value$plusargs("tb_out=%s", out_path)) out_path = "";
    if (!sequenced && (samples < 1 || out_path == ""))
      $fatal(1, "lna_rnm_tb: +tb_samples=N and +tb_out=PATH are needed without +tb_sequence=1");
    fd = 0;
    if (out_path != "") begin
      fd = $fopen(out_path, "w");
      if (fd == 0) $fatal(1, "lna_rnm_tb: cannot write %s", out_path);
    end
    rf_in = 0.0;

    // The model samples rf_in at n T, so each value is set half a period ahead.
    wait (dut.period_fs > 0);
    period_s = dut.period_fs * 1.0e-15;
    if (sequenced) begin
      if (samples < 1) samples = int'((t_hg_ns + 100.0) * 1.0e-9 / period_s);
      if (samples * period_s * 1.0e9 < t_hg_ns + 10.0)
        $fatal(1, "lna_rnm_tb: %0d samples end before the last edge", samples);
      window = whole_periods_window(freq, period_s);
      sum_re = 0.0;
      sum_im = 0.0;
      edge_sample = -1;
      edge_name = "power-down";
    end
    #(dut.period_fs / 2);
    for (int n = 1; n <= samples; n++) begin
      // each edge lands on the sample at or after its time
      if (sequenced && !en && n * period_s >= t_en_ns * 1.0e-9) begin
        report_state();
        en = 1;
        edge_sample = n;
        edge_name = $sformatf("en rises at %.3f ns into high gain", n * period_s * 1.0e9);
      end
      if (sequenced && en && !gs && n * period_s >= t_lg_ns * 1.0e-9 && n * period_s < t_hg_ns * 1.0e-9) begin
        report_state();
        gs = 1;
        edge_sample = n;
        edge_name = $sformatf("gs rises at %.3f ns into low gain", n * period_s * 1.0e9);
      end
      if (sequenced && gs && n * period_s >= t_hg_ns * 1.0e-9) begin
        report_state();
        gs = 0;
        edge_sample = n;
        edge_name = $sformatf("gs falls at %.3f ns into high gain", n * period_s * 1.0e9);
      end
      rf_in = 0.0;
      // Schroeder's phases keep the crest factor of many tones low.
      for (int k = 0; k < tones; k++)
        rf_in += amp * $sin(2.0 * PI * (freq + k * spacing) * n * period_s + PI * k * k / tones);
      #(dut.period_fs);
      if (fd != 0) $fdisplay(fd, "%.10e %.10e", rf_in, rf_out);
      if (sequenced) envelope_step(n);
    end
    if (sequenced) report_state();
    if (fd != 0) $fclose(fd);
    $finish;
  end

endmodule
