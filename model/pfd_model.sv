// pfd_model: Varsyn's tri-state phase-frequency detector (blocks/pfd.sp).
//
//   REF rising edge:  up = 1          DIV rising edge:  dn = 1
//   up and dn both 1 for t_rst:  up = dn = 0 (the reset pulse; both outputs reach the rails, so
//                                             there is no dead zone)
//   en low:  up = dn = 0 and the detector is held reset; it leaves reset on the next REF falling
//            edge with en high, so the first edges compared are the next REF rising edge and the
//            DIV edge that follows it (as the transistor PFD's enable flip-flop, clocked by REFB).
//
// The transistor PFD's edge-to-output delay is the same on both paths; it shifts UP and DN alike
// and is left out. Parameter (params file): t_rst.

`timescale 1s / 1fs

module pfd_model (
    input  logic ref_clk,  // REF (level-shifted to 3.3 V in the IP; the shift is the same on DIV)
    input  logic div,      // DIV from the divider
    input  logic en,       // PFD enable; low holds it reset
    output bit   up,       // to cp: source Icp while high
    output bit   dn        // to cp: sink Icp while high
);
  import varsyn_model_pkg::*;

  real t_rst;
  bit  loaded;
  bit  armed;              // the enable flip-flop: set by a REF falling edge with en high
  wire both = up & dn;

  initial begin
    t_rst = param("t_rst", 0.0, 1);
    if (t_rst <= 0.0 || t_rst > 2e-9)
      $error("pfd_model: t_rst %g s is outside (0, 2 ns]: a dead zone or a lost edge", t_rst);
    loaded = 1;
  end

  always @(negedge ref_clk) if (en === 1'b1) armed = 1;

  always @(en)
    if (en !== 1'b1) begin
      armed = 0;
      up = 0;
      dn = 0;
    end

  always @(posedge ref_clk) if (armed) up = 1;
  always @(posedge div)     if (armed) dn = 1;

  // reset: both high for t_rst, then both cleared
  always @(posedge both) begin
    #(t_rst);
    up = 0;
    dn = 0;
  end

endmodule
