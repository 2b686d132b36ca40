// Bench-only program sequencer for benches/divider.py (not part of the IP): stands where the
// MASH stands. On each rising edge of clk (DIVL, through an adc_bridge) it steps to the next
// modulus of its table and drives P[4:0] and E[1:0] for it ("Varsyn block interfaces", "Divider
// program"), as the MASH would; before the first edge after `go` rises it drives the table's first
// entry (the bench raises `go` once the bias has settled).
// The table comes in as parameters (iverilog -P): up to 24 moduli, LEN of them used; after the
// last one the sequencer holds it. Pins are scalars so d_cosim's port order is plain.
`timescale 1ps / 1ps

module seq #(
    parameter int LEN = 1,
    parameter int M0 = 16, M1 = 16, M2 = 16, M3 = 16, M4 = 16, M5 = 16, M6 = 16, M7 = 16,
    parameter int M8 = 16, M9 = 16, M10 = 16, M11 = 16, M12 = 16, M13 = 16, M14 = 16, M15 = 16,
    parameter int M16 = 16, M17 = 16, M18 = 16, M19 = 16, M20 = 16, M21 = 16, M22 = 16, M23 = 16
) (
    input  logic clk,
    input  logic go,
    output logic p0, output logic p1, output logic p2, output logic p3, output logic p4,
    output logic e0, output logic e1
);
  int tbl [24];
  int idx;
  logic [5:0] m;
  initial begin
    tbl = '{M0, M1, M2, M3, M4, M5, M6, M7, M8, M9, M10, M11, M12, M13, M14, M15,
           M16, M17, M18, M19, M20, M21, M22, M23};
    idx = 0;
  end
  always @(posedge clk) if (go && idx < LEN - 1) idx <= idx + 1;
  assign m = 6'(tbl[idx]);
  // modulus -> program: 8..15 three cells (E=00), 16..31 four (01), 32..63 five (11)
  wire [1:0] e = (m < 16) ? 2'b00 : (m < 32) ? 2'b01 : 2'b11;
  wire [5:0] r = (m < 16) ? m - 6'd8 : (m < 32) ? m - 6'd16 : m - 6'd32;
  assign {p4, p3, p2, p1, p0} = r[4:0];
  assign {e1, e0} = e;
endmodule
