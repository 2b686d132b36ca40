// cp_table: the pump-current code for each of the ring's 32 bands, 4 bits each (Icp = 36 + 3 code
// uA). The ring's gain Kvco/f differs between bands; the code that the sequencer loads after the
// band search holds Icp Kvco / N, the loop gain, within 0.8..1.25 of its design value.
//
// Reset to CP_TABLE_RESET (rtl/cp_table_reset.svh). Readable and writable from the register block
// as four 32-bit words, word w holding bands 8w..8w+7, band 8w+j in bits 4j+3..4j. REF domain
// only; the read port for the sequencer is combinational (one 32:1 mux of 4 bits).
//
// Ports
//   clk, rst_n   REF and its synchronised reset
//   we           write enable (one REF cycle)
//   waddr        [1:0] the word written
//   wdata        [31:0] eight codes
//   raddr        [1:0] the word read back
//   rdata        [31:0] eight codes
//   band         [4:0] the band whose code is looked up
//   code         [3:0] its code

`timescale 1ps / 1ps

module cp_table (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic [1:0]  waddr,
    input  logic [31:0] wdata,
    input  logic [1:0]  raddr,
    output logic [31:0] rdata,
    input  logic [4:0]  band,
    output logic [3:0]  code
);

`include "cp_table_reset.svh"

  logic [127:0] tab;  // band b in tab[4b+3 : 4b]

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) tab <= CP_TABLE_RESET;
    else if (we) tab[32*waddr +: 32] <= wdata;
  end

  assign rdata = tab[32*raddr +: 32];
  assign code  = tab[4*band +: 4];

endmodule
