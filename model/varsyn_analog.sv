`timescale 1s / 1fs

module varsyn_analog (
    input  logic ref_clk,
    input  logic on,
    input  logic en,
    input  logic hold,
    input  logic cnten,
    input  logic gate,
    input  logic b0, b1, b2, b3, b4,
    input  logic c0, c1, c2, c3,
    input  logic p0, p1, p2, p3, p4,
    input  logic e0, e1,
    output bit   divl,
    output bit   div2,
    output bit   clkout,
    input  real  vdd,
    input  real  vddl,
    input  real  vss
);
  import varsyn_model_pkg::*;

  localparam real T_MASH    = 5.5e-9;
  localparam real T_CNT     = 4e-9;
  localparam real T_WIN_MAX = 2e-6;

  bit    bias_ok, up, dn, hit, div;
  real   i_cp, v_in, goal, freq;
  wave_t vctrl;

  ptat_model    u_ptat (.on(on), .bias_ok(bias_ok));
  pfd_model     u_pfd  (.ref_clk(ref_clk), .div(div), .en(en), .up(up), .dn(dn));
  cp_model      u_cp   (.up(up), .dn(dn), .en(en), .code({c3, c2, c1, c0}), .bias_ok(bias_ok),
                        .v_out(v_in), .i_out(i_cp));
  lf_model      u_lf   (.i_in(i_cp), .hold(hold), .vdd(vdd), .v_in(v_in), .vctrl(vctrl));
  vco_model     u_vco  (.band({b4, b3, b2, b1, b0}), .vctrl(vctrl), .bias_ok(bias_ok),
                        .goal(goal), .hit(hit), .freq(freq));
  divider_model u_div  (.hit(hit), .p({p4, p3, p2, p1, p0}), .e({e1, e0}), .cnten(cnten),
                        .goal(goal), .div(div), .divl(divl), .div2(div2));

  // assertions of the whole
  real v_win_lo, v_win_hi, t_out, t_div_last, t_div2_last;
  bit  loaded, outside;
  int  supply_errors, window_errors, range_errors, mode_errors;

  initial begin
    v_win_lo = param("v_win_lo", 0.0, 1);
    v_win_hi = param("v_win_hi", 0.0, 1);
    loaded = 1;
  end

  always @(vdd, vddl, vss, loaded)
    if (loaded && (vdd < 3.135 || vdd > 3.465 || vddl < 1.14 || vddl > 1.26 || vss != 0.0)) begin
      supply_errors = supply_errors + 1;
      if (supply_errors <= 5)
        $error("varsyn_analog: supplies vdd %.3f V, vddl %.3f V, vss %.3f V outside 3.3/1.2 V +- 5 %%",
               vdd, vddl, vss);
    end

  always @(en, hold)
    if (en === 1'b1 && hold === 1'b1) begin
      #(1e-12);  // a picosecond's grace: both may change on one edge
      if (en === 1'b1 && hold === 1'b1) begin
        mode_errors = mode_errors + 1;
        if (mode_errors <= 5)
          $error("varsyn_analog: en and hold high together (t = %.4g s)", $realtime);
      end
    end

  always @(posedge div) begin
    real v;
    v = u_lf.vctrl_now();
    if (en === 1'b1 && t_div_last > 0.0 && $realtime - t_div_last < T_MASH) begin
      range_errors = range_errors + 1;
      if (range_errors <= 5)
        $error("varsyn_analog: a divider cycle of %.3f ns with the loop closed, under the MASH's %.1f ns (ring at %.4g GHz, t = %.4g s)",
               ($realtime - t_div_last) * 1e9, T_MASH * 1e9, freq / 1e9, $realtime);
    end
    t_div_last = (en === 1'b1) ? $realtime : 0.0;
    if (en === 1'b1 && hold !== 1'b1 && bias_ok) begin
      if (v < v_win_lo || v > v_win_hi) begin
        if (!outside) t_out = $realtime;
        outside = 1;
        if ($realtime - t_out > T_WIN_MAX) begin
          window_errors = window_errors + 1;
          if (window_errors <= 5)
            $error("varsyn_analog: vctrl %.3f V outside the control window %.2f..%.2f V for %.3g s (t = %.4g s)",
                   v, v_win_lo, v_win_hi, $realtime - t_out, $realtime);
          t_out = $realtime;  // one report per T_WIN_MAX outside
        end
      end else outside = 0;
    end else outside = 0;
  end

  always @(posedge div2) begin
    if (cnten === 1'b1 && t_div2_last > 0.0 && $realtime - t_div2_last < T_CNT) begin
      range_errors = range_errors + 1;
      if (range_errors <= 5)
        $error("varsyn_analog: a DIV/2 period of %.3f ns, under the band counter's %.1f ns (ring at %.4g GHz, t = %.4g s)",
               ($realtime - t_div2_last) * 1e9, T_CNT * 1e9, freq / 1e9, $realtime);
    end
    t_div2_last = $realtime;
  end

  // output clock, drawn only with +clkout because it runs at the ring's rate
  bit ring_clock, gate_open;

  initial begin
    if ($test$plusargs("clkout"))
      forever begin
        if (freq > 0.0 && bias_ok) begin
          #(0.5 / freq) ring_clock = ~ring_clock;
        end else begin
          ring_clock = 0;
          @(freq, bias_ok);
        end
      end
  end

  // output gate, taken in the clock's low phase so that only whole pulses pass
  always @(negedge ring_clock) gate_open = (gate === 1'b1);
  always @(ring_clock, gate_open) clkout = ring_clock & gate_open;

  // hard errors
  function automatic int errors();
    return supply_errors + mode_errors + window_errors + range_errors + u_div.count_errors
         + u_div.window_errors + u_vco.band_errors;
  endfunction

  task automatic report();
    $display("model_assertions supply=%0d hold_en=%0d window=%0d range=%0d count=%0d pe_window=%0d band=%0d table=%0d compliance=%0d",
             supply_errors, mode_errors, window_errors, range_errors, u_div.count_errors, u_div.window_errors,
             u_vco.band_errors, u_vco.table_errors, u_cp.compliance_errors);
  endtask

endmodule
