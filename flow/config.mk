# gastrel control logic on the ASAP7 stock flow

export PLATFORM    = asap7
export DESIGN_NAME = ctrl

# Design
export GASTREL_FLOW  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(filter-out %/ctrl_cosim.sv,$(sort $(wildcard $(GASTREL_FLOW)/../rtl/*.sv)))
export SDC_FILE      = $(GASTREL_FLOW)/constraint.sdc
# The stock reader rejects the RTL's size casts (dcc_search), so slang reads it
export SYNTH_HDL_FRONTEND = slang

# Corners: synthesis at the slow one, repair at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Port budgets at the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export GASTREL_SDC     = $(SDC_FILE)
export POST_CTS_TCL    = $(GASTREL_FLOW)/post_cts.tcl

# Floorplan: 267 um2 of cells after repair fill 43 % of the core
export DIE_AREA  = 0 0 27 27
export CORE_AREA = 1.08 1.08 25.92 25.92
export PLACE_DENSITY = 0.55

# Pins: analog side left, register bus right, status on top
export IO_CONSTRAINTS = $(GASTREL_FLOW)/pins.tcl

# Two cores while designing; a sign-off machine may give the flow more
export NUM_CORES ?= 2
