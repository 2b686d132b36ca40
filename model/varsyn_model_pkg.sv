// varsyn_model_pkg: what Varsyn's real-number block models share.
//
// 1. The control voltage between two filter events. The filter is linear and the pump's current
//    is constant between two PFD edges, so the control voltage is, until the next event,
//        vctrl(t) = p + q*tau + a2*exp(l2*tau) + a3*exp(l3*tau),      tau = t - t0
//    (closed loop: l2, l3 the filter's two poles, q the current over the total capacitance;
//    hold: one exponential towards vdd/2). The filter publishes these seven numbers as one packed
//    word, so the oscillator sees them change at once, and integrates its phase over them exactly.
// 2. The parameter files ("Model" in the block interfaces): `name value` lines, `#` starts a
//    comment, SI units; the path comes from the plusarg +params=.
//
// Time is in seconds (`timescale 1s/1fs in every model file), so delays are written as the
// equations give them.

`timescale 1s / 1fs

package varsyn_model_pkg;

  typedef struct packed {
    logic [63:0] t0;  // s, start of the segment
    logic [63:0] p;   // V
    logic [63:0] q;   // V/s
    logic [63:0] a2;  // V
    logic [63:0] l2;  // 1/s (0 or negative)
    logic [63:0] a3;  // V
    logic [63:0] l3;  // 1/s
  } wave_t;

  function automatic wave_t wave_make(input real t0, p, q, a2, l2, a3, l3);
    wave_t w;
    w.t0 = $realtobits(t0);
    w.p  = $realtobits(p);
    w.q  = $realtobits(q);
    w.a2 = $realtobits(a2);
    w.l2 = $realtobits(l2);
    w.a3 = $realtobits(a3);
    w.l3 = $realtobits(l3);
    return w;
  endfunction

  // exp(x) - 1 without the loss of digits near 0
  function automatic real expm1(input real x);
    if (x > -1e-5 && x < 1e-5) return x * (1.0 + x * (0.5 + x / 6.0));
    return $exp(x) - 1.0;
  endfunction

  // integral of a*exp(l*tau) from ta to tb
  function automatic real exp_int(input real a, l, ta, tb);
    if (a == 0.0) return 0.0;
    if (l == 0.0) return a * (tb - ta);
    return a * $exp(l * ta) * expm1(l * (tb - ta)) / l;
  endfunction

  function automatic real wave_v(input wave_t w, input real t);
    real tau;
    tau = t - $bitstoreal(w.t0);
    return $bitstoreal(w.p) + $bitstoreal(w.q) * tau
         + $bitstoreal(w.a2) * $exp($bitstoreal(w.l2) * tau)
         + $bitstoreal(w.a3) * $exp($bitstoreal(w.l3) * tau);
  endfunction

  // integral of vctrl from ta to tb (V*s)
  function automatic real wave_int(input wave_t w, input real ta, tb);
    real t0, xa, xb;
    t0 = $bitstoreal(w.t0);
    xa = ta - t0;
    xb = tb - t0;
    return $bitstoreal(w.p) * (xb - xa) + 0.5 * $bitstoreal(w.q) * (xb * xb - xa * xa)
         + exp_int($bitstoreal(w.a2), $bitstoreal(w.l2), xa, xb)
         + exp_int($bitstoreal(w.a3), $bitstoreal(w.l3), xa, xb);
  endfunction

  // parameter files
  function automatic string plus_path(input string key);
    string path;
    if (!$value$plusargs({key, "=%s"}, path))
      $fatal(1, "varsyn model: no +%s= file given", key);
    return path;
  endfunction

  function automatic real plus_real(input string name);
    real v;
    if (!$value$plusargs({name, "=%g"}, v)) $fatal(1, "varsyn model: +%s= missing", name);
    return v;
  endfunction

  function automatic int plus_int(input string name);
    int v;
    if (!$value$plusargs({name, "=%d"}, v)) $fatal(1, "varsyn model: +%s= missing", name);
    return v;
  endfunction

  // The value of NAME in the params file; DFLT when the file has none and NEED is 0.
  function automatic real param(input string name, input real dflt, input bit need);
    integer fd, n;
    string line, tok;
    real v, found;
    bit got;
    got = 0;
    found = dflt;
    fd = $fopen(plus_path("params"), "r");
    if (fd == 0) $fatal(1, "varsyn model: can't open the params file %s", plus_path("params"));
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n > 0) begin
        tok = "";
        n = $sscanf(line, "%s %g", tok, v);
        if (n == 2 && tok == name) begin
          found = v;
          got = 1;
        end
      end
    end
    $fclose(fd);
    if (!got && need) $fatal(1, "varsyn model: params file has no `%s`", name);
    return found;
  endfunction

endpackage
