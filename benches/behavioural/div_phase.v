// Modulus latch of the loop bench's phase-domain divider (bench-only, never part of the IP).
// Run by ngspice's d_cosim through Verilator (`ngspice vlnggen -- -GNFIRST=27 div_phase.v`):
// Icarus holds one simulation a process and that one is the MASH's.
//
// In the settling run (benches/loop.py, deck_a) the divider is its own phase: XSPICE's d_osc
// integrates f(VCTRL)/N and gives DIV an edge each time that phase passes a whole cycle, so no
// event runs at the oscillator's rate. This module holds N: on each rising DIV edge it reads P/E
// as the chain does (docs/interfaces.md: E = 00: 8 + P[2:0]; 01: 16 + P[3:0]; 11: 32 + P[4:0])
// and the cycle that starts there runs at f/N. DIVL, the MASH's clock, is DIV's complement, so
// the modulus that the MASH sets at the DIVL edge after DIV edge k is counted from DIV edge k+1
// (lockcheck latency 1), as in the chain. NFIRST is the first cycle's modulus.
//
// d_cosim with Verilator takes one input and one output vector, MSB first in the instance's
// port lists: in[7:0] = {e1, e0, p4, p3, p2, p1, p0, div}; out[5:0] = n.
`timescale 1ps/1ps
module div_phase #(parameter NFIRST = 27) (
  input  wire [7:0] in,
  output wire [5:0] out);
  wire       div = in[0];
  wire [4:0] p   = in[5:1];
  wire [1:0] e   = in[7:6];
  wire [5:0] n   = (e == 2'b00) ? 6'd8 + {3'b000, p[2:0]}
                 : (e == 2'b01) ? 6'd16 + {2'b00, p[3:0]}
                 : 6'd32 + {1'b0, p};
  reg [5:0] nq = NFIRST[5:0];
  assign out = nq;
  always @(posedge div) nq <= n;
endmodule
