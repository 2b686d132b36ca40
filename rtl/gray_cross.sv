// gray_cross: a free-running count of a fast clock's rising edges, read in a slower clock domain.
//
// The count is kept in binary in the source domain with a registered Gray copy, so the word that
// crosses changes one bit an increment; two flops of the reading clock sample it (a sampled Gray
// word is the old or the new count, never a mix) and it is turned back into binary there. The
// reader must sample at least once every 2^(W-1) source edges for differences to stay unambiguous.

`timescale 1ps / 1ps

module gray_cross #(
    parameter int W = 8
) (
    input  logic         src_clk,     // the counted clock
    input  logic         src_rst_n,   // reset released in src_clk's domain
    input  logic         clk,         // the reading clock
    input  logic         rst_n,       // reset released in clk's domain
    output logic [W-1:0] count        // src_clk's edges, in clk's domain (two clk periods late)
);

  logic [W-1:0] cnt_bin, cnt_gray, cnt_next;
  assign cnt_next = cnt_bin + 1'b1;

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      cnt_bin  <= '0;
      cnt_gray <= '0;
    end else begin
      cnt_bin  <= cnt_next;
      cnt_gray <= cnt_next ^ (cnt_next >> 1);
    end
  end

  logic [W-1:0] gray_s;
  sync2 #(.W(W)) u_sync (.clk(clk), .rst_n(rst_n), .d(cnt_gray), .q(gray_s));

  function automatic logic [W-1:0] gray2bin(input logic [W-1:0] g);
    gray2bin[W-1] = g[W-1];
    for (int i = W - 2; i >= 0; i--) gray2bin[i] = gray2bin[i+1] ^ g[i];
  endfunction
  assign count = gray2bin(gray_s);

endmodule
