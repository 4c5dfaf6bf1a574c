// Real-number model of the LNA from RFIN to RFOUT, for the chip's simulations.
// We sample rf_in at fs, add the input-referred noise, filter it with the fitted S21 as parallel
// second-order sections (bilinear transform, prewarped at 6 GHz), and limit the output with a
// tanh whose level gives the input P1dB at 6 GHz. benches/model.py writes the parameter file
// from the transistor runs at one corner.
`timescale 1fs/1fs

module lna_rnm (
  input  real rf_in,
  output real rf_out,
  input  real vdd,
  input  real ibias
);

  localparam int MAX_SECTIONS = 16;
  localparam int MAX_LINES = 256;
  localparam real PI = 3.14159265358979323846;
  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam real R0 = 50.0;
  localparam real F_WARP = 6.0e9;
  // The fundamental of tanh(x sin wt) is 1 dB below x sin wt at this x.
  localparam real TANH_X1DB = 0.712697;

  // supply and bias thresholds
  // Below either one the stages carry no current, so the chip passes nothing to RFOUT.
  localparam real VDD_MIN = 1.0;
  localparam real IBIAS_MIN = 50.0e-6;

  // parameter file
  string path;
  string names[MAX_LINES];
  real values[MAX_LINES];
  bit used[MAX_LINES];
  int count;

  // fitted amplifier
  real fs_hz, d, nf_db, ip1db_dbm;
  int sections;
  real p_re[MAX_SECTIONS], p_im[MAX_SECTIONS], r_re[MAX_SECTIONS], r_im[MAX_SECTIONS];

  // sections as y = (n0 + n1 z^-1 + n2 z^-2) / (1 + a1 z^-1 + a2 z^-2), transposed form
  real n0[MAX_SECTIONS], n1[MAX_SECTIONS], n2[MAX_SECTIONS];
  real a1[MAX_SECTIONS], a2[MAX_SECTIONS];
  real s1[MAX_SECTIONS], s2[MAX_SECTIONS];

  longint period_fs;
  real noise_sigma, out_sat;
  bit noise_on;
  int seed;

  // reading
  task automatic read_file;
    int fd, n, line_no;
    string line, name, extra;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lna_rnm: cannot open parameter file %s", path);
    count = 0;
    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      line_no++;
      name = "";
      extra = "";
      n = $sscanf(line, "%s %f %s", name, value, extra);
      if (n <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (n != 2 || value != value || value > 1.0e300 || value < -1.0e300)
        $fatal(1, "lna_rnm: %s:%0d: not a 'name value' line: %s", path, line_no, line);
      for (int i = 0; i < count; i++)
        if (names[i] == name) $fatal(1, "lna_rnm: %s: %s given twice", path, name);
      if (count == MAX_LINES) $fatal(1, "lna_rnm: %s: too many lines", path);
      names[count] = name;
      values[count] = value;
      used[count] = 0;
      count++;
    end
    $fclose(fd);
  endtask

  function automatic real param(string name);
    for (int i = 0; i < count; i++)
      if (names[i] == name) begin
        used[i] = 1;
        return values[i];
      end
    $fatal(1, "lna_rnm: %s: parameter %s missing", path, name);
    return 0.0;
  endfunction

  task automatic load;
    real count_value;
    read_file();
    fs_hz = param("fs_hz");
    d = param("d");
    nf_db = param("nf_db");
    ip1db_dbm = param("ip1db_dbm");
    count_value = param("sections");
    sections = int'(count_value);
    if (sections != count_value || sections < 1 || sections > MAX_SECTIONS)
      $fatal(1, "lna_rnm: %s: sections must be a whole number from 1 to %0d", path, MAX_SECTIONS);
    for (int k = 0; k < sections; k++) begin
      p_re[k] = param($sformatf("p%0d_re", k + 1));
      p_im[k] = param($sformatf("p%0d_im", k + 1));
      r_re[k] = param($sformatf("r%0d_re", k + 1));
      r_im[k] = param($sformatf("r%0d_im", k + 1));
      if (!(p_re[k] < 0.0) || p_im[k] < 0.0)
        $fatal(1, "lna_rnm: %s: pole %0d must lie in the left half plane with Im >= 0", path, k + 1);
      if (p_im[k] == 0.0 && r_im[k] != 0.0)
        $fatal(1, "lna_rnm: %s: real pole %0d needs a real residue", path, k + 1);
    end
    for (int i = 0; i < count; i++)
      if (!used[i]) $fatal(1, "lna_rnm: %s: unknown parameter %s", path, names[i]);
    if (!(fs_hz > 4.0 * F_WARP)) $fatal(1, "lna_rnm: %s: fs_hz must exceed %g", path, 4.0 * F_WARP);
    if (!(nf_db >= 0.0)) $fatal(1, "lna_rnm: %s: nf_db must be at least 0", path);
  endtask

  // |S21(j 2 pi f)| of the rational function
  function automatic real gain_at(real f);
    real w, h_re, h_im, den;
    w = 2.0 * PI * f;
    h_re = d;
    h_im = 0.0;
    for (int k = 0; k < sections; k++) begin
      // r / (jw - p)
      den = p_re[k] * p_re[k] + (w - p_im[k]) * (w - p_im[k]);
      h_re += (-r_re[k] * p_re[k] + r_im[k] * (w - p_im[k])) / den;
      h_im += (-r_re[k] * (w - p_im[k]) - r_im[k] * p_re[k]) / den;
      if (p_im[k] != 0.0) begin
        // conjugate: conj(r) / (jw - conj(p))
        den = p_re[k] * p_re[k] + (w + p_im[k]) * (w + p_im[k]);
        h_re += (-r_re[k] * p_re[k] - r_im[k] * (w + p_im[k])) / den;
        h_im += (-r_re[k] * (w + p_im[k]) + r_im[k] * p_re[k]) / den;
      end
    end
    return $sqrt(h_re * h_re + h_im * h_im);
  endfunction

  // bilinear sections
  task automatic discretise;
    real c, b1, b0, c1, c0, dd0, dd1, dd2, nn0, nn1, nn2;
    c = 2.0 * PI * F_WARP / $tan(PI * F_WARP / fs_hz);
    for (int k = 0; k < sections; k++) begin
      if (p_im[k] == 0.0) begin
        // r / (s - p)
        dd0 = c - p_re[k];
        dd1 = -(c + p_re[k]);
        dd2 = 0.0;
        nn0 = r_re[k];
        nn1 = r_re[k];
        nn2 = 0.0;
      end else begin
        // (b1 s + b0) / (s^2 + c1 s + c0) for the pair
        b1 = 2.0 * r_re[k];
        b0 = -2.0 * (r_re[k] * p_re[k] + r_im[k] * p_im[k]);
        c1 = -2.0 * p_re[k];
        c0 = p_re[k] * p_re[k] + p_im[k] * p_im[k];
        dd0 = c * c + c1 * c + c0;
        dd1 = 2.0 * (c0 - c * c);
        dd2 = c * c - c1 * c + c0;
        nn0 = b1 * c + b0;
        nn1 = 2.0 * b0;
        nn2 = b0 - b1 * c;
      end
      n0[k] = nn0 / dd0;
      n1[k] = nn1 / dd0;
      n2[k] = nn2 / dd0;
      a1[k] = dd1 / dd0;
      a2[k] = dd2 / dd0;
      s1[k] = 0.0;
      s2[k] = 0.0;
    end
  endtask

  // one sample
  task automatic step;
    real x, y, v;
    if (vdd < VDD_MIN || ibias < IBIAS_MIN) begin
      for (int k = 0; k < sections; k++) begin
        s1[k] = 0.0;
        s2[k] = 0.0;
      end
      rf_out = 0.0;
    end else begin
      x = rf_in;
      // $dist_normal returns whole numbers, so it is drawn in millionths of sigma.
      if (noise_on) x += noise_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      y = d * x;
      for (int k = 0; k < sections; k++) begin
        v = n0[k] * x + s1[k];
        s1[k] = n1[k] * x - a1[k] * v + s2[k];
        s2[k] = n2[k] * x - a2[k] * v;
        y += v;
      end
      rf_out = out_sat * $tanh(y / out_sat);
    end
  endtask

  initial begin
    real a_p1db;
    int flag;
    rf_out = 0.0;
    if (!$value$plusargs("lna_rnm_params=%s", path)) path = "model/lna_rnm_tt.params";
    if (!$value$plusargs("lna_rnm_noise=%d", flag)) flag = 1;
    noise_on = (flag != 0);
    if (!$value$plusargs("lna_rnm_seed=%d", seed)) seed = 1;
    load();

    // The clock runs on whole femtoseconds, so the filter is made for the rounded rate.
    period_fs = longint'(1.0e15 / fs_hz);
    fs_hz = 1.0e15 / period_fs;
    discretise();

    // noise: excess density (F - 1) k T0 into R0, over fs / 2, as an incident wave
    noise_sigma = $sqrt((10.0 ** (nf_db / 10.0) - 1.0) * K_BOLTZMANN * T0 * R0 * fs_hz / 2.0);

    // compression: rf_in amplitude at P1dB is half the source's EMF
    a_p1db = $sqrt(8.0 * R0 * 1.0e-3 * 10.0 ** (ip1db_dbm / 10.0)) / 2.0;
    out_sat = gain_at(F_WARP) * a_p1db / TANH_X1DB;

    forever begin
      #(period_fs);
      step();
    end
  end

endmodule
