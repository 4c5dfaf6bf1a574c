// Real-number model of the LNA from RFIN to RFOUT, for the chip's simulations.
// We sample rf_in at fs, add the input-referred noise, filter it with the fitted S21 as parallel
// second-order sections (bilinear transform, prewarped at 6 GHz), and limit the output with a
// tanh whose level gives the input P1dB at 6 GHz. High gain, low gain and power-down each have
// their own fit, and a change of mode crossfades linearly from the old state's output to the new
// one's over the time the transistors take. benches/model.py and benches/model_modes.py write the
// parameter file from the transistor runs at one corner.
`timescale 1fs/1fs

module lna_rnm (
  input  real  rf_in,
  output real  rf_out,
  input  real  vdd,
  input  real  ibias,
  input  logic gs,
  input  logic en
);

  localparam int MAX_SECTIONS = 16;
  localparam int MAX_LINES = 512;
  localparam int STATES = 3;
  localparam int HG = 0;
  localparam int LG = 1;
  localparam int PD = 2;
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

  // fitted states: S21, noise and compression of each
  real fs_hz;
  real d[STATES], nf_db[STATES], ip1db_dbm[STATES];
  int sections[STATES];
  real p_re[STATES][MAX_SECTIONS], p_im[STATES][MAX_SECTIONS];
  real r_re[STATES][MAX_SECTIONS], r_im[STATES][MAX_SECTIONS];
  bit loaded[STATES];

  // sections as y = (n0 + n1 z^-1 + n2 z^-2) / (1 + a1 z^-1 + a2 z^-2), transposed form
  real n0[STATES][MAX_SECTIONS], n1[STATES][MAX_SECTIONS], n2[STATES][MAX_SECTIONS];
  real a1[STATES][MAX_SECTIONS], a2[STATES][MAX_SECTIONS];
  real s1[STATES][MAX_SECTIONS], s2[STATES][MAX_SECTIONS];
  real noise_sigma[STATES], out_sat[STATES];

  // mode changes
  real en_rise_ns, gs_rise_ns, gs_fall_ns;
  int target;
  real weight[STATES], from_weight[STATES];
  longint fade_step, fade_steps;

  longint period_fs;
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

  function automatic string prefix(int s);
    return s == LG ? "lg_" : s == PD ? "pd_" : "";
  endfunction

  function automatic string state_name(int s);
    return s == LG ? "low gain" : s == PD ? "power-down" : "high gain";
  endfunction

  // a name that some state reads when it is first selected
  function automatic bit mode_key(string name);
    string pre, rest;
    if (name == "en_rise_ns" || name == "gs_rise_ns" || name == "gs_fall_ns") return 1;
    if (name.len() < 4) return 0;
    pre = name.substr(0, 2);
    rest = name.substr(3, name.len() - 1);
    if (pre != "lg_" && pre != "pd_") return 0;
    if (rest == "d" || rest == "sections") return 1;
    if (pre == "lg_" && (rest == "nf_db" || rest == "ip1db_dbm")) return 1;
    for (int k = 1; k <= MAX_SECTIONS; k++)
      if (rest == $sformatf("p%0d_re", k) || rest == $sformatf("p%0d_im", k) ||
          rest == $sformatf("r%0d_re", k) || rest == $sformatf("r%0d_im", k))
        return 1;
    return 0;
  endfunction

  function automatic real time_key(string name);
    real t;
    t = param(name);
    if (!(t >= 0.0)) $fatal(1, "lna_rnm: %s: %s must be at least 0", path, name);
    return t;
  endfunction

  // one state's keys, checked when the state is first selected
  task automatic load_state(int s);
    string pre, name;
    real count_value;
    bit unknown;
    pre = prefix(s);
    d[s] = param({pre, "d"});
    if (s == PD) begin
      nf_db[s] = 0.0;
      ip1db_dbm[s] = 0.0;
    end else begin
      nf_db[s] = param({pre, "nf_db"});
      ip1db_dbm[s] = param({pre, "ip1db_dbm"});
      if (!(nf_db[s] >= 0.0)) $fatal(1, "lna_rnm: %s: %snf_db must be at least 0", path, pre);
    end
    count_value = param({pre, "sections"});
    sections[s] = int'(count_value);
    if (sections[s] != count_value || sections[s] < 1 || sections[s] > MAX_SECTIONS)
      $fatal(1, "lna_rnm: %s: %ssections must be a whole number from 1 to %0d", path, pre, MAX_SECTIONS);
    for (int k = 0; k < sections[s]; k++) begin
      p_re[s][k] = param($sformatf("%sp%0d_re", pre, k + 1));
      p_im[s][k] = param($sformatf("%sp%0d_im", pre, k + 1));
      r_re[s][k] = param($sformatf("%sr%0d_re", pre, k + 1));
      r_im[s][k] = param($sformatf("%sr%0d_im", pre, k + 1));
      if (!(p_re[s][k] < 0.0) || p_im[s][k] < 0.0)
        $fatal(1, "lna_rnm: %s: pole %sp%0d must lie in the left half plane with Im >= 0", path, pre, k + 1);
      if (p_im[s][k] == 0.0 && r_im[s][k] != 0.0)
        $fatal(1, "lna_rnm: %s: real pole %sp%0d needs a real residue", path, pre, k + 1);
    end
    if (s == LG) begin
      gs_rise_ns = time_key("gs_rise_ns");
      gs_fall_ns = time_key("gs_fall_ns");
    end
    if (s == PD) en_rise_ns = time_key("en_rise_ns");

    // a section beyond the count is a key that nothing reads
    for (int i = 0; i < count; i++) begin
      if (used[i]) continue;
      name = names[i];
      if (s == HG) unknown = !mode_key(name);
      else unknown = name.substr(0, 2) == pre;
      if (unknown) $fatal(1, "lna_rnm: %s: unknown parameter %s", path, names[i]);
    end

    discretise(s);
    // noise: excess density (F - 1) k T0 into R0, over fs / 2, as an incident wave
    noise_sigma[s] = s == PD ? 0.0 : $sqrt((10.0 ** (nf_db[s] / 10.0) - 1.0) * K_BOLTZMANN * T0 * R0 * fs_hz / 2.0);
    // compression: rf_in amplitude at P1dB is half the source's EMF
    if (s != PD) out_sat[s] = gain_at(s, F_WARP) * $sqrt(8.0 * R0 * 1.0e-3 * 10.0 ** (ip1db_dbm[s] / 10.0)) / 2.0 / TANH_X1DB;
    loaded[s] = 1;
  endtask

  // |S21(j 2 pi f)| of one state's rational function
  function automatic real gain_at(int s, real f);
    real w, h_re, h_im, den;
    w = 2.0 * PI * f;
    h_re = d[s];
    h_im = 0.0;
    for (int k = 0; k < sections[s]; k++) begin
      // r / (jw - p)
      den = p_re[s][k] * p_re[s][k] + (w - p_im[s][k]) * (w - p_im[s][k]);
      h_re += (-r_re[s][k] * p_re[s][k] + r_im[s][k] * (w - p_im[s][k])) / den;
      h_im += (-r_re[s][k] * (w - p_im[s][k]) - r_im[s][k] * p_re[s][k]) / den;
      if (p_im[s][k] != 0.0) begin
        // conjugate: conj(r) / (jw - conj(p))
        den = p_re[s][k] * p_re[s][k] + (w + p_im[s][k]) * (w + p_im[s][k]);
        h_re += (-r_re[s][k] * p_re[s][k] - r_im[s][k] * (w + p_im[s][k])) / den;
        h_im += (-r_re[s][k] * (w + p_im[s][k]) + r_im[s][k] * p_re[s][k]) / den;
      end
    end
    return $sqrt(h_re * h_re + h_im * h_im);
  endfunction

  // bilinear sections
  task automatic discretise(int s);
    real c, b1, b0, c1, c0, dd0, dd1, dd2, nn0, nn1, nn2;
    c = 2.0 * PI * F_WARP / $tan(PI * F_WARP / fs_hz);
    for (int k = 0; k < sections[s]; k++) begin
      if (p_im[s][k] == 0.0) begin
        // r / (s - p)
        dd0 = c - p_re[s][k];
        dd1 = -(c + p_re[s][k]);
        dd2 = 0.0;
        nn0 = r_re[s][k];
        nn1 = r_re[s][k];
        nn2 = 0.0;
      end else begin
        // (b1 s + b0) / (s^2 + c1 s + c0) for the pair
        b1 = 2.0 * r_re[s][k];
        b0 = -2.0 * (r_re[s][k] * p_re[s][k] + r_im[s][k] * p_im[s][k]);
        c1 = -2.0 * p_re[s][k];
        c0 = p_re[s][k] * p_re[s][k] + p_im[s][k] * p_im[s][k];
        dd0 = c * c + c1 * c + c0;
        dd1 = 2.0 * (c0 - c * c);
        dd2 = c * c - c1 * c + c0;
        nn0 = b1 * c + b0;
        nn1 = 2.0 * b0;
        nn2 = b0 - b1 * c;
      end
      n0[s][k] = nn0 / dd0;
      n1[s][k] = nn1 / dd0;
      n2[s][k] = nn2 / dd0;
      a1[s][k] = dd1 / dd0;
      a2[s][k] = dd2 / dd0;
    end
    clear(s);
  endtask

  task automatic clear(int s);
    for (int k = 0; k < MAX_SECTIONS; k++) begin
      s1[s][k] = 0.0;
      s2[s][k] = 0.0;
    end
  endtask

  // mode from the pins
  // The pins are read once a sample, so a pulse shorter than the period may go unseen.
  task automatic select;
    int want;
    real fade_ns;
    if ($isunknown(en)) $fatal(1, "lna_rnm: en is %b at %0t fs", en, $time);
    if ($isunknown(gs)) $fatal(1, "lna_rnm: gs is %b at %0t fs", gs, $time);
    want = !en ? PD : gs ? LG : HG;
    if (want == target) return;
    if (!loaded[want]) load_state(want);
    // A fall of en takes effect at once, since the transistors' fall is not fitted.
    if (target < 0 || want == PD) fade_ns = 0.0;
    else if (target == PD) fade_ns = en_rise_ns;
    else if (want == LG) fade_ns = gs_rise_ns;
    else fade_ns = gs_fall_ns;
    // A GS edge during a wake still waits for the rest of the wake.
    if (want != PD && target != PD && weight[PD] * en_rise_ns > fade_ns) fade_ns = weight[PD] * en_rise_ns;
    for (int s = 0; s < STATES; s++) from_weight[s] = weight[s];
    target = want;
    fade_step = 0;
    fade_steps = longint'(fade_ns * 1.0e6 / period_fs);
  endtask

  // weights: from the old mix to the target, linearly over fade_steps samples
  task automatic fade;
    real f;
    if (fade_step > fade_steps) return;
    if (fade_step == fade_steps) begin
      for (int s = 0; s < STATES; s++) begin
        if (s != target && weight[s] != 0.0) clear(s);
        weight[s] = s == target ? 1.0 : 0.0;
      end
      fade_step++;
      return;
    end
    f = real'(fade_step) / fade_steps;
    for (int s = 0; s < STATES; s++) weight[s] = (1.0 - f) * from_weight[s] + (s == target ? f : 0.0);
    fade_step++;
  endtask

  // one sample
  task automatic step;
    int draw;
    real x, y, v, out;
    select();
    fade();
    if (vdd < VDD_MIN || ibias < IBIAS_MIN) begin
      for (int s = 0; s < STATES; s++) clear(s);
      rf_out = 0.0;
      return;
    end
    // $dist_normal returns whole numbers, so it is drawn in millionths of sigma.
    if (noise_on) draw = $dist_normal(seed, 0, 1000000);
    out = 0.0;
    for (int s = 0; s < STATES; s++) begin
      if (weight[s] == 0.0) continue;
      x = rf_in;
      if (noise_on && s != PD) x += noise_sigma[s] * draw / 1.0e6;
      y = d[s] * x;
      for (int k = 0; k < sections[s]; k++) begin
        v = n0[s][k] * x + s1[s][k];
        s1[s][k] = n1[s][k] * x - a1[s][k] * v + s2[s][k];
        s2[s][k] = n2[s][k] * x - a2[s][k] * v;
        y += v;
      end
      // The isolation path is far below any level that compresses.
      if (s != PD) y = out_sat[s] * $tanh(y / out_sat[s]);
      out += weight[s] * y;
    end
    rf_out = out;
  endtask

  initial begin
    int flag;
    rf_out = 0.0;
    target = -1;
    for (int s = 0; s < STATES; s++) begin
      loaded[s] = 0;
      weight[s] = 0.0;
    end
    if (!$value$plusargs("lna_rnm_params=%s", path)) path = "model/lna_rnm_tt.params";
    if (!$value$plusargs("lna_rnm_noise=%d", flag)) flag = 1;
    noise_on = (flag != 0);
    if (!$value$plusargs("lna_rnm_seed=%d", seed)) seed = 1;
    read_file();
    fs_hz = param("fs_hz");
    if (!(fs_hz > 4.0 * F_WARP)) $fatal(1, "lna_rnm: %s: fs_hz must exceed %g", path, 4.0 * F_WARP);

    // The clock runs on whole femtoseconds, so the filters are made for the rounded rate.
    period_fs = longint'(1.0e15 / fs_hz);
    fs_hz = 1.0e15 / period_fs;
    load_state(HG);

    forever begin
      #(period_fs);
      step();
    end
  end

endmodule
