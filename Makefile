# Varsyn: fractional-N clock synthesizer IP on IHP SG13G2.
#   make        the main job: the whole transistor loop locking at typical on the default channel
#               (27 + 31/32, 3.492 GHz), with its lock-transient plot
#   make test   CI's check: the RTL tests and the model's self-check, then `signoff run` on each configuration in signoff/
#   make vco    the oscillator bench at typical, with the tuning-curve plot
#   make crossings  each block's shortest bench at the corner crossings (sweeps/crossings.toml),
#               outside CI; writes docs/crossings.md
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := signoff/varsyn.toml signoff/review.toml

.PHONY: all loop vco test rtl-test model-check step-test signoff-run plots crossings clean

all: loop

loop:
	signoff sim signoff/varsyn.toml loop --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/varsyn.sim.loop/spec/loop/tt docs/img/lock.png

vco:
	signoff sim signoff/varsyn.toml vco --corner tt
	$(PYTHON) scripts/plot_tuning.py build/signoff/varsyn.sim.vco/spec/vco/tt/tuning.csv docs/img/tuning.png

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

# Both configurations run at once, sharing the machine's cores as bench slots: the specification's
# configuration, with the loop and its fault reruns, takes about 3/8 of the cores in slots, the
# review's about 1/4. A review bench starts two ngspice runs at a time (VARSYN_JOBS); a bench of the
# specification's configuration up to half the cores, because its fault reruns the oscillator bench
# corner after corner at the end, when the review's benches are done and the cores are free. Each log
# is kept in build/ and printed whole, then the pending list, the verdicts, and last the core-minute
# sum (CI's cost as the plan counts it).
NCPU := $(shell nproc)
SLOTS_varsyn := $(shell n=$$(( $(NCPU) * 3 / 8 )); [ $$n -ge 1 ] && echo $$n || echo 1)
SLOTS_review := $(shell n=$$(( $(NCPU) / 4 )); [ $$n -ge 1 ] && echo $$n || echo 1)
JOBS_varsyn := $(shell n=$$(( $(NCPU) / 2 )); [ $$n -ge 2 ] && echo $$n || echo 2)
JOBS_review := 2
test: rtl-test model-check step-test
	@mkdir -p build
	@pids=""; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  VARSYN_JOBS=$$( [ $$n = varsyn ] && echo $(JOBS_varsyn) || echo $(JOBS_review) ) signoff run -j $$( [ $$n = varsyn ] && echo $(SLOTS_varsyn) || echo $(SLOTS_review) ) $$c > build/$$n.signoff.log 2>&1 & pids="$$pids $$!"; done; \
	  st=0; for p in $$pids; do wait $$p || st=1; done; \
	  for c in $(CONFIGS); do n=$$(basename $$c .toml); cat build/$$n.signoff.log; echo; done; \
	  echo "== signoff/pending (not met yet; printed by CI) =="; cat signoff/pending; echo; \
	  for c in $(CONFIGS); do n=$$(basename $$c .toml); tail -n 1 build/$$n.signoff.log; done; \
	  echo; echo "== CI's cost (every bench's cpu_minutes, over benches, corners and faults) =="; \
	  $(PYTHON) scripts/cost_sum.py build/signoff; \
	  exit $$st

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
