// cp_model: Varsyn's offset-current charge pump (blocks/cp.sp).
//
//   en high:  i_out = up * Iup(code) * kup(v) - dn * Idn(code) * kdn(v) - Ioff(code) * kdn(v)
//   en low:   i_out = 0 (up, down and offset steered into the dummy; they keep flowing there)
//   no bias:  i_out = 0
//
// Iup, Idn, Ioff per code come from the cp file (`code icp_up_A icp_dn_A ioff_A`, codes 0..15);
// a negative ioff in the file means Ioff = ioff_ratio * Idn. Inside the compliance window
// v_cp_lo..v_cp_hi every source gives its full current; past it the source's device leaves
// saturation and its current falls linearly to zero over V_ROLL (the up source above v_cp_hi,
// the down and offset sinks below v_cp_lo):
//   kup(v) = clamp((v_cp_hi + V_ROLL - v) / V_ROLL, 0, 1),  kdn(v) = clamp((v - v_cp_lo + V_ROLL) / V_ROLL, 0, 1)
// The factors are taken at the pump node's voltage at each event (every PFD edge, and every
// filter event), at least twice a reference period while the loop is closed.
//
// Assertion (pump compliance): the pump delivers charge while its node is outside v_cp_lo..v_cp_hi;
// counted at each PFD edge, the first five reported. Parameters: v_cp_lo, v_cp_hi, ioff_ratio.

`timescale 1s / 1fs

module cp_model (
    input  bit         up,
    input  bit         dn,
    input  logic       en,       // pump enable (low: into the dummy)
    input  logic [3:0] code,     // c3..c0
    input  bit         bias_ok,  // ib_cp is there
    input  real        v_out,    // the pump node (lf.in)
    output real        i_out     // current into the pump node (A)
);
  import varsyn_model_pkg::*;

  localparam real V_ROLL = 0.3;  // V past the compliance edge to zero current

  real iup[0:15], idn[0:15], ioff[0:15];
  real v_cp_lo, v_cp_hi, ioff_ratio;
  bit  loaded;
  int  compliance_errors;

  function automatic real clamp01(input real x);
    return x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
  endfunction

  initial begin : load
    integer fd, n, c, rows;
    string line;
    real a, b, o;
    v_cp_lo = param("v_cp_lo", 0.0, 1);
    v_cp_hi = param("v_cp_hi", 0.0, 1);
    ioff_ratio = param("ioff_ratio", 0.2, 0);
    for (int k = 0; k < 16; k++) iup[k] = -1.0;
    fd = $fopen(plus_path("cp"), "r");
    if (fd == 0) $fatal(1, "cp_model: can't open the cp file %s", plus_path("cp"));
    rows = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n > 0 && $sscanf(line, "%d %g %g %g", c, a, b, o) == 4) begin
        if (c < 0 || c > 15) $fatal(1, "cp_model: code %0d outside 0..15 in the cp file", c);
        iup[c]  = a;
        idn[c]  = b;
        ioff[c] = (o < 0.0) ? ioff_ratio * b : o;
        rows = rows + 1;
      end
    end
    $fclose(fd);
    for (int k = 0; k < 16; k++)
      if (iup[k] < 0.0) $fatal(1, "cp_model: the cp file has no row for code %0d", k);
    loaded = 1;
  end

  always @(up, dn, en, code, bias_ok, v_out, loaded) begin
    real kup, kdn;
    if (!loaded || en !== 1'b1 || !bias_ok || (^code) === 1'bx) i_out = 0.0;
    else begin
      kup = clamp01((v_cp_hi + V_ROLL - v_out) / V_ROLL);
      kdn = clamp01((v_out - v_cp_lo + V_ROLL) / V_ROLL);
      i_out = (up ? iup[code] * kup : 0.0) - (dn ? idn[code] * kdn : 0.0) - ioff[code] * kdn;
    end
  end

  // pump compliance
  always @(posedge up, posedge dn)
    if (loaded && en === 1'b1 && bias_ok && (v_out < v_cp_lo || v_out > v_cp_hi)) begin
      compliance_errors = compliance_errors + 1;
      if (compliance_errors <= 5)
        $warning("cp_model: pump node at %.3f V, outside its compliance %.2f..%.2f V (t = %.4g s)",
                 v_out, v_cp_lo, v_cp_hi, $realtime);
    end

endmodule
