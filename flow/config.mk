export PLATFORM    = asap7
export DESIGN_NAME = mdll_logic

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# the package first, then every module that mdll_logic instantiates
export VERILOG_FILES = $(RTL_DIR)/mdll_regs_pkg.sv \
                       $(RTL_DIR)/mdll_logic.sv \
                       $(RTL_DIR)/mdll_registers.sv \
                       $(RTL_DIR)/mdll_ring_counter.sv \
                       $(RTL_DIR)/mdll_watchdog.sv \
                       $(RTL_DIR)/mdll_sequencer.sv \
                       $(RTL_DIR)/mdll_trim.sv \
                       $(RTL_DIR)/mdll_lock.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The real-valued parameters and the package import need slang. slang cannot build a
# flip-flop with both an asynchronous set and reset, so mdll_lock goes through read_lock.tcl.
export SYNTH_HDL_FRONTEND     = slang
export SYNTH_SLANG_ARGS       = --blackboxed-module mdll_lock
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/read_lock.tcl

# The flow reads ABC's period from the SDC's text, where it finds only a Tcl variable, so it
# is given here: ring_div's, the faster clock.
export ABC_CLOCK_PERIOD_IN_PS = 800

# 40 % leaves rows for the hold buffers that repair adds at the fast corner (270 at 85d7507)
export CORE_UTILIZATION  = 40
# a square core, since no side faces the analog core yet, 1 um from the die edge to the rows
# for the pins, and the platform's own placement density
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.60

# synthesis maps to the slow library; repair and timing see both corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# the flow repairs with both corners loaded, while the bench times one corner at a time, so
# repair works to 20 ps beyond zero slack
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# a fixed seed, so that every run places and routes alike
export OR_SEED = 7
