# =============================================================================
# config.mk          Demkey controller settings for the stock flow
# =============================================================================

DEMKEY_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = demkey_controller
export DESIGN_NICKNAME = demkey_controller
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(DEMKEY_ROOT)/rtl/demkey_controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DEMKEY_ROOT)/flow/constraint.sdc
export DEMKEY_SDC         = $(DEMKEY_ROOT)/flow/constraint.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

# Registers stay on sg13g2_dfrbp_1, the flop of the leakage estimate. The
# clock gates, the lgcp cells, the flops and the capture latch are placed by
# name in the RTL and kept as they are by flow/preserve.tcl.
export DONT_USE_CELLS += sg13g2_dfrbpq_1 sg13g2_dfrbpq_2 sg13g2_sdfbbp_1 \
                         sg13g2_sdfrbp_1 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1 \
                         sg13g2_sdfrbpq_2 sg13g2_antennanp
export DEMKEY_ROOT
export PRE_FLOORPLAN_TCL = $(DEMKEY_ROOT)/flow/preserve.tcl
export PRE_CTS_TCL       = $(DEMKEY_ROOT)/flow/release.tcl

# The ports drive the analog periphery straight from the named drivers.
export DONT_BUFFER_PORTS = 1

# -----------------------------------------------------------------------------
# Floorplan and routing
# -----------------------------------------------------------------------------

# The platform's power ring needs a core of 100 um or more.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 25 25 125 125

export PLACE_DENSITY = 0.30
export MAKE_TRACKS   = $(DEMKEY_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(DEMKEY_ROOT)/flow/fastroute.tcl

# Filler only: decap cells placed before detailed routing are clean, filled
# after it they are not.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# -----------------------------------------------------------------------------
# Clock tree and timing repair
# -----------------------------------------------------------------------------

# The controller's clock network is built in the RTL: clk enters three named
# gates, and each gated clock has at most three sinks against Liberty's fanout
# limit of 8. A tree on it would add insertion to search_phase and capture,
# which the analog budgets do not hold, so the tree builder is given only
# search_clock, a net of one sink that it leaves as it is.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -clk_nets search_clock -apply_ndr none \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -distance_between_buffers $(CTS_BUF_DISTANCE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DEMKEY_ROOT)/flow/post_cts.tcl
