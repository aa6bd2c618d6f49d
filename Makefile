SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

NGSPICE ?= ngspice
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/calib_cosim.so
RTL := rtl/calib_cosim.sv rtl/calib.sv
GDS := build/gds/vco_core.gds

.PHONY: all lint clean model model_agreement datasheet pll_lock_tt pll_lock_corners pll_locked_samples crossings precharge temperature_step supply_step

all: $(COSIM_LIB) $(GDS) model flow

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

# REAL-NUMBER MODEL AND LOGIC BENCHES
# Icarus builds the model's sweep, the logic bench around the model and the
# reset test, each with the unchanged rtl/calib.sv.
MODEL_DIR := build/model
IVERILOG := iverilog -g2012 -Wall -Wno-timescale
MODEL_SIMS := $(MODEL_DIR)/model_sweep.vvp $(MODEL_DIR)/logic_bench.vvp $(MODEL_DIR)/logic_reset.vvp

model: $(MODEL_SIMS)

$(MODEL_DIR)/model_sweep.vvp: benches/model_sweep.sv model/pll_loop.sv model/pll_analog.sv rtl/calib.sv
	mkdir -p $(MODEL_DIR)
	$(IVERILOG) -s model_sweep -o $@ $^

$(MODEL_DIR)/logic_bench.vvp: benches/logic_bench.sv model/pll_loop.sv model/pll_analog.sv rtl/calib.sv
	mkdir -p $(MODEL_DIR)
	$(IVERILOG) -s logic_bench -o $@ $^

$(MODEL_DIR)/logic_reset.vvp: benches/logic_reset.sv rtl/calib.sv
	mkdir -p $(MODEL_DIR)
	$(IVERILOG) -s logic_reset -o $@ $^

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
CROSSINGS := ss_hot ss_cold_high ff_hot_low ff_cold tt_wcs tt_bcs

pll_lock_tt: $(COSIM_LIB) $(GDS)
	$(call SIM,signoff/shale_lock.toml pll_lock --corner tt)

pll_lock_corners: $(COSIM_LIB) $(GDS)
	$(call SIM,signoff/shale_lock.toml pll_lock)

pll_locked_samples: $(COSIM_LIB) $(GDS)
	$(call SIM,signoff/shale_lock.toml pll_locked)

# The model against pll_lock's deck at N = 16, typical, about an hour of one core
model_agreement: $(COSIM_LIB) $(GDS) $(MODEL_DIR)/model_sweep.vvp
	$(call SIM,sweeps/model_agreement.toml model_agreement --corner tt)

# DATASHEET
# From the sign-off run in build/signoff; RUN names it, for example
# make datasheet RUN=".ci/run of 1234abc, started 14:00 UTC on 2026-12-25".
# signoff run leaves out vco_noise, which no row uses, so the target runs it
# into build/vco_noise (about 75 s a corner) and the datasheet names that run.
# CROSSINGS_RUN and STEP_RUN, when given, name the runs of `make crossings` and
# `make supply_step` in build/runs, whose drift and step figures it then shows.
datasheet: $(GDS)
	@test -n "$(RUN)" || { echo "error: RUN must name the sign-off run" >&2; exit 1; }
	rm -rf build/vco_noise
	started="$$(date -u '+%H:%M UTC on %Y-%m-%d')"; \
	commit="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with changes')"; \
	signoff sim signoff/shale_lock.toml vco_noise --out build/vco_noise > build/vco_noise.log 2>&1 \
	    || { cat build/vco_noise.log; exit 1; }; \
	python3 -m shale_lock.datasheet --run "$(RUN)" --signoff build/signoff --out doc/datasheet.md \
	    --noise build/vco_noise --noise-run "signoff sim of vco_noise on $$commit, started $$started" \
	    $(if $(CROSSINGS_RUN),--crossings $(wildcard build/runs/crossing_*/) --crossings-run "$(CROSSINGS_RUN)") \
	    $(if $(STEP_RUN),--supply-step build/runs/supply_step --supply-step-run "$(STEP_RUN)")
	python3 -m shale_lock.plots --signoff build/signoff --out doc/

# Filter settling from power-down, at every corner
precharge: $(GDS)
	$(call SIM,sweeps/precharge.toml precharge -j 1)

# The whole macro through a 50 mV supply step while locked, at tt, slow and
# fast, three cores for 79 to 86 minutes beside other runs (2026-12-26)
supply_step: $(COSIM_LIB) $(GDS)
	$(call SIM,sweeps/supply_step.toml supply_step --samples 0 -j 3)

temperature_step:
	$(call SIM,sweeps/temperature_step.toml temperature_step --corner slow -j 1)

# Each block's shortest bench at the crossings that the sign-off corners leave
# out; `make -j6 crossings` runs the six at once
crossings: $(CROSSINGS:%=crossing_%)

crossing_%: $(COSIM_LIB) $(GDS)
	$(call SIM,sweeps/crossings.toml cp_amp_loop vco_bands pll_locked --corner $* --samples 0 -j 1)

clean:
	rm -rf $(COSIM_DIR) $(MODEL_DIR) build/calib_test build/gds build/flow

# LOGIC FLOW
# ORFS on calib in build/flow. logic_flow.py calls it as `make -s flow`.
.PHONY: flow

FLOW_FINAL := build/flow/results/ihp-sg13g2/calib/base/6_final.odb
FLOW_ACTIVITY := build/flow/activity/calib_locked.vcd

FLOW_POWER := build/flow/logic_power.txt

flow: $(FLOW_FINAL) $(FLOW_ACTIVITY) $(FLOW_POWER)

# Of the project's files ORFS reads only these.
$(FLOW_FINAL): rtl/calib.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/run.sh
	flow/run.sh >&2

# Locked-loop activity of the routed netlist with typical cell delays
$(FLOW_ACTIVITY): $(FLOW_FINAL) model/pll_loop.sv model/pll_analog.sv tests/cases/logic_bench_params.txt \
		$(wildcard flow/*.sv flow/*.py flow/*.tcl flow/*.sh flow/*.mk flow/*.sdc) \
		$(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/*.v) \
		$(wildcard $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib)
	python3 flow/activity.py >&2

# The logic's current at 160 MHz, which pll_lock_post adds to the transistors'
$(FLOW_POWER): $(FLOW_ACTIVITY) flow/timing.tcl flow/logic_flow.py
	python3 flow/logic_flow.py --power-file >&2
