// Bench-only wrapper of rtl/mash111.sv for ngspice's d_cosim (Icarus, simulation="ivlng").
// Not part of the IP. The words come in as parameters (iverilog -P), the pins are scalars so that
// d_cosim's port order is plain: inputs clk, rst_n, run; outputs p0..p4, e0, e1.
//
// It logs, on every rising edge of clk (DIVL) outside reset, the time of the edge and the modulus
// that the new P/E program, read back from P/E the way the divider counts it (docs/interfaces.md),
// so a bench can compare the divider's counts with what the modulator asked for:
//   <time s> <modulus> <y> <run>
// The entry at time t is the modulus programmed from that DIVL edge on; the divider's contract
// says which cycle counts it (top/divider.sp: the cycle that starts at the next DIV edge).
//
// A power-on reset of POR_PS picoseconds from 1 ps is ANDed into rst_n, so the modulator starts
// known even when the deck ties rst_n high.

`timescale 1ps / 1ps

module mash111_cosim #(
    parameter int    N_INT   = 27,
    parameter int    FRAC    = 0,
    parameter int    DITHER  = 1,
    parameter int    POR_PS  = 10,
    parameter string LOGFILE = "mash_modulus.log"
) (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    output logic p0,
    output logic p1,
    output logic p2,
    output logic p3,
    output logic p4,
    output logic e0,
    output logic e1
);

  // A real falling edge at 1 ps (a level set at time 0 races the flip-flops' sensitivity).
  logic por_n;
  initial begin
    por_n = 1'b1;
    #1 por_n = 1'b0;
    #(POR_PS) por_n = 1'b1;
  end

  logic [4:0] p;
  logic [1:0] e;
  logic signed [3:0] y;

  mash111 #(.DITHER(DITHER)) u_mash (
      .clk(clk), .rst_n(rst_n & por_n), .run(run), .select(1'b0),
      .n_int(5'(N_INT)), .frac(20'(FRAC)),
      .p(p), .e(e), .y(y));

  assign {p4, p3, p2, p1, p0} = p;
  assign {e1, e0} = e;

  // The modulus the divider counts for a program word (E = 2'b10 is not a program: logged as 0).
  wire [5:0] n_now = (e == 2'b00) ? 6'd8 + {3'b000, p[2:0]}
                   : (e == 2'b01) ? 6'd16 + {2'b00, p[3:0]}
                   : (e == 2'b11) ? 6'd32 + {1'b0, p}
                   : 6'd0;
  wire signed [3:0] y_now = y;

  integer fd;
  initial begin
    fd = $fopen(LOGFILE, "w");
    $fdisplay(fd, "# mash111 N_INT=%0d FRAC=%0d DITHER=%0d: time_s modulus y run", N_INT, FRAC,
              DITHER);
  end

  // $fstrobe writes after the edge's non-blocking updates: the modulus now on P/E. Icarus passes
  // only plain signals to $fstrobe, hence the nets.
  real t_edge;
  logic started = 1'b0;  // no entry for an edge inside the power-on reset or at time 0
  always @(posedge por_n) started <= 1'b1;
  always @(posedge clk)
    if (rst_n && por_n && started) begin
      t_edge = $realtime * 1.0e-12;
      $fstrobe(fd, "%.9e %0d %0d %0d", t_edge, n_now, y_now, run);
    end

endmodule
