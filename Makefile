# centerstrobe
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
export PATH := $(CURDIR)/.venv/bin:$(PATH)
export MPLBACKEND := Agg

# one BLAS thread a process, since signoff runs the benches side by side
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1
CORNER ?= typical
RUNS := build/signoff

.PHONY: loop test pytest signoff setup vco divider startup loop-full plots clean

# locked loop at one corner, with its lock-transient plot
loop: setup
	signoff sim signoff/pll.toml loop --corner $(CORNER)
	mkdir -p build/plots
	cp $(RUNS)/pll.sim.loop/spec/loop/$(CORNER)/lock_transient.png build/plots/lock_transient_$(CORNER).png
	@echo "plot: build/plots/lock_transient_$(CORNER).png"

# unit tests, then sign-off of every configuration
test: pytest signoff

pytest: setup
	python3 -m pytest -q tests

signoff: setup
	mkdir -p build
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	done

setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# single benches at one corner
vco divider startup: setup
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# whole closed loop on transistors, about an hour
loop-full: setup
	mkdir -p build
	/usr/bin/time -f "loop-full: %e s wall, %U s user" signoff sim signoff/pll.toml loop_full --corner typical 2>&1 | tee build/loop_full.log

# committed plots, refreshed from the last runs
plots:
	cp $(RUNS)/pll.sim.loop/spec/loop/typical/lock_transient.png doc/plots/lock_transient.png
	cp $(RUNS)/pll.sim.vco/spec/vco/typical/tuning_curves.png doc/plots/tuning_curves.png

clean:
	rm -rf build .venv
