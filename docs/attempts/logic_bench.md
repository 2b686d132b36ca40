# Attempts: the logic bench around the model

Row: `varsyn:spec:logic_bench` (failures of the logic's self-checking bench, at most 0). Bench:
`logic` (signoff/varsyn.toml, command, no corners): the RTL around the real-number model with the
plan's parameter files. Each attempt names its run.

1. The logic (commit 177cddb) with the real-number model (commit 8b811cd).
   `VARSYN_JOBS=1 signoff sim signoff/varsyn.toml logic`, 2026-12-20 14:32 UTC: failures = 1,
   unknown_outputs = 0; 21 of 22 cases met with no assertion of the model; missed:
   `lock_timeout` (suite `timeout`), "the simulation stopped advancing: killed after 120 s".
   Cause, in the model: with the loop closed on a ring six bands too fast, the filter drives the
   pump node below the pump's compliance (1.0 V) into its roll-off, where `cp_model`'s current
   depends on `v_out`; `cp_model` (`always @(... v_out ...)`) and `lf_model`
   (`always @(i_in ...)`, which republishes `v_in`) then wake each other at one instant without
   end: more than 1000 evaluations of the pump's current at t = 28.375 us with the pump node at
   0.927 V (a monitor on `u_cp.i_out` in a scratch copy, same run). The logic's side of the case
   (time-out flagged, a new search, lock on the right band) passes around the ideal stand-in
   (`sh tests/rtl/run_logic_unit.sh`, suite `timeout`). The fix belongs to the model: no re-entry of
   the pump and the filter at one instant (take the compliance factors at the PFD's and the
   filter's own events only, or wake the filter only on a change of the pump's current).


2. The filter model no longer recomputes its state at the instant of its last event (the closed
   form at zero elapsed time moved the pump node by rounding and woke the pump's roll-off, which
   fed back at the same instant). `VARSYN_JOBS=2 signoff sim signoff/varsyn.toml logic`,
   2026-12-20 15:07 UTC: failures = 0, unknown_outputs = 0, all 22 cases met (`lock_timeout`
   included), cpu_minutes = 0.574. Row met.

3. The lock detector counts 1024 REF periods from the last slip, a slip while locked keeps the
   loop closed (RELOCK), two time-outs or four losses on one word end in FAIL, and `gate` is
   added. The bench gains the cases that settle 0.2, 0.7 and 1 % above and 0.7 % below the
   channel, a band that reaches the channel at VDD/2 but not at the window's end, the end bands
   at 1.055 and 1.07 of the channel (and 0.945 and 0.93 at the top) with the default reach word
   and with 6 and 10 written through CTRL, a one-cycle slip while locked, four losses on one
   word, and the CLKOUT gate through a cold start, a slip and a relock (42 cases in 22 runs, the
   reset test's four cases each in its own run). `VARSYN_JOBS=1 signoff sim signoff/varsyn.toml
   logic` on commit c8d9b5c, 2026-12-21 09:14 to 09:18 UTC: failures = 0, unknown_outputs = 0,
   cpu_minutes = 3.167. Row met. The fault `fault-search-sign` applied to
   a copy of commit 647d946 with `patch -p1` (same RTL and bench cases): failures = 33,
   unknown_outputs = 0 (the mid-lock reset case cannot reach lock and counts as a miss).
