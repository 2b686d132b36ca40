# Varsyn: fractional-N clock synthesizer IP on IHP SG13G2.
#   make        the main job: the whole transistor loop locking at typical on the default channel
#               (27 + 31/32, 3.492 GHz), with its lock-transient plot
#   make test   CI's check: the layout, the RTL tests and the model's self-check, then `signoff run` on each configuration in signoff/
#   make vco    the oscillator bench at typical, with the tuning-curve plot
#   make rates  each bench's ngspice rate under CI's load, into benches/rates.csv (BENCH=name for one)
#   make layout  the drawn PFD and pump (build/gds/pfd.gds, build/gds/cp.gds) from layout/pfdcp.py
#   make crossings  each block's shortest bench at the corner crossings (sweeps/crossings.toml),
#               outside CI; writes docs/crossings.md
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := signoff/varsyn.toml signoff/review.toml signoff/pfdcp.toml

# one lock file a core, shared by every bench that any configuration starts
NCPU := $(shell nproc)
export VARSYN_SLOTS := $(CURDIR)/build/slots
export VARSYN_CORES := $(NCPU)

.PHONY: all loop vco layout started test rtl-test model-check step-test signoff-run plots crossings rates python-deps plot-deps clean

all: loop

# Each command installs the Python packages it uses before its first bench, so a fresh machine
# never runs a long bench only to fail in its plot.
python-deps:
	@$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install -q numpy

plot-deps: python-deps
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib

loop: plot-deps layout flow
	signoff sim signoff/varsyn.toml loop --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/varsyn.sim.loop/spec/loop/tt docs/img/lock.png

vco: plot-deps layout
	signoff sim signoff/varsyn.toml vco --corner tt
	$(PYTHON) scripts/plot_tuning.py build/signoff/varsyn.sim.vco/spec/vco/tt/tuning.csv docs/img/tuning.png

# the kit's PCells need its KLayout path; the Python interpreter is the one with the klayout module
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $${PYTHON_EXE:-$(PYTHON)} layout/pfdcp.py

# The logic through the kit's stock OpenROAD flow into build/flow, a build step before signoff run
# (the flow bench signs off what it built, and the loop bench takes the routed logic's power)
.PHONY: flow
flow:
	sh flow/flow.sh

rtl-test:
	sh tests/rtl/run_mash111.sh
	sh tests/rtl/run_logic_unit.sh

# The real-number model with the plan's files: a closed-loop step against its independent rebuild,
# and a cold start with the logic (a few seconds of one core).
model-check:
	$(PYTHON) tests/model/check_model.py build/model_check

# The loop bench's model comparison (step_err_pct) catches a model whose pump current or oscillator
# gain is off by a factor of 2 (four Icarus runs with the plan's files, a few seconds of one core),
# and the pump table trims a ring 25 % above typical gain back inside the bandwidth rows.
step-test:
	$(PYTHON) tests/model/step_compare_test.py build/step_compare_test
	$(PYTHON) tests/model/gain_trim_test.py build/gain_trim_test
	$(PYTHON) tests/model/replay_test.py build/replay_test

# The three configurations run at once, and the two models configurations start every bench run
# at once (RUNS). The flow builds beside the review's and the drawn block's runs, and the
# specification's configuration, whose flow and loop benches read what it built, starts once it
# has ended. Every ngspice run then waits for one of the NCPU core slots, queued by the
# bench's VARSYN_PRIORITY (the loop bench first, as its chain of runs is the longest), so together
# they never start more ngspice processes than there are cores. JOBS is the ngspice runs a bench
# keeps going; the specification's benches take twice as many. Each log is kept in build/ and
# printed whole, then the pending list, the verdicts, and last the counts and CI's cost.
JOBS := $(shell [ $(NCPU) -ge 4 ] && echo 2 || echo 1)
SLOTS := $(shell n=$$(( $(NCPU) / (2 * $(JOBS)) )); [ $$n -ge 1 ] && echo $$n || echo 1)
RUNS := 32
started:
	@echo "make test: started $$(date -u '+%Y-%m-%d %H:%M:%S') UTC"; mkdir -p build; date +%s > build/test.start

test: started python-deps layout rtl-test model-check step-test
	@mkdir -p build $(VARSYN_SLOTS); rm -f build/flow.status
	@( $(MAKE) --no-print-directory flow > build/flow.make.log 2>&1; echo $$? > build/flow.status ) & \
	  pids="$$!"; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( if [ $$n = varsyn ]; then while [ ! -f build/flow.status ]; do sleep 2; done; fi; \
	    VARSYN_JOBS=$$( [ $$n = varsyn ] && echo $$(( 2 * $(JOBS) )) || echo $(JOBS) ) signoff run -j $$( [ $$n = pfdcp ] && echo $(SLOTS) || echo $(RUNS) ) $$c > build/$$n.signoff.log 2>&1 ) & \
	  pids="$$pids $$!"; done; \
	  st=0; for p in $$pids; do wait $$p || st=1; done; \
	  echo "== make flow =="; cat build/flow.make.log; [ "$$(cat build/flow.status)" = 0 ] || { echo "make flow failed"; st=1; }; echo; \
	  for c in $(CONFIGS); do n=$$(basename $$c .toml); cat build/$$n.signoff.log; echo; done; \
	  echo "== signoff/pending (not met yet; printed by CI) =="; cat signoff/pending; echo; \
	  for c in $(CONFIGS); do n=$$(basename $$c .toml); tail -n 1 build/$$n.signoff.log; done; \
	  echo; echo "== CI's counts and cost (every bench, corner and fault; minutes at each bench's recorded rate) =="; \
	  $(PYTHON) scripts/cost_sum.py build/signoff || st=1; \
	  echo "make test: ended $$(date -u '+%Y-%m-%d %H:%M:%S') UTC, $$(( ($$(date +%s) - $$(cat build/test.start)) / 60 )) minutes"; \
	  exit $$st

# Each bench's ngspice rate under CI's load (benches/rates.csv): two copies of its heaviest deck
# pinned to two cores. BENCH names some benches (default every ngspice bench); a bench with no run
# under build/signoff is run at its rate corner first.
rates: python-deps
	$(PYTHON) scripts/rates.py --simulate $(BENCH)

# Outside CI: each block's shortest bench at the crossings that the specification's corners never
# pair (sweeps/crossings.toml); the results, the commit and the run's times go to docs/crossings.md.
CROSSING_JOBS ?= 4
crossings:
	@mkdir -p build
	@t0=$$(date -u '+%Y-%m-%d %H:%M'); \
	  signoff run -j $(CROSSING_JOBS) sweeps/crossings.toml > build/crossings.signoff.log 2>&1; st=$$?; \
	  cat build/crossings.signoff.log; \
	  echo "\`signoff run -j $(CROSSING_JOBS) sweeps/crossings.toml\` on commit $$(git rev-parse --short HEAD), $$t0 to $$(date -u '+%H:%M') UTC: $$(tail -n 1 build/crossings.signoff.log)" \
	    > build/signoff/crossings/run.txt; \
	  $(PYTHON) scripts/crossings_md.py docs/crossings.md build/signoff/crossings --notes sweeps/crossings_notes.md; \
	  exit $$st

clean:
	rm -rf build
