// lock_detect: lock and loss of lock from the phase between REF and DIVL, counted in whole cycles.
//
// In lock every REF period has exactly one DIVL edge (the MASH's mean modulus is N_int + frac, so
// DIVL's mean frequency is f_ref), and DIVL's edge keeps its place in the REF period within the
// MASH's +-2 oscillator periods and the pump's offset. The cycle phase
//     p = (REF edges) - (DIVL edges)      (mod 64)
// therefore holds one value, or two neighbouring values where the synchroniser samples near a DIVL
// edge. A loop that is not locked slips: p moves by |f_div - f_ref| / f_ref cycles a REF period.
//   qualify:  p stays within p0 +- 1 for QUAL consecutive REF periods (p0 retaken at every miss);
//             QUAL = 128 (1.02 us) catches a frequency error above 1.6 % at once, and a smaller
//             one as a slip later (it still counts as a loss).
//   loss:     once locked, |p - p0| >= 2: at least one whole cycle slipped.
//   timeout:  no lock within TOUT REF periods of the start (16.4 us).
//
// Clocks: DIVL counts in its own domain (the MASH's gated clock: it runs only while the loop is
// closed, so nothing here is clocked at the search's fast DIVL); the count crosses to REF as a
// Gray code through two flops. WARM REF periods after start pass before p0 is first taken, so the
// gated clock and the synchroniser have started.
//
// Ports
//   clk, rst_n           REF and its synchronised reset
//   divl, divl_rst_n     the gated DIVL and a reset released in its domain
//   start                pulse: the loop has just closed; qualify
//   active               level: the loop is closed (low stops the detector at once)
//   locked               lock indication
//   lost                 pulse: the lock was lost
//   timeout              pulse: no lock within TOUT

`timescale 1ps / 1ps

module lock_detect #(
    parameter int QUAL = 128,
    parameter int TOUT = 2048,
    parameter int WARM = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic divl,
    input  logic divl_rst_n,
    input  logic start,
    input  logic active,
    output logic locked,
    output logic lost,
    output logic timeout
);

  localparam int PW = 6;  // cycle-phase width: a slip of 32 cycles between two samples can't happen

  // ---- DIVL's edges counted and read in REF (Gray code through two flops) ----
  logic [PW-1:0] dv_s;
  gray_cross #(.W(PW)) u_cnt (.src_clk(divl), .src_rst_n(divl_rst_n), .clk(clk), .rst_n(rst_n),
                              .count(dv_s));

  // ---- REF domain ----
  logic [PW-1:0] ref_cnt, p, p0;
  logic signed [PW-1:0] dp;
  assign p  = ref_cnt - dv_s;
  assign dp = $signed(p - p0);

  logic near1;   // |p - p0| <= 1
  assign near1 = (dp >= -1) && (dp <= 1);

  typedef enum logic [1:0] {L_IDLE, L_WARM, L_QUAL, L_LOCK} lstate_t;
  lstate_t st;
  logic [11:0] qcnt;   // consecutive periods within p0 +- 1
  logic [11:0] tcnt;   // periods since start

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_cnt <= '0;
      p0      <= '0;
      st      <= L_IDLE;
      qcnt    <= '0;
      tcnt    <= '0;
      locked  <= 1'b0;
      lost    <= 1'b0;
      timeout <= 1'b0;
    end else begin
      ref_cnt <= ref_cnt + 1'b1;
      lost    <= 1'b0;
      timeout <= 1'b0;
      if (!active) begin
        st     <= L_IDLE;
        locked <= 1'b0;
      end else begin
        case (st)
          L_IDLE: if (start) begin
            st   <= L_WARM;
            tcnt <= '0;
          end
          L_WARM: begin
            tcnt <= tcnt + 1'b1;
            if (tcnt == 12'(WARM - 1)) begin
              p0   <= p;
              qcnt <= '0;
              st   <= L_QUAL;
            end
          end
          L_QUAL: begin
            tcnt <= tcnt + 1'b1;
            if (tcnt == 12'(TOUT - 1)) begin
              timeout <= 1'b1;
              st      <= L_IDLE;
            end else if (!near1) begin
              p0   <= p;
              qcnt <= '0;
            end else if (qcnt == 12'(QUAL - 1)) begin
              locked <= 1'b1;
              st     <= L_LOCK;
            end else begin
              qcnt <= qcnt + 1'b1;
            end
          end
          L_LOCK: if (!near1) begin
            locked <= 1'b0;
            lost   <= 1'b1;
            st     <= L_IDLE;
          end
          default: st <= L_IDLE;
        endcase
      end
    end
  end

endmodule
