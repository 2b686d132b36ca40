  real vdd = 3.3, vddl = 1.2, v_win_lo = 1.0, v_win_hi = 2.3;
  bit  clkout;

  varsyn_analog ana (
      .ref_clk(ref_clk), .on(on), .en(en), .hold(hold), .cnten(cnten), .gate(gate),
      .b0(b_ring[0]), .b1(b_ring[1]), .b2(b_ring[2]), .b3(b_ring[3]), .b4(b_ring[4]),
      .c0(code[0]), .c1(code[1]), .c2(code[2]), .c3(code[3]),
      .p0(p[0]), .p1(p[1]), .p2(p[2]), .p3(p[3]), .p4(p[4]), .e0(e[0]), .e1(e[1]),
      .divl(divl), .div2(div2), .clkout(clkout), .vdd(vdd), .vddl(vddl), .vss(0.0));

  function automatic real vctrl_now();
    vctrl_now = ana.u_lf.vctrl_now();
  endfunction

  // the ring's table: band vctrl_V f_Hz rows, linear in vctrl, clamped outside (as the model)
  localparam int NP = 64;
  real tv[32][NP], tf[32][NP];
  int  tn[32];

  function automatic real f_ring(input int bb, input real v);
    int i;
    if (v <= tv[bb][0]) return tf[bb][0];
    if (v >= tv[bb][tn[bb] - 1]) return tf[bb][tn[bb] - 1];
    i = 0;
    while (tv[bb][i + 1] < v) i++;
    return tf[bb][i] + (tf[bb][i + 1] - tf[bb][i]) * (v - tv[bb][i]) / (tv[bb][i + 1] - tv[bb][i]);
  endfunction

  task automatic set_channel(input real n);
  endtask

  // model assertions
  function automatic int model_errors();
    model_errors = ana.errors();
  endfunction

  task automatic model_report();
    ana.report();
  endtask

  // clkout: edges counted, no edge later than a ring period after the gate closes, no runt
  int    clkout_edges = 0, clkout_bad = 0;
  string clkout_why = "";
  time   t_gate_low = 0, t_clkout_edge = 0;
  bit    gate_seen = 1'b0;

  always @(negedge gate) t_gate_low = $time;

  always @(clkout) if (ana.bias_ok && ana.freq > 0.0) begin
    real width;
    width = ($time - t_clkout_edge) * 1e-12;
    if (t_clkout_edge > 0 && width < 0.4 / ana.freq && clkout_bad++ == 0)
      clkout_why = $sformatf("clkout phase of %.1f ps at %.3f us", width * 1e12, $time / US);
    if (clkout && !gate && $time - t_gate_low > 2000 && clkout_bad++ == 0)
      clkout_why = $sformatf("clkout edge with the gate closed at %.3f us", $time / US);
    if (clkout) clkout_edges++;
    t_clkout_edge = $time;
  end

  task automatic clock_reset();
    clkout_bad = 0;
    clkout_why = "";
    t_clkout_edge = 0;
  endtask

  function automatic string clock_errors();
    clock_errors = "";
    if (clkout_bad) clock_errors = clkout_why;
  endfunction

  function automatic int clock_edges();
    clock_edges = clkout_edges;
  endfunction

  // the value of a `name value` line of the params file, or dflt
  function automatic real param_of(input string path, input string name, input real dflt);
    integer fd, k;
    string line, nm;
    real v;
    param_of = dflt;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_logic: can't open %s", path);
    while (!$feof(fd)) begin
      line = "";
      k = $fgets(line, fd);
      if (k > 0 && $sscanf(line, "%s %g", nm, v) == 2 && nm == name) param_of = v;
    end
    $fclose(fd);
  endfunction

  task automatic analog_setup();
    string path;
    integer fd, k, bb, i;
    string line;
    real v, f;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "tb_logic: +params= missing");
    vdd      = param_of(path, "vdd", -1.0);
    vddl     = param_of(path, "vddl", 1.2);
    v_win_lo = param_of(path, "v_win_lo", -1.0);
    v_win_hi = param_of(path, "v_win_hi", -1.0);
    if (vdd < 0 || v_win_lo < 0 || v_win_hi < 0) $fatal(1, "tb_logic: vdd or the window missing in %s", path);
    if (!$value$plusargs("vco=%s", path)) $fatal(1, "tb_logic: +vco= missing");
    for (int j = 0; j < 32; j++) tn[j] = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_logic: can't open %s", path);
    while (!$feof(fd)) begin
      line = "";
      k = $fgets(line, fd);
      if (k > 0 && $sscanf(line, "%d %g %g", bb, v, f) == 3) begin
        if (bb < 0 || bb > 31 || tn[bb] >= NP) $fatal(1, "tb_logic: bad row in %s: %s", path, line);
        i = tn[bb];
        while (i > 0 && tv[bb][i - 1] > v) begin
          tv[bb][i] = tv[bb][i - 1];
          tf[bb][i] = tf[bb][i - 1];
          i--;
        end
        tv[bb][i] = v;
        tf[bb][i] = f;
        tn[bb]++;
      end
    end
    $fclose(fd);
    for (int j = 0; j < 32; j++) if (tn[j] < 2) $fatal(1, "tb_logic: band %0d has %0d rows in %s", j, tn[j], path);
  endtask
