`timescale 1s / 1fs

module cp_model (
    input  bit         up,
    input  bit         dn,
    input  logic       en,
    input  logic [3:0] code,
    input  bit         bias_ok,
    input  real        v_out,
    output real        i_out
);
  import varsyn_model_pkg::*;

  localparam real V_ROLL = 0.3;  // V past the compliance edge to zero current

  // iup, idn and ioff hold the DC currents of the cp file; the loop runs on source, sink and
  // offset, which give the slope and balance measured with the PFD into the real filter
  real iup[0:15], idn[0:15], ioff[0:15];
  real source[0:15], sink[0:15], offset[0:15];
  real v_cp_lo, v_cp_hi, ioff_ratio, gain_ratio, balance, f_ref;
  bit  loaded;
  int  compliance_errors;

  function automatic real clamp01(input real x);
    return x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
  endfunction

  // cp file and loop gain
  initial begin : load
    integer fd, n, c, rows;
    string line;
    real a, b, o;
    v_cp_lo = param("v_cp_lo", 0.0, 1);
    v_cp_hi = param("v_cp_hi", 0.0, 1);
    ioff_ratio = param("ioff_ratio", 0.2, 0);
    gain_ratio = param("cp_gain_ratio", 0.0, 1);
    balance = param("cp_balance", 0.0, 1);
    f_ref = param("f_ref", 0.0, 1);
    if (gain_ratio <= 0.0 || balance <= 0.0)
      $fatal(1, "cp_model: cp_gain_ratio %g and cp_balance %g must be positive", gain_ratio, balance);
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
    for (int k = 0; k < 16; k++) begin
      if (iup[k] < 0.0) $fatal(1, "cp_model: the cp file has no row for code %0d", k);
      source[k] = gain_ratio * 0.5 * (iup[k] + idn[k]);
      sink[k]   = source[k];
      offset[k] = source[k] * balance * f_ref;
    end
    loaded = 1;
  end

  // output current
  always @(up, dn, en, code, bias_ok, v_out, loaded) begin
    real kup, kdn;
    if (!loaded || en !== 1'b1 || !bias_ok || (^code) === 1'bx) i_out = 0.0;
    else begin
      kup = clamp01((v_cp_hi + V_ROLL - v_out) / V_ROLL);
      kdn = clamp01((v_out - v_cp_lo + V_ROLL) / V_ROLL);
      i_out = (up ? source[code] * kup : 0.0) - (dn ? sink[code] * kdn : 0.0) - offset[code] * kdn;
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
