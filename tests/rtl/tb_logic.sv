`timescale 1ps / 1ps

module tb_logic;

  localparam time  TREF   = 8000;      // 125 MHz
  localparam real  F_REF  = 125e6;
  localparam real  US     = 1e6;       // ps in a microsecond
  parameter  real  FSCALE  = 1.0;      // stub only: the ring's scale
  parameter  real  FOFFSET = 0.0;      // stub only: where the loop settles against its channel
  parameter  int   SLIP_BANDS = 2;     // the slip cases move the ring by this many bands
  parameter  real  SLIP_US = 0.15;     // for this long: one cycle slipped between 0.12 and 0.2 us

  // logic and analog
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [31:0] reg_rdata;
  logic        on, en, hold, cnten, gate, locked, divl, div2;
  logic [4:0]  band, p;
  logic [3:0]  code;
  logic [1:0]  e;

  always #(TREF / 2) ref_clk = ~ref_clk;

  varsyn_ctrl dut (.ref_clk(ref_clk), .rst_n(rst_n), .divl(divl), .div2(div2),
                   .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
                   .reg_rdata(reg_rdata), .on(on), .en(en), .hold(hold), .cnten(cnten),
                   .gate(gate), .band(band), .code(code), .p(p), .e(e), .locked(locked));

  // disturbance: the ring sees band + kick
  int         kick = 0;
  logic [4:0] b_ring;
  always_comb begin
    int bb;
    bb = int'(band) + kick;
    b_ring = (bb < 0) ? 5'd0 : (bb > 31) ? 5'd31 : 5'(bb);
  end

`ifdef VARSYN_MODEL
  `include "tb_logic_model.svh"
`else
  real vdd = 3.3, v_win_lo = 1.0, v_win_hi = 2.3;
  bit  clkout = 1'b0;
  stub_analog #(.FSCALE(FSCALE), .FOFFSET(FOFFSET)) ana (.ref_clk(ref_clk), .on(on), .en(en), .hold(hold),
                                      .cnten(cnten), .b(b_ring), .c(code), .p(p), .e(e),
                                      .divl(divl), .div2(div2));
  function automatic real vctrl_now();
    vctrl_now = ana.vctrl;
  endfunction
  // the ring's frequency at a band and VCTRL
  function automatic real f_ring(input int bb, input real v);
    f_ring = ana.f_mid(bb) * (1.0 + ana.KV * (v - vdd / 2.0));
  endfunction
  task automatic set_channel(input real n);
    ana.n_target = n;
  endtask
  task automatic analog_setup();
  endtask
  function automatic int model_errors();
    model_errors = 0;
  endfunction
  task automatic model_report();
  endtask
  task automatic clock_reset();
  endtask
  function automatic string clock_errors();
    clock_errors = "";
  endfunction
  function automatic int clock_edges();
    clock_edges = 0;
  endfunction
`endif

  // register port
  task automatic wr(input logic [3:0] a, input logic [31:0] d);
    @(negedge ref_clk);
    reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0; reg_addr = 4'h0; reg_wdata = '0;
  endtask

  task automatic rd(input logic [3:0] a, output logic [31:0] d);
    @(negedge ref_clk);
    reg_addr = a;
    #10 d = reg_rdata;
    reg_addr = 4'h0;
  endtask

  function automatic logic [31:0] word(input int n, input int f);
    word = {7'd0, 5'(n), 20'(f)};
  endfunction

  // bookkeeping
  int    failures = 0, n_cases = 0;
  string why;          // the current case's misses
  bit    reset_gate_bad = 1'b0, reach_bad = 1'b0;
  bit    released = 1'b0;

  task automatic miss(input string s);
    why = {why, (why.len() ? "; " : ""), s};
  endtask

  int errs0;       // the model's assertion count at the case's start
  bit errs_ok;     // the case itself drives the loop outside the model's assertions

  task automatic case_begin();
    why = "";
    reset_gate_bad = 1'b0;
    reach_bad = 1'b0;
    errs0 = model_errors();
    errs_ok = 1'b0;
  endtask

  string clock_why;

  task automatic case_end(input string name);
    if (reset_gate_bad) miss("gate open under reset");
    if (reach_bad) miss("the reach word did not read back");
    clock_why = clock_errors();
    if (clock_why.len()) miss(clock_why);
    if (!errs_ok && model_errors() != errs0)
      miss($sformatf("%0d assertions of the model", model_errors() - errs0));
    n_cases++;
    if (why.len() == 0) $display("case %s: ok", name);
    else begin
      failures++;
      $display("case %s: MISS (%s)", name, why);
    end
  endtask

  // monitors
  int mon_bad = 0;       // sequence violations, reset by each case
  string mon_why = "";
  int searches = 0, closes = 0, lock_rises = 0, gate_rises = 0, gate_falls = 0;
  int ref_against_divl = 0;   // ref periods less divl edges, as the detector counts them
  time t_hold_rise = 0, t_on_rise = 0;
  int unknown_outputs = 0;
  bit unk_seen[11];

  function automatic bit unknown(input logic [31:0] v);
    unknown = ((^v) === 1'bx);
  endfunction

  function automatic int modulus(input logic [1:0] ee, input logic [4:0] pp);
    case (ee)
      2'b00:   modulus = 8 + pp[2:0];
      2'b01:   modulus = 16 + pp[3:0];
      default: modulus = 32 + pp;
    endcase
  endfunction

  task automatic mon(input string s);
    if (mon_bad < 5) mon_why = {mon_why, (mon_why.len() ? "; " : ""), s};
    mon_bad++;
  endtask

  always @(posedge hold) t_hold_rise = $time;
  always @(posedge locked) lock_rises++;
  always @(posedge gate) gate_rises++;
  always @(negedge gate) gate_falls++;
  always @(posedge ref_clk) if (dut.lock_start) closes++;
  always @(posedge ref_clk) ref_against_divl += 1 - int'(dut.u_lock.divl_delta);
  always @(posedge on) t_on_rise = $time;
  always @(posedge dut.search_start) begin
    searches++;
    if ($time - t_hold_rise < 1 * US) mon($sformatf("search %0.2f us after hold", ($time - t_hold_rise) / US));
  end

  always @(negedge ref_clk) if (!rst_n && gate !== 1'b0) reset_gate_bad = 1'b1;

  always @(negedge ref_clk) if (released) begin
    logic [31:0] v[11];
    if (en && hold) mon("en and hold high together");
    if (locked && !en) mon("locked with en low");
    if (gate && (!en || hold)) mon($sformatf("gate open with the loop open at %0.3f us", $time / US));
    if (dut.u_seq.current == 4'd3 && dut.run_d1 === 1'b0 &&
        modulus(e, p) != int'(dut.u_regs.n_int) && $time - t_hold_rise > 0.5 * US)
      mon($sformatf("P/E program %0d during the search, N_int %0d", modulus(e, p), dut.u_regs.n_int));
    if (dut.u_seq.current == 4'd3 && dut.run_d1 !== 1'b0) mon("MASH running during the search");
    v[0] = reg_rdata; v[1] = on; v[2] = en; v[3] = hold; v[4] = cnten;
    v[5] = band; v[6] = code; v[7] = p; v[8] = e; v[9] = locked; v[10] = gate;
    for (int i = 0; i < 11; i++) if (unknown(v[i]) && !unk_seen[i]) begin
      unk_seen[i] = 1'b1;
      unknown_outputs++;
      $display("unknown output %0d at %0t", i, $time);
    end
  end

  logic [4:0] band_q;
  logic [3:0] code_q;
  always @(posedge ref_clk) begin
    if (released && en && (band !== band_q || code !== code_q))
      mon($sformatf("band or code changed with en high at %0.3f us", $time / US));
    band_q <= band;
    code_q <= code;
  end

  // expected band: the nearest at vdd/2, within two counts
  function automatic real band_err(input int bb, input real n_ch);
    real err;
    err = $ln(f_ring(bb, vdd / 2.0) / (n_ch * F_REF));
    band_err = (err < 0) ? -err : err;
  endfunction

  function automatic int band_for(input real n_ch);
    real e_best;
    e_best = 1e9; band_for = -1;
    for (int k = 0; k < 32; k++) if (band_err(k, n_ch) < e_best) begin
      e_best = band_err(k, n_ch);
      band_for = k;
    end
  endfunction

  function automatic bit band_ok(input int bb, input real n_ch);
    band_ok = band_err(bb, n_ch) <= band_err(band_for(n_ch), n_ch) + 0.005;
  endfunction

  // steps
  int reach_word = 8;

  task automatic chip_reset();
    released = 1'b0;
    kick = 0;
    // reset just after a divl edge so that the mash's asynchronous return to n_int falls in the
    // chain's update window, because the model asserts a p/e change inside its sampling burst
    if (on) fork : sync_reset
      @(posedge divl);
      #(100 * TREF);
    join_any
    disable sync_reset;
    #1 rst_n = 1'b0;
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);
    released = 1'b1;
    clock_reset();
    if (reach_word != 8) begin
      logic [31:0] rb;
      wr(4'h1, 32'(reach_word));
      rd(4'h1, rb);
      if (rb !== 32'(reach_word)) reach_bad = 1'b1;
    end
  endtask

  // wait for `locked`, at most max_us; returns the time taken in us (or -1)
  task automatic wait_lock(input real max_us, output real t_us);
    time t0;
    t0 = $time;
    t_us = -1.0;
    fork : wl
      begin wait (locked === 1'b1); t_us = ($time - t0) / US; end
      begin #(max_us * US); end
    join_any
    disable wl;
  endtask

  // the checks on a locked loop: band, VCTRL inside the window, ring on the channel, status
  task automatic check_locked(input real n_ch, input string tag);
    logic [31:0] st;
    real v, f, fch;
    if (!band_ok(int'(band), n_ch))
      miss($sformatf("%s: band %0d, the nearest is %0d", tag, band, band_for(n_ch)));
    repeat (64) @(posedge ref_clk);  // let VCTRL settle before reading it
    v = vctrl_now();
    if (v < v_win_lo || v > v_win_hi) miss($sformatf("%s: VCTRL %.3f V outside the window", tag, v));
    fch = n_ch * F_REF;
    f = f_ring(int'(b_ring), v);
    if ((f - fch) / fch > 2e-3 || (fch - f) / fch > 2e-3)
      miss($sformatf("%s: ring at %.4f GHz, channel %.4f GHz", tag, f / 1e9, fch / 1e9));
    if (code !== dut.u_cpt.tab[4*band +: 4]) miss($sformatf("%s: pump code %0d is not the table's", tag, code));
    rd(4'h2, st);
    if (st[0] !== 1'b1 || st[2] !== 1'b0) miss($sformatf("%s: status %h", tag, st));
    if (!locked) miss($sformatf("%s: lock not held", tag));
  endtask

  // cold start on a channel: reset, write the word, lock within 40 us, then the checks
  task automatic cold(input string name, input int n, input int f);
    real t_us, n_ch;
    logic [31:0] rb;
    case_begin();
    n_ch = n + f / 1048576.0;
    set_channel(n_ch);
    chip_reset();
    mon_bad = 0; mon_why = "";
    wr(4'h0, word(n, f));
    wait_lock(40.0, t_us);
    if (t_us < 0) miss("no lock within 40 us");
    else check_locked(n_ch, "locked");
    rd(4'h0, rb);
    if (rb !== word(n, f)) miss($sformatf("FREQ reads %h", rb));
    if (mon_bad) miss(mon_why);
    $display("  %s: N = %0d + %0d/2^20 (%.6f GHz), band %0d, code %0d, VCTRL %.3f V, lock %.2f us",
             name, n, f, n_ch * F_REF / 1e9, band, code, vctrl_now(), t_us);
    case_end(name);
  endtask

  // a word change from a locked channel: the whole sequence runs again
  task automatic change(input string name, input int n0, input int f0, input int n1, input int f1);
    real t_us, n_ch;
    int s0;
    case_begin();
    n_ch = n0 + f0 / 1048576.0;
    set_channel(n_ch);
    chip_reset();
    mon_bad = 0; mon_why = "";
    wr(4'h0, word(n0, f0));
    wait_lock(40.0, t_us);
    if (t_us < 0) miss("no lock on the first word");
    n_ch = n1 + f1 / 1048576.0;
    set_channel(n_ch);
    s0 = searches;
    wr(4'h0, word(n1, f1));
    @(negedge ref_clk);
    if (locked || en || !hold) miss("the loop did not open at once on the new word");
    wait_lock(40.0, t_us);
    if (searches != s0 + 1) miss($sformatf("%0d searches on the new word", searches - s0));
    if (t_us < 0) miss("no lock on the new word within 40 us");
    else check_locked(n_ch, "new word");
    if (dut.mash_n !== 5'(n1) || dut.mash_f !== 20'(f1)) miss("the MASH's word is not the new one");
    if (mon_bad) miss(mon_why);
    $display("  %s: %.4f -> %.4f GHz, band %0d, VCTRL %.3f V, relock %.2f us", name,
             (n0 + f0 / 1048576.0) * 0.125, n_ch * 0.125, band, vctrl_now(), t_us);
    case_end(name);
  endtask

  // a channel no band reaches: flagged, which end, the loop never closed
  task automatic unreachable(input string name, input int n, input int f, input bit high);
    logic [31:0] st;
    bit en_seen;
    case_begin();
    errs_ok = 1'b1;   // the ring is off the channel by design here
    set_channel(n + f / 1048576.0);
    chip_reset();
    mon_bad = 0; mon_why = "";
    en_seen = 0;
    wr(4'h0, word(n, f));
    fork : wf
      begin wait (dut.u_seq.current == 4'd7); end
      begin #(40 * US); end
      begin wait (en === 1'b1); en_seen = 1; end
    join_any
    disable wf;
    #(10 * US);   // stays open
    rd(4'h2, st);
    if (en_seen || en) miss("the loop was closed");
    if (!hold) miss("VCTRL not held");
    if (st[2] !== 1'b1) miss("cal_fail not set");
    if (high && (st[3] !== 1'b1 || st[4] !== 1'b0)) miss($sformatf("status %h: miss_high expected", st));
    if (!high && (st[4] !== 1'b1 || st[3] !== 1'b0)) miss($sformatf("status %h: miss_low expected", st));
    if (st[0]) miss("locked");
    if (mon_bad) miss(mon_why);
    $display("  %s: status %h, band %0d", name, st, band);
    case_end(name);
  endtask

  // loss of lock that lasts: requalification times out, then a new search relocks
  task automatic lose(input string name, input int n, input int f, input int k);
    real t_us, n_ch;
    logic [31:0] st;
    int s0, c0;
    case_begin();
    errs_ok = 1'b1;   // the disturbance takes the ring out of its window
    n_ch = n + f / 1048576.0;
    set_channel(n_ch);
    chip_reset();
    mon_bad = 0; mon_why = "";
    wr(4'h0, word(n, f));
    wait_lock(40.0, t_us);
    if (t_us < 0) miss("no first lock");
    s0 = searches;
    c0 = closes;
    kick = k;
    fork : wlost
      begin wait (locked === 1'b0); end
      begin #(10 * US); end
    join_any
    disable wlost;
    if (locked) miss("loss of lock not flagged within 10 us");
    repeat (2) @(negedge ref_clk);
    if (dut.u_seq.current != 4'd8 || !en || hold || !gate)
      miss("the loop did not stay closed on its band after the loss");
    wait (hold === 1'b1);
    kick = 0;
    rd(4'h2, st);
    if (st[10] !== 1'b1) miss("lock_lost not set");
    if (st[11] !== 1'b1) miss("lock_timeout not set before the new search");
    wait_lock(40.0, t_us);
    if (searches != s0 + 1) miss($sformatf("%0d searches after the loss", searches - s0));
    if (closes != c0 + 1) miss($sformatf("%0d closes after the loss", closes - c0));
    if (t_us < 0) miss("no relock within 40 us");
    else check_locked(n_ch, "relock");
    wr(4'h2, 32'h0000_0C00);
    rd(4'h2, st);
    if (st[10] !== 1'b0 || st[11] !== 1'b0) miss("lock_lost or lock_timeout not cleared by writing 1");
    if (mon_bad) miss(mon_why);
    $display("  %s: relocked on band %0d after %.2f us", name, band, t_us);
    case_end(name);
  endtask

  // a short disturbance while locked: flag cleared, loop kept closed on its band, requalified
  task automatic slip_once(input string name, input int n, input int f, input int k,
                           input real width_us);
    real t_us, n_ch;
    logic [31:0] st;
    int s0, c0, g0, count_before, slipped;
    case_begin();
    n_ch = n + f / 1048576.0;
    set_channel(n_ch);
    chip_reset();
    mon_bad = 0; mon_why = "";
    wr(4'h0, word(n, f));
    wait_lock(40.0, t_us);
    if (t_us < 0) miss("no first lock");
    repeat (200) @(posedge ref_clk);
    s0 = searches;
    c0 = closes;
    g0 = gate_falls;
    count_before = ref_against_divl;
    kick = k;
    #(width_us * US);
    kick = 0;
    fork : wslip
      begin wait (locked === 1'b0); end
      begin #(5 * US); end
    join_any
    disable wslip;
    if (locked) miss("the slip was not flagged");
    rd(4'h2, st);
    if (st[10] !== 1'b1) miss("lock_lost not set");
    if (dut.u_seq.current != 4'd8) miss($sformatf("state %0d after the slip", dut.u_seq.current));
    wait_lock(12.0, t_us);
    slipped = ref_against_divl - count_before;
    if (t_us < 0) miss("not requalified within 12 us");
    else check_locked(n_ch, "requalified");
    if (searches != s0 || closes != c0) miss("the loop was opened");
    if (gate_falls != g0) miss("the gate closed");
`ifdef VARSYN_MODEL
    // the stand-in's acquisition gives back whatever phase a disturbance took
    if (slipped != 1 && slipped != -1) miss($sformatf("a slip of %0d cycles, one expected", slipped));
`endif
    if (mon_bad) miss(mon_why);
    $display("  %s: a slip of %0d cycle, requalified %.2f us after the loss, band %0d", name,
             slipped, t_us, band);
    case_end(name);
  endtask

  // repeated losses on one word end in FAIL, with the loop open and vctrl held
  task automatic repeated_losses(input string name, input int n, input int f, input int k,
                                 input real width_us);
    real t_us, n_ch;
    logic [31:0] st;
    int s0, c0, lost;
    case_begin();
    n_ch = n + f / 1048576.0;
    set_channel(n_ch);
    chip_reset();
    mon_bad = 0; mon_why = "";
    wr(4'h0, word(n, f));
    wait_lock(40.0, t_us);
    if (t_us < 0) miss("no first lock");
    s0 = searches;
    c0 = closes;
    lost = 0;
    for (int i = 0; i < 4 && locked; i++) begin
      repeat (200) @(posedge ref_clk);
      kick = k;
      #(width_us * US);
      kick = 0;
      fork : wloss
        begin wait (locked === 1'b0); end
        begin #(5 * US); end
      join_any
      disable wloss;
      if (!locked) lost++;
      if (i < 3) wait_lock(12.0, t_us);
    end
    repeat (4) @(negedge ref_clk);
    rd(4'h2, st);
    if (lost != 4) miss($sformatf("%0d losses flagged, 4 expected", lost));
    if (dut.u_seq.current != 4'd7) miss($sformatf("state %0d after the fourth loss", dut.u_seq.current));
    if (st[6] !== 1'b1 || st[2] !== 1'b0) miss($sformatf("status %h: lock_fail expected", st));
    if (en || !hold || gate) miss("the loop not open and held in FAIL");
    if (searches != s0 || closes != c0) miss("a new search or close before FAIL");
    #(2 * US);
    if (vctrl_now() - vdd / 2.0 > 0.02 || vdd / 2.0 - vctrl_now() > 0.02)
      miss($sformatf("VCTRL %.3f V in FAIL", vctrl_now()));
    wr(4'h0, word(n, f));
    wait_lock(40.0, t_us);
    rd(4'h2, st);
    if (t_us < 0 || st[6] !== 1'b0) miss("a new word did not leave FAIL and lock");
    if (mon_bad) miss(mon_why);
    $display("  %s: %0d losses, FAIL with status %h, relocked %.2f us after the new word",
             name, lost, st, t_us);
    case_end(name);
  endtask

  // a loop that settles off its channel: never flagged locked, FAIL after two time-outs
  task automatic off_channel(input string name, input int n, input int f);
    real t_us, n_ch;
    logic [31:0] st;
    int s0, c0, r0, g0;
    time t0;
    case_begin();
    errs_ok = 1'b1;   // the ring can't reach the channel, so vctrl leaves its window
    n_ch = n + f / 1048576.0;
    set_channel(n_ch);
    chip_reset();
    mon_bad = 0; mon_why = "";
    s0 = searches;
    c0 = closes;
    r0 = lock_rises;
    g0 = gate_rises;
    t0 = $time;
    wr(4'h0, word(n, f));
    fork : wfail
      begin wait (dut.u_seq.current == 4'd7); end
      begin #(150 * US); end
    join_any
    disable wfail;
    repeat (4) @(negedge ref_clk);
    rd(4'h2, st);
    if (dut.u_seq.current != 4'd7) miss("no FAIL within 150 us");
    t_us = ($time - t0) / US;
    if (lock_rises != r0) miss($sformatf("flagged locked %0d times", lock_rises - r0));
    if (gate_rises != g0) miss("the gate opened");
    if (closes != c0 + 2) miss($sformatf("%0d closes, 2 expected", closes - c0));
    if (searches != s0 + 2) miss($sformatf("%0d searches, 2 expected", searches - s0));
    if (st[6] !== 1'b1 || st[2] !== 1'b0 || st[11] !== 1'b1 || st[0] !== 1'b0)
      miss($sformatf("status %h: lock_fail and lock_timeout expected", st));
    #(2 * US);
    if (en || !hold) miss("the loop not open and held in FAIL");
    if (vctrl_now() - vdd / 2.0 > 0.02 || vdd / 2.0 - vctrl_now() > 0.02)
      miss($sformatf("VCTRL %.3f V in FAIL", vctrl_now()));
    wr(4'h0, word(n, f));
    repeat (2) @(negedge ref_clk);
    rd(4'h2, st);
    if (dut.u_seq.current == 4'd7 || st[6] !== 1'b0) miss("a new word did not leave FAIL");
    if (mon_bad) miss(mon_why);
    $display("  %s: band %0d, %0d closes, never locked, FAIL %.2f us after the word", name, band,
             closes - c0, t_us);
    case_end(name);
  endtask

  // clkout's gate: closed through a cold start, open through a slip, closed through a relock
  task automatic gate_case(input string name);
    real t_us;
    int e0, e1, expected;
    logic [31:0] st;
    case_begin();
    set_channel(22.25);
    chip_reset();
    mon_bad = 0; mon_why = "";
    e0 = clock_edges();
    wr(4'h0, word(22, 262144));
    wait_lock(40.0, t_us);
    if (t_us < 0) miss("no lock");
    if (clock_edges() != e0) miss($sformatf("%0d clkout edges before the lock", clock_edges() - e0));
    #(1 * US);
    e1 = clock_edges();
    #(1 * US);
    e1 = clock_edges() - e1;
    expected = int'(22.25 * F_REF / 1e6);
    if (e1 < expected - 10 || e1 > expected + 10)
      miss($sformatf("%0d clkout edges in 1 us after the lock, %0d expected", e1, expected));

    e0 = gate_falls;
    kick = SLIP_BANDS;
    #(SLIP_US * US);
    kick = 0;
    fork : wslip
      begin wait (locked === 1'b0); end
      begin #(5 * US); end
    join_any
    disable wslip;
    rd(4'h2, st);
    if (st[10] !== 1'b1) miss("no slip");
    wait_lock(14.0, t_us);
    if (gate_falls != e0) miss("the gate closed on a slip");

    set_channel(26.5);
    wr(4'h0, word(26, 524288));
    wait (hold === 1'b1);
    #(2000);
    e0 = clock_edges();
    wait (en === 1'b1);
    if (clock_edges() != e0) miss("clkout ran through the new search");
    wait_lock(40.0, t_us);
    if (t_us < 0) miss("no relock");
    if (clock_edges() != e0) miss("clkout ran before the relock");
    #(1 * US);
    if (clock_edges() == e0) miss("clkout stopped after the relock");
    if (mon_bad) miss(mon_why);
    $display("  %s: %0d clkout edges in 1 us locked, relocked %.2f us after the close", name, e1,
             t_us);
    case_end(name);
  endtask

  // lock time-out: the ring is disturbed as the loop closes, so it can't lock; after the time-out a
  // new search (the disturbance gone) locks
  task automatic timeout_case(input string name, input int n, input int f, input int k);
    real t_us, n_ch;
    logic [31:0] st;
    int s0;
    case_begin();
    errs_ok = 1'b1;   // the disturbance takes the ring out of its window
    n_ch = n + f / 1048576.0;
    set_channel(n_ch);
    chip_reset();
    mon_bad = 0; mon_why = "";
    s0 = searches;
    wr(4'h0, word(n, f));
    wait (en === 1'b1);
    kick = k;
    wait (hold === 1'b1);
    kick = 0;
    rd(4'h2, st);
    if (st[11] !== 1'b1) miss("lock_timeout not set");
    if (st[10] !== 1'b0) miss("lock_lost set without a lock");
    wait_lock(40.0, t_us);
    if (searches != s0 + 2) miss($sformatf("%0d searches, 2 expected", searches - s0));
    if (t_us < 0) miss("no lock after the time-out");
    else check_locked(n_ch, "after the time-out");
    if (mon_bad) miss(mon_why);
    $display("  %s: locked on band %0d %.2f us after the time-out's search began", name, band, t_us);
    case_end(name);
  endtask

  // refused words: out of range while locked (nothing changes), and writes during a calibration
  task automatic refused(input string name);
    real t_us;
    logic [31:0] st, rb, cp0, cp1;
    int s0, bad_n[5], bad_f[5];
    case_begin();
    set_channel(20.25);
    chip_reset();
    mon_bad = 0; mon_why = "";
    wr(4'h0, word(20, 262144));
    wait_lock(40.0, t_us);
    if (t_us < 0) miss("no lock");
    bad_n = '{13, 29, 28, 31, 0};
    bad_f = '{0, 0, 1, 0, 5};
    s0 = searches;
    for (int i = 0; i < 5; i++) begin
      wr(4'h2, 32'h0000_0F00);
      wr(4'h0, word(bad_n[i], bad_f[i]));
      rd(4'h2, st);
      rd(4'h0, rb);
      if (st[8] !== 1'b1) miss($sformatf("%0d + %0d/2^20 not refused", bad_n[i], bad_f[i]));
      if (rb !== word(20, 262144)) miss($sformatf("FREQ changed to %h", rb));
      if (!locked || searches != s0) miss("a refused word disturbed the loop");
    end
    // 28.0 is accepted (the top channel)
    wr(4'h2, 32'h0000_0F00);
    set_channel(28.0);
    wr(4'h0, word(28, 0));
    rd(4'h2, st);
    if (st[8]) miss("28.0 refused");
    // writes during the calibration: held off, nothing applied
    repeat (200) @(negedge ref_clk);          // inside HOLD
    rd(4'h8, cp0);
    wr(4'h0, word(15, 0));
    wr(4'h1, 32'h0000_0103);                  // reach 3, recal
    wr(4'h8, ~cp0);
    rd(4'h2, st);
    rd(4'h0, rb);
    rd(4'h8, cp1);
    if (st[9] !== 1'b1) miss("write during the calibration: write_busy not set");
    if (rb !== word(28, 0)) miss($sformatf("FREQ became %h during the calibration", rb));
    if (cp1 !== cp0) miss("the pump table changed during the calibration");
    if (dut.u_regs.reach_k !== 4'd8) miss("CTRL changed during the calibration");
    // and once more inside the search
    wait (dut.u_seq.current == 4'd3);
    repeat (700) @(negedge ref_clk);
    wr(4'h2, 32'h0000_0F00);
    wr(4'h0, word(15, 0));
    rd(4'h2, st);
    rd(4'h0, rb);
    if (st[9] !== 1'b1 || rb !== word(28, 0)) miss("a word written during the search was not refused");
    wait_lock(40.0, t_us);
    if (t_us < 0) miss("no lock on 28.0");
    else check_locked(28.0, "28.0");
    if (searches != s0 + 1) miss($sformatf("%0d searches, 1 expected", searches - s0));
    if (mon_bad) miss(mon_why);
    case_end(name);
  endtask

  // the pump table: written, read back, its code loaded for the chosen band; recal reruns
  task automatic table_case(input string name);
    real t_us;
    logic [31:0] w[4], rb;
    int s0;
    case_begin();
    set_channel(22.5);
    chip_reset();
    mon_bad = 0; mon_why = "";
    for (int i = 0; i < 4; i++) begin
      w[i] = 0;
      for (int j = 0; j < 8; j++) w[i][4*j +: 4] = 4'((8 * i + j) % 11 + 3);
      wr(4'(8 + i), w[i]);
    end
    for (int i = 0; i < 4; i++) begin
      rd(4'(8 + i), rb);
      if (rb !== w[i]) miss($sformatf("CPT%0d reads %h, wrote %h", i, rb, w[i]));
    end
    wr(4'h0, word(22, 524288));
    wait_lock(40.0, t_us);
    if (t_us < 0) miss("no lock");
    else begin
      check_locked(22.5, "locked");
      if (code !== 4'((band % 11) + 3)) miss($sformatf("code %0d for band %0d", code, band));
    end
    s0 = searches;
    wr(4'h1, 32'h0000_0108);       // recal, reach 8
    @(negedge ref_clk);
    if (locked || en || !hold) miss("the loop did not open at once on recal");
    wait_lock(40.0, t_us);
    if (searches != s0 + 1) miss("recal did not run a search");
    if (t_us < 0) miss("no lock after recal");
    if (mon_bad) miss(mon_why);
    case_end(name);
  endtask

  // channels
  // frac word of a channel placed at a fraction `at` of the way from band bb's VDD/2 frequency to
  // band bb+1's (on a log scale): at 0.35 the nearer is bb, at 0.65 bb+1 (DR4's band-step edges)
  task automatic between(input int bb, input real at, output int n, output int f);
    real f0, f1, fc, nc;
    f0 = f_ring(bb, vdd / 2.0);
    f1 = f_ring(bb + 1, vdd / 2.0);
    fc = f0 * ((f1 / f0) ** at);
    nc = fc / F_REF;
    n = int'($floor(nc));
    f = int'($floor((nc - n) * 1048576.0));
  endtask

  string suite, label, outcome;
  int    plus_n, plus_f, plus_reach, plus_kick;
  real   plus_width_ns;
  initial begin
    int n, f, bb;
    if (!$value$plusargs("suite=%s", suite)) suite = "main";
    if (!$value$plusargs("label=%s", label)) label = suite;
    if (!$value$plusargs("n=%d", plus_n)) plus_n = 20;
    if (!$value$plusargs("f=%d", plus_f)) plus_f = 0;
    if (!$value$plusargs("reach=%d", plus_reach)) plus_reach = 8;
    if (!$value$plusargs("kick=%d", plus_kick)) plus_kick = SLIP_BANDS;
    if (!$value$plusargs("width_ns=%g", plus_width_ns)) plus_width_ns = SLIP_US * 1000.0;
    if (!$value$plusargs("outcome=%s", outcome)) outcome = "lock";
    analog_setup();
    if (suite == "main") begin
      cold("integer_20", 20, 0);
      cold("near_integer_below_21", 20, 1048575);
      cold("near_integer_above_21", 21, 1);
      cold("boundary_15_16_low", 15, 943718);    // 15.9: moduli 12..19 cross 15|16
      cold("boundary_15_16_high", 16, 52429);    // 16.05
      cold("boundary_31_32", 28, 0);             // 28.0, dither on: moduli 25..32 cross 31|32
      cold("top_27_31_32", 27, 1015808);         // 27 + 31/32
      cold("bottom_14", 14, 0);
      bb = band_for(19.0);
      between(bb, 0.35, n, f);
      cold($sformatf("step_edge_b%0d_near", bb), n, f);
      between(bb, 0.65, n, f);
      cold($sformatf("step_edge_b%0d_far", bb), n, f);
      bb = band_for(26.0);
      between(bb, 0.40, n, f);
      cold($sformatf("step_edge_b%0d_near", bb), n, f);
      between(bb, 0.60, n, f);
      cold($sformatf("step_edge_b%0d_far", bb), n, f);
      change("change_12pct_up", 20, 0, 22, 419430);     // 2.5 -> 2.8 GHz
      change("change_12pct_down", 25, 0, 22, 0);        // 3.125 -> 2.75 GHz
      change("change_2to1_down", 28, 0, 14, 0);         // 3.5 -> 1.75 GHz
      change("change_1to2_up", 14, 0, 28, 0);           // 1.75 -> 3.5 GHz
      lose("loss_of_lock", 22, 262144, 5);
      slip_once("slip_while_locked", 22, 262144, SLIP_BANDS, SLIP_US);
      repeated_losses("repeated_losses", 22, 262144, SLIP_BANDS, SLIP_US);
      refused("refused_words");
      table_case("pump_table_and_recal");
    end else if (suite == "timeout") begin
      timeout_case("lock_timeout", 19, 700000, -6);
    end else if (suite == "miss_high") begin
      unreachable("unreachable_high_end", 28, 0, 1'b1);
    end else if (suite == "miss_low") begin
      unreachable("unreachable_low_end", 14, 0, 1'b0);
    end else if (suite == "off_channel") begin
      off_channel(label, plus_n, plus_f);
    end else if (suite == "reach") begin
      reach_word = plus_reach;
      if (outcome == "lock")
        cold(label, plus_n, plus_f);
      else
        unreachable(label, plus_n, plus_f, outcome == "high");
    end else if (suite == "slip") begin
      slip_once(label, plus_n, plus_f, plus_kick, plus_width_ns / 1000.0);
    end else if (suite == "gate") begin
      gate_case("clkout_gate");
    end else begin
      $display("unknown suite %s", suite);
      failures++;
    end
    model_report();
    $display("cases = %0d", n_cases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
