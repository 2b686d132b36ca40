// sequencer: Varsyn's start-up and calibration sequence, REF domain.
//
//   IDLE    after reset: bias off, nothing runs until a frequency word is accepted (or recal)
//   BIAS    on = 1; T_BIAS REF periods (1.02 us) for the bias to settle (it needs 30 ns typical)
//   HOLD    loop open: en = 0 (PFD reset, pump steered into its dummy), hold = 1 (C1, C2, C3
//           driven to VDD/2), the MASH stopped (modulus N_int), div2 running (cnten = 1);
//           T_HOLD REF periods (1.02 us, the hold buffer's settling bound). T_WORD periods in,
//           once the stopped MASH has taken its last DIVL edge, the accepted word is copied into
//           the MASH's word (the only change of the MASH's inputs, done while it is stopped)
//   SEARCH  band_search runs (six windows of 512 REF periods, 25.2 us)
//   LOAD    the pump code of the chosen band is loaded from cp_table
//   CLOSE   hold = 0, en = 1, the MASH runs; lock_detect qualifies lock
//   LOCKED  locked; a loss of lock goes back to HOLD (a new search), so does a qualification
//           timeout
//   FAIL    no band reaches the channel: the loop stays open with VCTRL held at VDD/2
//
// An accepted word or a recal command in any state but IDLE runs HOLD onwards; from IDLE, BIAS
// first. The register block refuses writes during BIAS..LOAD, so the word is constant through a
// calibration. Analog controls are flip-flop outputs, decoded from the next state, so they never
// glitch on a state change.
//
// Ports
//   clk, rst_n         REF and its synchronised reset
//   go                 pulse: a word was accepted or recal was written
//   search_done        pulse from band_search
//   search_fail        band_search's verdict (valid with search_done)
//   lk_locked          lock_detect's indication
//   lk_lost, lk_tout   pulses from lock_detect
//   on, en, hold, cnten   to the analog top
//   run                the MASH acts (to the DIVL domain through a synchroniser)
//   word_load          pulse: copy the accepted word into the MASH's word
//   search_start       pulse to band_search
//   search_abort       level to band_search: not searching
//   code_load          pulse: load the pump code from cp_table (combinational: on the edge
//                      that enters LOAD, so the code is in place a REF period before en rises)
//   lk_start, lk_active   to lock_detect
//   locked             the lock indication: LOCKED (so never with en low)
//   calibrating        BIAS..LOAD (the register block refuses writes)
//   state              [2:0] the state, for the status register

`timescale 1ps / 1ps

module sequencer #(
    parameter int T_BIAS = 128,
    parameter int T_HOLD = 128,
    parameter int T_WORD = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       lk_locked,
    input  logic       lk_lost,
    input  logic       lk_tout,
    output logic       on,
    output logic       en,
    output logic       hold,
    output logic       cnten,
    output logic       run,
    output logic       word_load,
    output logic       search_start,
    output logic       search_abort,
    output logic       code_load,
    output logic       lk_start,
    output logic       lk_active,
    output logic       locked,
    output logic       calibrating,
    output logic [2:0] state
);

  typedef enum logic [2:0] {
    Q_IDLE   = 3'd0,
    Q_BIAS   = 3'd1,
    Q_HOLD   = 3'd2,
    Q_SEARCH = 3'd3,
    Q_LOAD   = 3'd4,
    Q_CLOSE  = 3'd5,
    Q_LOCKED = 3'd6,
    Q_FAIL   = 3'd7
  } seq_t;

  seq_t st, nx;
  logic [7:0] timer;

  // ---- next state ----
  always_comb begin
    nx = st;
    case (st)
      Q_IDLE:   if (go) nx = Q_BIAS;
      Q_BIAS:   if (timer == 0) nx = Q_HOLD;
      Q_HOLD:   if (timer == 0) nx = Q_SEARCH;
      Q_SEARCH: if (search_done) begin
                  if (search_fail) nx = Q_FAIL;
                  else nx = Q_LOAD;
                end
      Q_LOAD:   nx = Q_CLOSE;
      Q_CLOSE:  if (go || lk_tout) nx = Q_HOLD;
                else if (lk_locked) nx = Q_LOCKED;
      Q_LOCKED: if (go || lk_lost || !lk_locked) nx = Q_HOLD;
      Q_FAIL:   if (go) nx = Q_HOLD;
      default:  nx = Q_IDLE;
    endcase
  end

  logic entering;
  assign entering = (nx != st);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st           <= Q_IDLE;
      timer        <= '0;
      on           <= 1'b0;
      en           <= 1'b0;
      hold         <= 1'b0;
      cnten        <= 1'b0;
      run          <= 1'b0;
      word_load    <= 1'b0;
      search_start <= 1'b0;
      search_abort <= 1'b1;
      lk_start     <= 1'b0;
      lk_active    <= 1'b0;
      locked       <= 1'b0;
      calibrating  <= 1'b0;
    end else begin
      st <= nx;
      if (entering) begin
        case (nx)
          Q_BIAS:  timer <= 8'(T_BIAS - 1);
          Q_HOLD:  timer <= 8'(T_HOLD - 1);
          default: timer <= '0;
        endcase
      end else if (timer != 0) begin
        timer <= timer - 1'b1;
      end

      on           <= (nx != Q_IDLE);
      en           <= (nx == Q_CLOSE) || (nx == Q_LOCKED);
      hold         <= (nx == Q_HOLD) || (nx == Q_SEARCH) || (nx == Q_LOAD) || (nx == Q_FAIL);
      cnten        <= (nx == Q_HOLD) || (nx == Q_SEARCH);
      run          <= (nx == Q_CLOSE) || (nx == Q_LOCKED);
      lk_active    <= (nx == Q_CLOSE) || (nx == Q_LOCKED);
      locked       <= (nx == Q_LOCKED);
      calibrating  <= (nx == Q_BIAS) || (nx == Q_HOLD) || (nx == Q_SEARCH) || (nx == Q_LOAD);
      search_abort <= (nx != Q_SEARCH);
      word_load    <= (st == Q_HOLD) && !entering && (timer == 8'(T_HOLD - T_WORD));
      search_start <= entering && (nx == Q_SEARCH);
      lk_start     <= entering && (nx == Q_CLOSE);
    end
  end

  // the pump code is loaded on the edge that enters LOAD, one REF period before en rises
  assign code_load = (st == Q_SEARCH) && (nx == Q_LOAD);

  assign state = st;

endmodule
