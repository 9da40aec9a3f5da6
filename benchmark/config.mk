#======================================================================
# config.mk    Flow settings of a routed benchmark kernel
#======================================================================

ifeq ($(BENCH_RUN),)
  $(error BENCH_RUN must name the run folder; start the flow with make bench-route)
endif
ifeq ($(BENCH_KERNEL),)
  $(error BENCH_KERNEL must name the kernel; start the flow with make bench-route)
endif

SCADDLE := $(patsubst %/,%,$(dir $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))))

#----------------------------------------------------------------------
# Design
#----------------------------------------------------------------------

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = $(BENCH_KERNEL)
export DESIGN_NICKNAME = $(BENCH_KERNEL)

export VERILOG_FILES = $(BENCH_RUN)/$(BENCH_KERNEL).v
export SDC_FILE      = $(SCADDLE)/benchmark/$(BENCH_KERNEL).sdc

#----------------------------------------------------------------------
# Scaddle views
#----------------------------------------------------------------------

export SYNTH_NETLIST_FILES = $(BENCH_RUN)/$(BENCH_KERNEL).v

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

# The power ring and its vias to the pins' Metal3 need 25 um at each
# side, where the platform leaves 17.5 um. With 17.5 um, two Metal3
# pin routes of mac16x16 kept a spacing violation to the ring's vias
# through all 20 iterations of detailed routing.
export CORE_UTILIZATION = 50
export CORE_MARGIN      = 25
export PLACE_DENSITY    = 0.65

#----------------------------------------------------------------------
# Routing
#----------------------------------------------------------------------

export DETAILED_ROUTE_END_ITERATION = 20
export OR_SEED                      = 7
