// divider_model: Varsyn's extended 2/3 divider chain with its DIV widening, DIVL and div2
// (top/divider.sp, blocks/div2.sp), fired on the oscillator's phase.
//
// Cycle k runs from DIV edge k (oscillator phase PHI_k) to DIV edge k+1, and counts the modulus
// that P and E give when it starts (the chain samples them in a burst around DIV edge k):
//   E = 00: N = 8 + P[2:0]     E = 01: N = 16 + P[3:0]     E = 11: N = 32 + P[4:0]
//   PHI_k+1 = PHI_k + N_k
// DIV rises t_div after the oscillator edge PHI_k and stays high div_width oscillator periods
// (the widened pulse); DIVL is its complement, so it rises at PHI_k + div_width (+ t_div): the
// MASH clocks there, after the chain's last sample, and its word applies to cycle k+1.
// div2 = DIVL / 2, toggling on DIVL's rising edge while cnten is high, held at 0 while it is low.
//
// Assertions (divider count): N of every cycle inside 11..32 and E not 10, P and E known, and P
// and E steady from 1.6 oscillator periods before DIV edge k to 5.2 after it (the chain's
// sampling burst, "Divider program" in the block interfaces). Each counted, the first five
// reported. Parameters: t_div, div_width (oscillator periods, default 5.7).

`timescale 1s / 1fs

module divider_model (
    input  bit         hit,     // the oscillator reached `goal`
    input  logic [4:0] p,       // P[4:0] from the MASH
    input  logic [1:0] e,       // E[1:0]
    input  logic       cnten,   // div2 runs (its reset, active low)
    output real        goal,    // the phase of the next edge (cycles)
    output bit         div,     // DIV to the PFD
    output bit         divl,    // DIVL: the MASH's clock and div2's input
    output bit         div2     // DIVL / 2 for the band counter
);
  import varsyn_model_pkg::*;

  localparam real BURST_BEFORE = 1.6;  // oscillator periods: cell 5's sample before DIV's edge
  localparam real BURST_AFTER  = 5.2;  //                     cell 1's sample after it

  real t_div, div_width;
  bit  loaded;
  bit  high;                 // between DIV's rise and fall
  real phi_k, t_k;           // phase and time of DIV edge k (the oscillator edge)
  int  n_k;                  // modulus of cycle k
  real t_pe;                 // when P or E last changed
  int  cycles;
  int  count_errors, window_errors;

  function automatic int modulus(input logic [4:0] pp, input logic [1:0] ee);
    case (ee)
      2'b00:   return 8 + pp[2:0];
      2'b01:   return 16 + pp[3:0];
      2'b11:   return 32 + pp;
      default: return -1;
    endcase
  endfunction

  initial begin
    t_div = param("t_div", 0.0, 1);
    div_width = param("div_width", 5.7, 0);
    if (div_width < 4.0 || div_width > 10.0)
      $error("divider_model: div_width %.2f periods outside 4..10 (DIV widened to at least 4)", div_width);
    divl = 1;
    high = 0;
    phi_k = 0.0;
    n_k = 16;
    goal = 16.0;   // first edge: a power-on state of the chain
    loaded = 1;
  end

  always @(p, e) t_pe = $realtime;

  always @(hit) begin
    real t_osc;
    if (!high) begin
      // DIV edge k: the cycle that starts here counts what P and E say now
      phi_k = goal;
      t_k = $realtime;
      n_k = ((^{p, e}) === 1'bx) ? -1 : modulus(p, e);
      if (n_k < 11 || n_k > 32) begin
        count_errors = count_errors + 1;
        if (count_errors <= 5)
          $error("divider_model: P=%b E=%b gives modulus %0d, outside 11..32 (t = %.4g s)",
                 p, e, n_k, $realtime);
        if (n_k < 8) n_k = 16;  // unknown or E = 10: the chain's length is undefined
      end
      high = 1;
      div <= #(t_div) 1'b1;
      divl <= #(t_div) 1'b0;
      goal = phi_k + div_width;
    end else begin
      // end of the widened pulse: the chain has taken cycle k's P and E
      t_osc = ($realtime - t_k) / div_width;
      if (cycles > 0 && t_pe > t_k - BURST_BEFORE * t_osc && t_pe < t_k + BURST_AFTER * t_osc) begin
        window_errors = window_errors + 1;
        if (window_errors <= 5)
          $error("divider_model: P/E changed %.2f oscillator periods from DIV's edge, inside the chain's sampling burst (t = %.4g s)",
                 (t_pe - t_k) / t_osc, $realtime);
      end
      cycles = cycles + 1;
      high = 0;
      div <= #(t_div) 1'b0;
      divl <= #(t_div) 1'b1;
      goal = phi_k + n_k;
    end
  end

  always @(posedge divl, negedge cnten)
    if (cnten !== 1'b1) div2 <= 1'b0;
    else div2 <= ~div2;

  // Preset for benches started at a given state: the next edge starts a cycle (DIV rises).
  task automatic preset_idle();
    high = 0;
    div = 0;
    divl = 1;
  endtask

endmodule
