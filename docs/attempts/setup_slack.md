# Attempts: setup slack of the routed logic

The row is `setup_slack` (`flow.setup_slack_ns` ≥ 0, worst of the slow and fast Liberty corners
with the 5 % derate). It is judged by the `flow` bench on the database that `make flow` builds
(`flow/`, the kit's stock OpenROAD flow). Hold slack and the route's violations are met.

Every path meets but one group. That group runs from the DIVL-domain flops `u_mash.act` and
`run_d1` (the MASH's `run`) through `sel = run & act` to the P and E ports. `sel` is one NAND2
that drives the seven output multiplexers, with a 0.22 ns edge. Each multiplexer adds 0.30 ns
and the port buffer follows. At the slow corner the path arrives 1.32 ns after DIVL's rise at
its pin, against the 1.29 ns that P and E are given. That budget is the update window of
`docs/interfaces.md` (2.9 oscillator periods at 1.875 GHz, 1.547 ns) less the program
converter's 0.255 ns, from a scratch deck of `div23cml` at ss. Paths launched from the MASH's
own P/E register meet, with 0.02 to 0.07 ns to spare.

The builds were made in the work tree on 2026-12-22 between 06:00 and 06:48 UTC, each
`make flow` then `signoff sim signoff/varsyn.toml flow`. The stock flow with the constraints gave
−0.647 ns: the clock-tree builder had put two buffers ahead of the MASH's clock gate. The next
three builds gave −0.164, −0.107 and −0.084 ns. Over them these changes were made, and the record
kept does not tie each one to a build:

1. `flow/post_cts.tcl` wires the MASH's clock gate straight to the DIVL pin. The tree's own
   timing repair is skipped and run after that step.
2. Early clock branches for the P/E register and for `act`, `run_d1` and `mash_n`. The MASH's
   5.5 ns loop keeps 0.45 ns of slack.
3. Smaller tree buffers (`sg13g2_buf_4`), for a lighter load on the gate. An upsized multiplexer
   was also tried, and the slack was slightly worse with it.

The committed flow is the last build, −0.084 ns at the slow corner (06:49 UTC).

The flow cannot remove the select's gate and the multiplexer from this path, so the fourth
attempt is in the RTL. The select comes from a flop of its own, `mash_select` in `varsyn_ctrl`,
clocked by the raw DIVL, and `mash111` takes it through its `select` input
(`SELECT_INPUT = 1`). Traced edge by edge over the rise and fall of `run`, the value
`run_s & run_d1` clocked on the raw DIVL equals `run & act`. It also falls on the same edge as
`run`, so N_int is still selected at once when the loop opens (DR12). The MASH's other users (its
own bench, the model's step and the co-simulation wrapper of the loop bench) keep the select
inside (`SELECT_INPUT = 0`). `make rtl-test` passed 48 of 48, the logic bench 42 cases with
0 failures and 0 unknown outputs, and the model's check and step tests 0 failures. `make flow` in a
worktree of commit 721a9af with this change (07:42 to 07:53 UTC), then `python3 benches/flow.py`
there gave setup slack +0.140 ns at slow and +0.666 ns at fast, hold +0.217 and +0.080 ns, and
0 violations, with 5,719 cells. The row is met.
