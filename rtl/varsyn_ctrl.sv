`timescale 1ps / 1ps

module varsyn_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        divl,
    input  logic        div2,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,
    output logic        on,
    output logic        en,
    output logic        hold,
    output logic        cnten,
    output logic        gate,
    output logic [4:0]  band,
    output logic [3:0]  code,
    output logic [4:0]  p,
    output logic [1:0]  e,
    output logic        locked
);

  // resets, one per clock
  logic rst_ref_n, rst_divl_n, rst_div2_n;
  sync2 #(.W(1)) u_rst_ref  (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));
  sync2 #(.W(1)) u_rst_divl (.clk(divl),    .rst_n(rst_n), .d(1'b1), .q(rst_divl_n));
  sync2 #(.W(1)) u_rst_div2 (.clk(div2),    .rst_n(rst_n), .d(1'b1), .q(rst_div2_n));

  // ref domain
  logic [4:0]  n_int;
  logic [19:0] frac;
  logic        go;
  logic [3:0]  reach_k;
  logic        cpt_we;
  logic [1:0]  cpt_waddr, cpt_raddr;
  logic [31:0] cpt_wdata, cpt_rdata;
  logic        calibrating, lock_fail;
  logic [3:0]  state;
  logic        s_fail, s_high, s_low, s_done;
  logic [11:0] s_count;
  logic        lock_locked, lock_lost, lock_timeout, lock_start, lock_active;
  // no logic reads the slip pulse: the model takes it through the hierarchy for its pull-in time
  logic        lock_slip /*verilator public*/;
  logic        run_ref, word_load, search_start, search_abort, code_load;
  logic [3:0]  code_tab;

  regs u_regs (
      .clk(ref_clk), .rst_n(rst_ref_n),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
      .calibrating(calibrating), .state(state), .locked(locked),
      .cal_fail(s_fail), .lock_fail(lock_fail), .miss_high(s_high), .miss_low(s_low),
      .band(band), .code(code), .count(s_count),
      .lock_lost(lock_lost), .lock_timeout(lock_timeout),
      .n_int(n_int), .frac(frac), .go(go), .reach_k(reach_k),
      .cpt_we(cpt_we), .cpt_waddr(cpt_waddr), .cpt_wdata(cpt_wdata),
      .cpt_raddr(cpt_raddr), .cpt_rdata(cpt_rdata));

  sequencer u_seq (
      .clk(ref_clk), .rst_n(rst_ref_n), .go(go),
      .search_done(s_done), .search_fail(s_fail),
      .lock_locked(lock_locked), .lock_lost(lock_lost), .lock_timeout(lock_timeout),
      .on(on), .en(en), .hold(hold), .cnten(cnten), .gate(gate), .run(run_ref),
      .word_load(word_load), .search_start(search_start), .search_abort(search_abort),
      .code_load(code_load), .lock_start(lock_start), .lock_active(lock_active),
      .locked(locked), .calibrating(calibrating), .lock_fail(lock_fail), .state(state));

  band_search u_search (
      .clk(ref_clk), .rst_n(rst_ref_n), .div2(div2), .div2_rst_n(rst_div2_n),
      .start(search_start), .abort(search_abort),
      .n_int(n_int), .frac(frac), .reach_k(reach_k),
      .band(band), .done(s_done), .fail(s_fail),
      .miss_high(s_high), .miss_low(s_low), .count(s_count));

  cp_table u_cpt (
      .clk(ref_clk), .rst_n(rst_ref_n),
      .we(cpt_we), .waddr(cpt_waddr), .wdata(cpt_wdata),
      .raddr(cpt_raddr), .rdata(cpt_rdata),
      .band(band), .code(code_tab));

  // pump code
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) code <= 4'd6;
    else if (code_load) code <= code_tab;
  end

  // mash word, copied in hold while the mash is stopped
  logic [4:0]  word_n;
  logic [19:0] word_f;
  logic        word_tog;
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      word_n   <= 5'd16;
      word_f   <= 20'd0;
      word_tog <= 1'b0;
    end else if (word_load) begin
      word_n   <= n_int;
      word_f   <= frac;
      word_tog <= ~word_tog;
    end
  end

  // divl domain: run, the mash clock gate and the mash
  // mash_enable passes the edges from the first after run_d1 rises to the second after it falls,
  // so the mash stops with its act cleared. It has no logic before the falling-edge flop because
  // that path has half a divl period (1 ns at the search's 500 MHz).
  logic run_s, run_d1, run_d2, mash_enable, mash_enable_low, divl_g;
  sync2 #(.W(1)) u_run (.clk(divl), .rst_n(rst_divl_n), .d(run_ref), .q(run_s));

  always_ff @(posedge divl or negedge rst_divl_n) begin
    if (!rst_divl_n) begin
      run_d1 <= 1'b0;
      run_d2 <= 1'b0;
      mash_enable <= 1'b0;
    end else begin
      run_d1 <= run_s;
      run_d2 <= run_d1;
      mash_enable <= run_s | run_d1 | run_d2;
    end
  end

  // changes while divl is low, so the and passes whole pulses only
  always_ff @(negedge divl or negedge rst_divl_n) begin
    if (!rst_divl_n) mash_enable_low <= 1'b0;
    else mash_enable_low <= mash_enable;
  end
  assign divl_g = divl & mash_enable_low;

  // mash word into divl on the toggle's change
  logic        tog_s, tog_d;
  logic [4:0]  mash_n;
  logic [19:0] mash_f;
  sync2 #(.W(1)) u_tog (.clk(divl), .rst_n(rst_divl_n), .d(word_tog), .q(tog_s));
  always_ff @(posedge divl or negedge rst_divl_n) begin
    if (!rst_divl_n) begin
      tog_d  <= 1'b0;
      mash_n <= 5'd16;
      mash_f <= 20'd0;
    end else begin
      tog_d <= tog_s;
      if (tog_s ^ tog_d) begin
        mash_n <= word_n;
        mash_f <= word_f;
      end
    end
  end

  // the mash's output select as a flop of its own: run_s & run_d1 on the raw divl is run & act
  // one edge ahead (act follows run_d1 on the gated edges, which run from the edge after run_d1
  // rises to the second after it falls), so P and E switch from a flop and no gate, inside
  // their update window; it still falls with run_d1, so N_int returns at once when the loop opens
  logic mash_select;
  always_ff @(posedge divl or negedge rst_divl_n) begin
    if (!rst_divl_n) mash_select <= 1'b0;
    else mash_select <= run_s & run_d1;
  end

  logic signed [3:0] y_unused;
  mash111 #(.DITHER(1), .SELECT_INPUT(1)) u_mash (
      .clk(divl_g), .rst_n(rst_divl_n), .run(run_d1), .select(mash_select),
      .n_int(mash_n), .frac(mash_f), .p(p), .e(e), .y(y_unused));

  lock_detect u_lock (
      .clk(ref_clk), .rst_n(rst_ref_n), .divl(divl_g), .divl_rst_n(rst_divl_n),
      .start(lock_start), .active(lock_active),
      .locked(lock_locked), .slip(lock_slip), .lost(lock_lost), .timeout(lock_timeout));

endmodule
