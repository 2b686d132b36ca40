// tb_blocks: each analog block model alone against its equations, with the plan's files
// (tests/cases/model_plan/). Prints one line a check and `failures = N`.
//   ptat     bias_ok t_bias after on; an on pulse shorter than t_bias gives none
//   pfd      held reset with en low; released by REF's falling edge; UP and DN widths
//            (lead + t_rst, t_rst); DIV first gives DN
//   cp       the currents of a code, en low, the compliance roll-off
//   lf       charge: (C1 x1 + C2 x2 + C3 x3) grows by I*T exactly; DC of the slope; hold to vdd/2
//            with tau = r_hold (C1 + C2 + C3)
//   vco      phase at a fixed vctrl: the hit at goal / f(band, v); the table's clamp counted
//   divider  every modulus 11..32 counted from P and E, DIV's width, DIVL its complement, div2
//            only with cnten, E = 10 and modulus 8 asserted
// Run by tests/model/check_model.py (Icarus 13, -g2012).

`timescale 1s / 1fs

module tb_blocks;
  import varsyn_model_pkg::*;

  int failures = 0;

  task automatic check(input string what, input real got, input real want, input real tol);
    bit ok;
    ok = (got - want <= tol) && (want - got <= tol);
    $display("%s %s: %g (want %g +- %g)", ok ? "ok  " : "FAIL", what, got, want, tol);
    if (!ok) failures++;
  endtask

  // ---------------- ptat ----------------
  logic on_b = 0;
  bit   bias_ok;
  ptat_model u_ptat (.on(on_b), .bias_ok(bias_ok));
  real t_bias_seen;
  always @(posedge bias_ok) t_bias_seen = $realtime;

  // ---------------- pfd ----------------
  logic ref_clk = 0, div_p = 0, en_p = 0;
  bit   up, dn;
  pfd_model u_pfd (.ref_clk(ref_clk), .div(div_p), .en(en_p), .up(up), .dn(dn));
  real t_up_r, t_up_f, t_dn_r, t_dn_f;
  always @(posedge up) t_up_r = $realtime;
  always @(negedge up) t_up_f = $realtime;
  always @(posedge dn) t_dn_r = $realtime;
  always @(negedge dn) t_dn_f = $realtime;

  // ---------------- cp ----------------
  bit   cu = 0, cd = 0, cb = 1;
  logic ce = 0;
  logic [3:0] code = 4'd6;
  real  v_out = 1.65, i_out;
  cp_model u_cp (.up(cu), .dn(cd), .en(ce), .code(code), .bias_ok(cb), .v_out(v_out), .i_out(i_out));

  // ---------------- lf ----------------
  real   i_lf = 0.0, vdd = 3.3, v_in;
  logic  hold_l = 0;
  wave_t w_lf;
  lf_model u_lf (.i_in(i_lf), .hold(hold_l), .vdd(vdd), .v_in(v_in), .vctrl(w_lf));

  // ---------------- vco ----------------
  logic [4:0] band = 5'd8;
  wave_t w_v;
  bit    vb = 0, hit_v;
  real   goal_v = 1e9, freq;
  vco_model u_vco (.band(band), .vctrl(w_v), .bias_ok(vb), .goal(goal_v), .hit(hit_v), .freq(freq));
  real t_hit;
  always @(hit_v) t_hit = $realtime;

  // ---------------- divider, on a ring of fixed frequency ----------------
  localparam real F_RING = 2.0e9;
  bit   hit_d, div, divl, div2;
  logic [4:0] p = 0;
  logic [1:0] e = 2'b01;
  logic cnten = 0;
  real  goal_d;
  divider_model u_div (.hit(hit_d), .p(p), .e(e), .cnten(cnten), .goal(goal_d), .div(div),
                       .divl(divl), .div2(div2));
  bit  ring_on = 0;
  real t_ring0;  // the ring's phase is F_RING * (t - t_ring0)
  initial begin
    wait (u_div.loaded && ring_on);
    t_ring0 = $realtime;
    forever begin
      #(t_ring0 + goal_d / F_RING - $realtime) hit_d = ~hit_d;
      #0;
    end
  end
  // the program of the next cycle, set after DIVL rises (as the MASH does)
  int seq[$];
  int k_div = 0;
  real t_div_edge[$];
  real t_div_fall, t_divl_rise;
  int div2_edges = 0;
  always @(posedge div) t_div_edge.push_back($realtime);
  always @(negedge div) t_div_fall = $realtime;
  always @(posedge divl) begin
    int n;
    t_divl_rise = $realtime;
    n = (k_div < seq.size()) ? seq[k_div] : 20;
    k_div++;
    if (n >= 32) begin e = 2'b11; p = n - 32; end
    else if (n >= 16) begin e = 2'b01; p = n - 16; end
    else begin e = 2'b00; p = n - 8; end
  end
  always @(posedge div2) div2_edges++;

  function automatic real f_tab(input int b, input real v);
    return u_vco.f_tab(b, v);
  endfunction

  initial begin
    real q0, q1, vh, tau, f, t0, t_rst, t_div, width;
    int n0, errs;
    wait (u_ptat.loaded && u_pfd.loaded && u_cp.loaded && u_lf.loaded && u_vco.loaded && u_div.loaded);

    // ---- ptat ----
    #(1e-9) on_b = 1;
    t0 = $realtime;
    #(u_ptat.t_bias + 1e-9);
    check("ptat: bias_ok after on (s)", t_bias_seen - t0, u_ptat.t_bias, 1e-15);
    on_b = 0;
    #(1e-9);
    check("ptat: bias_ok falls with on", bias_ok, 0, 0);
    on_b = 1;
    #(0.5 * u_ptat.t_bias) on_b = 0;
    #(u_ptat.t_bias);
    check("ptat: a pulse shorter than t_bias gives no bias", bias_ok, 0, 0);

    // ---- pfd ----
    t_rst = u_pfd.t_rst;
    ref_clk = 1; #(1e-9) ref_clk = 0; #(1e-9);
    check("pfd: en low, REF gives no UP", up, 0, 0);
    en_p = 1;
    #(1e-9) ref_clk = 1;
    #(1e-9);
    check("pfd: en high before REF's falling edge, no UP", up, 0, 0);
    ref_clk = 0;                      // arms
    #(3e-9) ref_clk = 1;              // REF leads by 2 ns
    #(2e-9) div_p = 1;
    #(5e-9);
    check("pfd: UP width, REF 2 ns ahead (s)", t_up_f - t_up_r, 2e-9 + t_rst, 1e-15);
    check("pfd: DN width (s)", t_dn_f - t_dn_r, t_rst, 1e-15);
    ref_clk = 0; div_p = 0;
    #(2e-9) div_p = 1;                // DIV leads by 1.5 ns
    #(1.5e-9) ref_clk = 1;
    #(5e-9);
    check("pfd: DN width, DIV 1.5 ns ahead (s)", t_dn_f - t_dn_r, 1.5e-9 + t_rst, 1e-15);
    check("pfd: UP width (s)", t_up_f - t_up_r, t_rst, 1e-15);
    ref_clk = 0; div_p = 0;
    en_p = 0;
    #(1e-9) ref_clk = 1;
    #(1e-9);
    check("pfd: en low again holds it reset", up, 0, 0);
    ref_clk = 0;

    // ---- cp (code 6: 80 uA, 16 uA at the plan's values) ----
    ce = 1;
    #(1e-9);
    check("cp: offset sink alone (A)", i_out, -u_cp.offset[6], 1e-15);
    cu = 1; #(1e-9);
    check("cp: up and offset (A)", i_out, u_cp.source[6] - u_cp.offset[6], 1e-15);
    cd = 1; #(1e-9);
    check("cp: up, down and offset (A)", i_out, u_cp.source[6] - u_cp.sink[6] - u_cp.offset[6], 1e-15);
    cd = 0; v_out = u_cp.v_cp_hi + 0.15; #(1e-9);
    check("cp: up 0.15 V past compliance, half (A)", i_out, 0.5 * u_cp.source[6] - u_cp.offset[6], 1e-15);
    cu = 0; v_out = u_cp.v_cp_lo - 0.3; #(1e-9);
    check("cp: sinks 0.3 V below compliance, off (A)", i_out, 0.0, 1e-15);
    v_out = 1.65; code = 4'd15; cu = 1; #(1e-9);
    check("cp: code 15 up (A)", i_out, u_cp.source[15] - u_cp.offset[15], 1e-15);
    ce = 0; #(1e-9);
    check("cp: en low, nothing into the node (A)", i_out, 0.0, 0.0);
    cu = 0;

    // ---- lf ----
    u_lf.preset(1.0);
    q0 = u_lf.c1 * u_lf.x1 + u_lf.c2 * u_lf.x2 + u_lf.c3 * u_lf.x3;
    i_lf = 80e-6;
    #(3e-9) i_lf = -16e-6;
    #(7e-9) i_lf = 0.0;
    #(2e-6);
    i_lf = 1e-12;  // an event: the state brought to now
    #(1e-12) i_lf = 0.0;
    q1 = u_lf.c1 * u_lf.x1 + u_lf.c2 * u_lf.x2 + u_lf.c3 * u_lf.x3;
    check("lf: charge after 80 uA x 3 ns - 16 uA x 7 ns (C)", q1 - q0, 80e-6 * 3e-9 - 16e-6 * 7e-9, 1e-20);
    check("lf: settled, vctrl equals the charge's voltage (V)", u_lf.vctrl_now(), q1 / u_lf.ctot, 1e-9);
    vh = vdd / 2.0;
    tau = u_lf.r_hold * u_lf.ctot;
    t0 = $realtime;
    hold_l = 1;
    #(tau);
    check("lf: hold, one tau (V)", u_lf.vctrl_now(), vh + (q1 / u_lf.ctot - vh) * $exp(-1.0), 1e-9);
    hold_l = 0;

    // ---- vco ----
    w_v = wave_make($realtime, 1.65, 0.0, 0.0, 0.0, 0.0, 0.0);
    vb = 1;                           // the ring starts from phi = 0 now
    t0 = $realtime;
    f = f_tab(8, 1.65);
    goal_v = 1000.0;
    #(2000.0 / f);
    check("vco: 1000 cycles at band 8, 1.65 V (s)", t_hit - t0, 1000.0 / f, 1e-15);
    check("vco: freq output (Hz)", freq, f, 1.0);
    n0 = u_vco.table_errors;
    w_v = wave_make($realtime, -0.5, 0.0, 0.0, 0.0, 0.0, 0.0);
    #(1e-12);
    check("vco: clamped below the table", freq, f_tab(8, 0.0), 1.0);
    check("vco: the clamp counted", u_vco.table_errors - n0, 1, 0);
    // a ramp, v = 1.7 V + 1 V/us * t, inside the table's 1.65..2.0 V segment until the hit
    q0 = u_vco.phase_now();
    w_v = wave_make($realtime, 1.7, 1e6, 0.0, 0.0, 0.0, 0.0);
    t0 = $realtime;
    goal_v = q0 + 500.0;
    #(1e-6);
    // f(v) = f(1.7) + K (v - 1.7) on the 1.65..2.0 segment: solve f1*T + K*1e6*T^2/2 = 500
    begin
      real kk, f1, tt;
      f1 = f_tab(8, 1.7);
      kk = (f_tab(8, 2.0) - f_tab(8, 1.65)) / 0.35;
      tt = (-f1 + $sqrt(f1 * f1 + 2.0 * kk * 1e6 * 500.0)) / (kk * 1e6);
      check("vco: 500 cycles on a 1 V/us ramp (s)", t_hit - t0, tt, 1e-15);
    end
    vb = 0;

    // ---- divider ----
    for (int n = 11; n <= 32; n++) seq.push_back(n);
    e = 2'b01; p = 5'd0;  // the first cycle: 16
    ring_on = 1;
    wait (k_div >= seq.size() + 2);
    errs = 0;
    // DIV edge 0 at phase 16 (power-on goal); cycle 0 counts 16, cycle j >= 1 counts seq[j-1]
    for (int j = 1; j <= seq.size(); j++) begin
      real dt;
      dt = t_div_edge[j + 1] - t_div_edge[j];
      if (dt - seq[j - 1] / F_RING > 1e-15 || seq[j - 1] / F_RING - dt > 1e-15) errs++;
    end
    check("divider: cycles of 11..32 counted (errors)", errs, 0, 0);
    width = t_div_fall - t_div_edge[t_div_edge.size() - 1];
    check("divider: DIV width (oscillator periods)", width * F_RING, u_div.div_width, 1e-5);
    check("divider: DIVL rises with DIV's fall (s)", t_divl_rise - t_div_fall, 0.0, 0.0);
    check("divider: no div2 edge while cnten is low", div2_edges, 0, 0);
    cnten = 1;
    n0 = k_div;
    wait (k_div >= n0 + 8);
    check("divider: div2 toggles on DIVL with cnten (edges in 8 cycles)", div2_edges, 4, 1);
    n0 = u_div.count_errors;
    @(posedge divl);
    #(1e-12) e = 2'b10;               // after the tb's own program for the next cycle
    @(posedge divl);
    check("divider: E = 10 asserted", u_div.count_errors - n0, 1, 0);
    n0 = u_div.count_errors;
    @(posedge divl);
    #(1e-12) begin e = 2'b00; p = 5'd0; end   // modulus 8
    @(posedge divl);
    check("divider: modulus 8 asserted", u_div.count_errors - n0, 1, 0);
    ring_on = 0;

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(1e-3);
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
