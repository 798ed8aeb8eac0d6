# =============================================================================
# Makefile           Demkey build, benches and tests
# =============================================================================

PYTHON  ?= python3
CONFIG  := signoff/demkey.toml
BENCHES := function sequence decode hold latency margin margin_macro wake energy sleep powerup write
COMMANDS := model flow logic reset
CORNERS := tt ss ff sf fs
BENCH   ?= function
CORNER  ?= tt

CONTROLLER_V     := build/controller/demkey_controller.v
CONTROLLER_SPICE := build/controller/demkey_controller.spice
CONTROLLER_PORTS := clk,se,we,sleep,header_on,ready,search_phase,write_phase,capture,clamp,awake
FLOW_RESULTS     := build/flow/results/ihp-sg13g2/demkey_controller/base
ROUTED_V         := $(FLOW_RESULTS)/6_final.v
ROUTED_SPEF      := $(FLOW_RESULTS)/6_final.spef
FLOW_SOURCES     := rtl/demkey_controller.sv $(wildcard flow/*.mk flow/*.tcl flow/*.sdc flow/*.sh)

GENERATED := spice/tcam_row.spice spice/tcam_array.spice spice/demkey.spice \
             spice/tcam_loadrow.spice spice/demkey_slice.spice \
             spice/demkey_writeslice.spice spice/demkey_split.spice benches/write.sp \
             benches/blocks/energy_split.sp benches/blocks/sleep_split.sp \
             $(wildcard benches/timing/*.sp) \
             $(addprefix benches/,$(addsuffix .sp,$(filter-out powerup write,$(BENCHES))))

export TMPDIR := /tmp

# a comma and a space, to join the corners for signoff sim
comma := ,
space := $(subst ,, )

.PHONY: all controller flow synthesis generate check-generated sim signoff test clean

all: controller icarus-cells check-generated layout rules

# -----------------------------------------------------------------------------
# Controller netlist
# -----------------------------------------------------------------------------

# The benches simulate the routed controller with its wire capacitance. The
# synthesised netlist stays for the logic simulations.
controller: $(CONTROLLER_SPICE) $(CONTROLLER_V)

synthesis: $(CONTROLLER_V)

$(CONTROLLER_V): rtl/demkey_controller.sv syn/synth.tcl
	mkdir -p build/controller
	yosys -q -c syn/synth.tcl -l build/controller/synth.log

flow: $(ROUTED_V)

$(ROUTED_V) $(ROUTED_SPEF) &: $(FLOW_SOURCES)
	flow/run_flow.sh

$(CONTROLLER_SPICE): $(ROUTED_V) $(ROUTED_SPEF) tools/netlist_to_spice.py
	$(PYTHON) tools/netlist_to_spice.py $(ROUTED_V) --spef $(ROUTED_SPEF) --ports $(CONTROLLER_PORTS) \
	  --cells $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice -o $@

# -----------------------------------------------------------------------------
# Cell models for Icarus
# -----------------------------------------------------------------------------

# Icarus refuses the kit's specify blocks (ifnone on edge paths), so the
# simulations read a copy without them, with zero-delay cells.
CELL_MODELS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
ICARUS_CELLS := build/icarus/sg13g2_stdcell.v

.PHONY: icarus-cells
icarus-cells: $(ICARUS_CELLS)

$(ICARUS_CELLS): tools/strip_specify.py
	$(PYTHON) tools/strip_specify.py $(CELL_MODELS)/sg13g2_udp.v $(CELL_MODELS)/sg13g2_stdcell.v -o $@

# -----------------------------------------------------------------------------
# Timed model
# -----------------------------------------------------------------------------

# The committed parameter sets, one a corner, come from one run of the model
# bench at the five corners, the bench whose runs hold model_agreement;
# MODEL_RUN names that run in each set's first line, and the corner follows it.
MODEL_RUN ?= signoff sim of the model bench at every corner (run model_timing)
MODEL_OUT := build/sim/model_timing

.PHONY: model-timing
model-timing: controller icarus-cells layout
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) -j 5 --out $(MODEL_OUT)
	for corner in $(CORNERS); do \
	  $(PYTHON) tools/model_bench.py --run "$(MODEL_RUN), corner $$corner" \
	    --keep $(MODEL_OUT)/spec/model/$$corner/demkey_timing_$$corner.svh \
	    model/demkey_timing_$$corner.svh || exit 1; \
	done

# -----------------------------------------------------------------------------
# Generated netlists and benches
# -----------------------------------------------------------------------------

generate: controller
	$(PYTHON) tools/gen_array.py
	$(PYTHON) tools/gen_top.py
	$(PYTHON) tools/gen_slice.py
	$(PYTHON) tools/gen_benches.py
	$(PYTHON) tools/gen_function.py
	$(PYTHON) tools/gen_write.py
	$(PYTHON) tools/gen_timing.py

# The committed outputs must equal what their generators write now.
check-generated: generate
	@git diff --exit-code --stat -- $(GENERATED) || \
	  { echo "generated netlists or benches differ from their generators"; exit 1; }

# -----------------------------------------------------------------------------
# Drawn sense core
# -----------------------------------------------------------------------------

SENSE_GDS := build/layout/sense_pair.gds
KLAYOUT   := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

.PHONY: layout layout-png rules

layout: $(SENSE_GDS)

$(SENSE_GDS): layout/sense_pair.py
	$(KLAYOUT) -zz -r layout/sense_pair.py

# LU.b tie distance and wide-metal space, measured apart from the kit's deck
rules: $(SENSE_GDS)
	$(PYTHON) tools/rule_check.py $(SENSE_GDS) --cell sense_pair

layout-png: $(SENSE_GDS)
	$(PYTHON) tools/plot_layout.py $(SENSE_GDS) doc/sense_pair_layout.png

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

# Everything that the configuration reads, the drawn core included
sim: controller icarus-cells layout
	@case " $(BENCHES) $(COMMANDS) " in *" $(BENCH) "*) ;; \
	  *) echo "unknown bench '$(BENCH)'; choose one of: $(BENCHES) $(COMMANDS)"; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; choose one of: $(CORNERS)"; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# Crossings of the specification's ranges, outside all and CI
CROSSING_CORES ?= 3

.PHONY: crossings
crossings: controller
	signoff run crossings/crossings.toml -j $(CROSSING_CORES)

# Input setup and hold sweep, outside all and CI: hold at the fast corner and
# setup at the slow corner, both temperature ends, at most two runs at a time
TIMING     := timing/input_timing.toml
TIMING_OUT := build/timing

.PHONY: timing
timing: controller
	signoff sim $(TIMING) hold_write hold_key --corner fast_cold,fast_hot -j 2 --out $(TIMING_OUT)/hold
	signoff sim $(TIMING) setup_write setup_key --corner slow_cold,slow_hot -j 2 --out $(TIMING_OUT)/setup

# pytest, klayout and matplotlib are fetched on first use, so that a new checkout passes its tests
test: plot-package controller icarus-cells
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q pytest
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q klayout
	$(PYTHON) -m pytest -q tests

.PHONY: plot-package
plot-package:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib

# -----------------------------------------------------------------------------
# Datasheet tables and plots
# -----------------------------------------------------------------------------

# From a finished sign-off of both configurations, outside all and CI:
#   make datasheet RUN="CI 1a2b3c4" BUILD=build
RUN   ?=
BUILD ?= build

.PHONY: datasheet
datasheet: plot-package controller
	@test -n "$(RUN)" || { echo "datasheet: name the run, as in RUN=\"CI 1a2b3c4\""; exit 2; }
	$(PYTHON) tools/datasheet_tables.py --run "$(RUN)" --build $(BUILD) --readme README.md
	$(PYTHON) tools/plot_datasheet.py --run "$(RUN)" --build $(BUILD)

clean:
	rm -rf build
