// ideal acquisition with no loop dynamics: a stand-in for the logic's unit test, not the ip's model

`timescale 1ps / 1ps

module stub_analog #(
    parameter real FSCALE   = 1.0,
    parameter real FOFFSET  = 0.0,
    parameter real F_MID0   = 4.69e9,
    parameter real F_MID31  = 1.425e9,
    parameter real KV       = 0.135,
    parameter real VDD      = 3.3,
    parameter real V_LO     = 1.0,
    parameter real V_HI     = 2.3,
    parameter real T_BIAS   = 30e-9,
    parameter real TAU_HOLD = 0.2e-6,
    parameter real TAU_ACQ  = 0.5e-6,
    parameter real F_REF    = 125e6
) (
    input  logic       ref_clk,
    input  logic       on,
    input  logic       en,
    input  logic       hold,
    input  logic       cnten,
    input  logic [4:0] b,
    input  logic [3:0] c,
    input  logic [4:0] p,
    input  logic [1:0] e,
    output logic       divl,
    output logic       div2
);

  real vctrl = 0.0;
  real n_target = 16.0;  // the channel, N_int + frac/2^20, set by the bench for the ideal acquisition

  function automatic real f_mid(input int bb);
    f_mid = FSCALE * F_MID0 * ((F_MID31 / F_MID0) ** (real'(bb) / 31.0));
  endfunction

  function automatic int ring_band();
    ring_band = int'(b);
  endfunction

  function automatic real f_ring();
    f_ring = f_mid(ring_band()) * (1.0 + KV * (vctrl - VDD / 2.0));
  endfunction

  function automatic int modulus(input logic [1:0] ee, input logic [4:0] pp);
    case (ee)
      2'b00:   modulus = 8 + pp[2:0];
      2'b01:   modulus = 16 + pp[3:0];
      default: modulus = 32 + pp;
    endcase
  endfunction

  // ---- bias ----
  logic ready = 1'b0;
  always @(posedge on) begin
    #(T_BIAS * 1e12);
    if (on) ready = 1'b1;
  end
  always @(negedge on) ready = 1'b0;

  // ---- filter, updated every REF period ----
  always @(posedge ref_clk) begin
    real a, tgt;
    if (hold) begin
      a = 1.0 - $exp(-1.0 / (F_REF * TAU_HOLD));
      vctrl = vctrl + (VDD / 2.0 - vctrl) * a;
    end else if (en) begin
      tgt = VDD / 2.0 + (n_target * (1.0 + FOFFSET) * F_REF / (f_mid(ring_band())) - 1.0) / KV;
      if (tgt < V_LO) tgt = V_LO;
      if (tgt > V_HI) tgt = V_HI;
      a = 1.0 - $exp(-1.0 / (F_REF * TAU_ACQ));
      vctrl = vctrl + (tgt - vctrl) * a;
    end
  end

  // ---- ring and divider ----
  initial begin
    divl = 1'b1;
    forever begin
      real t_edge, per, now;
      int m;
      wait (ready);
      t_edge = $realtime;
      m = modulus(e, p);
      while (ready) begin
        per = 1.0e12 / f_ring();
        t_edge = t_edge + m * per;
        now = $realtime;
        if (t_edge > now) #(t_edge - now);
        // DIV edge: this cycle's modulus was sampled at the previous edge; sample the next
        m = modulus(e, p);
        divl = 1'b0;
        #(5.7 * per);
        divl = 1'b1;
      end
    end
  end

  always @(posedge divl or negedge cnten) begin
    if (!cnten) div2 <= 1'b0;
    else div2 <= ~div2;
  end
  initial div2 = 1'b0;

endmodule
