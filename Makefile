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

# the kit's PCells draw under the EDA Python, which has the klayout module
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: loop test pytest signoff gds pex layout-plot setup tools vco divider startup ripple refspur model margin logic flow flow-plot pump pump-fast loop-full loop-full-plot crossings tables plots clean

# locked loop at one corner, with its lock-transient plot
# The bench's progress goes to its command.log, so that log is shown as it grows.
loop: setup pex
	@log=$(RUNS)/pll.sim.loop/spec/loop/$(CORNER)/command.log; rm -f $$log; \
	echo "loop: progress in $$log"; \
	tail -n +1 -F $$log 2>/dev/null & watcher=$$!; \
	status=0; signoff sim signoff/pll.toml loop --corner $(CORNER) || status=$$?; \
	sleep 1; kill $$watcher; exit $$status
	mkdir -p build/plots
	cp $(RUNS)/pll.sim.loop/spec/loop/$(CORNER)/lock_transient.png build/plots/lock_transient_$(CORNER).png
	@echo "plot: build/plots/lock_transient_$(CORNER).png"

# unit tests, then sign-off of every configuration
test: pytest signoff

pytest: setup
	python3 -m pytest -q tests

signoff: setup pex
	mkdir -p build
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	done

setup: .venv/ready tools

# capbank's layout from the kit's PCells
gds: build/gds/capbank.gds

build/gds/capbank.gds: layout/capbank.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/capbank.py

# its extraction with each switch's fingers merged into one instance, as the kit's models expect
pex: build/pex/capbank.spice

build/pex/capbank.spice: build/gds/capbank.gds layout/extract.tcl layout/merge_fingers.py circuits/capbank.sp
	rm -rf build/pex
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl > build/pex.log 2>&1 || { cat build/pex.log; exit 1; }
	grep -q "exttospice finished" build/pex.log || { cat build/pex.log; exit 1; }
	python3 layout/merge_fingers.py build/pex/capbank_fingers.spice build/pex/capbank.spice

# layout plot from the GDS
layout-plot: gds
	$(PYTHON_EXE) layout/plot.py

# install Icarus for the logic bench, and time for the benches' CPU figures, where they are missing
tools:
	@command -v iverilog >/dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }
	@[ -x /usr/bin/time ] || { apt-get update -qq && apt-get install -y -qq time; }

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# single benches at one corner
vco divider startup ripple refspur model margin logic: setup pex
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# pll_ctrl through the stock flow, with the kit's DRC and the timing at slow and fast
flow: setup
	signoff sim signoff/pll.toml flow

# picture of the routed pll_ctrl from the last flow run
flow-plot:
	klayout -zz -r flow/plot.py -rd gds=build/flow/results/ihp-sg13g2/pll_ctrl/base/6_final.gds \
	  -rd layers=$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp -rd png=doc/plots/pll_ctrl_layout.png

# pump bench: 20 mismatch samples at slow, and the dead-zone sweep at fast without mismatch
pump: setup pex
	signoff sim signoff/pll.toml pump --corner slow --samples 20

pump-fast: setup pex
	signoff sim signoff/pll.toml pump --corner fast --samples 0

# whole closed loop on transistors, about 100 CPU minutes
loop-full: setup pex
	mkdir -p build
	/usr/bin/time -f "loop-full: %e s wall, %U s user" signoff sim signoff/pll.toml loop_full --corner typical 2>&1 | tee build/loop_full.log

# overlap of the macromodel's and the transistors' settling, from the last make loop-full
loop-full-plot: setup
	python3 benches/loop_full.py --replot $(RUNS)/pll.sim.loop_full/spec/loop_full/typical 1.2 doc/plots/settling_overlap.png

# shortest benches at the crossings of the specification's ranges, recorded in doc/crossings.rst
crossings: setup pex
	python3 benches/crossings.py

# results tables from the last whole sign-off run
tables: setup
	python3 doc/tables.py --readme README.md

# committed plots, refreshed from the last whole sign-off run
plots:
	cp $(RUNS)/pll/spec/loop/typical/lock_transient.png doc/plots/lock_transient.png
	cp $(RUNS)/pll/spec/vco/typical/tuning_curves.png doc/plots/tuning_curves.png
	cp $(RUNS)/pll/spec/model/typical/phase_noise.png doc/plots/phase_noise.png

clean:
	rm -rf build .venv
