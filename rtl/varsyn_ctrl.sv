// varsyn_ctrl: Varsyn's logic, 1.2 V. The register block, the sequencer, the band search, the pump
// table, the lock detector and the MASH, with the clock crossings between REF, DIVL and DIV/2.
// Ports as fixed for the analog top (top/varsyn.sp: on en hold cnten b0..b4 c0..c3 p0..p4 e0 e1
// divl div2). The crossings, each with its scheme (docs/interfaces.md, "Logic", "Clock crossings"):
//   rst_n -> REF, DIVL, DIV/2   asynchronous assertion, release through two flops of each clock
//   REF -> DIVL   run: two flops on DIVL; the MASH's clock is gated by a falling-edge flop (no
//                 latch, no glitch) and passes DIVL's edges from the first after the MASH's run
//                 rises to the second after it falls, so the MASH stops with its `act` cleared
//   REF -> DIVL   the MASH's word: quasi-static data with a toggle handshake. Copied in REF only
//                 while the MASH is stopped (the sequencer's HOLD, 32 REF periods after run fell),
//                 with a toggle that crosses through two DIVL flops; its change loads the word into
//                 DIVL flops on DIVL's rising edge, so P/E (N_int while stopped) change only in the
//                 chain's update window after DIV's edge, never inside its sampling burst. The REF
//                 copy is then still for the whole calibration (writes are refused), 1 us at least
//                 before run rises
//   DIVL -> REF   lock detector's DIVL count: Gray code, two flops on REF
//   DIV/2 -> REF  band counter: Gray code, two flops on REF
//   REF -> analog on, en, hold, cnten, band, code: flip-flop outputs, level-shifted in the top
// The band counter's DIV/2 (up to 250 MHz) is timed at 4 ns, the MASH's gated DIVL at 5.5 ns;
// during the search DIVL reaches 7 GHz / 14 = 500 MHz, which only the run synchroniser and the
// gate flop see.

`timescale 1ps / 1ps

module varsyn_ctrl (
    input  logic        ref_clk,   // REF, 125 MHz
    input  logic        rst_n,     // asynchronous reset, active low (synchronised inside)
    input  logic        divl,      // DIVL from the divider: the MASH's clock
    input  logic        div2,      // DIV/2 from div2: the band counter's clock
    input  logic [3:0]  reg_addr,  // register port, REF domain
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,
    output logic        on,        // bias enable
    output logic        en,        // PFD and pump enable
    output logic        hold,      // filter held at VDD/2
    output logic        cnten,     // band counter's div2 runs
    output logic [4:0]  band,      // b4..b0 (band 0 fastest, 31 slowest)
    output logic [3:0]  code,      // c3..c0, Icp = 50 + 5 code uA
    output logic [4:0]  p,         // divider program, from mash111
    output logic [1:0]  e,         // chain length, from mash111
    output logic        locked     // lock indication (also a status bit)
);

  // ---- resets, one per clock ----
  logic rst_ref_n, rst_divl_n, rst_div2_n;
  sync2 #(.W(1)) u_rst_ref  (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));
  sync2 #(.W(1)) u_rst_divl (.clk(divl),    .rst_n(rst_n), .d(1'b1), .q(rst_divl_n));
  sync2 #(.W(1)) u_rst_div2 (.clk(div2),    .rst_n(rst_n), .d(1'b1), .q(rst_div2_n));

  // ---- REF domain ----
  logic [4:0]  n_int;
  logic [19:0] frac;
  logic        go;
  logic [3:0]  reach_k;
  logic        cpt_we;
  logic [1:0]  cpt_waddr, cpt_raddr;
  logic [31:0] cpt_wdata, cpt_rdata;
  logic        calibrating;
  logic [2:0]  state;
  logic        s_fail, s_high, s_low, s_busy, s_done;
  logic [11:0] s_count;
  logic        lk_locked, lk_lost, lk_tout, lk_start, lk_active;
  logic        run_ref, word_load, search_start, search_abort, code_load;
  logic [3:0]  code_tab;

  regs u_regs (
      .clk(ref_clk), .rst_n(rst_ref_n),
      .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
      .calibrating(calibrating), .state(state), .locked(locked),
      .cal_fail(s_fail), .miss_high(s_high), .miss_low(s_low),
      .band(band), .code(code), .count(s_count),
      .lock_lost(lk_lost), .lock_timeout(lk_tout),
      .n_int(n_int), .frac(frac), .go(go), .reach_k(reach_k),
      .cpt_we(cpt_we), .cpt_waddr(cpt_waddr), .cpt_wdata(cpt_wdata),
      .cpt_raddr(cpt_raddr), .cpt_rdata(cpt_rdata));

  sequencer u_seq (
      .clk(ref_clk), .rst_n(rst_ref_n), .go(go),
      .search_done(s_done), .search_fail(s_fail),
      .lk_locked(lk_locked), .lk_lost(lk_lost), .lk_tout(lk_tout),
      .on(on), .en(en), .hold(hold), .cnten(cnten), .run(run_ref),
      .word_load(word_load), .search_start(search_start), .search_abort(search_abort),
      .code_load(code_load), .lk_start(lk_start), .lk_active(lk_active), .locked(locked),
      .calibrating(calibrating), .state(state));

  band_search u_search (
      .clk(ref_clk), .rst_n(rst_ref_n), .div2(div2), .div2_rst_n(rst_div2_n),
      .start(search_start), .abort(search_abort),
      .n_int(n_int), .frac(frac), .reach_k(reach_k),
      .band(band), .busy(s_busy), .done(s_done), .fail(s_fail),
      .miss_high(s_high), .miss_low(s_low), .count(s_count));

  cp_table u_cpt (
      .clk(ref_clk), .rst_n(rst_ref_n),
      .we(cpt_we), .waddr(cpt_waddr), .wdata(cpt_wdata),
      .raddr(cpt_raddr), .rdata(cpt_rdata),
      .band(band), .code(code_tab));

  // the pump code: loaded after the search (Icp 80 uA, code 6, until then)
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) code <= 4'd6;
    else if (code_load) code <= code_tab;
  end

  // the MASH's word: copied while the MASH is stopped (sequencer's HOLD), with a toggle for DIVL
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

  // ---- DIVL domain: run, the clock gate and the MASH ----
  // run_d1 is the MASH's run (a wide fanout); gate_p, a flop of its own, opens the gate for the
  // edges from the first after run_d1 rises to the second after it falls; the falling-edge flop
  // gate_q takes it with no logic between (half a DIVL period: 1 ns at the search's 500 MHz)
  logic run_s, run_d1, run_d2, gate_p, gate_q, divl_g;
  sync2 #(.W(1)) u_run (.clk(divl), .rst_n(rst_divl_n), .d(run_ref), .q(run_s));

  always_ff @(posedge divl or negedge rst_divl_n) begin
    if (!rst_divl_n) begin
      run_d1 <= 1'b0;
      run_d2 <= 1'b0;
      gate_p <= 1'b0;
    end else begin
      run_d1 <= run_s;
      run_d2 <= run_d1;
      gate_p <= run_s | run_d1 | run_d2;
    end
  end

  // falling-edge enable: changes while DIVL is low, so the AND below passes whole pulses only
  always_ff @(negedge divl or negedge rst_divl_n) begin
    if (!rst_divl_n) gate_q <= 1'b0;
    else gate_q <= gate_p;
  end
  assign divl_g = divl & gate_q;

  // the word into DIVL: loaded on the toggle's change (word_n, word_f still for > 1 us around it)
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

  logic signed [3:0] y_unused;
  mash111 #(.DITHER(1)) u_mash (
      .clk(divl_g), .rst_n(rst_divl_n), .run(run_d1),
      .n_int(mash_n), .frac(mash_f), .p(p), .e(e), .y(y_unused));

  lock_detect u_lock (
      .clk(ref_clk), .rst_n(rst_ref_n), .divl(divl_g), .divl_rst_n(rst_divl_n),
      .start(lk_start), .active(lk_active),
      .locked(lk_locked), .lost(lk_lost), .timeout(lk_tout));

endmodule
