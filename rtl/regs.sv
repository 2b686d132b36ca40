`timescale 1ps / 1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,
    input  logic        calibrating,
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        cal_fail,
    input  logic        lock_fail,
    input  logic        miss_high,
    input  logic        miss_low,
    input  logic [4:0]  band,
    input  logic [3:0]  code,
    input  logic [11:0] count,
    input  logic        lock_lost,
    input  logic        lock_timeout,
    output logic [4:0]  n_int,
    output logic [19:0] frac,
    output logic        go,
    output logic [3:0]  reach_k,
    output logic        cpt_we,
    output logic [1:0]  cpt_waddr,
    output logic [31:0] cpt_wdata,
    output logic [1:0]  cpt_raddr,
    input  logic [31:0] cpt_rdata
);

  localparam logic [3:0] A_FREQ = 4'h0, A_CTRL = 4'h1, A_STATUS = 4'h2, A_COUNT = 4'h3;

  // word check
  logic [4:0]  w_n;
  logic [19:0] w_f;
  logic        w_ok;
  assign w_n  = reg_wdata[24:20];
  assign w_f  = reg_wdata[19:0];
  assign w_ok = (w_n >= 5'd14) && ((w_n <= 5'd27) || (w_n == 5'd28 && w_f == 20'd0));

  // busy includes the go pulse itself
  logic busy;
  assign busy = calibrating | go;

  logic wr_freq, wr_ctrl, wr_cpt, wr_stat;
  assign wr_freq = reg_we && reg_addr == A_FREQ;
  assign wr_ctrl = reg_we && reg_addr == A_CTRL;
  assign wr_cpt  = reg_we && reg_addr[3:2] == 2'b10;
  assign wr_stat = reg_we && reg_addr == A_STATUS;

  logic sw_refused, sw_busy, sw_lost, sw_tout, word_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_int      <= 5'd16;
      frac       <= 20'd0;
      reach_k    <= 4'd8;
      go         <= 1'b0;
      word_valid <= 1'b0;
      sw_refused <= 1'b0;
      sw_busy    <= 1'b0;
      sw_lost    <= 1'b0;
      sw_tout    <= 1'b0;
    end else begin
      go <= 1'b0;
      // sticky bits, a new event wins over a clear
      if (wr_stat) begin
        if (reg_wdata[8])  sw_refused <= 1'b0;
        if (reg_wdata[9])  sw_busy    <= 1'b0;
        if (reg_wdata[10]) sw_lost    <= 1'b0;
        if (reg_wdata[11]) sw_tout    <= 1'b0;
      end
      if (lock_lost)    sw_lost <= 1'b1;
      if (lock_timeout) sw_tout <= 1'b1;

      if (wr_freq) begin
        if (!w_ok) begin
          sw_refused <= 1'b1;
        end else if (busy) begin
          sw_busy <= 1'b1;
        end else begin
          n_int      <= w_n;
          frac       <= w_f;
          word_valid <= 1'b1;
          go         <= 1'b1;
        end
      end

      if (wr_ctrl) begin
        if (busy) begin
          sw_busy <= 1'b1;
        end else begin
          reach_k <= reg_wdata[3:0];
          if (reg_wdata[8]) go <= 1'b1;
        end
      end

      if (wr_cpt && busy) sw_busy <= 1'b1;
    end
  end

  assign cpt_we    = wr_cpt && !busy;
  assign cpt_waddr = reg_addr[1:0];
  assign cpt_wdata = reg_wdata;
  assign cpt_raddr = reg_addr[1:0];

  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      A_FREQ:   reg_rdata = {7'd0, n_int, frac};
      A_CTRL:   reg_rdata = {28'd0, reach_k};
      A_STATUS: reg_rdata = {4'd0, code, 3'd0, band, state,
                             sw_tout, sw_lost, sw_busy, sw_refused,
                             1'b0, lock_fail, word_valid, miss_low, miss_high, cal_fail,
                             calibrating, locked};
      A_COUNT:  reg_rdata = {20'd0, count};
      4'h8, 4'h9, 4'hA, 4'hB: reg_rdata = cpt_rdata;
      default:  reg_rdata = '0;
    endcase
  end

endmodule
