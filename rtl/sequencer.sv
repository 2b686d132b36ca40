`timescale 1ps / 1ps

module sequencer #(
    parameter int BIAS_PERIODS = 128,
    parameter int HOLD_PERIODS = 128,
    parameter int WORD_PERIOD  = 32,
    parameter int LOSSES       = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       lock_locked,
    input  logic       lock_lost,
    input  logic       lock_timeout,
    output logic       on,
    output logic       en,
    output logic       hold,
    output logic       cnten,
    output logic       gate,
    output logic       run,
    output logic       word_load,
    output logic       search_start,
    output logic       search_abort,
    output logic       code_load,
    output logic       lock_start,
    output logic       lock_active,
    output logic       locked,
    output logic       calibrating,
    output logic       lock_fail,
    output logic [3:0] state
);

  typedef enum logic [3:0] {
    IDLE    = 4'd0,
    BIAS    = 4'd1,
    HOLD    = 4'd2,
    SEARCH  = 4'd3,
    LOAD    = 4'd4,
    CLOSE   = 4'd5,
    LOCKED  = 4'd6,
    FAIL    = 4'd7,
    RELOCK  = 4'd8
  } state_t;

  state_t current, next;
  logic [7:0] timer;
  logic       timed_out;
  logic [2:0] losses;
  logic       closed_next;

  // a second time-out on one word, or its fourth loss, ends in fail instead of another search,
  // so the loop is never closed a third time on a band that can't hold the channel
  always_comb begin
    next = current;
    case (current)
      IDLE:   if (go) next = BIAS;
      BIAS:   if (timer == 0) next = HOLD;
      HOLD:   if (timer == 0) next = SEARCH;
      SEARCH:
        if (search_done && search_fail)
          next = FAIL;
        else if (search_done)
          next = LOAD;
      LOAD:   next = CLOSE;
      CLOSE, RELOCK:
        if (go)
          next = HOLD;
        else if (lock_timeout && timed_out)
          next = FAIL;
        else if (lock_timeout)
          next = HOLD;
        else if (lock_locked)
          next = LOCKED;
      LOCKED:
        if (go)
          next = HOLD;
        else if (lock_lost && losses == 3'(LOSSES - 1))
          next = FAIL;
        else if (lock_lost)
          next = RELOCK;
      FAIL:   if (go) next = HOLD;
      default: next = IDLE;
    endcase
  end

  logic entering;
  assign entering    = (next != current);
  assign closed_next = (next == CLOSE) || (next == LOCKED) || (next == RELOCK);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current      <= IDLE;
      timer        <= '0;
      timed_out    <= 1'b0;
      losses       <= '0;
      lock_fail    <= 1'b0;
      on           <= 1'b0;
      en           <= 1'b0;
      hold         <= 1'b0;
      cnten        <= 1'b0;
      gate         <= 1'b0;
      run          <= 1'b0;
      word_load    <= 1'b0;
      search_start <= 1'b0;
      search_abort <= 1'b1;
      lock_start   <= 1'b0;
      lock_active  <= 1'b0;
      locked       <= 1'b0;
      calibrating  <= 1'b0;
    end else begin
      current <= next;

      if (entering)
        case (next)
          BIAS:    timer <= 8'(BIAS_PERIODS - 1);
          HOLD:    timer <= 8'(HOLD_PERIODS - 1);
          default: timer <= '0;
        endcase
      else if (timer != 0)
        timer <= timer - 1'b1;

      // failures counted on one word
      if (go) begin
        timed_out <= 1'b0;
        losses    <= '0;
        lock_fail <= 1'b0;
      end else begin
        if ((current == CLOSE || current == RELOCK) && lock_timeout)
          timed_out <= 1'b1;
        if (current == LOCKED && lock_lost)
          losses <= losses + 1'b1;
        if (entering && next == FAIL && current != SEARCH)
          lock_fail <= 1'b1;
      end

      // outputs decoded from the next state
      on           <= (next != IDLE);
      en           <= closed_next;
      hold         <= (next == HOLD) || (next == SEARCH) || (next == LOAD) || (next == FAIL);
      cnten        <= (next == HOLD) || (next == SEARCH);
      gate         <= (next == LOCKED) || (next == RELOCK);
      run          <= closed_next;
      lock_active  <= closed_next;
      locked       <= (next == LOCKED);
      calibrating  <= (next == BIAS) || (next == HOLD) || (next == SEARCH) || (next == LOAD);
      search_abort <= (next != SEARCH);
      word_load    <= (current == HOLD) && !entering
                      && (timer == 8'(HOLD_PERIODS - WORD_PERIOD));
      search_start <= entering && (next == SEARCH);
      lock_start   <= entering && (next == CLOSE);
    end

  // code taken a period before en rises
  assign code_load = (current == SEARCH) && (next == LOAD);

  assign state = current;

endmodule
