// Behavioural extended divider for the behavioural loop (bench-only, never part of the IP).
// Run by ngspice's d_cosim through Verilator (`ngspice vlnggen -- -GINIT=k div_beh.v`): Icarus
// holds one simulation a process and that one is the MASH's.
//
// It keeps the timing contract of the transistor divider (top/divider.sp):
//   * `div` rises on the oscillator edge that ends a cycle (DIV edge k) and stays high WIDTH
//     oscillator periods (the widened DIV: 6 to 9 in the chain);
//   * `divl` is its complement, so it rises when the widened pulse ends; the MASH clocks on that
//     rising edge and its new P/E apply to the next whole cycle;
//   * the cycle that starts at DIV edge k counts N read from P/E at that edge, as the extended
//     chain reads them (docs/interfaces.md): E = 00: 8 + P[2:0]; 01: 16 + P[3:0]; 11: 32 + P[4:0].
// So the modulus the MASH sets at the DIVL edge after DIV edge k is counted from DIV edge k+1 to
// k+2 (lockcheck latency 1). INIT presets the count and NFIRST is the first cycle's modulus: the
// first DIV edge is on oscillator rising edge NFIRST - INIT.
//
// d_cosim with Verilator takes one input and one output vector, MSB first in the instance's port
// lists: in[7:0] = {e1, e0, p4, p3, p2, p1, p0, ck}, out[1:0] = {divl, div}.
`timescale 1ps/1ps
module div_beh #(parameter INIT = 0, parameter NFIRST = 27, parameter WIDTH = 7) (
  input  wire [7:0] in,
  output wire [1:0] out);
  wire       ck = in[0];
  wire [4:0] p  = in[5:1];
  wire [1:0] e  = in[7:6];
  wire [5:0] n  = (e == 2'b00) ? 6'd8 + {3'b000, p[2:0]}
                : (e == 2'b01) ? 6'd16 + {2'b00, p[3:0]}
                : 6'd32 + {1'b0, p};
  reg [5:0] cnt = INIT[5:0];
  reg [5:0] ncur = NFIRST[5:0];  // the modulus of the cycle being counted
  reg [3:0] wid = 4'd0;
  reg       div = 1'b0;
  assign out = {~div, div};
  always @(posedge ck) begin
    if (cnt + 6'd1 >= ncur) begin  // this edge ends the cycle: DIV edge, next cycle's modulus
      cnt  <= 6'd0;
      ncur <= n;
      div  <= 1'b1;
      wid  <= WIDTH[3:0];
    end else begin
      cnt <= cnt + 6'd1;
      if (wid > 4'd1) wid <= wid - 4'd1;
      else div <= 1'b0;
    end
  end
endmodule
