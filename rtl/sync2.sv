// sync2: two-flop synchroniser of a vector into the clock `clk`, asynchronous reset to RST.
//
// Used only for signals whose crossing scheme allows bit-wise sampling: a single level, or a Gray
// count that changes one bit an increment (a sampled Gray word is the old or the new value, never a
// mix). The second flop gives a metastable first stage a whole clock period to resolve: at
// 125 MHz (REF) and at DIVL's fastest 2 ns this is far beyond the kit's flip-flop resolution time.

`timescale 1ps / 1ps

module sync2 #(
    parameter int          W   = 1,
    parameter logic [W-1:0] RST = '0
) (
    input  logic         clk,
    input  logic         rst_n,   // asynchronous, active low
    input  logic [W-1:0] d,       // from another clock domain
    output logic [W-1:0] q
);

  logic [W-1:0] meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= RST;
      q    <= RST;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end

endmodule
