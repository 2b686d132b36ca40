`timescale 1ps / 1ps

module tb_reset;

  localparam time TREF = 8000;
  localparam time US   = 1000000;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  reg_addr = 4'h0;
  logic [31:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [31:0] reg_rdata;
  logic        on, en, hold, cnten, gate, locked;
  logic [4:0]  band, p;
  logic [3:0]  code;
  logic [1:0]  e;

  // divider clocks: free running from the bench, or from the stand-in ring
  logic free_divl = 1'b0, free_div2 = 1'b0, free_run = 1'b0, use_stub = 1'b0;
  logic stub_divl, stub_div2, divl, div2;
  assign divl = use_stub ? stub_divl : free_divl;
  assign div2 = use_stub ? stub_div2 : free_div2;

  varsyn_ctrl dut (.*);

  stub_analog ana (.ref_clk(ref_clk), .on(on), .en(en), .hold(hold), .cnten(cnten), .b(band),
                   .c(code), .p(p), .e(e), .divl(stub_divl), .div2(stub_div2));

  always #(TREF / 2) ref_clk = ~ref_clk;

  // divl lags ref, as in lock
  always begin
    #(TREF / 2 + 1700);
    if (free_run) free_divl = ~free_divl;
  end
  always @(posedge free_divl) free_div2 = ~free_div2;

  string names[11] = '{"reg_rdata", "on", "en", "hold", "cnten", "gate", "band", "code", "p",
                       "e", "locked"};
  bit    unknown_seen[11];
  int    value_errors = 0;

  function automatic bit unknown(input logic [31:0] v);
    unknown = ((^v) === 1'bx);
  endfunction

  task automatic check_outputs();
    logic [31:0] v[11];
    v[0] = reg_rdata; v[1] = on; v[2] = en; v[3] = hold; v[4] = cnten; v[5] = gate;
    v[6] = band; v[7] = code; v[8] = p; v[9] = e; v[10] = locked;
    for (int i = 0; i < 11; i++)
      if (unknown(v[i]) && !unknown_seen[i]) begin
        unknown_seen[i] = 1'b1;
        $display("unknown output %s at %0t ps", names[i], $time);
      end
  endtask

  // every address read, a few ref edges
  task automatic sweep(input int edges);
    repeat (edges) begin
      @(negedge ref_clk);
      for (int a = 0; a < 16; a++) begin
        reg_addr = 4'(a);
        #10;
        check_outputs();
      end
    end
    reg_addr = 4'h0;
  endtask

  // the values that reset must give while it is held
  task automatic check_held(input string tag);
    if (on !== 1'b0 || en !== 1'b0 || hold !== 1'b0 || cnten !== 1'b0 || gate !== 1'b0 ||
        locked !== 1'b0 || band !== 5'd16 || code !== 4'd6) begin
      value_errors++;
      $display("%s: outputs under reset on %b en %b hold %b cnten %b gate %b locked %b band %0d code %0d",
               tag, on, en, hold, cnten, gate, locked, band, code);
    end
  endtask

  task automatic write(input logic [3:0] a, input logic [31:0] d);
    @(negedge ref_clk);
    reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0; reg_addr = 4'h0;
  endtask

  task automatic reset_pulse(input string tag);
    rst_n = 1'b0;
    #(3 * TREF);
    sweep(4);
    check_held(tag);
    rst_n = 1'b1;
    sweep(40);
  endtask

  string which;
  initial begin
    if (!$value$plusargs("case=%s", which)) which = "stopped";
    ana.n_target = 20.25;

    // the ring is off at power-up, so divl and div2 never toggle
    if (which == "stopped") begin
      #1 rst_n = 1'b0;
      sweep(3);
      check_held("stopped");
      rst_n = 1'b1;
      sweep(40);
    end else if (which == "running") begin
      free_run = 1'b1;
      #1 rst_n = 1'b0;
      sweep(3);
      check_held("running");
      rst_n = 1'b1;
      sweep(40);
    end else if (which == "search") begin
      use_stub = 1'b1;
      #1 rst_n = 1'b0;
      #(3 * TREF) rst_n = 1'b1;
      sweep(4);
      write(4'h0, {7'd0, 5'd20, 20'd262144});
      wait (dut.u_seq.current == 4'd3);
      #(5 * US);
      reset_pulse("mid-search");
    end else if (which == "lock") begin
      use_stub = 1'b1;
      #1 rst_n = 1'b0;
      #(3 * TREF) rst_n = 1'b1;
      sweep(4);
      write(4'h0, {7'd0, 5'd20, 20'd262144});
      fork : wait_lock
        wait (locked === 1'b1);
        #(60 * US);
      join_any
      disable wait_lock;
      if (locked !== 1'b1) begin
        value_errors++;
        $display("lock: no lock to reset");
      end
      #(2 * US);
      reset_pulse("mid-lock");
    end else begin
      value_errors++;
      $display("unknown case %s", which);
    end

    begin
      int n;
      n = 0;
      for (int i = 0; i < 11; i++) n += unknown_seen[i];
      $display("reset case %s: %0d unknown outputs, %0d other misses", which, n, value_errors);
      $display("unknown_outputs = %0d", n);
      $display("reset_misses = %0d", value_errors);
    end
    $finish;
  end

endmodule
