`timescale 1s / 1fs

module varsyn_step;
  import varsyn_model_pkg::*;

  real   f_ref, vdd_v, vddl_v, vctrl0, phase0, t_stop, t_ref0, dt_sample, t_off, t_div1;
  int    band, code, n_int, frac;
  string out_path;
  integer fo;

  logic ref_clk = 0;
  logic rst_n = 1;
  logic [4:0] b, p;
  logic [3:0] c;
  logic [1:0] e;
  logic [19:0] fr;
  logic [4:0] ni;
  logic signed [3:0] y;
  bit   divl, div2, clkout;
  real  vdd, vddl, vss;

  varsyn_analog u (
      .ref_clk(ref_clk), .on(1'b1), .en(1'b1), .hold(1'b0), .cnten(1'b0),
      .b0(b[0]), .b1(b[1]), .b2(b[2]), .b3(b[3]), .b4(b[4]),
      .c0(c[0]), .c1(c[1]), .c2(c[2]), .c3(c[3]),
      .p0(p[0]), .p1(p[1]), .p2(p[2]), .p3(p[3]), .p4(p[4]), .e0(e[0]), .e1(e[1]),
      .divl(divl), .div2(div2), .clkout(clkout), .vdd(vdd), .vddl(vddl), .vss(vss));

  mash111 u_mash (.clk(divl), .rst_n(rst_n), .run(1'b1), .select(1'b0), .n_int(ni), .frac(fr), .p(p), .e(e), .y(y));

  initial begin
    f_ref  = param("f_ref", 0.0, 1);
    vdd_v  = param("vdd", 0.0, 1);
    vddl_v = param("vddl", 1.2, 0);
    band   = plus_int("band");
    code   = plus_int("code");
    n_int  = plus_int("n_int");
    frac   = plus_int("frac");
    vctrl0 = plus_real("vctrl0");
    phase0 = plus_real("phase0");
    t_stop = plus_real("t_stop");
    if (!$value$plusargs("t_ref0=%g", t_ref0)) t_ref0 = 2e-9;
    if (!$value$plusargs("dt_sample=%g", dt_sample)) dt_sample = 0.5e-9;
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "varsyn_step: +out= missing");
    if (band < 0 || band > 31 || code < 0 || code > 15 || n_int < 14 || n_int > 28 || frac < 0 || frac >= (1 << 20))
      $fatal(1, "varsyn_step: band %0d, code %0d, n_int %0d or frac %0d out of range", band, code, n_int, frac);
    fo = $fopen(out_path, "w");
    if (fo == 0) $fatal(1, "varsyn_step: can't write %s", out_path);

    vdd = vdd_v; vddl = vddl_v; vss = 0.0;
    b = band[4:0]; c = code[3:0]; ni = n_int[4:0]; fr = frac[19:0];

    // the state at t = 0, once every model has read its files
    wait (u.u_lf.loaded && u.u_vco.loaded && u.u_cp.loaded && u.u_div.loaded && u.u_ptat.loaded);
    t_off = u.u_cp.ioff[code] / u.u_cp.idn[code] / f_ref;
    if (t_ref0 + t_off + phase0 - u.u_div.t_div < 0.1e-9) t_ref0 = u.u_div.t_div + 0.1e-9 - t_off - phase0;
    t_div1 = t_ref0 + t_off + phase0;
    u.u_ptat.bias_ok = 1;
    u.u_pfd.armed = 1;
    u.u_lf.preset(vctrl0);
    u.u_div.preset_idle();
    u.u_vco.preset_first_hit(t_div1 - u.u_div.t_div);
    $fwrite(fo, "# varsyn_step band %0d code %0d vctrl0 %.6f n_int %0d frac %0d phase0 %.6e t_ref0 %.6e t_off %.6e\n",
            band, code, vctrl0, n_int, frac, phase0, t_ref0, t_off);
    fork
      begin  // the MASH from its reset state
        #(1e-12) rst_n = 0;
        #(1e-12) rst_n = 1;
      end
      forever begin  // REF: 50 % duty, first rising edge at t_ref0
        #(t_ref0 - $realtime) ;
        forever begin
          ref_clk = 1;
          #(0.5 / f_ref) ref_clk = 0;
          #(0.5 / f_ref);
        end
      end
      forever begin
        $fwrite(fo, "v %.9e %.9f\n", $realtime, u.u_lf.vctrl_now());
        #(dt_sample);
      end
      begin
        #(t_stop);
        u.report();
        $display("step_done errors=%0d", u.errors());
        $fclose(fo);
        $finish;
      end
    join
  end

  always @(posedge ref_clk) $fwrite(fo, "r %.9e\n", $realtime);
  always @(posedge u.div) $fwrite(fo, "d %.9e\n", $realtime);
  always @(posedge u.div) $fwrite(fo, "n %.9e %0d\n", $realtime, u.u_div.n_k);

endmodule
