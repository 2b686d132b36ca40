// vco_model: Varsyn's banded ring oscillator (blocks/vco.sp) as a phase.
//
//   dphi/dt = f(band, vctrl(t))          phi in oscillator cycles
//
// f(band, v) is the vco file's table (`band vctrl_V f_Hz`, every band 0..31, five points or more
// a band), linear in vctrl between its points and clamped outside them. Between two events the
// frequency is taken on the table segment at the event's control voltage v_a,
//   f(v) = f_a + K_a * (v - v_a),
// which is exact while vctrl stays on that segment, and vctrl(t) is the filter's closed form, so
//   phi(t) = phi(t_a) + f_a*(t - t_a) + K_a * (integral of vctrl from t_a to t - v_a*(t - t_a)).
// No event runs at the oscillator's rate: the divider asks for the phase `goal` at which its next
// edge falls, and this model solves phi(t) = goal by Newton's method and toggles `hit` then. Every
// event (a new vctrl segment, band, bias or goal) brings phi to now and solves again.
//
// The ring runs only while its bias is there (bias_ok); it starts from phi = 0.
// Assertion (frequency range): vctrl outside the table's span (the table is clamped there), and
// an unknown band while the ring runs; each counted, the first five reported.

`timescale 1s / 1fs

module vco_model (
    input  logic [4:0] band,     // b4..b0; band 0 fastest
    input  varsyn_model_pkg::wave_t vctrl,
    input  bit         bias_ok,  // ib_vco is there
    input  real        goal,     // the phase (cycles) of the divider's next edge
    output bit         hit,      // toggles when phi reaches goal
    output real        freq      // the frequency now (Hz), at the last event
);
  import varsyn_model_pkg::*;

  localparam int NMAX = 64;      // table points a band, at most

  real vt[0:32*NMAX-1], ft[0:32*NMAX-1];
  int  nv[0:31];
  real v_lo, v_hi;               // the table's vctrl span
  bit  loaded;

  real t_a, phi, v_a, f_a, k_a;  // phase at t_a and the segment taken there
  wave_t w;                      // the vctrl segment in force since t_a
  logic [4:0] b;
  bit  run;
  int  gen, hg;                  // a pending hit carries the plan's number; later plans void it
  real goal_done;                // the goal last hit: it is not hit twice
  bit  forcing;                  // preset: the next hit is at t_force, whatever the phase
  real t_force;
  int  table_errors, band_errors;

  initial begin : load
    integer fd, n, bb, i, j;
    string line;
    real v, f;
    for (int k = 0; k < 32; k++) nv[k] = 0;
    fd = $fopen(plus_path("vco"), "r");
    if (fd == 0) $fatal(1, "vco_model: can't open the vco file %s", plus_path("vco"));
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n > 0 && $sscanf(line, "%d %g %g", bb, v, f) == 3) begin
        if (bb < 0 || bb > 31) $fatal(1, "vco_model: band %0d outside 0..31 in the vco file", bb);
        if (nv[bb] >= NMAX) $fatal(1, "vco_model: band %0d has more than %0d points", bb, NMAX);
        // insertion in vctrl order
        i = nv[bb];
        while (i > 0 && vt[bb * NMAX + i - 1] > v) begin
          vt[bb * NMAX + i] = vt[bb * NMAX + i - 1];
          ft[bb * NMAX + i] = ft[bb * NMAX + i - 1];
          i = i - 1;
        end
        vt[bb * NMAX + i] = v;
        ft[bb * NMAX + i] = f;
        nv[bb] = nv[bb] + 1;
      end
    end
    $fclose(fd);
    v_lo = 1e9;
    v_hi = -1e9;
    for (int k = 0; k < 32; k++) begin
      if (nv[k] < 5) $fatal(1, "vco_model: band %0d has %0d points in the vco file (five or more)", k, nv[k]);
      for (j = 0; j < nv[k]; j++)
        if (ft[k * NMAX + j] <= 0.0) $fatal(1, "vco_model: band %0d has a frequency <= 0", k);
      if (vt[k * NMAX] < v_lo) v_lo = vt[k * NMAX];
      if (vt[k * NMAX + nv[k] - 1] > v_hi) v_hi = vt[k * NMAX + nv[k] - 1];
    end
    t_a = 0.0; phi = 0.0; run = 0; b = 5'd0; goal_done = -1.0;
    loaded = 1;
  end

  // the table segment of band bb that holds v (-1 below the table, n-1 above it)
  function automatic int seg(input int bb, input real v);
    int i;
    if (v < vt[bb * NMAX]) return -1;
    i = 0;
    while (i < nv[bb] - 1 && vt[bb * NMAX + i + 1] <= v) i = i + 1;
    return i;
  endfunction

  // the slope df/dv of that segment (0 outside the table: clamped)
  function automatic real k_tab(input int bb, input real v);
    int i, n0;
    i = seg(bb, v);
    n0 = bb * NMAX + i;
    if (i < 0 || i >= nv[bb] - 1) return 0.0;
    return (ft[n0 + 1] - ft[n0]) / (vt[n0 + 1] - vt[n0]);
  endfunction

  // f(band, v), linear between the table's points, clamped outside them
  function automatic real f_tab(input int bb, input real v);
    int i;
    i = seg(bb, v);
    if (i < 0) return ft[bb * NMAX];
    if (i >= nv[bb] - 1) return ft[bb * NMAX + nv[bb] - 1];
    return ft[bb * NMAX + i] + k_tab(bb, v) * (v - vt[bb * NMAX + i]);
  endfunction

  // The vctrl segment in force, unpacked at t_a: vctrl(t_a + x) = wp + wq*(xa + x)
  //   + wa2*E2a*exp(wl2*x) + wa3*E3a*exp(wl3*x), with xa = t_a - t0 and E2a, E3a the
  // exponentials at t_a (so each evaluation below takes two exponentials).
  real wp, wq, wa2, wl2, wa3, wl3, xa, e2a, e3a;
  real ph_x, v_x;  // phase_at's results: phi and vctrl at t

  // integral of a*exp(l*s) for s from 0 to x, given g = exp(l*x)
  function real eint(input real a, l, x, g);
    if (a == 0.0) return 0.0;
    if (l * x > -1e-5 && l * x < 1e-5) return a * x * (1.0 + 0.5 * l * x);
    return a * (g - 1.0) / l;
  endfunction

  function void phase_at(input real t);
    real x, g2, g3, vi;
    x = t - t_a;
    if (!run || x <= 0.0) begin
      ph_x = phi;
      v_x = v_a;
    end else begin
      g2 = $exp(wl2 * x);
      g3 = $exp(wl3 * x);
      vi = wp * x + wq * (xa * x + 0.5 * x * x) + eint(wa2 * e2a, wl2, x, g2) + eint(wa3 * e3a, wl3, x, g3);
      ph_x = phi + f_a * x + k_a * (vi - v_a * x);
      v_x = wp + wq * (xa + x) + wa2 * e2a * g2 + wa3 * e3a * g3;
    end
  endfunction

  // a new vctrl segment
  real wt0;
  task unpack();
    wt0 = $bitstoreal(w.t0);
    wp  = $bitstoreal(w.p);
    wq  = $bitstoreal(w.q);
    wa2 = $bitstoreal(w.a2);
    wl2 = $bitstoreal(w.l2);
    wa3 = $bitstoreal(w.a3);
    wl3 = $bitstoreal(w.l3);
  endtask

  // take the segment at t_a
  task linearise();
    xa  = t_a - wt0;
    e2a = $exp(wl2 * xa);
    e3a = $exp(wl3 * xa);
    v_a = wp + wq * xa + wa2 * e2a + wa3 * e3a;
    if (!run || (^b) === 1'bx) begin
      f_a = 0.0;
      k_a = 0.0;
    end else begin
      f_a = f_tab(b, v_a);
      k_a = k_tab(b, v_a);
      if (v_a < v_lo || v_a > v_hi) begin
        table_errors = table_errors + 1;
        if (table_errors <= 5)
          $warning("vco_model: vctrl %.3f V outside the table's %.2f..%.2f V (t = %.4g s)",
                   v_a, v_lo, v_hi, $realtime);
      end
    end
    freq = f_a;
  endtask

  // bring phi to now under the segment since t_a
  task advance();
    phase_at($realtime);
    phi = ph_x;
    t_a = $realtime;
  endtask

  // when does phi reach goal? (Newton; 1e-5 cycles is 3 fs at 3.5 GHz)
  task plan();
    real t, e, fd;
    gen = gen + 1;
    if (forcing) begin
      hg <= #(t_force - $realtime) gen;
    end else if (run && f_a > 0.0 && goal != goal_done) begin
      if (goal <= phi) hg <= #0 gen;  // a goal already passed: its edge now
      else begin
        t = t_a + (goal - phi) / f_a;
        for (int it = 0; it < 40; it++) begin
          phase_at(t);
          e = ph_x - goal;
          if (e < 1e-5 && e > -1e-5) break;
          fd = f_a + k_a * (v_x - v_a);
          if (fd < 0.05 * f_a) fd = 0.05 * f_a;
          t = t - e / fd;
          if (t < t_a) t = t_a;
        end
        hg <= #(t - $realtime) gen;
      end
    end
  endtask

  always @(vctrl, band, bias_ok, goal, loaded) begin
    if (loaded) begin
      advance();
      if (w !== vctrl) begin
        w = vctrl;
        unpack();
      end
      run = bias_ok;
      b = band;
      linearise();
      plan();
    end
  end

  // an unknown band while the ring runs (a picosecond's grace for zero-time ordering)
  always @(band, bias_ok)
    if (bias_ok && $isunknown(band)) begin
      #(1e-12);
      if (bias_ok && $isunknown(band)) begin
        band_errors = band_errors + 1;
        if (band_errors <= 5) $error("vco_model: band unknown while the ring runs (t = %.4g s)", $realtime);
      end
    end

  always @(hg)
    if (hg == gen) begin
      advance();
      phi = goal;       // the edge: the phase is the goal (absorbs the femtosecond rounding)
      goal_done = goal;
      forcing = 0;
      linearise();
      hit = ~hit;
    end

  // Preset for benches started at a given state (run_step): the next hit comes at t_first,
  // whatever the phase, and the phase is the divider's goal there.
  task preset_first_hit(input real t_first);
    forcing = 1;
    t_force = t_first;
    plan();
  endtask

  function automatic real phase_now();
    phase_at($realtime);
    return ph_x;
  endfunction

endmodule
