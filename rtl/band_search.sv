// band_search: the coarse calibration of the ring's 32-band bank (band 0 fastest, 31 slowest).
//
// With VCTRL held at VDD/2 and the MASH stopped (modulus N_int), the divider's DIV/2 runs at
// f_ring / (2 N_int). Over a window of 512 REF periods it gives
//     C = 256 f_ring / (N_int f_ref)  counts,  and at the target  C_t = 256 (N_int + frac/2^20) / N_int
// (one count is 0.39 %, against a 4.6 % mean band step). The comparison avoids the division:
//     D = 4096 N_int C - (2^20 N_int + frac) = 4096 N_int (C - 256) - frac
//       = 4096 N_int (C - C_t)
// so D > 0: the ring is fast (a slower band, a higher number, is wanted); D < 0: slow; and |D| of
// two bands on one channel compare as their frequency errors do.
//
// Search: five binary steps find the slowest band that is not slower than the target (bit i kept
// when the trial band is fast or exact), the last trial then being that band or the next slower one;
// a sixth count on the other of the two, across the target, keeps the nearer (residual at most half
// a band step). With no band across the target (band 31 still fast) there is no sixth count.
//
// Reach: the nearest band's error must lie within the control window's reach from VDD/2,
//     |C - C_t| / C_t <= reach_k / 128     (reach_k = 8: 6.25 %; the window 1.0..2.3 V from VDD/2 is
//     0.57 V at the slow corner, 6.8 % at the least Kvco/f of 12 %/V),
// i.e. 128 |D| <= reach_k (2^20 N_int + frac). Otherwise the search fails and says which end of the
// bank was missed: D < 0 (even the chosen band is slow) misses the high end, D > 0 the low end.
//
// Clocks: REF (clk) runs the search. The counter runs on DIV/2 (div2, up to 250 MHz: a 12-bit
// increment, timed at 4 ns) and counts whenever DIV/2 toggles; it is never reset by the search.
// Its value crosses to REF as a Gray code through two flops (the sampled word is the old or the new
// count); the window is the difference of two samples 512 REF periods apart, so the synchroniser's
// latency cancels. 12 bits hold the largest window count, 1024 at 250 MHz, modulo 4096.
//
// Ports
//   clk, rst_n        REF and its synchronised reset
//   div2, div2_rst_n  DIV/2 and a reset released in its domain
//   start             pulse: begin a search (VCTRL already held, the MASH stopped)
//   abort             level: stop and return to idle (the band keeps its value)
//   n_int, frac       the channel (quasi-static: the register block refuses writes while busy)
//   reach_k           reach limit in 1/128 of the channel
//   band              the band to the ring: the trial while searching, then the result
//   done              pulse: the result is in `band` and the flags below
//   fail              the nearest band can't reach the channel (held until the next start)
//   miss_high         with fail: the channel is above the fastest band
//   miss_low          with fail: the channel is below the slowest band
//   count             the last window's count C of the chosen band (DIV/2 cycles in 512 REF periods)

`timescale 1ps / 1ps

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div2,
    input  logic        div2_rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [4:0]  n_int,
    input  logic [19:0] frac,
    input  logic [3:0]  reach_k,
    output logic [4:0]  band,
    output logic        done,
    output logic        fail,
    output logic        miss_high,
    output logic        miss_low,
    output logic [11:0] count
);

  localparam int CW     = 12;   // counter width (see the header)
  localparam int SETTLE = 13;   // REF periods after a band change before a window: 0.1 us
  localparam int WINDOW = 512;  // REF periods a window

  // ---- DIV/2's edges counted and read in REF (Gray code through two flops) ----
  logic [CW-1:0] bin_s;
  gray_cross #(.W(CW)) u_cnt (.src_clk(div2), .src_rst_n(div2_rst_n), .clk(clk), .rst_n(rst_n),
                              .count(bin_s));

  // ---- search state ----
  typedef enum logic [2:0] {
    S_IDLE   = 3'd0,
    S_SETTLE = 3'd1,  // band just changed: let the ring settle
    S_COUNT  = 3'd2,  // counting window
    S_DIFF   = 3'd3,  // D from the count
    S_STEP   = 3'd4,  // binary step or the neighbour decision
    S_REACH  = 3'd5,  // reach check of the chosen band: both sides registered
    S_CMP    = 3'd6,  //   then compared
    S_NEAR   = 3'd7   // which of the two neighbours is nearer (registered for the next step)
  } state_t;

  state_t state;
  logic [9:0]         timer;
  logic [2:0]         step;      // 0..4 binary steps, 5 the neighbour count
  logic [CW-1:0]      s0;        // counter sample at the window's start
  logic [CW-1:0]      c_q;       // the window's count
  logic signed [31:0] d_q;       // D of the band just counted
  logic signed [31:0] d_last;    // D of the previous count (the fifth trial)
  logic [4:0]         b_last;    // band of the previous count
  logic [11:0]        c_last;    // count of the previous count
  logic signed [31:0] d_fin;     // D of the chosen band
  logic               nearer;    // |D| of this count <= |D| of the previous one

  // D = 4096 N_int (C - 256) - frac, signed
  logic signed [13:0] c_minus;
  logic signed [19:0] n_times;
  logic signed [31:0] d_calc;
  assign c_minus = $signed({2'b00, c_q}) - 14'sd256;
  assign n_times = c_minus * $signed({1'b0, n_int});
  assign d_calc  = ($signed({{12{n_times[19]}}, n_times}) <<< 12) - $signed({12'd0, frac});

  // which bit a binary step decides
  logic [4:0] bit_i;
  assign bit_i = 5'b10000 >> step;

  // the step's result: keep the trial bit when the ring is fast or exact (D >= 0)
  logic [4:0] res_next;
  assign res_next = (d_q >= 0) ? band : (band & ~bit_i);

  // |D| of the two neighbours
  logic [31:0] abs_d, abs_dl;
  assign abs_d  = d_q[31] ? 32'(-d_q) : 32'(d_q);
  assign abs_dl = d_last[31] ? 32'(-d_last) : 32'(d_last);

  // reach: 128 |D_fin| <= reach_k (2^20 N_int + frac)
  // (two REF periods: the product and the comparison each take most of one at the slow corner)
  logic [31:0] abs_fin;
  logic [38:0] lhs, rhs, lhs_q, rhs_q;
  assign abs_fin = d_fin[31] ? 32'(-d_fin) : 32'(d_fin);
  assign lhs = {abs_fin, 7'd0};
  assign rhs = 39'(reach_k) * 39'({n_int, frac});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      timer     <= '0;
      step      <= '0;
      s0        <= '0;
      c_q       <= '0;
      d_q       <= '0;
      d_last    <= '0;
      b_last    <= 5'd16;
      c_last    <= '0;
      d_fin     <= '0;
      lhs_q     <= '0;
      rhs_q     <= '0;
      nearer    <= 1'b0;
      band      <= 5'd16;
      done      <= 1'b0;
      fail      <= 1'b0;
      miss_high <= 1'b0;
      miss_low  <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        state <= S_IDLE;
      end else begin
        case (state)
          S_IDLE: if (start) begin
            step      <= '0;
            band      <= 5'd16;           // first trial: bit 4
            timer     <= 10'(SETTLE - 1);
            fail      <= 1'b0;
            miss_high <= 1'b0;
            miss_low  <= 1'b0;
            state     <= S_SETTLE;
          end

          S_SETTLE: if (timer == 0) begin
            s0    <= bin_s;
            timer <= 10'(WINDOW - 1);
            state <= S_COUNT;
          end else begin
            timer <= timer - 1'b1;
          end

          // bin_s sampled here is exactly WINDOW REF periods after s0
          S_COUNT: if (timer == 0) begin
            c_q   <= bin_s - s0;
            state <= S_DIFF;
          end else begin
            timer <= timer - 1'b1;
          end

          S_DIFF: begin
            d_q   <= d_calc;
            if (step == 3'd5) state <= S_NEAR;
            else state <= S_STEP;
          end

          S_NEAR: begin
            nearer <= (abs_d <= abs_dl);
            state  <= S_STEP;
          end

          S_STEP: begin
            if (step < 3'd4) begin
              // a binary step: decide bit 4-step, try the next lower bit
              band   <= res_next | (bit_i >> 1);
              step   <= step + 1'b1;
              timer  <= 10'(SETTLE - 1);
              state  <= S_SETTLE;
            end else if (step == 3'd4) begin
              // fifth step decided: count the neighbour across the target, if there is one
              d_last <= d_q;
              b_last <= band;
              c_last <= c_q;
              if (d_q >= 0 && band == 5'd31) begin
                d_fin <= d_q;             // band 31 is still fast: nothing slower to try
                count <= c_q;
                state <= S_REACH;
              end else begin
                band  <= (d_q >= 0) ? band + 1'b1 : band - 1'b1;
                step  <= 3'd5;
                timer <= 10'(SETTLE - 1);
                state <= S_SETTLE;
              end
            end else begin
              // sixth count: keep the nearer of the two
              if (nearer) begin
                d_fin <= d_q;
                count <= c_q;
              end else begin
                d_fin <= d_last;
                band  <= b_last;
                count <= c_last;
              end
              state <= S_REACH;
            end
          end

          S_REACH: begin
            lhs_q <= lhs;
            rhs_q <= rhs;
            state <= S_CMP;
          end

          S_CMP: begin
            if (lhs_q > rhs_q) begin
              fail      <= 1'b1;
              miss_high <= d_fin[31];
              miss_low  <= ~d_fin[31];
            end
            done  <= 1'b1;
            state <= S_IDLE;
          end

          default: state <= S_IDLE;
        endcase
      end
    end
  end

endmodule
