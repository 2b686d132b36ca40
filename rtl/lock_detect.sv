`timescale 1ps / 1ps

module lock_detect #(
    parameter int QUALIFY = 1024,
    parameter int TIMEOUT = 2048,
    parameter int WARM    = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic divl,
    input  logic divl_rst_n,
    input  logic start,
    input  logic active,
    output logic locked,
    output logic slip,
    output logic lost,
    output logic timeout
);

  localparam int WIDTH = 6;

  // divl edges read in ref
  logic [WIDTH-1:0] divl_count, divl_last, divl_delta;
  gray_cross #(.W(WIDTH)) u_count (.src_clk(divl), .src_rst_n(divl_rst_n), .clk(clk),
                                   .rst_n(rst_n), .count(divl_count));
  assign divl_delta = divl_count - divl_last;

  // up/down count of ref against divl
  logic signed [7:0] balance, balance_next, low, high;
  assign balance_next = balance + 8'sd1 - $signed({2'b00, divl_delta});

  // while qualifying the count may wander +-1 from its value at the last slip, which the
  // synchroniser's dither needs. once locked it must stay inside the values it took over the
  // second half of the qualification, so a single-cycle slip is caught in either direction and
  // the settling after a slip does not widen the window.
  logic in_range, in_window;
  assign in_range  = (balance_next >= -8'sd1) && (balance_next <= 8'sd1);
  assign in_window = (balance_next >= low) && (balance_next <= high);

  typedef enum logic [1:0] {IDLE, WARMING, QUALIFYING, LOCKED} state_t;
  state_t state;
  logic [10:0] good_periods;
  logic [11:0] timer;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      divl_last    <= '0;
      balance      <= '0;
      low          <= '0;
      high         <= '0;
      good_periods <= '0;
      timer        <= '0;
      locked       <= 1'b0;
      slip         <= 1'b0;
      lost         <= 1'b0;
      timeout      <= 1'b0;
    end else begin
      divl_last <= divl_count;
      slip      <= 1'b0;
      lost      <= 1'b0;
      timeout   <= 1'b0;

      if (!active) begin
        state  <= IDLE;
        locked <= 1'b0;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              timer <= '0;
              state <= WARMING;
            end

          WARMING: begin
            timer <= timer + 1'b1;
            if (timer == 12'(WARM - 1)) begin
              balance      <= '0;
              low          <= '0;
              high         <= '0;
              good_periods <= '0;
              timer        <= '0;
              state        <= QUALIFYING;
            end
          end

          QUALIFYING: begin
            timer <= timer + 1'b1;
            if (!in_range) begin
              slip         <= 1'b1;
              balance      <= '0;
              low          <= '0;
              high         <= '0;
              good_periods <= '0;
            end else begin
              balance      <= balance_next;
              good_periods <= good_periods + 1'b1;
              if (good_periods == 11'(QUALIFY / 2)) begin
                low  <= balance_next;
                high <= balance_next;
              end else begin
                if (balance_next < low)
                  low <= balance_next;
                if (balance_next > high)
                  high <= balance_next;
              end
            end

            if (in_range && good_periods == 11'(QUALIFY - 1)) begin
              locked <= 1'b1;
              state  <= LOCKED;
            end else if (timer == 12'(TIMEOUT - 1)) begin
              timeout <= 1'b1;
              state   <= IDLE;
            end
          end

          LOCKED:
            if (!in_window) begin
              locked       <= 1'b0;
              slip         <= 1'b1;
              lost         <= 1'b1;
              balance      <= '0;
              low          <= '0;
              high         <= '0;
              good_periods <= '0;
              timer        <= '0;
              state        <= QUALIFYING;
            end else begin
              balance <= balance_next;
            end

          default:
            state <= IDLE;
        endcase
      end
    end

endmodule
