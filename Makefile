PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/nap_ring.toml
SIDE := $(filter-out $(MAIN),$(CONFIGS))
CORES ?= $(shell nproc)

.PHONY: all test unit layout signoff taps settled settled-check sweeps sample-trims logic flow nap_ctrl plots datasheet-plots review clean

# MAIN JOB
all:
	signoff sim signoff/nap_ring.toml trim --corner typical
	signoff sim signoff/nap_ring.toml current --corner typical

# TESTS AND SIGN-OFF
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# The short configurations run beside the long one, two runs at a time, and print after it.
signoff:
	@mkdir -p build
	@( for config in $(SIDE); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j 2 || exit 1; \
	done ) > build/signoff-side.log 2>&1 & side=$$!; \
	echo "== signoff run $(MAIN)"; \
	signoff run $(MAIN) -j $(CORES); main=$$?; \
	wait $$side; side_status=$$?; \
	cat build/signoff-side.log; \
	[ $$main -eq 0 ] && [ $$side_status -eq 0 ]
	@echo "== pending"; cat signoff/pending

# GENERATED FILES
taps: layout
	signoff extract signoff/nap_core.toml nap_core
	$(PYTHON) trim/make_taps.py --netlist build/extracted/nap_core.spice --fits build/taps/fits.json

# rewrites trim/settled.csv, after make taps or a change to the circuit
settled: layout
	signoff sim signoff/nap_ring.toml settled --corner typical,slow_cold,fast_hot -j 2 --out build/settled/nominal
	signoff sim signoff/nap_ring.toml settled --corner slow_cold --samples 40 -j 2 --out build/settled/samples
	$(PYTHON) trim/make_settled.py build/settled/nominal build/settled/samples

# the supply bench from the table and from the table offset, whose figures must agree
settled-check: layout
	signoff sim signoff/nap_ring.toml settled_check --corner typical --out build/settled/check

# LONG SWEEPS ON THE MODEL
sweeps: layout
	signoff extract signoff/nap_core.toml nap_core
	$(PYTHON) trim/make_taps.py --netlist build/extracted/nap_core.spice --fits build/taps/fits.json --out build/taps/taps.csv
	signoff sim signoff/nap_ring.toml spread --corner typical,slow_cold,fast_hot -j 2 --out build/sweeps/nominal
	signoff sim signoff/nap_ring.toml spread --corner typical,slow_cold --samples 40 -j 2 --out build/sweeps/spread
	$(PYTHON) doc/sweeps.py --fits build/taps/fits.json --nominal build/sweeps/nominal --spread build/sweeps/spread --out build/sweeps

# code and fine trim of the 40 mismatch samples at slow_cold, whose worst goes to doc/sweeps.md
sample-trims: layout
	signoff sim signoff/nap_ring.toml trim --corner slow_cold --samples 40 -j $(CORES) --out build/sample-trims

# ENABLE CONTROLLER
logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py

# rewrites spice/nap_ctrl.spice from a fresh routing of rtl/nap_ctrl.sv
nap_ctrl:
	rm -rf build/flow
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=$(CURDIR)/build/flow
	$(PYTHON) spice/make_nap_ctrl.py

# PLOTS
plots:
	signoff sim signoff/nap_ring.toml tuning --corner typical,slow_cold,fast_hot -j 3 --out build/plots
	$(PYTHON) doc/plots/tuning.py build/plots
	$(PYTHON_EXE) doc/plots/layout.py build/layout/nap_core.gds

# the datasheet's other curves, after make sweeps and make signoff
datasheet-plots:
	$(PYTHON) doc/plots/drift.py build/sweeps/temperature.csv
	$(PYTHON) doc/plots/startup.py build/signoff/nap_ring
	$(PYTHON) doc/plots/supply_response.py build/signoff/nap_ring
	$(PYTHON) doc/plots/rejection.py build/signoff/nap_ring

# LAYOUT
layout:
	rm -f build/layout/nap_core.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/nap_core.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s build/layout/nap_core.gds

# DESIGN REVIEW RUNS
review:
	signoff sim signoff/nap_ring.toml loop --corner slow_cold --at tap=0,7 --out build/review/loop
	signoff sim signoff/nap_ring.toml current --corner typical --out build/review/current
	signoff sim signoff/nap_ring.toml range --corner slow_cold,fast_hot --out build/review/range
	signoff sim signoff/nap_ring.toml op --corner typical --out build/review/op
	signoff sim signoff/nap_ring.toml cpu --corner typical --out build/review/cpu
	signoff sim signoff/nap_ring.toml fastest --corner typical,fast_hot -j 2 --out build/review/fastest
	signoff sim signoff/nap_ring.toml ctrl_idle --corner typical,slow_cold,fast_hot -j 2 --out build/review/ctrl_idle
	signoff sim signoff/nap_ring.toml edges --corner typical,slow_cold,fast_hot -j 2 --out build/review/edges

clean:
	rm -rf build
