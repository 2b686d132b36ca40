// ptat_model: Varsyn's bias (blocks/ptat.sp) as its one figure the loop sees: the currents are
// ready (within 2 % of their final value) t_bias after `on` rises, and gone at once when it falls.
//
//   bias_ok(t) = on(t) and on(t - s) for every s in [0, t_bias]
//
// Every block that draws from the bias (ring, pump, CML divider cells) runs only while bias_ok.
// Parameter (params file): t_bias.

`timescale 1s / 1fs

module ptat_model (
    input  logic on,       // bias enable (varsyn.sp: on)
    output bit   bias_ok   // the four currents are within 2 % of their final value
);
  import varsyn_model_pkg::*;

  real t_bias;
  bit  loaded;
  int  gen, gen_done;      // a rise of `on` schedules bias_ok; a fall cancels what is pending

  initial begin
    t_bias = param("t_bias", 0.0, 1);
    if (t_bias < 0.0 || t_bias > 1e-6)
      $error("ptat_model: t_bias %g s is outside 0..1 us (cold start budget: bias 1 us)", t_bias);
    loaded = 1;
  end

  always @(on) begin
    wait (loaded);
    gen = gen + 1;
    if (on === 1'b1) gen_done <= #(t_bias) gen;
    else bias_ok = 0;
  end

  always @(gen_done)
    if (gen_done == gen && on === 1'b1) bias_ok = 1;

endmodule
