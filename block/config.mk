#======================================================================
# config.mk    Flow settings of the routed test block
#======================================================================

ifeq ($(BLOCK_RUN),)
  $(error BLOCK_RUN must name the run folder; start the flow with make block)
endif

BLOCK_HOME := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SCADDLE    := $(patsubst %/,%,$(dir $(BLOCK_HOME)))

#----------------------------------------------------------------------
# Design
#----------------------------------------------------------------------

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = scaddle_block
export DESIGN_NICKNAME = scaddle_block

# The netlist comes from yosys/synth.tcl under the speed script
export SYNTH_NETLIST_FILES = $(BLOCK_RUN)/scaddle_block.v
export VERILOG_FILES       = $(BLOCK_RUN)/scaddle_block.v
export SDC_FILE            = $(BLOCK_HOME)/scaddle_block.sdc

#----------------------------------------------------------------------
# Scaddle views
#----------------------------------------------------------------------

# The platform builds LIB_FILES from the ADDITIONAL_*_LIBS lists and
# ignores ADDITIONAL_LIBS. It reads no fast Liberty.
# FILL_CELLS leaves out the kit's decap cells, which break rule M1.b
# beside some kit cells.
# begin scaddle views
export ADDITIONAL_LEFS      += $(SCADDLE)/lef/scaddle.lef
export ADDITIONAL_GDS       += $(sort $(wildcard $(SCADDLE)/build/gds/scaddle_*.gds))
export ADDITIONAL_TYP_LIBS  += $(SCADDLE)/lib/scaddle_typ_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS += $(SCADDLE)/lib/scaddle_slow_1p08V_125C.lib
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
# end scaddle views

#----------------------------------------------------------------------
# Floorplan and placement
#----------------------------------------------------------------------

# The power ring sits in the 25 um margin around a core of 100 um
export DIE_AREA      = 0 0 150.24 151.2
export CORE_AREA     = 25.44 26.46 125.28 124.74
export PLACE_DENSITY = 0.60

#----------------------------------------------------------------------
# Routing
#----------------------------------------------------------------------

export DETAILED_ROUTE_END_ITERATION = 20
export OR_SEED                      = 7
