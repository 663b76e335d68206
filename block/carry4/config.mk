# ==============================================================================
#  config.mk  ·  OpenROAD-flow-scripts settings of the carry4 block
# ==============================================================================
# make block passes PLATFORM_DIR, the platform that make platform writes.

export DESIGN_NAME     = carry4
export DESIGN_NICKNAME = carry4
export PLATFORM        = usdyn

BLOCK := $(dir $(DESIGN_CONFIG))

# ------------------------------------------------------------------------------
#  Netlist as written
# ------------------------------------------------------------------------------
export VERILOG_FILES       = $(BLOCK)carry4.v
export SYNTH_NETLIST_FILES = $(BLOCK)carry4.v
export SDC_FILE            = $(BLOCK)constraint.sdc

# ------------------------------------------------------------------------------
#  Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# ------------------------------------------------------------------------------
#  Netlist kept as written, one seed
# ------------------------------------------------------------------------------
export PRE_FLOORPLAN_TCL       = $(BLOCK)keep.tcl
export PRE_PDN_TCL             = $(BLOCK)supply.tcl
export POST_PDN_TCL            = $(BLOCK)keep.tcl
export GPL_TIMING_DRIVEN       = 0
export DONT_BUFFER_PORTS       = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_GATE_CLONING       = 1
export SKIP_PIN_SWAP           = 1
export REMOVE_ABC_BUFFERS      = 0
export OR_SEED                 = 1
