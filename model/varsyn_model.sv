`timescale 1s / 1fs

module varsyn_model;
  import varsyn_model_pkg::*;

  localparam real T_RST = 20e-9;

  real    f_ref, max_us, after_lock_us, t_lock;
  int     n_int, frac;
  string  log_path, script_path, trace_path;
  integer flog;

  logic        ref_clk = 0;
  logic        rst_n = 1;  // falls at 1 ps: a real edge for the asynchronous resets
  logic [3:0]  reg_addr = 4'h2;
  logic [31:0] reg_wdata = 0;
  logic        reg_we = 0;
  logic [31:0] reg_rdata;
  logic        on, en, hold, cnten, gate, locked;
  logic [4:0]  band, p;
  logic [3:0]  code;
  logic [1:0]  e;
  bit          divl, div2, clkout;
  real         vdd, vddl, vss;

  varsyn_ctrl u_ctrl (
      .ref_clk(ref_clk), .rst_n(rst_n), .divl(divl), .div2(div2),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
      .on(on), .en(en), .hold(hold), .cnten(cnten), .gate(gate), .band(band), .code(code),
      .p(p), .e(e), .locked(locked));

  varsyn_analog u (
      .ref_clk(ref_clk), .on(on), .en(en), .hold(hold), .cnten(cnten), .gate(gate),
      .b0(band[0]), .b1(band[1]), .b2(band[2]), .b3(band[3]), .b4(band[4]),
      .c0(code[0]), .c1(code[1]), .c2(code[2]), .c3(code[3]),
      .p0(p[0]), .p1(p[1]), .p2(p[2]), .p3(p[3]), .p4(p[4]), .e0(e[0]), .e1(e[1]),
      .divl(divl), .div2(div2), .clkout(clkout), .vdd(vdd), .vddl(vddl), .vss(vss));

  // ref, 50 % duty from t = 0
  always begin
    #(0.5 / f_ref) ref_clk = ~ref_clk;
  end

  // register writes on ref's falling edge
  task automatic reg_write(input logic [3:0] a, input logic [31:0] d);
    @(negedge ref_clk);
    reg_addr = a;
    reg_wdata = d;
    reg_we = 1;
    @(negedge ref_clk);
    reg_we = 0;
    reg_addr = 4'h2;
    $fwrite(flog, "write %.4f us addr 0x%0h data 0x%08h\n", $realtime * 1e6, a, d);
  endtask

  // vctrl at ref edges, the last 64
  logic [31:0] status_seen = 32'hffffffff;  // STATUS as last read
  real    vr[0:63];
  int     nvr;
  integer ftr;
  always @(posedge ref_clk) begin
    vr[nvr % 64] = u.u_lf.vctrl_now();
    if (ftr != 0)
      $fwrite(ftr, "%.6e %.5f %0d %0d %b %b %b\n", $realtime, vr[nvr % 64], band, status_seen[15:12],
              en, hold, locked);
    nvr = nvr + 1;
  end

  function automatic real vctrl_mean();
    real s;
    int n;
    s = 0.0;
    n = (nvr < 64) ? nvr : 64;
    for (int i = 0; i < n; i++) s = s + vr[i];
    return (n > 0) ? s / n : u.u_lf.vctrl_now();
  endfunction

  // status followed
  always @(posedge ref_clk)
    if (reg_addr == 4'h2 && !reg_we && reg_rdata !== status_seen) begin
      status_seen = reg_rdata;
      $fwrite(flog, "status %.4f us 0x%08h state %0d band %0d code %0d vctrl %.4f\n",
              $realtime * 1e6, reg_rdata, reg_rdata[15:12], band, code, u.u_lf.vctrl_now());
    end

  always @(locked) begin
    $fwrite(flog, "locked %.4f us %b\n", $realtime * 1e6, locked);
    if (locked === 1'b1 && t_lock < 0.0) t_lock = $realtime;
  end

  // pull-in to the last slip
  real t_close = -1.0, t_slip = -1.0;
  always @(posedge ref_clk) if (t_lock < 0.0) begin
    if (u_ctrl.lock_start) t_close = $realtime;
    if (u_ctrl.lock_slip) t_slip = $realtime;
  end

  // loop bench's lock criterion
  localparam int WINDOW = 64;
  real t_criterion = -1.0, t_ref_edge, t_osc, v_sum, v_period[0:WINDOW-1];
  int  div_edges, good_run, count_errors_seen, periods, v_samples;
  bit  spacing_ok;

  initial begin
    wait (f_ref > 0.0);
    forever begin
      #(1.0 / (16.0 * f_ref));
      v_sum = v_sum + u.u_lf.vctrl_now();
      v_samples = v_samples + 1;
    end
  end

  always @(posedge u.div) if (en === 1'b1) begin
    real t_off;
    t_off = u.u_cp.ioff[code] / u.u_cp.idn[code] / f_ref;
    div_edges = div_edges + 1;
    if ($realtime - t_ref_edge - t_off > 3.0 * t_osc || t_off - ($realtime - t_ref_edge) > 3.0 * t_osc)
      spacing_ok = 0;
  end

  always @(posedge ref_clk) begin
    if (en === 1'b1 && periods >= 0 && v_samples > 0) begin
      real first, last;
      v_period[periods % WINDOW] = v_sum / v_samples;
      if (div_edges == 1 && spacing_ok && u.u_div.count_errors == count_errors_seen)
        good_run = good_run + 1;
      else
        good_run = 0;
      periods = periods + 1;
      if (good_run >= WINDOW && t_criterion < 0.0) begin
        first = 0.0;
        last = 0.0;
        for (int k = 0; k < WINDOW / 2; k++) begin
          first = first + v_period[(periods + k) % WINDOW];
          last = last + v_period[(periods + WINDOW / 2 + k) % WINDOW];
        end
        if ((last - first) / (WINDOW / 2) < 2e-3 && (first - last) / (WINDOW / 2) < 2e-3)
          t_criterion = $realtime;
      end
    end else if (en !== 1'b1) begin
      periods = 0;
      good_run = 0;
    end
    t_osc = 1.0 / ((n_int + frac / 1048576.0) * f_ref);
    t_ref_edge = $realtime;
    div_edges = 0;
    spacing_ok = 1;
    count_errors_seen = u.u_div.count_errors;
    v_sum = 0.0;
    v_samples = 0;
  end

  task automatic finish();
    $display("lock_us=%.4f", (t_lock < 0.0) ? -1.0 : (t_lock - T_RST) * 1e6);
    $display("criterion_us=%.4f", (t_criterion < 0.0) ? -1.0 : (t_criterion - T_RST) * 1e6);
    $display("close_us=%.4f", (t_close < 0.0) ? -1.0 : (t_close - T_RST) * 1e6);
    $display("pull_in_us=%.4f", (t_close < 0.0) ? -1.0 : (t_slip > t_close) ? (t_slip - t_close) * 1e6 : 0.0);
    $display("final t_us=%.4f band=%0d code=%0d vctrl=%.5f locked=%b status=0x%08h",
             $realtime * 1e6, band, code, vctrl_mean(), locked, reg_rdata);
    u.report();
    $display("model_done errors=%0d", u.errors());
    $fclose(flog);
    if (ftr != 0) $fclose(ftr);
    $finish;
  endtask

  initial begin
    real dv;
    f_ref = param("f_ref", 0.0, 1);
    vdd = param("vdd", 0.0, 1);
    vddl = param("vddl", 1.2, 0);
    vss = 0.0;
    t_lock = -1.0;
    if (!$value$plusargs("n_int=%d", n_int)) $fatal(1, "varsyn_model: +n_int= missing");
    if (!$value$plusargs("frac=%d", frac)) $fatal(1, "varsyn_model: +frac= missing");
    if (!$value$plusargs("max_us=%g", max_us)) max_us = 60.0;
    if (!$value$plusargs("after_lock_us=%g", after_lock_us)) after_lock_us = 0.6;
    if (!$value$plusargs("log=%s", log_path)) log_path = "varsyn_model.log";
    flog = $fopen(log_path, "w");
    if (flog == 0) $fatal(1, "varsyn_model: can't write %s", log_path);
    if ($value$plusargs("trace=%s", trace_path)) begin
      ftr = $fopen(trace_path, "w");
      if (ftr == 0) $fatal(1, "varsyn_model: can't write %s", trace_path);
      $fwrite(ftr, "# t_s vctrl_V band state en hold locked (at each REF rising edge)\n");
    end
    fork
      begin
        #(1e-12) rst_n = 0;
        #(T_RST - 1e-12) rst_n = 1;
        if (!$test$plusargs("no_word")) begin
          @(posedge ref_clk);
          @(posedge ref_clk);
          reg_write(4'h0, {7'd0, n_int[4:0], frac[19:0]});
        end
      end
      if ($value$plusargs("script=%s", script_path)) begin : script
        integer fd, n;
        string line, cmd;
        real t_us, x;
        int a, d;
        fd = $fopen(script_path, "r");
        if (fd == 0) $fatal(1, "varsyn_model: can't open the script %s", script_path);
        while (!$feof(fd)) begin
          line = "";
          n = $fgets(line, fd);
          cmd = "";
          if (n > 0) n = $sscanf(line, "%s %g", cmd, t_us);
          if (n == 2 && cmd == "write") begin
            if ($sscanf(line, "%s %g %h %h", cmd, t_us, a, d) != 4)
              $fatal(1, "varsyn_model: bad script line: %s", line);
            if (t_us * 1e-6 > $realtime) #(t_us * 1e-6 - $realtime);
            reg_write(a[3:0], d);
          end else if (n == 2 && cmd == "kick") begin
            if ($sscanf(line, "%s %g %g", cmd, t_us, x) != 3)
              $fatal(1, "varsyn_model: bad script line: %s", line);
            if (t_us * 1e-6 > $realtime) #(t_us * 1e-6 - $realtime);
            u.u_lf.kick(x);
            $fwrite(flog, "kick %.4f us %.4f V\n", $realtime * 1e6, x);
          end else if (n >= 1 && cmd.len() > 0 && cmd.substr(0, 0) != "#")
            $fatal(1, "varsyn_model: unknown script line: %s", line);
        end
        $fclose(fd);
      end
      begin
        #(max_us * 1e-6);
        finish();
      end
      if (after_lock_us >= 0.0) begin
        wait (t_lock >= 0.0);
        #(after_lock_us * 1e-6);
        finish();
      end
    join
  end

endmodule
