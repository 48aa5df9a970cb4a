// channel_model: real-number model of one 5 V output channel (buffer, 1:12 demultiplexer, 12 columns).
// Ports are the channel's pins as reals (analog) and logic (the 1.8 V pins, 1 = high).
// Parameters: a text file named by the plusarg +channel_params=FILE, written by the model bench's block
// runs at one corner (benches/model.py); see doc/model.rst for the equations (M1..M7, named below).
// Columns start discharged (every node 0 V); a bench precharges one with the task precharge(k, v).
// Fixed step DT_NS: explicit Euler on the ladder is stable for DT < 2 / lambda_max, and by Gershgorin
// lambda_max <= 4 / (R C) = 1 / 3 ns for 3 kOhm, 4 pF sections, so DT < 6 ns; 1 ns keeps
// lambda_max DT <= 0.33 and the buffer's pole resolved (2 pi f_u DT <= 0.13 at 20 MHz). Halving the step
// moved the settle bench's times at tt by under 0.1 %.
`timescale 1ns / 1ps
module channel_model #(
    parameter real DT_NS = 1.0  // fixed integration step, ns (stability: see the header)
) (
    input  real         vdda,   // V, supply of the buffer and the demultiplexer
    input  real         vin,    // V, the DAC tap's level (the buffer's input draws no current)
    input  logic [11:0] sel,    // sel[k] = 1: gate k+1 closed, column k+1 driven
    input  logic        boost,  // slew enhancement: 1 for the first 0.4 of a slot
    input  logic        pd,     // 1: buffer and bias generator off, BUFOUT high impedance
    input  logic        eco,    // 1: economy bias
    output real         bufout, // V, buffer output
    output real         col1, col2, col3, col4, col5, col6,     // V, each column's near end
    output real         col7, col8, col9, col10, col11, col12   // (demultiplexer side of the ladder)
);

  localparam int    NCOL   = 12;      // columns of one channel
  localparam int    NSEC   = 5;       // ladder sections of one column
  localparam real   R_SEC  = 3.0e3;   // Ohm, one section's resistance (the panel's, benches/inc/column.spice)
  localparam real   C_SEC  = 4.0e-12; // F, one section's capacitance
  localparam int    NSR    = 18;      // slew table: output levels 0.05 .. 0.90 of the code range
  localparam int    NRON   = 9;       // Ron table: gate levels 0.3 .. VDDA-0.3 V
  localparam int    NCM    = 3;       // unity-gain frequency and offset: common mode lo, mid, hi
  localparam real   TWO_PI = 6.283185307179586;
  localparam real   DT     = DT_NS * 1.0e-9;  // s
  localparam real   T_REST_NS = 2000.0;        // ns: an open column has come to rest (M7)
  localparam real   V_STEP = 0.1;              // V: an input error this large is a step (M3)
  localparam int    NKICK  = 65;               // release table: 0 .. 64 steps after BOOST falls (M8)
  localparam real   KICK_DT_NS = 10.0;         // ns, its step in fast mode (economy: twice)

  // ---- parameters (doc/model.rst, "Parameters"), read at time 0 ----
  real cm_v      [NCM];            // V, the common modes of the loop and offset runs
  real ugf_hz    [2][2][NCM];      // [eco][boost][cm], Hz
  real lout_h    [2][2][NCM];      // [eco][boost][cm], H: BUFOUT's closed-loop output inductance (M5)
  real vos_v     [NCM];            // V, input offset at each common mode
  real sr_lvl    [NSR];            // V, output levels of the slew table
  real sr_vps    [2][2][2][NSR];   // [eco][boost][fall=0, rise=1][level], V/s
  real lat_s     [2][2][2];        // [eco][boost][fall=0, rise=1], s: slew latency after a step (M3)
  real ilim_a    [2][2][2];        // [eco][boost][sink=0, source=1], A
  real ron_lvl   [NRON];           // V
  real ron_ohm   [NRON];           // Ohm
  real t_wake_s  [2];              // [eco], s
  real tau_b_s   [2];              // [eco], s: the boosted rate's decay after BOOST falls (M3)
  real kick_v    [2][NCM][NKICK];  // [eco][cm][j], V: BUFOUT j steps after BOOST falls, less its rest level (M8)

  // ---- state (integrated on the step) and the network's values (solved between steps) ----
  real v_buf;                      // V, the buffer's own output level (M3)
  real n [NCOL][NSEC];             // V, ladder capacitor nodes n1..n5 of each column (M7)
  real ron [NCOL];                 // Ohm, each gate's Ron at its present level (M6)
  real b;                          // V, BUFOUT (M5)
  real i_col [NCOL];               // A, current from BUFOUT into each column (M5)
  real vcol [NCOL];                // V, each column's near end (M5)
  real t_open [NCOL];              // ns, when each gate was last seen closed (M7)
  real w_boost = 0.0;              // the boost units' share of rate, gain and output impedance (M3)
  real t_pd_fall;                  // ns, when PD last fell (M4)
  logic awake;                     // buffer driving (M4)
  logic stepping = 1'b0;           // an input step is under way (M3)
  logic step_up;                   // its direction
  real t_step;                     // ns, when it began
  logic params_read = 1'b0;        // the step starts once the parameters are read

  // ---- parameter file: "name value" lines in SI units, '#' starts a comment ----
  string params_file;
  function automatic real param(input string name);
    int fd, cnt, hits;
    string line, key, extra;
    real val, got;
    hits = 0;
    got = 0.0;
    fd = $fopen(params_file, "r");
    if (fd == 0) $fatal(1, "channel_model: cannot open parameter file %s", params_file);
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) continue;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      key = "";
      extra = "";
      cnt = $sscanf(line, "%s %g %s", key, val, extra);
      if (cnt <= 0 && key == "") continue;  // blank or comment
      if (cnt != 2) $fatal(1, "channel_model: %s: garbled line: %s", params_file, line);
      if (val != val) $fatal(1, "channel_model: %s: %s is not a number", params_file, key);
      if (key == name) begin
        hits++;
        got = val;
      end
    end
    $fclose(fd);
    if (hits == 0) $fatal(1, "channel_model: %s has no %s", params_file, name);
    if (hits > 1) $fatal(1, "channel_model: %s gives %s %0d times", params_file, name, hits);
    return got;
  endfunction

  // the names of the table axes in the file
  function automatic string mode_name(input int e);
    return e ? "eco" : "fast";
  endfunction
  function automatic string boost_name(input int bo);
    return bo ? "boost" : "normal";
  endfunction
  function automatic string cm_name(input int c);
    return c == 0 ? "lo" : (c == 1 ? "mid" : "hi");
  endfunction

  initial begin
    if (!$value$plusargs("channel_params=%s", params_file))
      $fatal(1, "channel_model: no +channel_params=FILE given");
    for (int c = 0; c < NCM; c++) begin
      cm_v[c]  = param($sformatf("cm_%s_v", cm_name(c)));
      vos_v[c] = param($sformatf("vos_%s_v", cm_name(c)));
      for (int e = 0; e < 2; e++)
        for (int bo = 0; bo < 2; bo++)
        begin
          ugf_hz[e][bo][c] = param($sformatf("ugf_%s_%s_%s_hz", mode_name(e), boost_name(bo), cm_name(c)));
          lout_h[e][bo][c] = param($sformatf("lout_%s_%s_%s_h", mode_name(e), boost_name(bo), cm_name(c)));
        end
    end
    for (int k = 0; k < NSR; k++) begin
      sr_lvl[k] = param($sformatf("sr_level_%0d_v", k));
      for (int e = 0; e < 2; e++)
        for (int bo = 0; bo < 2; bo++) begin
          sr_vps[e][bo][1][k] = param($sformatf("sr_%s_%s_rise_%0d_vps", mode_name(e), boost_name(bo), k));
          sr_vps[e][bo][0][k] = param($sformatf("sr_%s_%s_fall_%0d_vps", mode_name(e), boost_name(bo), k));
        end
    end
    for (int e = 0; e < 2; e++)
      for (int bo = 0; bo < 2; bo++) begin
        // a negative latency (a step that starts faster than the table) holds nothing
        lat_s[e][bo][1] = param($sformatf("lat_%s_%s_rise_s", mode_name(e), boost_name(bo)));
        lat_s[e][bo][0] = param($sformatf("lat_%s_%s_fall_s", mode_name(e), boost_name(bo)));
      end
    for (int e = 0; e < 2; e++)
      for (int bo = 0; bo < 2; bo++) begin
        ilim_a[e][bo][1] = param($sformatf("ilim_%s_%s_src_a", mode_name(e), boost_name(bo)));
        ilim_a[e][bo][0] = param($sformatf("ilim_%s_%s_snk_a", mode_name(e), boost_name(bo)));
      end
    for (int k = 0; k < NRON; k++) begin
      ron_lvl[k] = param($sformatf("ron_level_%0d_v", k));
      ron_ohm[k] = param($sformatf("ron_%0d_ohm", k));
    end
    tau_b_s[0] = param("tau_boost_fast_s");
    tau_b_s[1] = param("tau_boost_eco_s");
    t_wake_s[0] = param("t_wake_fast_s");
    t_wake_s[1] = param("t_wake_eco_s");
    for (int e = 0; e < 2; e++)
      for (int c = 0; c < NCM; c++)
        for (int j = 0; j < NKICK; j++)
          kick_v[e][c][j] = param($sformatf("kick_%s_%s_%0d_v", mode_name(e), cm_name(c), j));
    for (int c = 0; c + 1 < NCM; c++)
      if (cm_v[c + 1] <= cm_v[c]) $fatal(1, "channel_model: common modes not increasing");
    for (int k = 0; k + 1 < NSR; k++)
      if (sr_lvl[k + 1] <= sr_lvl[k]) $fatal(1, "channel_model: slew levels not increasing");
    for (int k = 0; k + 1 < NRON; k++)
      if (ron_lvl[k + 1] <= ron_lvl[k]) $fatal(1, "channel_model: Ron levels not increasing");
    params_read = 1'b1;
  end

  // ---- tables: linear interpolation between their levels, flat outside them ----
  function automatic real lerp(input real x, input real x0, input real x1, input real y0, input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real ugf_at(input int e, input int bo, input real v);  // Hz at common mode v
    if (v <= cm_v[0]) return ugf_hz[e][bo][0];
    if (v >= cm_v[NCM - 1]) return ugf_hz[e][bo][NCM - 1];
    for (int c = 0; c < NCM - 1; c++)
      if (v < cm_v[c + 1]) return lerp(v, cm_v[c], cm_v[c + 1], ugf_hz[e][bo][c], ugf_hz[e][bo][c + 1]);
    return ugf_hz[e][bo][NCM - 1];
  endfunction

  function automatic real lout_at(input int e, input int bo, input real v);  // H at common mode v
    if (v <= cm_v[0]) return lout_h[e][bo][0];
    if (v >= cm_v[NCM - 1]) return lout_h[e][bo][NCM - 1];
    for (int c = 0; c < NCM - 1; c++)
      if (v < cm_v[c + 1]) return lerp(v, cm_v[c], cm_v[c + 1], lout_h[e][bo][c], lout_h[e][bo][c + 1]);
    return lout_h[e][bo][NCM - 1];
  endfunction

  function automatic real vos_at(input real v);  // V at common mode v
    if (v <= cm_v[0]) return vos_v[0];
    if (v >= cm_v[NCM - 1]) return vos_v[NCM - 1];
    for (int c = 0; c < NCM - 1; c++)
      if (v < cm_v[c + 1]) return lerp(v, cm_v[c], cm_v[c + 1], vos_v[c], vos_v[c + 1]);
    return vos_v[NCM - 1];
  endfunction

  function automatic real sr_at(input int e, input int bo, input int up, input real v);  // V/s at level v
    if (v <= sr_lvl[0]) return sr_vps[e][bo][up][0];
    if (v >= sr_lvl[NSR - 1]) return sr_vps[e][bo][up][NSR - 1];
    for (int k = 0; k < NSR - 1; k++)
      if (v < sr_lvl[k + 1]) return lerp(v, sr_lvl[k], sr_lvl[k + 1], sr_vps[e][bo][up][k], sr_vps[e][bo][up][k + 1]);
    return sr_vps[e][bo][up][NSR - 1];
  endfunction

  function automatic real ron_at(input real v);  // Ohm at gate level v
    if (v <= ron_lvl[0]) return ron_ohm[0];
    if (v >= ron_lvl[NRON - 1]) return ron_ohm[NRON - 1];
    for (int k = 0; k < NRON - 1; k++)
      if (v < ron_lvl[k + 1]) return lerp(v, ron_lvl[k], ron_lvl[k + 1], ron_ohm[k], ron_ohm[k + 1]);
    return ron_ohm[NRON - 1];
  endfunction

  // M8's table at common mode v and x steps after BOOST's fall (linear in both; 0 past its end)
  function automatic real kick_at(input int e, input real v, input real x);
    int j;
    real f, k0, k1;
    if (x < 0.0 || x > NKICK - 1) return 0.0;
    j = $floor(x);
    if (j > NKICK - 2) j = NKICK - 2;
    f = x - j;
    if (v <= cm_v[0]) return kick_v[e][0][j] + f * (kick_v[e][0][j + 1] - kick_v[e][0][j]);
    if (v >= cm_v[NCM - 1])
      return kick_v[e][NCM - 1][j] + f * (kick_v[e][NCM - 1][j + 1] - kick_v[e][NCM - 1][j]);
    for (int c = 0; c < NCM - 1; c++)
      if (v < cm_v[c + 1]) begin
        k0 = lerp(v, cm_v[c], cm_v[c + 1], kick_v[e][c][j], kick_v[e][c + 1][j]);
        k1 = lerp(v, cm_v[c], cm_v[c + 1], kick_v[e][c][j + 1], kick_v[e][c + 1][j + 1]);
        return k0 + f * (k1 - k0);
      end
    return 0.0;
  endfunction

  // precharge column k (1..12): every ladder node to v volts (a bench's initial condition)
  task automatic precharge(input int k, input real v);
    for (int j = 0; j < NSEC; j++) n[k - 1][j] = v;
    vcol[k - 1] = v;
    t_open[k - 1] = -T_REST_NS;  // flat: at rest
  endtask

  initial begin
    v_buf = 0.0;
    b = 0.0;
    awake = 1'b0;
    t_pd_fall = 0.0;
    for (int k = 0; k < NCOL; k++) begin
      for (int j = 0; j < NSEC; j++) n[k][j] = 0.0;
      vcol[k] = 0.0;
      i_col[k] = 0.0;
      ron[k] = 1.0e3;
      t_open[k] = -T_REST_NS;
    end
  end

  // ---- the step: four phases a step, each equation in its phase ----
  // ph_in: M1, M4, M6 (from the last network); ph_net: M5; ph_pole: M2; ph_state: M3, M7 (explicit Euler)
  event ph_in, ph_net, ph_pole, ph_state;
  always begin : step
    #(DT_NS / 4.0) if (params_read) -> ph_in;
    #(DT_NS / 4.0) if (params_read) -> ph_net;
    #(DT_NS / 4.0) if (params_read) -> ph_pole;
    #(DT_NS / 4.0) if (params_read) -> ph_state;
  end

  // M1 input offset:  v_p = VIN + vos(VIN), vos between the three common modes
  real v_p;
  always @(ph_in) v_p = vin + vos_at(vin);

  // M4 wake and power-down:  awake = !PD and t - t(PD fell) >= t_wake(mode)
  always @(negedge pd) t_pd_fall = $realtime;
  always @(ph_in) awake = !pd && ($realtime - t_pd_fall) * 1.0e-9 >= t_wake_s[eco];

  // M6 transmission gate:  Ron_k = Ron((BUFOUT + COL_k) / 2), a closed gate's resistance at its level
  always @(ph_in)
    for (int k = 0; k < NCOL; k++) if (sel[k]) ron[k] = ron_at(0.5 * (b + vcol[k]));

  // M8 boost release:  the buffer's level is V_buf + v_k, with v_k = K(VIN, 0) while BOOST is high (the
  // boost units' share of the offset) and w_k K(VIN, t - t_off) after BOOST falls at t_off, 0 past the
  // table's end: BUFOUT's disturbance, less its rest level, read with a column at rest as BOOST falls
  // (block run). w_k = 1 - (1 - a) exp(-(t - t_off) / tau_b), a = 1 - |v_p - V_buf| / V_STEP at the fall,
  // within 0..1: the table holds at rest; in a step (M3's input error of V_STEP or more) its first part is
  // M3's decay of the boosted rate (the same tau_b), and its later part lands whatever the step
  real v_kick = 0.0;               // V
  real a_kick = 0.0;               // the release's weight, set as BOOST falls
  real t_boost_fell = -1.0e9;      // ns, when BOOST last fell (M8)
  always @(negedge boost) begin
    t_boost_fell = $realtime;
    a_kick = 1.0 - (v_p > v_buf ? v_p - v_buf : v_buf - v_p) / V_STEP;
    if (a_kick < 0.0) a_kick = 0.0;
  end
  always @(ph_in) begin : m8_release
    real x, wk;
    x = ($realtime - t_boost_fell) * 1.0e-9;  // s since BOOST fell
    // the weight grows from a at the fall to 1 as M3's boosted share decays (tau_b): what the decay does
    // not stand for, the boost units letting go later on their ramped gates, lands whatever the step
    wk = 1.0 - (1.0 - a_kick) * $exp(-x / tau_b_s[eco]);
    v_kick = boost ? kick_at(eco, vin, 0.0) : wk * kick_at(eco, vin, x * 1.0e9 / (KICK_DT_NS * (1 + eco)));
  end

  // M5 output drive and BUFOUT:  BUFOUT = V_buf - L_out di/dt, the loop's closed-loop output impedance
  // (inductive inside its bandwidth), L_out = L_n + w (L_b - L_n) at VIN with M3's boost weight w, and i = BUFOUT G - S, G = sum of 1 / (Ron_k + R) and
  // S = sum of n1_k / (Ron_k + R) over the closed gates, solved by backward Euler:
  // BUFOUT = (V_buf + L/DT (S + i_prev)) / (1 + L/DT G); i clamped to -I_sink .. I_source (then BUFOUT =
  // (i + S) / G). No closed gate: BUFOUT = V_buf awake, held asleep (high impedance), and i = 0.
  // Each column's near end COL_k = BUFOUT - i_k Ron_k if closed, n1_k if open
  real i_out = 0.0;                // A, the buffer's output current, last step
  always @(ph_net) begin : m5_drive
    real g [NCOL];
    real gsum, s, i, lk;
    gsum = 0.0;
    s = 0.0;
    for (int k = 0; k < NCOL; k++) begin
      g[k] = sel[k] ? 1.0 / (ron[k] + R_SEC) : 0.0;
      gsum += g[k];
      s += g[k] * n[k][0];
    end
    if (awake && gsum > 0.0) begin
      lk = (lout_at(eco, 0, vin) + w_boost * (lout_at(eco, 1, vin) - lout_at(eco, 0, vin))) / DT;
      b = (v_buf + v_kick + lk * (s + i_out)) / (1.0 + lk * gsum);
      i = b * gsum - s;
      if (i > ilim_a[eco][boost][1] || i < -ilim_a[eco][boost][0]) begin
        i = i > 0.0 ? ilim_a[eco][boost][1] : -ilim_a[eco][boost][0];
        b = (i + s) / gsum;
      end
      i_out = i;
    end else if (awake) begin
      b = v_buf + v_kick;
      i_out = 0.0;
    end else begin
      if (gsum > 0.0) b = s / gsum;
      i_out = 0.0;
    end
    for (int k = 0; k < NCOL; k++) begin
      i_col[k] = g[k] * (b - n[k][0]);
      vcol[k] = sel[k] ? b - i_col[k] * ron[k] : n[k][0];
    end
  end

  // M2 single pole:  r_lin = 2 pi f_u (v_p - V_buf), V_buf the buffer's output before its output impedance
  // (M5); f_u = f_n + w (f_b - f_n) at VIN (unity gain: the common mode), normal and boosted, with M3's
  // boost weight w (1 while BOOST is high, decaying after it falls)
  real r_lin;
  always @(ph_pole) r_lin = TWO_PI * (ugf_at(eco, 0, vin) + w_boost * (ugf_at(eco, 1, vin) - ugf_at(eco, 0, vin)))
                            * (v_p - v_buf);

  // M3 slew:  dV_buf/dt = SR tanh(r_lin / SR), the input pair's large-signal curve (the single pole for
  // small errors, the slew rate for large ones). SR = SR_n + w (SR_b - SR_n), the normal and boosted tables
  // at V_buf in the present mode and direction (rise for r_lin > 0): w = 1 while BOOST is high,
  // and after BOOST falls, the event, w = exp(-(t - t_off) / tau_b). A step (|v_p - V_buf| rising through
  // V_STEP) holds V_buf for the latency t_lat(mode, boost, direction) first. Asleep, V_buf follows BUFOUT.
  real t_boost_off = -1.0e9;       // ns, when BOOST last fell
  always @(negedge boost) t_boost_off = $realtime;
  always @(ph_state) begin : m3_slew
    real sr, err, w;
    err = v_p - v_buf;
    if (!stepping && (err >= V_STEP || err <= -V_STEP)) begin
      stepping = 1'b1;
      t_step = $realtime;
      step_up = err > 0.0;
    end else if (stepping && err < 0.5 * V_STEP && err > -0.5 * V_STEP) begin
      stepping = 1'b0;
    end
    w = boost ? 1.0 : $exp(-($realtime - t_boost_off) * 1.0e-9 / tau_b_s[eco]);
    w_boost = w;
    sr = sr_at(eco, 0, r_lin > 0.0, v_buf);
    if (w > 1.0e-6) sr += w * (sr_at(eco, 1, r_lin > 0.0, v_buf) - sr);
    if (!awake) v_buf = b;
    else if (!(stepping && ($realtime - t_step) * 1.0e-9 < lat_s[eco][boost][step_up]))
      v_buf = v_buf + sr * $tanh(r_lin / sr) * DT;
  end

  // M7 ladder:  C dn_j/dt = (n_{j-1} - n_j) / R - (n_j - n_{j+1}) / R, the first section fed by i_k,
  // nothing past n_5. A column whose gate has been open for T_REST_NS is at rest (its slowest mode, about
  // 150 ns, has decayed by e^-13) and is left as it is until its gate closes or a bench precharges it.
  always @(ph_state) begin : m7_ladder
    real i_in, i_out, dn [NSEC];
    for (int k = 0; k < NCOL; k++) begin
      if (sel[k]) t_open[k] = $realtime;
      if ($realtime - t_open[k] < T_REST_NS) begin
        for (int j = 0; j < NSEC; j++) begin
          i_in = j == 0 ? i_col[k] : (n[k][j - 1] - n[k][j]) / R_SEC;
          i_out = j == NSEC - 1 ? 0.0 : (n[k][j] - n[k][j + 1]) / R_SEC;
          dn[j] = (i_in - i_out) * DT / C_SEC;
        end
        for (int j = 0; j < NSEC; j++) n[k][j] += dn[j];
      end
    end
  end

  // ---- pins ----
  assign bufout = b;
  assign col1 = vcol[0];
  assign col2 = vcol[1];
  assign col3 = vcol[2];
  assign col4 = vcol[3];
  assign col5 = vcol[4];
  assign col6 = vcol[5];
  assign col7 = vcol[6];
  assign col8 = vcol[7];
  assign col9 = vcol[8];
  assign col10 = vcol[9];
  assign col11 = vcol[10];
  assign col12 = vcol[11];

endmodule
