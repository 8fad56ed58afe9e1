# ==============================================================================
# config.mk  ORFS configuration of the Release 1 block
# ==============================================================================

IBRIC_FLOW  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
IBRIC_ROOT  := $(abspath $(IBRIC_FLOW)/..)
IBRIC_CELLS ?= $(basename $(notdir $(wildcard $(IBRIC_ROOT)/lef/*.lef)))
IBRIC_LEF   ?= $(IBRIC_ROOT)/build/block/lef

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME = ibric_r1
export PLATFORM    = ihp-sg13g2

# The IBRIC cells have LEF and GDS but no Liberty yet, so Yosys is skipped and
# the structural netlist is linked against the LEF masters.
export VERILOG_FILES       = $(IBRIC_FLOW)/ibric_r1.v
export SYNTH_NETLIST_FILES = $(IBRIC_FLOW)/ibric_r1.v
export SDC_FILE            = $(IBRIC_FLOW)/ibric_r1.sdc

# The cells are routed on abstracts that flow/abstract.tcl writes from the
# committed LEF, and the GDS holds the cells as drawn.
export ADDITIONAL_LEFS = $(foreach cell,$(IBRIC_CELLS),$(IBRIC_LEF)/$(cell).lef) \
                         $(IBRIC_FLOW)/line_vias.lef
export ADDITIONAL_GDS  = $(foreach cell,$(IBRIC_CELLS),$(IBRIC_ROOT)/build/gds/$(cell).gds)

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# 28 kit rows of core, at least 20 um inside the die on every side; the core's
# lower edge is a whole number of rows above the die's
export DIE_AREA  = 0 0 654.24 151.20
export CORE_AREA = 20.16 22.68 634.08 128.52

export PRE_FLOORPLAN_TCL  = $(IBRIC_FLOW)/protect.tcl
export POST_FLOORPLAN_TCL = $(IBRIC_FLOW)/floorplan.tcl
export PDN_TCL            = $(IBRIC_FLOW)/pdn.tcl
export POST_PDN_TCL       = $(IBRIC_FLOW)/sites.tcl

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Port buffers and timing-driven buffer removal would cut into the CML nets
# and the clock buffer, so both are off.
export DONT_BUFFER_PORTS   = 1
export GPL_TIMING_DRIVEN   = 0
export PLACE_DENSITY       = 0.60

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The capture flip-flop's clock net is the tree's only root. From the CLK port
# the tree would also take the CML clock cells, which are kept as drawn, and
# OpenROAD 26Q2 stopped there with signal 11 on the kit inverter.
export CTS_ARGS = -clk_nets clock -sink_clustering_enable -repair_clock_nets

# ------------------------------------------------------------------------------
# Route and finish
# ------------------------------------------------------------------------------

# The kit's decap cells break rule M1.b of its DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
