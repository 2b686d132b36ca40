# Attempts: the model against run B's ten cycles

Figure: `loop.replay_err_periods` (and `loop.replay_err_ps`), bench `loop` (signoff/varsyn.toml),
bar 1 oscillator period at tt, ss and ff. The model (model/varsyn_replay.sv, model/sim.py
run_replay) starts 0.3 ns before run B's first compared REF edge with run B's filter node voltages,
REF's edges and the first DIV edge as run B had them, and counts each divider cycle as run B's
MASH asked. From there its own ring (the model stage's fitted table at the corner), divider, PFD,
pump and filter run. The figure is the largest difference between the model's and the
transistors' phase error over the compared periods.

The bar follows from the loop's lock criterion. A DIV edge must stay within t_off +- 3 oscillator
periods and the MASH alone spans +-2, so a model that is to judge lock as the transistors do must
track their phase error within the one period left. A table 1 % fast gives 2 periods over ten
cycles (tests/model/replay_test.py), so the bar asks the table to hold the ring within about
0.5 % at the channel, which is also the accuracy that run B's preset needs.

The figure can't be held by a project `[[goal]]`: signoff's goals bound only the figures that its
checks report (`spec.ROW`, the worst over the corners), never a bench's printed figure. A toy
configuration in a scratch folder with a command bench printing `replay_err_periods = 0.5` and a
goal on `toy.replay_err_periods` ended `ERROR goals ... this run measured no figure
toy.replay_err_periods; it has spec.toy_row` (signoff 1.6c). A `[[spec]]` row in
signoff/review.toml would hold it at each corner, but only with the loop bench in that
configuration as well.

1. The model stage's table as it was (the bank's shape at 1.65 V measured in bands 0, 8, 16, 24
   and 31, a monotone cubic between them). Run B of `VARSYN_JOBS=2 signoff sim
   signoff/varsyn.toml loop --corner tt` (commit e6b2780, 08:22 to 08:56 UTC; band 7, code 1),
   replayed afterwards from that run's folder by this bench's functions, with the pump's loop
   gain and balance given by hand (cp_slope 54.6 uA at code 1, cp_balance 1.634 ns) since that
   model stage did not measure them: 1013 ps, 3.54 oscillator periods, growing by about 100 ps a
   period. Cause: the whole IP's ring ran 1.81 % above the table at VCTRL 1.8188 V (3.55973 GHz
   against 3.49629 GHz), while the oscillator bench's own circuit at band 7 and 1.8184 V ran at
   3.56230 GHz (a scratch power-up of benches/vco.py's bench_lines, 40 ns, tt). With the IP's
   whole divider chain on the ring (P and E at modulus 27) it ran at 3.56258 GHz, and with the
   pump on ib_cp as well at 3.56208 GHz. So the IP and the oscillator bench agree within 0.07 %,
   and the table's cubic between bands 0 and 8 missed band 7, just below the b3 carry, by 1.9 %.
   With band 7 of the table scaled to the IP's frequency the same replay gave 57 ps (0.20
   periods).

2. The bank's shape measured each side of the b3 and b4 carries as well (bands 7, 15 and 23 at
   1.65 V, model/measure.py). `VARSYN_JOBS=2 signoff sim signoff/varsyn.toml loop --corner tt`
   (commit 4d1cc3e, 08:58 to 09:30 UTC; band 7, code 1): the IP 0.04 % below the table at VCTRL
   1.7047 V, so run B needed no second measuring run, and replay_err_ps 5.0, replay_err_periods
   0.018 (period 4). Met at tt. At the same band and VCTRL the oscillator bench's circuit ran at
   3.49769 GHz, and at 3.49737 GHz with the divider chain and the pump on its bias
   (`VARSYN_JOBS=1 python3 scripts/ring_loads.py build/signoff/varsyn.sim.loop/spec/loop/tt 7
   1.7047 bench divider_pump`, commit 8f71881, 10:09 to 10:18 UTC), against the IP's 3.49488 GHz.

   ss, the same code, `VARSYN_JOBS=1 signoff sim signoff/varsyn.toml loop --corner ss --out
   build/signoff/h5_loop_ss` (commit e4be0e8, 09:15 to 10:08 UTC; band 0, code 4): the IP 0.06 %
   below the table at VCTRL 1.5384 V, no second measuring run, and replay_err_ps 60.3,
   replay_err_periods 0.211 (period 9). The difference grows through the ten periods because the
   model's pump is weaker than the transistors' at code 4 (run B's slope 46.46 uA against the
   model's 37.74 uA), not from the ring. Met at ss.

   ff, the same code, `VARSYN_JOBS=1 signoff sim signoff/varsyn.toml loop --corner ff --out
   build/signoff/h5_loop_ff` (commit e4be0e8, 09:30 to 10:30 UTC; band 12, code 1): the IP
   0.83 % above the table at VCTRL 1.8096 V (band 12 lies between the measured bands 8 and 15,
   across the b2 carry from 11 to 12), a second measuring run, and replay_err_ps 469.4,
   replay_err_periods 1.641 (period 9), the model's DIV edges later by 50 to 60 ps a period.
   Missed at ff.

3. The bank's shape measured each side of every carry of b2 and above as well (bands 3, 4, 11, 12,
   19, 20, 27 and 28 added at 1.65 V, 24 ring points in all, model/measure.py). Not run in the
   loop bench. The model stage's ring measurement alone, at each corner from the folders of the
   runs above (dev script calling model/measure.py ring and model/fit.py, one worker, 10:31 to
   10:48 UTC), then the replay of each run's run B by this bench's functions on the new table:
   tt 5.0 ps (0.018 periods), ss 60.3 ps (0.211 periods), ff 42.0 ps (0.147 periods). At ff
   band 12 was measured at 3.43607 GHz at 1.65 V where the cubic from band 8 to 15 had given
   3.40787 GHz. The fit stays monotone at the three corners, and its check point (band 8 at
   2.3 V) is unchanged. The ring measurement's transients took 246 s (tt), 507 s (ss) and 330 s
   (ff) of CPU for the 24 points on a loaded machine, about a third more than for 16 points.
