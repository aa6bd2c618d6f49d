SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

NGSPICE ?= ngspice
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/calib_cosim.so
RTL := rtl/calib_cosim.sv rtl/calib.sv
GDS := build/gds/vco_core.gds

.PHONY: all lint clean pll_lock_tt pll_lock_corners pll_locked_samples crossings

all: $(COSIM_LIB) $(GDS)

# DRAWN CORE
# The kit's PCells draw the devices, so the script needs the kit's KLayout
# Python library as well as gdstk.
$(GDS): layout/vco_core.py
	python3 layout/vco_core.py

# D_COSIM LIBRARY
# vlnggen names its output after the first source ending in .v, so it is given a .v link to the
# wrapper. It exits 0 even when Verilator fails, so the library is checked afterwards.
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/calib_cosim.sv $(COSIM_DIR)/calib_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module calib_cosim \
	    calib_cosim.v ../../rtl/calib.sv > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@if grep -q '%Error' $(COSIM_DIR)/vlnggen.log || [ ! -s $@ ]; then \
	    cat $(COSIM_DIR)/vlnggen.log; \
	    echo "error: vlnggen did not build $@" >&2; \
	    rm -f $@; \
	    exit 1; \
	fi
	@echo "built $@"

# LINT AND SYNTHESIS CHECK
lint:
	verilator --lint-only -Wall --top-module calib_cosim $(RTL)
	mkdir -p build/calib_test
	TMPDIR=/tmp yosys -q -l build/calib_test/yosys.log \
	    -p 'read_slang rtl/calib.sv --top calib; synth -top calib'

# WHOLE-LOOP RUNS AND CROSSINGS
# Each prints its figures and leaves its log in build/runs; doc/long_runs.md
# records every result, failures too.
SIM = mkdir -p build/runs && signoff sim $(1) --out build/runs/$@ 2>&1 | tee build/runs/$@.log
CROSSINGS := ss_hot ff_hot_low ff_cold tt_wcs tt_bcs

pll_lock_tt: $(COSIM_LIB) $(GDS)
	$(call SIM,signoff/shale_lock.toml pll_lock --corner tt)

pll_lock_corners: $(COSIM_LIB) $(GDS)
	$(call SIM,signoff/shale_lock.toml pll_lock)

pll_locked_samples: $(COSIM_LIB) $(GDS)
	$(call SIM,signoff/shale_lock.toml pll_locked)

# Each block's shortest bench at the crossings that the sign-off corners leave
# out; `make -j5 crossings` runs the five at once
crossings: $(CROSSINGS:%=crossing_%)

crossing_%: $(COSIM_LIB) $(GDS)
	$(call SIM,sweeps/crossings.toml cp_amp_loop vco_bands pll_locked --corner $* --samples 0 -j 1)

clean:
	rm -rf $(COSIM_DIR) build/calib_test build/gds
