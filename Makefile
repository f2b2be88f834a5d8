# reactancetrim: build, run and check. `make cal` runs the whole-circuit calibration at tt;
# `make check` builds everything, runs the tests and the whole sign-off.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl gmid cal check test signoff clean

all: rtl

# the search logic, compiled for ngspice's d_cosim (Icarus)
rtl: build/rtl/rt_search
build/rtl/rt_search: rtl/rt_search.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# gm/ID tables of the kit devices at the locked corners (committed; regenerate with this)
gmid:
	$(PYTHON) tools/gmid.py --out tables/gmid

clean:
	rm -rf build
