# Varsyn: fractional-N clock synthesizer IP on IHP SG13G2.
#   make        the main job: the whole transistor loop locking at typical on the default channel
#               (27 + 31/32, 3.492 GHz), with its lock-transient plot
#   make test   CI's check: the RTL tests and the model's self-check, then `signoff run` on each configuration in signoff/
#   make vco    the oscillator bench at typical, with the tuning-curve plot
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := signoff/varsyn.toml signoff/review.toml

.PHONY: all loop vco test rtl-test model-check step-test signoff-run plots clean

all: loop

loop:
	signoff sim signoff/varsyn.toml loop --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/varsyn.sim.loop/spec/loop/tt docs/img/lock.png

vco:
	signoff sim signoff/varsyn.toml vco --corner tt
	$(PYTHON) scripts/plot_tuning.py build/signoff/varsyn.sim.vco/spec/vco/tt/tuning.csv docs/img/tuning.png

rtl-test:
	sh tests/rtl/run_mash111.sh

# The real-number model with the plan's files: a closed-loop step against its independent rebuild,
# and a cold start with the logic (a few seconds of one core).
model-check:
	$(PYTHON) tests/model/check_model.py build/model_check

# The loop bench's model comparison (step_err_pct) catches a model whose pump current or oscillator
# gain is off by a factor of 2 (four Icarus runs with the plan's files, a few seconds of one core).
step-test:
	$(PYTHON) tests/model/step_compare_test.py build/step_compare_test

# The configurations run one after the other, the specification's first (its loop bench holds
# six ngspice runs of half an hour at once); each log is kept in build/ and printed whole, then
# the pending list; the last lines are the verdicts.
test: rtl-test model-check step-test
	@mkdir -p build
	@st=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  signoff run -j 6 $$c > build/$$n.signoff.log 2>&1; r=$$?; [ "$$r" = 0 ] || st=$$r; \
	  cat build/$$n.signoff.log; echo; done; \
	  echo "== signoff/pending (not met yet; printed by CI) =="; cat signoff/pending; echo; \
	  for c in $(CONFIGS); do n=$$(basename $$c .toml); tail -n 1 build/$$n.signoff.log; done; \
	  echo; echo "== CI's cost (every bench's cpu_minutes, over benches, corners and faults) =="; \
	  $(PYTHON) scripts/cost_sum.py build/signoff; \
	  exit $$st

clean:
	rm -rf build
