# ----------------------------------------------------------------
# Makefile  build, simulate and sign off amrhalfrail
# ----------------------------------------------------------------
SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

export PDK_ROOT

.PHONY: all setup build sim check test pending clean plots controller-test cosim-check controller-power crossings \
        layout layout-plots flow flow-plot model model-plot
SCRATCH ?= /tmp

all: build

# ---------------------------------------------------------------- set-up
setup: build/.setup
build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice iverilog yosys sta openroad klayout signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; done
	@test -f $(FLOW_HOME)/Makefile || { echo "error: no OpenROAD flow at FLOW_HOME=$(FLOW_HOME)" >&2; exit 1; }
	@$${PYTHON_EXE:-python3} -c "import yaml" || { echo "error: the flow's Python has no yaml module" >&2; exit 1; }
	@touch $@

# ---------------------------------------------------------------- build from source
build: setup build/controller.vvp flow benches/include/trim_nominal.sp layout

build/controller.vvp: rtl/controller_cosim.sv rtl/controller.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/controller_cosim.sv rtl/controller.sv

# The synthesised netlist alone, for comparisons with the routed one
build/controller.syn.v: rtl/controller.sv tools/synth.tcl
	@mkdir -p build
	LIBERTY=$(LIBERTY) yosys -q -l build/controller.syn.log -c tools/synth.tcl

# ---------------------------------------------------------------- controller flow
# The kit's stock OpenROAD flow runs in build/orfs, where it keeps all its
# outputs, and the routed result is copied to build/flow.
FLOW_HOME    ?= /opt/orfs/flow
FLOW_THREADS ?= 2
FLOW_WORK    := $(CURDIR)/build/orfs
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/controller/base
FLOW_SOURCES := rtl/controller.sv flow/config.mk flow/controller.sdc $(wildcard flow/*.tcl)

flow: build/flow/controller.v

build/flow/controller.v: $(FLOW_SOURCES) | setup
	rm -rf $(FLOW_WORK) build/flow
	mkdir -p $(FLOW_WORK) build/flow
	cd $(FLOW_WORK) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_THREADS) \
	  > $(CURDIR)/build/flow/flow.log 2>&1 || { tail -40 $(CURDIR)/build/flow/flow.log; exit 1; }
	cp -r $(FLOW_WORK)/logs/ihp-sg13g2/controller/base build/flow/logs
	cp $(FLOW_WORK)/reports/ihp-sg13g2/controller/base/5_route_drc.rpt build/flow/route_drc.rpt
	cp $(FLOW_RESULTS)/6_final.odb build/flow/controller.odb
	cp $(FLOW_RESULTS)/6_final.gds build/flow/controller.gds
	cp $(FLOW_RESULTS)/6_final.spef build/flow/controller.spef
	cp $(FLOW_RESULTS)/6_final.v build/flow/controller.v

flow-plot: flow
	@mkdir -p doc/plots
	$(PYTHON) layout/plot.py build/flow/controller.gds doc/plots/layout_controller.png --wiring --width 600

benches/include/trim_nominal.sp: tools/nominal_trim.json tools/trimcode.py
	$(PYTHON) -m tools.trimcode tools/nominal_trim.json $@

# ---------------------------------------------------------------- layout
LAYOUT_CELLS := test_mux sample_hold comparator

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/layout
	$(PYTHON) layout/$*.py $@

layout-plots: layout
	@mkdir -p doc/plots
	@for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON) layout/plot.py build/layout/$$cell.gds doc/plots/layout_$$cell.png; done

# ---------------------------------------------------------------- main job
# The whole converter at the typical corner and 50 uA.
sim: build
	signoff sim signoff/amrhalfrail.toml steady --corner tt --at iload=50e-6 \
	  | grep -E "^steady|Not a sign-off" | tr ',' '\n' \
	  | grep -E "vout_ratio|ripple_mv|efficiency_pct|pulse_density|Not a sign-off|run"

# ---------------------------------------------------------------- tests and sign-off
test: setup
	$(PYTHON) -m pytest -q tests

check: build test
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------- controller
controller-test: setup
	$(PYTHON) -m pytest -q tests/test_controller.py tests/test_power.py

# Runs benches/include/cosim_check.sp from a scratch copy that adds the kit's
# typical MOS models and standard cells, outside the project tree.
cosim-check: build/controller.vvp
	@run=$$(mktemp -d $(SCRATCH)/cosim_check.XXXXXX); \
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$run/; \
	sed 's|\$$ROOT|$(CURDIR)|' top/controller_cosim.spice > $$run/controller_cosim.spice; \
	sed 's|^\.include \.\./\.\./top/controller_cosim\.spice|.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n.include controller_cosim.spice|' \
	  benches/include/cosim_check.sp > $$run/cosim_check.sp; \
	cd $$run && PDK=ihp-sg13g2 ngspice -b cosim_check.sp > cosim_check.log 2>&1; \
	grep -E "^(pas_cycles|update_cycles|burst_cycles|burst_to_update_cycles) = " cosim_check.log; \
	echo "run folder: $$run"

# Energy of one PAS period of a cosim-check run, e.g.
#   make controller-power VCD=/tmp/cosim_check.XXXXXX/controller.vcd START=1.655e-6 STOP=3.255e-6
controller-power: flow
	$(PYTHON) -m tools.power $(VCD) $(START) $(STOP) --corner $(or $(CORNER),tt)

# ---------------------------------------------------------------- model
# The model bench at the three corners, two at a time, into build/model.
# Plot it with make model-plot MODEL_RUNS=build/model/spec/model.
model: build
	signoff sim signoff/amrhalfrail.toml model --corner tt,ss_cold,ff_hot -j 2 --out build/model \
	  | grep -E "^model|^row|Not a sign-off"

# ---------------------------------------------------------------- plots
# Plots of the runs that the last signoff run left in build/signoff.
SPEC := build/signoff/amrhalfrail/spec
RUNS := $(SPEC)/steady
MODEL_RUNS ?= $(SPEC)/model
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plot.txt
	@mkdir -p doc/plots
	$(PYTHON) -m tools.plot_steady $(RUNS)/tt_iload_5e-05 doc/plots/steady_tt_50ua.png \
	  --title "Steady state at tt, 50 uA (mux, samplers and comparator extracted, signoff run steady)"
	$(PYTHON) -m tools.plot_steady $(RUNS)/tt_iload_0.0002 doc/plots/steady_tt_200ua.png \
	  --title "Steady state at tt, 200 uA (mux, samplers and comparator extracted, signoff run steady)"
	$(PYTHON) -m tools.plot_datasheet $(SPEC) doc/plots \
	  --source "front end extracted"
	$(MAKE) model-plot MODEL_RUNS=$(MODEL_RUNS)

model-plot:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plot.txt
	@mkdir -p doc/plots
	$(PYTHON) -m tools.plot_model doc/plots/model_sweep.png $(MODEL_RUNS)/tt $(MODEL_RUNS)/ss_cold $(MODEL_RUNS)/ff_hot \
	  --title "Model and transistors at 50 uA, bench model (mux, samplers, comparator extracted)"

pending:
	@cat signoff/pending

clean:
	rm -rf build

# ---------------------------------------------------------------- crossed corners
# The block benches at the crossed corners, outside CI; the figures go to the
# design notes.
CROSSED_BENCHES := rout deadtime decision droop inputrange
CROSSED_CORNERS := fs_cold sf_cold fs_hot sf_hot ff_hot_low ss_cold_bcs ff_hot_wcs
crossings: build
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  signoff sim benches/crossings/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	    | head -1; done; done
