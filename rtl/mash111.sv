// mash111: third-order, 3-bit MASH 1-1-1 modulator for Varsyn's fractional-N divider.
//
// Three first-order accumulators of 20 bits in a cascade, pipelined so that each cycle holds
// one 20-bit adder per stage (the flow times it at 5.5 ns: "Frequency plan"). Stage k+1
// adds the *registered* residue of stage k, so the carries reach the output with their
// cancellation network delayed to match:
//
//   c1 = z^-0 x/M        - (1 - z^-1) e1/M                 (M = 2^20, x = frac + dither)
//   c2 = z^-1 e1/M       - (1 - z^-1) e2/M
//   c3 = z^-1 e2/M       - (1 - z^-1) e3/M
//   y  = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3
//      = z^-2 x/M - (1 - z^-1)^3 e3/M
//
// so y in {-3 .. +4}, its mean is (frac + 1/2)/M (the dither adds half an LSB: 60 ppb of a
// 125 MHz step, 60 Hz at the output), and its error is third-order shaped.
//
// Dither: a 23-bit maximal-length LFSR (x^23 + x^18 + 1) from a fixed seed feeds the carry-in of
// the first accumulator, so no fraction word gives a short limit cycle (idle tones).
//
// Modulus N = N_int + y, 11..32 for N_int 14..27 (28 with frac = 0), decoded into the divider's
// program (docs/interfaces.md, "Divider program"):
//   N >= 32       : E = 2'b11 (cells 1-5), P = N - 32
//   16 <= N <= 31 : E = 2'b01 (cells 1-4), P = N - 16
//   N <= 15       : E = 2'b00 (cells 1-3), P = N - 8
// N_int outside 14..28 is refused by the register block and is not handled here.
//
// Timing contract with the divider (top/divider.sp): DIVL is the complement of the widened DIV
// pulse, so it rises 6 to 9 oscillator periods after DIV edge k, after the chain has sampled
// P/E for the cycle that starts at edge k. Everything here is clocked on that rising edge; P and
// E are flip-flop outputs (through the run select below), so they change one clock-to-output
// delay after it and hold for a whole divider period. The modulus clocked at the DIVL edge after
// DIV edge k is counted in the cycle from DIV edge k+1 to k+2. The chain's first sample of that
// cycle comes at least 4.2 oscillator periods after the DIVL edge (2.24 ns, N_int = 14 at
// <= 1.875 GHz); the plan gives the MASH 2 ns from the edge to P/E at the cells.
//
// run: high lets the modulator act. Low holds the accumulators and the pipeline and sets the
// modulus to N_int at once (the output select is combinational in run, or with SELECT_INPUT a
// flop on the ungated DIVL that falls with run, so it also holds while the MASH's DIVL is gated
// off during band search, DR12). When run rises, the first DIVL rising edge
// starts the modulator and the registered modulus takes over. run and the words are expected
// to be quasi-static in the DIVL domain (changed by the sequencer while the loop is open).
//
// rst_n: active-low asynchronous reset; after it the accumulators, the pipeline and the LFSR are
// at their reset values and P/E show the modulus N_int (known as soon as n_int is known).
//
// Ports
//   clk       in   DIVL, the divider's 1.2 V output (rising edge)
//   rst_n     in   asynchronous reset, active low
//   run       in   1: modulator acts; 0: accumulators held, modulus N_int
//   n_int     in   [4:0] integer part of the ratio, 14..28
//   frac      in   [19:0] fraction word, ratio = n_int + frac / 2^20
//   p         out  [4:0] divider program bits P[4:0]
//   e         out  [1:0] divider chain length E[1:0]
//   y         out  [3:0] signed modulator output, -3..+4 (for observation and the logic)
//
// Parameters
//   DITHER        1 (default): LFSR dither on the first accumulator's LSB; 0: no dither
//   SELECT_INPUT  0 (default): P/E carry the registered modulus while run & act; 1: while the
//                 input select is high, a flop of the caller's that equals run & act

`timescale 1ps / 1ps

module mash111 #(
    parameter int DITHER = 1,
    parameter bit SELECT_INPUT = 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        select,
    input  logic [4:0]  n_int,
    input  logic [19:0] frac,
    output logic [4:0]  p,
    output logic [1:0]  e,
    output logic signed [3:0] y
);

  localparam int W = 20;
  localparam logic [22:0] LFSR_SEED = 23'h5A3C96;  // any non-zero value; fixed for repeatability

  // ---- dither source ----
  logic [22:0] lfsr;
  logic        dith;
  assign dith = (DITHER != 0) ? lfsr[0] : 1'b0;

  // ---- accumulators (the residues e1, e2, e3) ----
  logic [W-1:0] acc1, acc2, acc3;
  logic [W:0]   sum1, sum2, sum3;  // with carry
  assign sum1 = {1'b0, acc1} + {1'b0, frac} + {{W{1'b0}}, dith};
  assign sum2 = {1'b0, acc2} + {1'b0, acc1};  // registered residue of stage 1
  assign sum3 = {1'b0, acc3} + {1'b0, acc2};  // registered residue of stage 2

  logic c1, c2, c3;
  assign c1 = sum1[W];
  assign c2 = sum2[W];
  assign c3 = sum3[W];

  // ---- cancellation network: delays to line the carries up ----
  logic c1_d1, c1_d2;  // c1 delayed by 1 and 2 cycles
  logic c2_d1, c2_d2;  // c2 delayed by 1 and 2
  logic c3_d1, c3_d2;  // c3 delayed by 1 and 2

  // y = c1[n-2] + (c2[n-1] - c2[n-2]) + (c3[n] - 2 c3[n-1] + c3[n-2]) = y_reg + c3[n]
  // Only c3[n] comes from this cycle's adder; y_reg, the modulus and its decode for both values
  // of c3[n] are formed from flip-flops beside the third adder's carry chain, and c3[n] only
  // selects (the DIVL cycle is timed at 5.5 ns at the slow corner).
  logic signed [3:0] y_reg, y_next;
  assign y_reg  = $signed({3'b000, c1_d2})
                + $signed({3'b000, c2_d1}) - $signed({3'b000, c2_d2})
                - $signed({2'b00, c3_d1, 1'b0})
                + $signed({3'b000, c3_d2});
  assign y_next = y_reg + $signed({3'b000, c3});

  // ---- modulus and its decode ----
  function automatic logic [6:0] decode(input logic [5:0] n);  // {E[1:0], P[4:0]}
    if (n >= 6'd32)      decode = {2'b11, n[4:0]};          // P = N - 32
    else if (n >= 6'd16) decode = {2'b01, 1'b0, n[3:0]};    // P = N - 16
    else                 decode = {2'b00, 2'b00, n[2:0]};   // P = N - 8 (N in 8..15)
  endfunction

  logic [5:0] n_c0, n_c1;  // N_int + y for c3[n] = 0 and 1
  assign n_c0 = 6'({1'b0, n_int} + {{2{y_reg[3]}}, y_reg});
  assign n_c1 = n_c0 + 6'd1;

  logic [6:0] pe_next, pe_int;
  assign pe_next = c3 ? decode(n_c1) : decode(n_c0);
  assign pe_int  = decode({1'b0, n_int});

  // ---- state ----
  logic [6:0]        pe_q;   // registered {E, P}
  logic signed [3:0] y_q;
  logic              act;    // 1 once the modulator has taken a DIVL edge with run high

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr  <= LFSR_SEED;
      acc1  <= '0;
      acc2  <= '0;
      acc3  <= '0;
      c1_d1 <= 1'b0;
      c1_d2 <= 1'b0;
      c2_d1 <= 1'b0;
      c2_d2 <= 1'b0;
      c3_d1 <= 1'b0;
      c3_d2 <= 1'b0;
      pe_q  <= 7'b0;
      y_q   <= 4'sd0;
      act   <= 1'b0;
    end else if (run) begin
      lfsr  <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      acc1  <= sum1[W-1:0];
      acc2  <= sum2[W-1:0];
      acc3  <= sum3[W-1:0];
      c1_d1 <= c1;
      c1_d2 <= c1_d1;
      c2_d1 <= c2;
      c2_d2 <= c2_d1;
      c3_d1 <= c3;
      c3_d2 <= c3_d1;
      pe_q  <= pe_next;
      y_q   <= y_next;
      act   <= 1'b1;
    end else begin
      act   <= 1'b0;  // held: accumulators keep their values
    end
  end

  // run low selects N_int at once (DIVL may be gated off); otherwise the registered modulus.
  logic sel;
  assign sel = SELECT_INPUT ? select : run & act;
  assign {e, p} = sel ? pe_q : pe_int;
  assign y      = sel ? y_q : 4'sd0;

endmodule
