// Reset test of rtl/varsyn_ctrl.sv (Icarus 13, iverilog -g2012).
//
// Every output of varsyn_ctrl must be known (no X or Z bit) while reset is held and at every REF
// edge after its release, in two cases: the divider's clocks running (DIVL and DIV/2 at 125 and
// 62.5 MHz), and the divider's clocks stopped (the ring is off until the bias is on, so DIVL and
// DIV/2 may never toggle before the first word). The register port's read data is checked at every
// address. Inputs are driven known from time 0; reset is asserted at 1 ps (a real falling edge).
// Prints "unknown_outputs = N", N the number of output ports that showed an unknown bit at any
// check, and each such port by name; exits with $fatal when N > 0.

`timescale 1ps / 1ps

module tb_reset;

  localparam time TREF = 8000;

  logic        ref_clk = 1'b0, divl = 1'b0, div2 = 1'b0;
  logic        clocks = 1'b1;   // divider's clocks running
  logic        rst_n = 1'b1;
  logic [3:0]  reg_addr = 4'h0;
  logic [31:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [31:0] reg_rdata;
  logic        on, en, hold, cnten, locked;
  logic [4:0]  band, p;
  logic [3:0]  code;
  logic [1:0]  e;

  varsyn_ctrl dut (.*);

  always #(TREF / 2) ref_clk = ~ref_clk;
  always begin
    #(TREF / 2 + 1700);  // DIVL lags REF, as in lock
    if (clocks) divl = ~divl;
  end
  always @(posedge divl) div2 = ~div2;

  function automatic bit unknown(input logic [31:0] v);
    unknown = ((^v) === 1'bx);
  endfunction

  string names[10] = '{"reg_rdata", "on", "en", "hold", "cnten", "band", "code", "p", "e", "locked"};
  bit    bad[10];

  task automatic check_outputs();
    logic [31:0] v[10];
    v[0] = reg_rdata; v[1] = on; v[2] = en; v[3] = hold; v[4] = cnten;
    v[5] = band; v[6] = code; v[7] = p; v[8] = e; v[9] = locked;
    for (int i = 0; i < 10; i++) if (unknown(v[i])) bad[i] = 1'b1;
  endtask

  // check at every address, a few REF edges
  task automatic sweep(input int edges);
    repeat (edges) begin
      @(negedge ref_clk);
      for (int a = 0; a < 16; a++) begin
        reg_addr = 4'(a);
        #10;
        check_outputs();
      end
    end
  endtask

  task automatic one_case(input bit run_clocks);
    clocks = run_clocks;
    #1 rst_n = 1'b0;
    #(3 * TREF);
    sweep(2);              // during reset
    rst_n = 1'b1;
    sweep(40);             // after release
  endtask

  initial begin
    one_case(1'b1);
    one_case(1'b0);
    begin
      int n;
      n = 0;
      for (int i = 0; i < 10; i++) if (bad[i]) begin
        n++;
        $display("unknown output after reset: %s", names[i]);
      end
      $display("unknown_outputs = %0d", n);
      if (n != 0) $fatal(1, "varsyn_ctrl has unknown outputs after reset");
    end
    $finish;
  end

endmodule
