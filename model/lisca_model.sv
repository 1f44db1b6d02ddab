// lisca real-number model
//
// Not for synthesis. Run in Icarus Verilog (iverilog -g2012):
//   vvp lisca_model.vvp +params=P +stim=S +out=TABLE
// The equations and both input files are described in doc/model.rst.

module lisca_model;

  localparam int N = 10;           // positions: power clamps at 0 and 9
  localparam int M = 19;           // unknowns: VDD0, then VDD_k, VSS_k for k = 1..9
  localparam int BAND = 2;         // half bandwidth of that ordering
  localparam int PC = 0, SL = 1;   // clamp kinds
  localparam int TF_UP = 0, TF_DN = 1, TF_SL = 2;
  localparam int MAXR = 160, MAXX = 256, MAXL = 16, MAXP = 64;

  // ---------------------------------------------------------------- inputs
  real temp, ut;
  real bus_vdd[0:N-2], bus_vss[0:N-2];
  real strap_pad[0:N-1], strap_vdd[0:N-1], strap_vss[0:N-1];
  real chip_r[0:N-1], chip_c[0:N-1];
  real rc_cext, pc_r1, pc_crc, sl_crc, pc_crail, sl_crail;
  real pc_mk;                      // MK's width over the power clamp's
  real law[0:1][0:4];              // beta, vth, n, theta, lambda
  real up[0:2];                    // n_up, is_up, r_up
  int  tf_nr[0:2], tf_nx[0:2];
  real tf_rail[0:2][0:MAXR-1];
  real tf_x[0:2][0:MAXX-1];
  real tf_g[0:2][0:MAXR*MAXX-1];
  int  lag_n[0:1];
  real lag_rail[0:1][0:MAXL-1], tau_rise[0:1][0:MAXL-1], tau_fall[0:1][0:MAXL-1];
  real dt, tstop, tout, src_r;
  int  pwl_n;
  real pwl_t[0:MAXP-1], pwl_v[0:MAXP-1];
  int  zap_pad;
  real zap_v, zap_c, zap_r, zap_l;
  // power clamp detector tables, each against its bench's rails: the
  // threshold (det), kg's time constant, share and MK's release level (kg),
  // the lock-out's trip share, charging and emptying time constants, the
  // release PMOS's conductance and the width of its turn-on in lk (lk)
  localparam int DET = 0, KG = 1, LK = 2;
  localparam int D_THR = 0, D_KTAU = 1, D_KSHARE = 2, D_KOFF = 3, D_LTRIP = 4, D_LTAU = 5, D_LEMPTY = 6,
                 D_LGU = 7, D_LWIDTH = 8;
  int  dt_n[0:2];
  real dt_rail[0:2][0:MAXL-1];
  real dt_val[0:8][0:MAXL-1];

  // ---------------------------------------------------------------- state
  real u[0:M-1];                   // node voltages of the step
  real vc[0:N-1];                  // chip capacitor voltages
  real gate[0:N-1];                // clamp gates, against the local VSS
  real ic[0:N-1];                  // clamp currents
  real rail[0:N-1];                // local rails
  real vsl[0:N-1];                 // local VSS
  int  latched[0:N-1];
  real vrc, ihbm, vhbm, vpad, t;
  real gcap[0:N-1];                // chip capacitors' companion conductance
  real iup[0:N-1];                 // up-path current into each local VDD
  real prev_u[0:M-1], g[0:N-1], vab0[0:N-1];
  real ga[0:N-1], gb[0:N-1];
  real c0[0:N-1];
  real vdd_last[0:N-1];            // each local VDD and VSS at the step before
  real vss_last[0:N-1];
  // power clamp detectors (used at 0 and N-1): fired, db, kg and lk in
  // volts, MK holding ESD_RC, and the release PMOS's share of its
  // full conductance
  bit  det[0:N-1], mk_on[0:N-1];
  real mu[0:N-1];
  real g_mk[0:N-1];                // MK's conductance from ESD_RC to VSS
  real db[0:N-1], kg[0:N-1], lkv[0:N-1];

  // ---------------------------------------------------------------- reading
  reg [8*40-1:0] key;
  int  count, newton_total;
  bit [63:0] seen;

  function real next_real(input int fd, input string what);
    real v;
    if ($fscanf(fd, "%g", v) != 1) $fatal(1, "lisca_model: %s: a number is missing or garbled", what);
    return v;
  endfunction

  real vals[0:63];                 // the values of the entry just read

  task vector(input int fd, input int want, input string name);
    int n;
    if ($fscanf(fd, "%d", n) != 1) $fatal(1, "lisca_model: %s: no count", name);
    if (want >= 0 && n != want) $fatal(1, "lisca_model: %s holds %0d values, not %0d", name, n, want);
    if (n > 64) $fatal(1, "lisca_model: %s: too many values", name);
    for (int i = 0; i < n; i++) vals[i] = next_real(fd, name);
    count = n;
  endtask

  // Tables are longer than a vector, so they are read in place: a
  // table's rails (of_x 0) or its x points (of_x 1)
  task table_grid(input int fd, input int id, input bit of_x, input string name);
    int n;
    if ($fscanf(fd, "%d", n) != 1) $fatal(1, "lisca_model: %s: no count", name);
    if (n < 2 || n > (of_x ? MAXX : MAXR)) $fatal(1, "lisca_model: %s: %0d points", name, n);
    if (of_x) tf_nx[id] = n; else tf_nr[id] = n;
    for (int i = 0; i < n; i++)
      if (of_x) tf_x[id][i] = next_real(fd, name);
      else tf_rail[id][i] = next_real(fd, name);
  endtask

  task table_values(input int fd, input int id, input string name);
    int n;
    if ($fscanf(fd, "%d", n) != 1) $fatal(1, "lisca_model: %s: no count", name);
    if (tf_nr[id] == 0 || tf_nx[id] == 0) $fatal(1, "lisca_model: %s before its _rails and _x", name);
    if (n != tf_nr[id] * tf_nx[id]) $fatal(1, "lisca_model: %s holds %0d values, not %0d", name, n, tf_nr[id] * tf_nx[id]);
    for (int i = 0; i < n; i++) tf_g[id][i] = next_real(fd, name);
  endtask

  // a detector table: its rails (col -1) or one of its columns
  task det_table(input int fd, input int group, input int col, input string name);
    vector(fd, -1, name);
    if (count < 1 || count > MAXL) $fatal(1, "lisca_model: %s: %0d values", name, count);
    if (col < 0) dt_n[group] = count;
    else if (count != dt_n[group]) $fatal(1, "lisca_model: %s does not match its rails", name);
    for (int i = 0; i < count; i++)
      if (col < 0) dt_rail[group][i] = vals[i];
      else dt_val[col][i] = vals[i];
    if (col < 0)
      for (int i = 1; i < count; i++)
        if (dt_rail[group][i] <= dt_rail[group][i-1]) $fatal(1, "lisca_model: %s do not rise", name);
  endtask

  task lag_table(input int fd, input int kind, input int which, input string name);
    vector(fd, -1, name);
    if (count < 1 || count > MAXL) $fatal(1, "lisca_model: %s: %0d values", name, count);
    if (which == 0) lag_n[kind] = count;
    else if (count != lag_n[kind]) $fatal(1, "lisca_model: %s does not match its rails", name);
    for (int i = 0; i < count; i++)
      if (which == 0) lag_rail[kind][i] = vals[i];
      else if (which == 1) tau_rise[kind][i] = vals[i];
      else tau_fall[kind][i] = vals[i];
  endtask

  // Every entry of a file: name, count, values. '#' starts a comment line.
  task read_file(input string fname, input bit stimulus);
    int f, got;
    reg [8*256-1:0] rest;
    f = $fopen(fname, "r");
    if (f == 0) $fatal(1, "lisca_model: cannot open %s", fname);
    while (!$feof(f)) begin
      key = 0;
      got = $fscanf(f, "%s", key);
      if (got != 1) break;
      if (first_char(key) == "#") begin
        // the rest of the comment line, however long: $fgets stops at the
        // line's end or when its buffer is full
        do begin
          rest = 0;
          got = $fgets(rest, f);
        end while (got > 0 && rest[7:0] != 8'h0a);
        continue;
      end
      if (!stimulus) begin
        case (key)
          "temp":       begin vector(f, 1, "temp"); temp = vals[0]; seen[0] = 1; end
          "ut":         begin vector(f, 1, "ut"); ut = vals[0]; seen[1] = 1; end
          "bus_vdd":    begin vector(f, N-1, "bus_vdd"); for (int i = 0; i < N-1; i++) bus_vdd[i] = vals[i]; seen[2] = 1; end
          "bus_vss":    begin vector(f, N-1, "bus_vss"); for (int i = 0; i < N-1; i++) bus_vss[i] = vals[i]; seen[3] = 1; end
          "strap_pad":  begin vector(f, N, "strap_pad"); for (int i = 0; i < N; i++) strap_pad[i] = vals[i]; seen[4] = 1; end
          "strap_vdd":  begin vector(f, N, "strap_vdd"); for (int i = 0; i < N; i++) strap_vdd[i] = vals[i]; seen[5] = 1; end
          "strap_vss":  begin vector(f, N, "strap_vss"); for (int i = 0; i < N; i++) strap_vss[i] = vals[i]; seen[6] = 1; end
          "chip_r":     begin vector(f, N, "chip_r"); for (int i = 0; i < N; i++) chip_r[i] = vals[i]; seen[7] = 1; end
          "chip_c":     begin vector(f, N, "chip_c"); for (int i = 0; i < N; i++) chip_c[i] = vals[i]; seen[8] = 1; end
          "rc_cext":    begin vector(f, 1, "rc_cext"); rc_cext = vals[0]; seen[9] = 1; end
          "pc_r1":      begin vector(f, 1, "pc_r1"); pc_r1 = vals[0]; seen[10] = 1; end
          "pc_crc":     begin vector(f, 1, "pc_crc"); pc_crc = vals[0]; seen[11] = 1; end
          "sl_crc":     begin vector(f, 1, "sl_crc"); sl_crc = vals[0]; seen[12] = 1; end
          "pc_law":     begin vector(f, 5, "pc_law"); for (int i = 0; i < 5; i++) law[PC][i] = vals[i]; seen[13] = 1; end
          "sl_law":     begin vector(f, 5, "sl_law"); for (int i = 0; i < 5; i++) law[SL][i] = vals[i]; seen[14] = 1; end
          "sl_up":      begin vector(f, 3, "sl_up"); for (int i = 0; i < 3; i++) up[i] = vals[i]; seen[15] = 1; end
          "pc_tf_up_rails": begin table_grid(f, TF_UP, 0, "pc_tf_up_rails"); seen[16] = 1; end
          "pc_tf_up_x":     begin table_grid(f, TF_UP, 1, "pc_tf_up_x"); seen[17] = 1; end
          "pc_tf_up":       begin table_values(f, TF_UP, "pc_tf_up"); seen[18] = 1; end
          "pc_tf_dn_rails": begin table_grid(f, TF_DN, 0, "pc_tf_dn_rails"); seen[19] = 1; end
          "pc_tf_dn_x":     begin table_grid(f, TF_DN, 1, "pc_tf_dn_x"); seen[20] = 1; end
          "pc_tf_dn":       begin table_values(f, TF_DN, "pc_tf_dn"); seen[21] = 1; end
          "sl_tf_rails":    begin table_grid(f, TF_SL, 0, "sl_tf_rails"); seen[22] = 1; end
          "sl_tf_x":        begin table_grid(f, TF_SL, 1, "sl_tf_x"); seen[23] = 1; end
          "sl_tf":          begin table_values(f, TF_SL, "sl_tf"); seen[24] = 1; end
          "pc_lag_rails":   begin lag_table(f, PC, 0, "pc_lag_rails"); seen[25] = 1; end
          "pc_tau_rise":    begin lag_table(f, PC, 1, "pc_tau_rise"); seen[26] = 1; end
          "pc_tau_fall":    begin lag_table(f, PC, 2, "pc_tau_fall"); seen[27] = 1; end
          "sl_lag_rails":   begin lag_table(f, SL, 0, "sl_lag_rails"); seen[28] = 1; end
          "sl_tau_rise":    begin lag_table(f, SL, 1, "sl_tau_rise"); seen[29] = 1; end
          "sl_tau_fall":    begin lag_table(f, SL, 2, "sl_tau_fall"); seen[30] = 1; end
          "pc_crail":   begin vector(f, 1, "pc_crail"); pc_crail = vals[0]; seen[31] = 1; end
          "sl_crail":   begin vector(f, 1, "sl_crail"); sl_crail = vals[0]; seen[32] = 1; end
          "pc_det_rails": begin det_table(f, DET, -1, "pc_det_rails"); seen[33] = 1; end
          "pc_det_thr":   begin det_table(f, DET, D_THR, "pc_det_thr"); seen[34] = 1; end
          "pc_kg_rails":  begin det_table(f, KG, -1, "pc_kg_rails"); seen[35] = 1; end
          "pc_kg_tau":    begin det_table(f, KG, D_KTAU, "pc_kg_tau"); seen[36] = 1; end
          "pc_kg_share":  begin det_table(f, KG, D_KSHARE, "pc_kg_share"); seen[37] = 1; end
          "pc_kg_off":    begin det_table(f, KG, D_KOFF, "pc_kg_off"); seen[38] = 1; end
          "pc_lk_rails":  begin det_table(f, LK, -1, "pc_lk_rails"); seen[39] = 1; end
          "pc_lk_trip":   begin det_table(f, LK, D_LTRIP, "pc_lk_trip"); seen[40] = 1; end
          "pc_lk_tau":    begin det_table(f, LK, D_LTAU, "pc_lk_tau"); seen[41] = 1; end
          "pc_lk_empty":  begin det_table(f, LK, D_LEMPTY, "pc_lk_empty"); seen[42] = 1; end
          "pc_lk_gu":     begin det_table(f, LK, D_LGU, "pc_lk_gu"); seen[43] = 1; end
          "pc_lk_width":  begin det_table(f, LK, D_LWIDTH, "pc_lk_width"); seen[44] = 1; end
          "pc_mk":        begin vector(f, 1, "pc_mk"); pc_mk = vals[0]; seen[45] = 1; end
          default: $fatal(1, "lisca_model: %s: unknown entry %0s", fname, key);
        endcase
      end else begin
        case (key)
          "dt":      begin vector(f, 1, "dt"); dt = vals[0]; seen[0] = 1; end
          "tstop":   begin vector(f, 1, "tstop"); tstop = vals[0]; seen[1] = 1; end
          "tout":    begin vector(f, 1, "tout"); tout = vals[0]; seen[2] = 1; end
          "src_pwl": begin
            vector(f, -1, "src_pwl");
            if (count < 2 || count % 2 != 0) $fatal(1, "lisca_model: src_pwl needs time and volt pairs");
            pwl_n = count / 2;
            for (int i = 0; i < pwl_n; i++) begin pwl_t[i] = vals[2*i]; pwl_v[i] = vals[2*i+1]; end
            seen[3] = 1;
          end
          "src_r":   begin vector(f, 1, "src_r"); src_r = vals[0]; seen[4] = 1; end
          "zap_pad": begin vector(f, 1, "zap_pad"); zap_pad = $rtoi(vals[0]); seen[5] = 1; end
          "zap_v":   begin vector(f, 1, "zap_v"); zap_v = vals[0]; seen[6] = 1; end
          "zap_c":   begin vector(f, 1, "zap_c"); zap_c = vals[0]; seen[7] = 1; end
          "zap_r":   begin vector(f, 1, "zap_r"); zap_r = vals[0]; seen[8] = 1; end
          "zap_l":   begin vector(f, 1, "zap_l"); zap_l = vals[0]; seen[9] = 1; end
          default: $fatal(1, "lisca_model: %s: unknown entry %0s", fname, key);
        endcase
      end
    end
    $fclose(f);
  endtask

  function byte first_char(input reg [8*40-1:0] word);
    for (int i = 39; i >= 0; i--)
      if (word[8*i +: 8] != 0) return word[8*i +: 8];
    return 0;
  endfunction

  // ---------------------------------------------------------------- laws
  // Clamp drain current, gate and drain against the local VSS, with its
  // slopes in drain (law_gd) and gate (law_gg) voltage.
  real law_i, law_gd, law_gg;

  task law_eval(input int kind, input real vg, input real vd);
    real beta, vth, n, theta, lambda, vp, ss, sd, qs, qd, es, ed, aa, ll, dd, kk;
    beta = law[kind][0]; vth = law[kind][1]; n = law[kind][2];
    theta = law[kind][3]; lambda = law[kind][4];
    vp = (vg - vth) / n;
    ss = vp / (2.0 * ut);
    sd = (vp - vd) / (2.0 * ut);
    // softplus q and its slope, the logistic e, at both ends of the channel
    if (ss > 40.0) begin qs = ss; es = 1.0; end
    else if (ss < -40.0) begin qs = $exp(ss); es = qs; end
    else begin es = $exp(ss); qs = $ln(1.0 + es); es = es / (1.0 + es); end
    if (sd > 40.0) begin qd = sd; ed = 1.0; end
    else if (sd < -40.0) begin qd = $exp(sd); ed = qd; end
    else begin ed = $exp(sd); qd = $ln(1.0 + ed); ed = ed / (1.0 + ed); end
    kk = 2.0 * n * beta * ut * ut;
    aa = qs * qs - qd * qd;
    ll = 1.0 + lambda * vd;
    dd = 1.0 + theta * 2.0 * n * ut * qs;
    law_i = kk * aa * ll / dd;
    law_gd = kk / dd * (qd * ed / ut * ll + aa * lambda);
    law_gg = kk * ll * ((qs * es - qd * ed) / (ut * n) * dd - aa * theta * es) / (dd * dd);
  endtask


  // up-path voltage, pad to local VDD, at a current i
  function real up_volts(input real i);
    if (i <= 0.0) return 0.0;
    return up[0] * ut * $ln(1.0 + i / up[1]) + up[2] * i;
  endfunction

  // ---------------------------------------------------------------- tables
  // Grids need only rise. A point's cell is found from a map of MAPN
  // even bins over each grid, each bin holding the cell its start lies
  // in, then a step or two along the grid.
  localparam int MAPN = 1024;
  int  map_r[0:2][0:MAPN-1], map_x[0:2][0:MAPN-1];
  real tf_r0[0:2], tf_rs[0:2], tf_x0[0:2], tf_xs[0:2];

  task build_map(input int id);
    int i, j;
    real v;
    for (i = 1; i < tf_nr[id]; i++)
      if (tf_rail[id][i] <= tf_rail[id][i-1]) $fatal(1, "lisca_model: table %0d: rails do not rise", id);
    for (j = 1; j < tf_nx[id]; j++)
      if (tf_x[id][j] <= tf_x[id][j-1]) $fatal(1, "lisca_model: table %0d: x does not rise", id);
    tf_r0[id] = tf_rail[id][0];
    tf_rs[id] = MAPN / (tf_rail[id][tf_nr[id]-1] - tf_r0[id]);
    tf_x0[id] = tf_x[id][0];
    tf_xs[id] = MAPN / (tf_x[id][tf_nx[id]-1] - tf_x0[id]);
    i = 0;
    for (int m = 0; m < MAPN; m++) begin
      v = tf_r0[id] + m / tf_rs[id];
      while (i < tf_nr[id] - 2 && tf_rail[id][i+1] <= v) i++;
      map_r[id][m] = i;
    end
    j = 0;
    for (int m = 0; m < MAPN; m++) begin
      v = tf_x0[id] + m / tf_xs[id];
      while (j < tf_nx[id] - 2 && tf_x[id][j+1] <= v) j++;
      map_x[id][m] = j;
    end
  endtask

  // gate/rail at a rail v and x, bilinear, held at the table's edges
  function real transfer(input int id, input real v, input real x);
    int i, j, nx, m;
    real fv, fx;
    nx = tf_nx[id];
    if (v < tf_rail[id][0]) v = tf_rail[id][0];
    if (v > tf_rail[id][tf_nr[id]-1]) v = tf_rail[id][tf_nr[id]-1];
    if (x < tf_x[id][0]) x = tf_x[id][0];
    if (x > tf_x[id][nx-1]) x = tf_x[id][nx-1];
    m = $rtoi((v - tf_r0[id]) * tf_rs[id]); if (m > MAPN - 1) m = MAPN - 1;
    i = map_r[id][m];
    while (i < tf_nr[id] - 2 && tf_rail[id][i+1] <= v) i++;
    m = $rtoi((x - tf_x0[id]) * tf_xs[id]); if (m > MAPN - 1) m = MAPN - 1;
    j = map_x[id][m];
    while (j < nx - 2 && tf_x[id][j+1] <= x) j++;
    fv = (v - tf_rail[id][i]) / (tf_rail[id][i+1] - tf_rail[id][i]);
    fx = (x - tf_x[id][j]) / (tf_x[id][j+1] - tf_x[id][j]);
    return (1 - fv) * ((1 - fx) * tf_g[id][i*nx + j] + fx * tf_g[id][i*nx + j + 1])
         + fv * ((1 - fx) * tf_g[id][(i+1)*nx + j] + fx * tf_g[id][(i+1)*nx + j + 1]);
  endfunction

  // gate time constant at a rail, linear between the lag table's rails
  function real lag(input int kind, input real v, input bit rising);
    int n, i;
    real f;
    n = lag_n[kind];
    if (n == 1 || v <= lag_rail[kind][0]) return rising ? tau_rise[kind][0] : tau_fall[kind][0];
    if (v >= lag_rail[kind][n-1]) return rising ? tau_rise[kind][n-1] : tau_fall[kind][n-1];
    i = 0;
    while (lag_rail[kind][i+1] < v) i++;
    f = (v - lag_rail[kind][i]) / (lag_rail[kind][i+1] - lag_rail[kind][i]);
    return rising ? (1 - f) * tau_rise[kind][i] + f * tau_rise[kind][i+1]
                  : (1 - f) * tau_fall[kind][i] + f * tau_fall[kind][i+1];
  endfunction

  // a detector value at a rail, linear between its table's rails, held at
  // the end values outside them
  function real det_value(input int col, input real v);
    int grp, n, i;
    real f;
    grp = (col == D_THR) ? DET : (col <= D_KOFF ? KG : LK);
    n = dt_n[grp];
    if (n == 1 || v <= dt_rail[grp][0]) return dt_val[col][0];
    if (v >= dt_rail[grp][n-1]) return dt_val[col][n-1];
    i = 0;
    while (dt_rail[grp][i+1] < v) i++;
    f = (v - dt_rail[grp][i]) / (dt_rail[grp][i+1] - dt_rail[grp][i]);
    return (1 - f) * dt_val[col][i] + f * dt_val[col][i+1];
  endfunction

  function real supply(input real time_now);
    if (pwl_n == 0) return 0.0;
    if (time_now <= pwl_t[0]) return pwl_v[0];
    for (int i = 1; i < pwl_n; i++)
      if (time_now <= pwl_t[i])
        return pwl_v[i-1] + (pwl_v[i] - pwl_v[i-1]) * (time_now - pwl_t[i-1]) / (pwl_t[i] - pwl_t[i-1]);
    return pwl_v[pwl_n-1];
  endfunction

  // ---------------------------------------------------------------- network
  // Unknowns in the order VDD0, VDD1, VSS1, VDD2, VSS2, ..., VDD9, VSS9,
  // so that every element joins two unknowns at most BAND apart: the
  // matrix is stored as its band, a[row][col - row + BAND].
  function int vdd_at(input int k);
    return k == 0 ? 0 : 2 * k - 1;
  endfunction

  function int vss_at(input int k);
    return k == 0 ? -1 : 2 * k;       // -1: the VSS pad, ground
  endfunction

  function real volt(input int node);
    return node < 0 ? 0.0 : u[node];
  endfunction

  real a[0:M-1][0:2*BAND], b[0:M-1];
  real alin[0:M-1][0:2*BAND], blin[0:M-1];

  task conductance(input int p, input int n, input real g);
    if (p >= 0) a[p][BAND] += g;
    if (n >= 0) a[n][BAND] += g;
    if (p >= 0 && n >= 0) begin a[p][n - p + BAND] -= g; a[n][p - n + BAND] -= g; end
  endtask

  // a current i flowing into node p and out of node n
  task inject(input int p, input int n, input real i);
    if (p >= 0) b[p] += i;
    if (n >= 0) b[n] -= i;
  endtask

  // banded Gaussian elimination, no pivoting: a conductance matrix
  task eliminate();
    real f, sum;
    int last;
    for (int i = 0; i < M; i++) begin
      if (a[i][BAND] <= 0.0) $fatal(1, "lisca_model: singular network at unknown %0d", i);
      last = (i + BAND < M - 1) ? i + BAND : M - 1;
      for (int j = i + 1; j <= last; j++) begin
        f = a[j][i - j + BAND] / a[i][BAND];
        if (f != 0.0) begin
          for (int c = i; c <= last; c++) a[j][c - j + BAND] -= f * a[i][c - i + BAND];
          b[j] -= f * b[i];
        end
      end
    end
    for (int i = M - 1; i >= 0; i--) begin
      sum = b[i];
      last = (i + BAND < M - 1) ? i + BAND : M - 1;
      for (int c = i + 1; c <= last; c++) sum -= a[i][c - i + BAND] * u[c];
      u[i] = sum / a[i][BAND];
    end
  endtask

  // the linear part: buses, the supply's resistance, the chip capacitors'
  // companions; the same at every step
  task build_linear();
    for (int r = 0; r < M; r++) begin
      b[r] = 0.0;
      for (int c = 0; c <= 2 * BAND; c++) a[r][c] = 0.0;
    end
    for (int k = 0; k < N - 1; k++) begin
      conductance(vdd_at(k), vdd_at(k + 1), 1.0 / bus_vdd[k]);
      conductance(vss_at(k), vss_at(k + 1), 1.0 / bus_vss[k]);
    end
    if (src_r > 0.0) conductance(vdd_at(N - 1), -1, 1.0 / src_r);
    for (int k = 0; k < N; k++) conductance(vdd_at(k), vss_at(k), gcap[k]);
    for (int r = 0; r < M; r++)
      for (int c = 0; c <= 2 * BAND; c++) alin[r][c] = a[r][c];
  endtask

  function int kind_at(input int k);
    return (k == 0 || k == N - 1) ? PC : SL;
  endfunction
  int kind_of[0:N-1];

  // Clamp k behind its straps, linearised for one Newton iteration: its
  // current is i = c + g vab in the bus voltage vab. The law is taken at
  // the local rail v0 = vab0 - R i0 + r_vdd iup of the last iterate, with
  // the gate vg = ga + gb v of this step; with f = f0 + s (v - v0) and
  // v = vab - R i + r_vdd iup, i = (f0 + s (r_vdd iup - v0) + s vab)/(1 + s R).
  task clamp_at(input int k, input real vab0, input real iup, input real i0, output real c, output real g);
    real r, v0, slope;
    r = strap_vdd[k] + strap_vss[k];
    v0 = vab0 - r * i0 + strap_vdd[k] * iup;
    law_eval(kind_of[k], ga[k] + gb[k] * v0, v0);
    slope = law_gd + law_gg * gb[k];
    g = slope / (1.0 + slope * r);
    c = (law_i + slope * (strap_vdd[k] * iup - v0)) / (1.0 + slope * r);
  endtask

  // One step of the rails: Newton's method on the whole network, with the
  // chip capacitors as backward-Euler companions and the gates held.

  task rails_step(input real vsrc, input real ipad);
    real delta, worst;
    int p, n;
    // sources of the step: supply, capacitor history, ESD_RC charging
    // (from the step before), the zap's up-path current
    for (int k = 0; k < N; k++) iup[k] = (k == zap_pad) ? ipad : 0.0;
    for (int r = 0; r < M; r++) b[r] = 0.0;
    if (src_r > 0.0) inject(vdd_at(N - 1), -1, vsrc / src_r);
    for (int k = 0; k < N; k++) begin
      p = vdd_at(k); n = vss_at(k);
      inject(p, n, gcap[k] * vc[k]);
      if (kind_of[k] == PC) inject(-1, p, (volt(p) - vrc) / pc_r1);
      inject(p, -1, iup[k]);
    end
    for (int r = 0; r < M; r++) blin[r] = b[r];
    for (int it = 0; it < 100; it++) begin
      for (int r = 0; r < M; r++) begin
        b[r] = blin[r];
        for (int c = 0; c <= 2 * BAND; c++) a[r][c] = alin[r][c];
      end
      for (int k = 0; k < N; k++) begin
        p = vdd_at(k); n = vss_at(k);
        vab0[k] = volt(p) - volt(n);
        clamp_at(k, vab0[k], iup[k], ic[k], c0[k], g[k]);
        conductance(p, n, g[k]);
        inject(n, p, c0[k]);
      end
      worst = 0.0;
      for (int r = 0; r < M; r++) prev_u[r] = u[r];
      eliminate();
      for (int r = 0; r < M; r++) begin
        delta = $abs(u[r] - prev_u[r]);
        if (delta > worst) worst = delta;
      end
      newton_total++;
      for (int k = 0; k < N; k++) ic[k] = c0[k] + g[k] * (volt(vdd_at(k)) - volt(vss_at(k)));
      // Newton's method converges quadratically: on a law whose voltage
      // scale is 2 n Ut (about 65 mV) a last change d leaves an error near
      // 8 d^2, so a change under 2 mV leaves 30 uV
      if (worst < 2e-3) begin
        for (int k = 0; k < N; k++) begin
          p = vdd_at(k); n = vss_at(k);
          delta = volt(p) - volt(n);
          vc[k] = delta - chip_r[k] * gcap[k] * (delta - vc[k]);
          rail[k] = delta - (strap_vdd[k] + strap_vss[k]) * ic[k] + strap_vdd[k] * iup[k];
          vsl[k] = volt(n) + strap_vss[k] * ic[k];
          gate[k] = ga[k] + gb[k] * rail[k];
        end
        return;
      end
    end
    $fatal(1, "lisca_model: the rails do not converge at t = %g", t);
  endtask

  // ---------------------------------------------------------------- gates
  task gates_step();
    real x, tau, ratio, slope, e, h;
    int kind;
    for (int k = 0; k < N; k++) begin
      kind = kind_of[k];
      x = (rail[k] > 1e-3) ? (vrc - vsl[k]) / rail[k] : 0.0;
      slope = 0.0;
      if (kind == PC) begin
        // The power pad's buffer is regenerative: its fired curve drops
        // from the rail to VSS within one x step of the table. It latches
        // as soon as that curve leaves the rail (below 0.9), and lets go
        // as soon as the latched curve leaves VSS (above 0.1); between
        // table points an interpolated value is no state of the buffer.
        ratio = transfer(latched[k] ? TF_DN : TF_UP, rail[k], x);
        if (mk_on[k]) begin
          // MKB holds the buffer's n2 low: the gate is driven to the rail
          latched[k] = 0;
          ratio = 1.0;
        end else if (!latched[k] && ratio < 0.9) begin
          latched[k] = 1;
          ratio = transfer(TF_DN, rail[k], x);
        end else if (latched[k] && ratio > 0.1) begin
          latched[k] = 0;
          ratio = transfer(TF_UP, rail[k], x);
        end
      end else begin
        // The slice's inverter has gain: its curve is taken with its slope
        // in x, so that the gate answers its own rail within the step
        ratio = transfer(TF_SL, rail[k], x);
        h = 0.5 * (tf_x[TF_SL][1] - tf_x[TF_SL][0]);
        slope = (transfer(TF_SL, rail[k], x + h) - transfer(TF_SL, rail[k], x - h)) / (2.0 * h);
      end
      // The gate of this step is ga + gb v in its local rail v, which the
      // rails' solution sets. The target, ratio(x) v with x = (Vrc - Vss)/v
      // taken to first order about this x, is (ratio - slope x) v +
      // slope (Vrc - Vss); the gate moves towards it by the lag's share.
      tau = lag(kind, rail[k], ratio * rail[k] > gate[k]);
      e = $exp(-dt / tau);
      ga[k] = gate[k] * e + (1.0 - e) * slope * (vrc - vsl[k]);
      gb[k] = (1.0 - e) * (ratio - slope * x);
    end
  endtask

  // ESD_RC: charged through the two trigger resistors, stepped exactly
  // for the step's rails. Each block's capacitance on ESD_RC ties it to
  // the block's local rails: C_rail to its VDD and the rest to its VSS,
  // so a change of either carries ESD_RC with it in that share.
  task rc_step();
    real vinf, tau, ctot, q, c, vdd_now, gsum, isum, gu;
    ctot = 2.0 * pc_crc + (N - 2) * sl_crc + rc_cext;
    q = 0.0;
    for (int k = 0; k < N; k++) begin
      c = (kind_of[k] == PC) ? pc_crail : sl_crail;
      vdd_now = rail[k] + vsl[k];
      q += c * (vdd_now - vdd_last[k]);
      q += ((kind_of[k] == PC ? pc_crc : sl_crc) - c) * (vsl[k] - vss_last[k]);
      vdd_last[k] = vdd_now;
      vss_last[k] = vsl[k];
    end
    // the two trigger resistors; MK from ESD_RC to each power pad's VSS;
    // and each pad's release PMOS, at its share of its conductance, from
    // ESD_RC to that pad's VDD
    gsum = 2.0 / pc_r1;
    isum = (volt(vdd_at(0)) + volt(vdd_at(N - 1))) / pc_r1;
    for (int k = 0; k < N; k += N - 1) begin
      gsum += g_mk[k];
      isum += g_mk[k] * vsl[k];
      gu = mu[k] * det_value(D_LGU, rail[k]);
      gsum += gu;
      isum += gu * (rail[k] + vsl[k]);
    end
    vinf = isum / gsum;
    tau = ctot / gsum;
    vrc = vinf + (vrc + q / ctot - vinf) * $exp(-dt / tau);
  endtask

  function real clip(input real v, input real low, input real high);
    return v < low ? low : (v > high ? high : v);
  endfunction

  // ---------------------------------------------------------------- detector
  // Each power pad's detector, after the step's rails and ESD_RC:
  //   fired     rail - (V_rc - V_ss) > thr(rail)        (MD into RD, and the
  //                                                      buffer to db)
  //   db        rail when fired, else 0
  //   kg        kg + share (db - db_before), decaying   (XCK into XRK)
  //             as exp(-dt / tau_kg)
  //   MK        conducts exp((kg - off(rail)) / (n Ut)) / R1 from ESD_RC
  //             to the pad's VSS, in rc_step: n is the clamp law's, MK
  //             being the same device; at most the clamp law's current
  //             at gate kg and drain ESD_RC, times MK's width share pc_mk,
  //             over ESD_RC
  //   MKB       from a firing until kg first falls below off, the pad's
  //             gate is driven to its rail
  //   lk        charges towards the rail with tau_lk while fired, else
  //             empties as exp(-dt / tau_empty)       (XMPL, XRUP, XCL, XMLD)
  //   release   ESD_RC tied to the pad's VDD through the release PMOS
  //             (XMU), in rc_step: gu(rail) times its share
  //             mu = 1/(1 + exp(-(lk/rail - trip(rail))/width(rail))),
  //             which follows lkb through its inverter (XMIP, XMIN)
  // With ESD_RC at the rail the detector falls, and it re-arms once lk is
  // below the trip again.
  task detector_step();
    real dbn, e, off, w, vd;
    bit fired;
    for (int k = 0; k < N; k += N - 1) begin
      fired = det[k];
      det[k] = rail[k] - (vrc - vsl[k]) > det_value(D_THR, rail[k]);
      dbn = det[k] ? rail[k] : 0.0;
      kg[k] = (kg[k] + det_value(D_KSHARE, rail[k]) * (dbn - db[k])) * $exp(-dt / det_value(D_KTAU, rail[k]));
      db[k] = dbn;
      off = det_value(D_KOFF, rail[k]);
      g_mk[k] = $exp(clip((kg[k] - off) / (law[PC][2] * ut), -60.0, 60.0)) / pc_r1;
      // bound MK by its device law, so that kg well above off, as a rising
      // rail holds it, does not make MK a short
      vd = (vrc - vsl[k] > 1e-3) ? vrc - vsl[k] : 1e-3;
      law_eval(PC, kg[k], vd);
      if (g_mk[k] > pc_mk * law_i / vd) g_mk[k] = pc_mk * law_i / vd;
      if (det[k] && !fired) mk_on[k] = 1;
      else if (kg[k] < off) mk_on[k] = 0;
      if (det[k]) begin
        e = $exp(-dt / det_value(D_LTAU, rail[k]));
        lkv[k] = rail[k] + (lkv[k] - rail[k]) * e;
      end else lkv[k] = lkv[k] * $exp(-dt / det_value(D_LEMPTY, rail[k]));
      w = det_value(D_LWIDTH, rail[k]);
      mu[k] = 1.0 / (1.0 + $exp(clip(-(lkv[k] / (rail[k] > 1e-3 ? rail[k] : 1e-3) - det_value(D_LTRIP, rail[k])) / w,
                                      -60.0, 60.0)));
    end
  endtask

  // ---------------------------------------------------------------- run
  int out, steps, every;
  real vsrc, isup, vbuf, lk, pk;

  task write_header();
    $fwrite(out, "time vsrc isup vrc vpad ihbm vbuf");
    for (int k = 0; k < N; k++) $fwrite(out, " gate%0d rail%0d vdd%0d vss%0d iclamp%0d on%0d", k, k, k, k, k, k);
    for (int k = 0; k < N; k += N - 1) $fwrite(out, " kg%0d lk%0d mk%0d mu%0d", k, k, k, k);
    $fwrite(out, "\n");
  endtask

  task write_row();
    $fwrite(out, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e", t, vsrc, isup, vrc, vpad, ihbm, vbuf);
    for (int k = 0; k < N; k++)
      $fwrite(out, " %.9e %.9e %.9e %.9e %.9e %0d", gate[k], rail[k], volt(vdd_at(k)), volt(vss_at(k)),
              ic[k], gate[k] > 0.5 * rail[k]);
    for (int k = 0; k < N; k += N - 1) $fwrite(out, " %.9e %.9e %0d %.6e", kg[k], lkv[k], mk_on[k], mu[k]);
    $fwrite(out, "\n");
  endtask

  initial begin
    string pfile, sfile, ofile;
    if (!$value$plusargs("params=%s", pfile)) $fatal(1, "lisca_model: +params=FILE is missing");
    if (!$value$plusargs("stim=%s", sfile)) $fatal(1, "lisca_model: +stim=FILE is missing");
    if (!$value$plusargs("out=%s", ofile)) $fatal(1, "lisca_model: +out=FILE is missing");
    seen = 0;
    read_file(pfile, 0);
    if (seen != 64'h3fff_ffff_ffff) $fatal(1, "lisca_model: %s lacks entries (found %b)", pfile, seen);
    seen = 0;
    read_file(sfile, 1);
    if (seen != 64'h3ff) $fatal(1, "lisca_model: %s lacks entries (found %b)", sfile, seen);
    if (dt <= 0 || tstop <= dt || tout < dt) $fatal(1, "lisca_model: bad dt, tstop or tout");
    if (pc_mk <= 0.0) $fatal(1, "lisca_model: pc_mk must be positive");
    for (int i = 0; i < dt_n[LK]; i++)
      if (dt_val[D_LWIDTH][i] <= 0.0) $fatal(1, "lisca_model: pc_lk_width must be positive");
    if (zap_pad < 0 || zap_pad > N - 2) $fatal(1, "lisca_model: zap_pad %0d is not 0 to %0d", zap_pad, N - 2);

    for (int id = 0; id < 3; id++) build_map(id);
    for (int k = 0; k < N; k++) kind_of[k] = kind_at(k);
    for (int k = 0; k < N; k++) gcap[k] = 1.0 / (chip_r[k] + dt / chip_c[k]);
    build_linear();

    // unpowered start
    for (int r = 0; r < M; r++) u[r] = 0.0;
    for (int k = 0; k < N; k++) begin
      vdd_last[k] = 0.0; vss_last[k] = 0.0;
      vc[k] = 0.0; gate[k] = 0.0; ic[k] = 0.0; rail[k] = 0.0; vsl[k] = 0.0; latched[k] = 0;
      ga[k] = 0.0; gb[k] = 0.0;
      det[k] = 0; mk_on[k] = 0; mu[k] = 0.0; db[k] = 0.0; kg[k] = 0.0; lkv[k] = 0.0; g_mk[k] = 0.0;
    end
    vrc = 0.0; ihbm = 0.0; vhbm = (zap_pad > 0) ? zap_v : 0.0; vpad = 0.0; vbuf = 0.0; t = 0.0;
    vsrc = supply(0.0); isup = 0.0;

    out = $fopen(ofile, "w");
    if (out == 0) $fatal(1, "lisca_model: cannot write %s", ofile);
    write_header();
    write_row();
    every = $rtoi(tout / dt + 0.5);
    steps = $rtoi(tstop / dt + 0.5);
    for (int s = 1; s <= steps; s++) begin
      t = s * dt;
      vsrc = supply(t);
      // tester inductor, backward Euler with the pad voltage of the step before
      if (zap_pad > 0) begin
        lk = zap_l / dt;
        ihbm = (vhbm - vpad + lk * ihbm) / (zap_r + lk);
        vhbm = vhbm - dt / zap_c * ihbm;
      end
      gates_step();
      rails_step(vsrc, ihbm);
      rc_step();
      detector_step();
      isup = (src_r > 0.0) ? (vsrc - volt(vdd_at(N - 1))) / src_r : 0.0;
      if (zap_pad > 0) begin
        // pad = local VDD + up-path + pad strap; vbuf against the slice's VSS bus node
        pk = volt(vdd_at(zap_pad)) - strap_vdd[zap_pad] * (ic[zap_pad] - ihbm);
        vpad = pk + up_volts(ihbm) + strap_pad[zap_pad] * ihbm;
        vbuf = vpad - volt(vss_at(zap_pad));
      end
      if (s % every == 0) write_row();
    end
    $fclose(out);
    $display("lisca_model: %0d steps of %g s, %0d Newton iterations, %s", steps, dt, newton_total, ofile);
    $finish;
  end

endmodule
