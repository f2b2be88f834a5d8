# reactancetrim: build, run and check. `make cal` runs the whole-circuit calibration at tt;
# `make check` builds everything, runs the tests and the whole sign-off.
PYTHON ?= python3
# KLayout's Python (the layout's picture)
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout extracted bank-view layout-png gmid bench cal cal-msb model-params records check test reset-test flow signoff crossings junction-view clean

all: rtl layout

# the search logic, compiled for ngspice's d_cosim (Icarus)
rtl: build/rtl/rt_search
build/rtl/rt_search: rtl/rt_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the search logic's bench (benches/logic.py) at tt: the block decks' tank, the Icarus reset test,
# the bench around the model and the oracle; prints unknown_outputs, failures and more
reset-test:
	$(SIGNOFF) sim signoff/reactancetrim.toml logic --corner tt --out build/logic

# the search logic through the stock ORFS sky130hd flow to a routed layout, timed at the slow and
# fast corners with a 5% derate (flow/; outputs in build/flow); prints the slacks and violations
flow:
	sh flow/run_flow.sh

# the drawn core's layout (gdstk), which signoff/rt_stack.toml checks; the GDS is never committed
layout: build/layout/rt_stack.gds
build/layout/rt_stack.gds: layout/rt_stack.py
	@mkdir -p build/layout
	$(PYTHON) layout/rt_stack.py $@

# the drawn core extracted by Magic through signoff, its parallel fingers merged for the
# whole-circuit benches (signoff/reactancetrim.toml names the merged netlist)
extracted: build/extracted/rt_stack_merged.spice
build/extracted/rt_stack_merged.spice: build/layout/rt_stack.gds circuits/rt_stack.spice tools/merge_fingers.py
	$(SIGNOFF) extract signoff/rt_stack.toml rt_stack
	$(PYTHON) tools/merge_fingers.py build/extracted/rt_stack.spice $@

# the bank's simulated view: each bit's identical units as one unit of n (tools/merge_bank.py);
# circuits/rt_bank.spice stays the design source, signoff/reactancetrim.toml names the view
bank-view: build/sim/rt_bank.spice
build/sim/rt_bank.spice: circuits/rt_bank.spice tools/merge_bank.py
	$(PYTHON) tools/merge_bank.py circuits/rt_bank.spice $@

# the layout's picture in doc/ (committed; KLayout in batch, whose Python is $$PYTHON_EXE)
layout-png: build/layout/rt_stack.gds
	$(PYTHON_EXE) layout/rt_stack_png.py build/layout/rt_stack.gds doc/rt_stack_layout.png 1200

# gm/ID tables of the kit devices at the locked corners (committed; regenerate with this)
gmid:
	$(PYTHON) tools/gmid.py --out tables/gmid

# one block bench at one corner (a first run: `make bench` is the tuning span at tt, under a
# minute); BENCH and CORNER name another, e.g. make bench BENCH=detector CORNER=ss_cold
BENCH ?= span
CORNER ?= tt
bench: rtl layout extracted bank-view
	$(SIGNOFF) sim signoff/reactancetrim.toml $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)

# the main job: the whole circuit calibrating itself at the typical corner, with a short summary;
# it fails only when the calibration itself fails (rows are judged by make check)
cal: rtl layout extracted bank-view
	$(PYTHON) tools/cal_run.py --corner tt

# each block's shortest bench at the crossings of the corners, outside CI: writes doc/crossings.md
CROSS_BENCHES := bias driver lshift bank dac vbuf settle detector hold comp span startup
CROSS_JOBS ?= 5
crossings: rtl bank-view
	$(PYTHON) tools/crossings.py --jobs $(CROSS_JOBS) $(CROSS_BENCHES)

# the span bench with the drawn core's wells as the kit's junctions in place of Magic's area
# capacitors (tools/junction_view.py), outside CI, since signoff refuses such an extraction: the
# span at the three corners and the fast corner's crossings, both views side by side, written to
# doc/junction_view.md (27 runs of each view, about 20 minutes on 3 cores)
JV_JOBS ?= 3
junction-view: rtl layout extracted bank-view
	rm -rf build/junction-view
	$(SIGNOFF) sim signoff/reactancetrim.toml span --corner tt,ss_cold,ff_hot -j $(JV_JOBS) --out build/junction-view
	$(PYTHON) tools/junction_view.py --jobs $(JV_JOBS) --md doc/junction_view.md \
	  --figures f_low_ghz,f_high_ghz,fine_range_steps,bypass_shift_pct build/junction-view/spec/span/*

# the calibration with the carrier on the bank's MSB boundary at the three locked corners, outside
# CI (design review DR15; three cal runs in parallel, about half an hour): writes doc/cal_msb.md
cal-msb: rtl layout extracted bank-view
	$(PYTHON) tools/cal_msb.py

# the model's parameter records at the three locked corners (committed in model/records/): the
# macro's model bench through signoff at each corner, its whole-circuit run included (about 18
# minutes a corner on a free core, three at once); the whole sign-off runs the same bench
MODEL_CORNERS := tt ss_cold ff_hot
model-params: rtl layout extracted bank-view
	$(SIGNOFF) sim signoff/reactancetrim.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/model-params
	@mkdir -p model/records
	for c in $(MODEL_CORNERS); do cp build/model-params/spec/model/$$c/model_params.json model/records/params_$$c.json || exit 1; done

# the model's records too long for CI and the datasheet's curves (doc/model_records.md and its PNGs),
# from the committed parameter records; with RUN="name of the run" the im3 bench's figures of the
# whole sign-off run in build/signoff/reactancetrim go beside the model's IM3 curve; needs matplotlib
records:
	$(PYTHON) model/records.py doc/model_records.md $(foreach c,$(MODEL_CORNERS),model/records/params_$(c).json) \
	  --png-dir doc $(if $(RUN),--im3 build/signoff/reactancetrim/spec/values.csv --run "$(RUN)")

# the project's own tests (measurement code)
test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# the whole sign-off on every configuration (each runs, whatever the one before ended in); the list
# of open items is printed last, then the configurations that failed (and make fails)
signoff: rtl layout extracted bank-view
	@failed=""; for c in $(CONFIGS); do echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || failed="$$failed $$c"; done; \
	echo "== signoff/pending (open items)"; cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "== signoff failed:$$failed"; exit 1; fi

# everything CI runs: build from source, tests, sign-off
check: rtl test signoff

clean:
	rm -rf build
