`timescale 1s / 1fs

module varsyn_replay;
  import varsyn_model_pkg::*;

  real   f_ref, vdd_v, vddl_v, v_c1, v_in, v_ctrl, t_ref0, t_div1, t_stop;
  int    band, code, count, next;
  bit    started;
  int    moduli[0:255];
  string out_path, moduli_path;
  integer fo, fm, got;

  logic ref_clk = 0;
  logic [4:0] b, p;
  logic [3:0] c;
  logic [1:0] e;
  bit   divl, div2, clkout;
  real  vdd, vddl, vss;

  varsyn_analog u (
      .ref_clk(ref_clk), .on(1'b1), .en(1'b1), .hold(1'b0), .cnten(1'b0),
      .b0(b[0]), .b1(b[1]), .b2(b[2]), .b3(b[3]), .b4(b[4]),
      .c0(c[0]), .c1(c[1]), .c2(c[2]), .c3(c[3]),
      .p0(p[0]), .p1(p[1]), .p2(p[2]), .p3(p[3]), .p4(p[4]), .e0(e[0]), .e1(e[1]),
      .divl(divl), .div2(div2), .clkout(clkout), .vdd(vdd), .vddl(vddl), .vss(vss));

  // the word {E, P} of a modulus
  task automatic set_word(input int n);
    if (n >= 32) begin
      e = 2'b11;
      p = n - 32;
    end else if (n >= 16) begin
      e = 2'b01;
      p = n - 16;
    end else begin
      e = 2'b00;
      p = n - 8;
    end
  endtask

  initial begin
    f_ref  = param("f_ref", 0.0, 1);
    vdd_v  = param("vdd", 0.0, 1);
    vddl_v = param("vddl", 1.2, 0);
    band   = plus_int("band");
    code   = plus_int("code");
    v_c1   = plus_real("v_c1");
    v_in   = plus_real("v_in");
    v_ctrl = plus_real("v_ctrl");
    t_ref0 = plus_real("t_ref0");
    t_div1 = plus_real("t_div1");
    t_stop = plus_real("t_stop");
    if (!$value$plusargs("moduli=%s", moduli_path)) $fatal(1, "varsyn_replay: +moduli= missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "varsyn_replay: +out= missing");
    if (band < 0 || band > 31 || code < 0 || code > 15)
      $fatal(1, "varsyn_replay: band %0d or code %0d out of range", band, code);

    // moduli of the cycles from the first DIV edge on
    fm = $fopen(moduli_path, "r");
    if (fm == 0) $fatal(1, "varsyn_replay: can't read %s", moduli_path);
    count = 0;
    while (count < 256 && $fscanf(fm, "%d", moduli[count]) == 1) count = count + 1;
    $fclose(fm);
    if (count == 0) $fatal(1, "varsyn_replay: no modulus in %s", moduli_path);
    for (int k = 0; k < count; k++)
      if (moduli[k] < 11 || moduli[k] > 32) $fatal(1, "varsyn_replay: modulus %0d outside 11..32", moduli[k]);

    fo = $fopen(out_path, "w");
    if (fo == 0) $fatal(1, "varsyn_replay: can't write %s", out_path);

    vdd = vdd_v; vddl = vddl_v; vss = 0.0;
    b = band[4:0]; c = code[3:0];
    set_word(moduli[0]);
    next = 1;

    // the state at t = 0, once every model has read its files
    wait (u.u_lf.loaded && u.u_vco.loaded && u.u_cp.loaded && u.u_div.loaded && u.u_ptat.loaded);
    if (t_div1 - u.u_div.t_div < 1e-12)
      $fatal(1, "varsyn_replay: the first DIV edge at %.4g s comes before the divider's delay", t_div1);
    u.u_ptat.bias_ok = 1;
    u.u_pfd.armed = 1;
    u.u_lf.x1 = v_c1;
    u.u_lf.x2 = v_in;
    u.u_lf.x3 = v_ctrl;
    u.u_lf.ts = $realtime;
    u.u_lf.event_now();
    u.u_div.preset_idle();
    u.u_vco.preset_first_hit(t_div1 - u.u_div.t_div);
    $fwrite(fo, "# varsyn_replay band %0d code %0d v_c1 %.6f v_in %.6f v_ctrl %.6f t_ref0 %.6e t_div1 %.6e cycles %0d\n",
            band, code, v_c1, v_in, v_ctrl, t_ref0, t_div1, count);
    fork
      forever begin
        #(t_ref0 - $realtime) ;
        forever begin
          ref_clk = 1;
          #(0.5 / f_ref) ref_clk = 0;
          #(0.5 / f_ref);
        end
      end
      begin
        #(t_stop);
        u.report();
        $display("replay_done errors=%0d", u.errors());
        $fclose(fo);
        $finish;
      end
    join
  end

  // The next cycle's word goes out when DIVL rises, after the chain's sampling burst, as the
  // MASH's does; past the recorded sequence the last modulus is held.
  always @(posedge u.div) started = 1;

  always @(posedge divl)
    if (started) begin
      set_word(moduli[next < count ? next : count - 1]);
      next = next + 1;
    end

  always @(posedge ref_clk) $fwrite(fo, "r %.9e\n", $realtime);
  always @(posedge u.div) $fwrite(fo, "d %.9e %0d\n", $realtime, u.u_div.n_k);

endmodule
