// lf_model: Varsyn's third-order loop filter and its hold buffer (blocks/lf.sp).
//
//      in ──┬── R1 ── C1 ── vss           states: x1 (C1), x2 (in, C2), x3 (vctrl, C3)
//           ├── C2 ── vss
//           └── R3 ──┬── vctrl
//                    └── C3 ── vss
//
//   C1 dx1/dt = (x2 - x1)/R1
//   C2 dx2/dt = I - (x2 - x1)/R1 - (x2 - x3)/R3
//   C3 dx3/dt = (x2 - x3)/R3
//
// The pump current I is constant between events, so the state is integrated exactly: with
// Ctot = C1 + C2 + C3,
//   x(tau) = w + beta0*[1 1 1] + (I/Ctot)*tau*[1 1 1] + sum_k beta_k * e_k * exp(lambda_k*tau)
// where lambda_2,3 are the roots of  lambda^2 + b*lambda + c = 0,
//   b = 1/(R1 C1) + 1/(R1 C2) + 1/(R3 C2) + 1/(R3 C3),   c = Ctot / (R1 R3 C1 C2 C3),
// e_k = [1/(1 + lambda_k R1 C1), 1, 1/(1 + lambda_k R3 C3)] their modes, w the particular part
//   w2 = I (R1 C1^2 + R3 C3^2) / Ctot^2,  w1 = w2 - I R1 C1/Ctot,  w3 = w2 - I R3 C3/Ctot,
// and beta the C-weighted projections of x - w on [1 1 1] and e_k (the modes are orthogonal in
// the capacitance's inner product, since the network is passive and reciprocal).
//
// Hold (hold high): the buffer drives each of C1, C2, C3 through its pass gate to vdd/2 and the
// pump's current goes into the buffer:  x_i(tau) = vdd/2 + (x_i - vdd/2) * exp(-tau / tau_h),
// tau_h = r_hold * Ctot.
//
// Outputs: vctrl as its closed form until the next event (varsyn_model_pkg::wave_t) and the pump
// node's voltage at the last event (for the pump's compliance). Parameters: r1 c1 c2 r3 c3 (the
// corner's values, parasitics at each node included), r_hold, t_hold.
// Assertion: hold settles from a rail to 10 mV of vdd/2 within t_hold (tau_h * ln(vdd/2 / 10 mV)).

`timescale 1s / 1fs

module lf_model (
    input  real   i_in,    // pump current into `in` (A)
    input  logic  hold,    // hold buffer on: C1, C2, C3 to vdd/2
    input  real   vdd,     // supply (hold target vdd/2)
    output real   v_in,    // the pump node, at the last event
    output varsyn_model_pkg::wave_t vctrl
);
  import varsyn_model_pkg::*;

  real r1, c1, c2, r3, c3, ctot, r_hold, t_hold, tau_h;
  real lam[2:3], e1[2:3], e3[2:3], nrm[2:3];  // the two nonzero modes
  real x1, x2, x3, ts;                         // state at time ts
  real cur;                                     // pump current since ts
  bit  held;                                    // hold state since ts
  bit  loaded;

  initial begin
    real b, c, d;
    r1 = param("r1", 0.0, 1);
    c1 = param("c1", 0.0, 1);
    c2 = param("c2", 0.0, 1);
    r3 = param("r3", 0.0, 1);
    c3 = param("c3", 0.0, 1);
    r_hold = param("r_hold", 0.0, 1);
    t_hold = param("t_hold", 0.0, 1);
    if (r1 <= 0 || c1 <= 0 || c2 <= 0 || r3 <= 0 || c3 <= 0 || r_hold <= 0)
      $fatal(1, "lf_model: a filter value is not positive");
    ctot = c1 + c2 + c3;
    tau_h = r_hold * ctot;
    b = 1.0 / (r1 * c1) + 1.0 / (r1 * c2) + 1.0 / (r3 * c2) + 1.0 / (r3 * c3);
    c = ctot / (r1 * r3 * c1 * c2 * c3);
    d = $sqrt(b * b - 4.0 * c);  // real: a passive RC network has real poles
    lam[2] = (-b + d) / 2.0;
    lam[3] = (-b - d) / 2.0;
    for (int k = 2; k <= 3; k++) begin
      e1[k] = 1.0 / (1.0 + lam[k] * r1 * c1);
      e3[k] = 1.0 / (1.0 + lam[k] * r3 * c3);
      nrm[k] = c1 * e1[k] * e1[k] + c2 + c3 * e3[k] * e3[k];
    end
    if (tau_h * $ln(1.65 / 0.01) > t_hold)
      $error("lf_model: hold settles in %.3g s (tau %.3g s), over its bound t_hold = %.3g s",
             tau_h * $ln(1.65 / 0.01), tau_h, t_hold);
    x1 = 0.0; x2 = 0.0; x3 = 0.0; ts = 0.0; cur = 0.0; held = 0;
    loaded = 1;
  end

  // the particular part w and the projections beta of the state since ts (closed loop)
  real u, w1, w2, w3, b0, b2, b3;
  function void project();
    real d1, d2, d3;
    u  = cur / ctot;
    w2 = cur * (r1 * c1 * c1 + r3 * c3 * c3) / (ctot * ctot);
    w1 = w2 - cur * r1 * c1 / ctot;
    w3 = w2 - cur * r3 * c3 / ctot;
    d1 = x1 - w1; d2 = x2 - w2; d3 = x3 - w3;
    b0 = (c1 * d1 + c2 * d2 + c3 * d3) / ctot;
    b2 = (c1 * e1[2] * d1 + c2 * d2 + c3 * e3[2] * d3) / nrm[2];
    b3 = (c1 * e1[3] * d1 + c2 * d2 + c3 * e3[3] * d3) / nrm[3];
  endfunction

  // the state at ts + tau (y1, y2, y3)
  real y1, y2, y3;
  function void state_at(input real tau);
    real vh, k, k2, k3;
    if (held) begin
      vh = vdd / 2.0;
      k = $exp(-tau / tau_h);
      y1 = vh + (x1 - vh) * k;
      y2 = vh + (x2 - vh) * k;
      y3 = vh + (x3 - vh) * k;
    end else begin
      project();
      k2 = $exp(lam[2] * tau);
      k3 = $exp(lam[3] * tau);
      y1 = w1 + b0 + u * tau + b2 * e1[2] * k2 + b3 * e1[3] * k3;
      y2 = w2 + b0 + u * tau + b2 * k2 + b3 * k3;
      y3 = w3 + b0 + u * tau + b2 * e3[2] * k2 + b3 * e3[3] * k3;
    end
  endfunction

  // vctrl's closed form from ts on (node 3)
  function wave_t segment();
    real vh;
    if (held) begin
      vh = vdd / 2.0;
      return wave_make(ts, vh, 0.0, x3 - vh, -1.0 / tau_h, 0.0, 0.0);
    end
    project();
    return wave_make(ts, w3 + b0, u, b2 * e3[2], lam[2], b3 * e3[3], lam[3]);
  endfunction

  // bring the state to now under what held since ts, then take the new current and mode
  task event_now();
    state_at($realtime - ts);
    x1 = y1; x2 = y2; x3 = y3;
    ts = $realtime;
    cur = i_in;
    held = (hold === 1'b1);
    v_in = x2;
    vctrl = segment();
  endtask

  always @(i_in, hold, vdd, loaded) if (loaded) event_now();

  // The state of the filter, for benches: set all three capacitors (run_step's preset) ...
  task preset(input real v);
    x1 = v; x2 = v; x3 = v;
    ts = $realtime;
    event_now();
  endtask

  // ... move all three by dv at once (a disturbance, for benches) ...
  task kick(input real dv);
    state_at($realtime - ts);
    x1 = y1 + dv; x2 = y2 + dv; x3 = y3 + dv;
    ts = $realtime;
    event_now();
  endtask

  // ... and read the control voltage and C1's voltage now.
  function automatic real vctrl_now();
    return wave_v(vctrl, $realtime);
  endfunction

  function automatic real vc1_now();
    state_at($realtime - ts);
    return y1;
  endfunction

endmodule
