// Self-checking bench of rtl/mash111.sv (Icarus 13, iverilog -g2012).
//
// Checks, each counted once per case:
//   reset      no unknown output while reset is held and right after it; P/E show N_int
//   decode     every cycle: the modulus that P/E program (read back as the divider counts it)
//              equals N_int + y, lies in 11..32, y in -3..+4, no unknown bit, E never 2'b10
//   shaping    every active cycle: the third running sum of (M*y[n] - x[n-2]) equals minus the
//              third accumulator's residue (M = 2^20, x = frac + dither): the transfer is exactly
//              y = z^-2 x/M - (1 - z^-1)^3 e3/M, so the cancellation network is right
//   mean       the mean modulus over NCYC cycles equals N_int + (frac + 1/2)/M within 8/NCYC
//   hold       run low: P/E show N_int at once, accumulators keep their values, and the
//              shaping identity still holds after run rises again
//   nodither   DITHER = 0, frac = 0: y is 0 on every cycle
// Prints "N passed, N failed" and exits with $fatal on any failure.

`timescale 1ps / 1ps

module tb_mash111;

  localparam int  NCYC = 20000;
  localparam longint M = 64'd1 << 20;
  localparam time TCK = 8000;  // 8 ns DIVL period (any period works; the RTL is synchronous)

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        run = 1'b0;
  logic [4:0]  n_int = 5'd27;
  logic [19:0] frac = 20'd0;
  logic [4:0]  p, p0;
  logic [1:0]  e, e0;
  logic signed [3:0] y, y0;

  mash111 #(.DITHER(1)) dut (.clk(clk), .rst_n(rst_n), .run(run), .select(1'b0), .n_int(n_int), .frac(frac),
                             .p(p), .e(e), .y(y));
  mash111 #(.DITHER(0)) dut0 (.clk(clk), .rst_n(rst_n), .run(run), .select(1'b0), .n_int(n_int), .frac(frac),
                              .p(p0), .e(e0), .y(y0));

  always #(TCK / 2) clk = ~clk;

  int passed = 0, failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // 1 when any bit is X or Z (Icarus 13 gets !$isunknown of a concatenation wrong).
  function automatic bit unknown(input logic [31:0] v);
    unknown = ((^v) === 1'bx);
  endfunction

  // The modulus that a program word sets in the extended chain (docs/interfaces.md).
  function automatic int modulus(input logic [1:0] ee, input logic [4:0] pp);
    case (ee)
      2'b00:   modulus = (pp[4:3] == 2'b00) ? 8 + pp[2:0] : -1;
      2'b01:   modulus = (pp[4] == 1'b0) ? 16 + pp[3:0] : -1;
      2'b11:   modulus = 32 + pp;
      default: modulus = -1;
    endcase
  endfunction

  // Shaping identity state: x history and three running sums.
  longint x_h1, x_h2, s1, s2, s3;
  task automatic shaping_reset();
    x_h1 = 0; x_h2 = 0; s1 = 0; s2 = 0; s3 = 0;
  endtask

  // One active cycle: sample the dither before the edge, check after it.
  // Returns through the counters: bad_decode, bad_shape.
  int bad_decode, bad_shape, bad_x;
  longint sum_n;
  // Called just after a falling edge of clk; returns just after the next one.
  task automatic cycle_checked();
    longint x_now;
    int nn;
    x_now = longint'(frac) + longint'(dut.dith);
    @(posedge clk);
    #100;  // past the clock-to-output delay
    if (unknown({p, e, y})) bad_x++;
    nn = modulus(e, p);
    if (nn != int'(n_int) + int'(y) || nn < 11 || nn > 32 || y < -3 || y > 4) bad_decode++;
    sum_n += nn;
    // third running sum of M*y[n] - x[n-2] equals -e3[n]
    s1 += M * longint'(y) - x_h2;
    s2 += s1;
    s3 += s2;
    if (s3 != -longint'(dut.acc3)) bad_shape++;
    x_h2 = x_h1;
    x_h1 = x_now;
    @(negedge clk);
    #1;
  endtask

  task automatic do_reset();
    rst_n = 1'b0;
    run = 1'b0;
    #(3 * TCK);
    @(negedge clk);
    rst_n = 1'b1;
    shaping_reset();
  endtask

  // A whole case: reset, run NCYC cycles, check decode, shaping and mean.
  task automatic run_case(input int ni, input int fr);
    real mean, want, tol;
    string tag;
    tag = $sformatf("n_int=%0d frac=%0d", ni, fr);
    n_int = 5'(ni);
    frac = 20'(fr);
    do_reset();
    check(!unknown({p, e, y}) && modulus(e, p) == ni && y == 0,
          {tag, ": after reset P/E show N_int, no unknown"});
    @(negedge clk);
    run = 1'b1;
    #1;
    bad_decode = 0; bad_shape = 0; bad_x = 0; sum_n = 0;
    repeat (NCYC) cycle_checked();
    check(bad_x == 0, $sformatf("%s: %0d cycles with unknown outputs", tag, bad_x));
    check(bad_decode == 0,
          $sformatf("%s: %0d cycles with a wrong decode or range", tag, bad_decode));
    check(bad_shape == 0,
          $sformatf("%s: %0d cycles break the third-order identity", tag, bad_shape));
    mean = real'(sum_n) / NCYC;
    want = ni + (fr + 0.5) / real'(M);
    tol = 8.0 / NCYC;
    check((mean - want) < tol && (want - mean) < tol,
          $sformatf("%s: mean modulus %.7f, want %.7f (tol %.1e)", tag, mean, want, tol));
    $display("case %s: mean modulus %.7f want %.7f", tag, mean, want);
    run = 1'b0;
  endtask

  // y range seen over the cases (the full -3..+4 swing must appear)
  int ymin = 9, ymax = -9;
  always @(posedge clk) if (rst_n && run && !unknown(y)) begin
    #100;
    if (y < ymin) ymin = y;
    if (y > ymax) ymax = y;
  end

  initial begin
    // ---- reset: outputs known while reset is held, clock running ----
    n_int = 5'd27; frac = 20'd1015808;
    rst_n = 1'b0; run = 1'b1;
    #(2.5 * TCK);
    check(!unknown({p, e, y, p0, e0, y0}), "unknown output while reset is held");
    check(modulus(e, p) == 27, "P/E during reset show N_int");

    // ---- the words ----
    run_case(27, 1015808);  // 27 + 31/32: the lock channel near 3.5 GHz
    run_case(16, 262144);   // 16 + 1/4: the step channel near 2 GHz
    run_case(14, 1);        // lowest ratio, crosses 15|16 and reaches modulus 11
    run_case(18, 524288);   // 18 + 1/2: crosses 15|16
    run_case(20, 1048575);  // largest word
    run_case(23, 349525);   // about 1/3
    run_case(28, 0);        // top, dither on: crosses 31|32
    run_case(22, 0);        // integer channel
    check(ymin == -3 && ymax == 4, $sformatf("y swing seen %0d..%0d, want -3..4", ymin, ymax));

    // ---- hold: run low mid-stream ----
    begin : hold_case
      logic [19:0] a1, a2, a3;
      int hold_ok;
      n_int = 5'd18; frac = 20'd300001;
      do_reset();
      @(negedge clk); run = 1'b1; #1;
      bad_decode = 0; bad_shape = 0; bad_x = 0; sum_n = 0;
      repeat (500) cycle_checked();
      run = 1'b0;  // just after a falling edge
      #1;
      check(modulus(e, p) == 18 && y == 0, "run low: P/E show N_int at once");
      a1 = dut.acc1; a2 = dut.acc2; a3 = dut.acc3;
      repeat (20) @(posedge clk);
      #100;
      check(dut.acc1 == a1 && dut.acc2 == a2 && dut.acc3 == a3 && modulus(e, p) == 18,
            "run low: accumulators held, modulus N_int");
      @(negedge clk); run = 1'b1; #1;
      repeat (500) cycle_checked();
      check(bad_shape == 0 && bad_decode == 0 && bad_x == 0,
            $sformatf("after hold: %0d shaping, %0d decode, %0d unknown errors",
                      bad_shape, bad_decode, bad_x));
      run = 1'b0;
    end

    // ---- no dither, integer word: y stays 0 ----
    begin : nodither_case
      int nonzero;
      n_int = 5'd22; frac = 20'd0;
      do_reset();
      @(negedge clk); run = 1'b1;
      nonzero = 0;
      repeat (2000) begin
        @(posedge clk); #100;
        if (y0 != 0 || modulus(e0, p0) != 22) nonzero++;
      end
      check(nonzero == 0, $sformatf("DITHER=0, frac=0: %0d cycles with y != 0", nonzero));
      run = 1'b0;
    end

    // ---- asynchronous reset mid-cycle: outputs known at once, N_int ----
    n_int = 5'd25; frac = 20'd777777;
    run = 1'b1;
    repeat (37) @(posedge clk);
    #1234;
    rst_n = 1'b0;
    #1;
    check(!unknown({p, e, y}) && modulus(e, p) == 25 && dut.acc1 == 0,
          "asynchronous reset mid-cycle: accumulators cleared, P/E show N_int");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "mash111 bench failed");
    $finish;
  end

endmodule
