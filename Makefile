#======================================================================
# Makefile    Build and sign-off of the Scaddle cell library
#======================================================================

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

# A failed pin table must not leave a datasheet that looks up to date
.DELETE_ON_ERROR:

# The block's netlists and reports are kept between runs
.SECONDARY:

# The benchmark's rules find each kernel's SDC from the netlist stem
.SECONDEXPANSION:

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Central cells first, so that their faults show first
CELLS = scaddle_xor2_2 scaddle_ha_1 scaddle_maj3_1 scaddle_fa_1 scaddle_maji3_1 scaddle_xor3_1

# Corners characterised on every landing
CORNERS = typ_1p20V_27C slow_1p08V_125C

GDS          = $(CELLS:%=build/gds/%.gds)
CDL          = $(CELLS:%=build/cdl/%.cdl)
RAW_LEF      = $(CELLS:%=build/lef/raw/%.lef)
EXTRACTED    = $(CELLS:%=build/extracted/%.spice)
LIBERTY      = $(CORNERS:%=build/lib/scaddle_%.lib)
CHAR         = char/characterise.tcl char/cells.tcl char/corners.tcl char/deck.tcl char/pool.tcl char/liberty.tcl \
               common/files.tcl
BENCH_REPORT = benchmark/report.tcl block/compare.tcl block/map_check.tcl common/files.tcl common/options.tcl

.PHONY: all cdl layout lef pins edges kit-mapping extract lib verilog views block bench bench-route study figures \
        signoff test kit-edges pin-table commit-views commit-block commit-bench commit-study clean

all: signoff

#----------------------------------------------------------------------
# Views
#----------------------------------------------------------------------

cdl: $(CDL)

$(CDL) &: $(wildcard cells/*/*.sch cells/*/*.sym) cells/netlist.tcl
	tclsh cells/netlist.tcl

layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/row.tcl layout/kit_edges.tcl
	@mkdir -p build/gds
	$(MAGIC) $< > build/$*.magic.log 2>&1 || { tail -20 build/$*.magic.log; exit 1; }
	test -s $@

lef: build/lef/scaddle.lef

build/lef/raw/%.lef: build/gds/%.gds build/cdl/%.cdl layout/write_lef.tcl layout/pininfo.tcl
	@mkdir -p build/lef/raw
	$(MAGIC) layout/write_lef.tcl $* > build/lef/$*.magic.log 2>&1 || { tail -20 build/lef/$*.magic.log; exit 1; }
	test -s $@

build/lef/scaddle.lef: $(RAW_LEF) layout/lef_filter.tcl
	tclsh layout/lef_filter.tcl -out $@ $(RAW_LEF)

# The netlist that signoff re-simulates is the one characterised
extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl
	PDK=ihp-sg13g2 signoff extract signoff/scaddle.toml $*
	test -s $@

lib: $(LIBERTY)

build/lib/scaddle_%.lib: $(EXTRACTED) build/lef/scaddle.lef $(CHAR)
	@mkdir -p build/lib
	tclsh char/characterise.tcl -corner $* -lef build/lef/scaddle.lef -out $@ -results build/char/$*.results

verilog: build/verilog/scaddle.v

build/verilog/scaddle.v: build/lib/scaddle_typ_1p20V_27C.lib char/verilog.tcl char/liberty_read.tcl common/files.tcl \
                         common/options.tcl
	@mkdir -p build/verilog
	tclsh char/verilog.tcl -lib $< -out $@

# The datasheet with a fresh pin table and timing tables, which
# [[rebuilt]] holds to the committed one
pins: build/doc/datasheet.md

build/doc/datasheet.pins.md: build/lef/scaddle.lef layout/kit_edges.tcl layout/pin_access.tcl common/files.tcl \
                             doc/datasheet.md
	tclsh layout/pin_access.tcl -lef build/lef/scaddle.lef -record layout/kit_edges.tcl \
	    -document doc/datasheet.md -out $@

build/doc/datasheet.char.md: build/doc/datasheet.pins.md $(LIBERTY) char/datasheet.tcl char/liberty_read.tcl \
                             common/files.tcl common/options.tcl
	tclsh char/datasheet.tcl -typical build/lib/scaddle_typ_1p20V_27C.lib -slow build/lib/scaddle_slow_1p08V_125C.lib \
	    -document build/doc/datasheet.pins.md -out $@

build/doc/datasheet.block.md: build/doc/datasheet.char.md build/block/comparison.md block/compare.tcl \
                              common/files.tcl common/options.tcl
	tclsh block/compare.tcl -synth build/block/synth -timing build/block/timing -power build/block/power \
	    -document build/doc/datasheet.char.md -out $@

build/doc/datasheet.carry.md: build/doc/datasheet.block.md build/block/carry.md block/carry_report.tcl \
                              common/files.tcl common/options.tcl
	tclsh block/carry_report.tcl -reports build/block/carry -document build/doc/datasheet.block.md -out $@

build/doc/datasheet.bench.md: build/doc/datasheet.carry.md build/bench/benchmark.md $(BENCH_REPORT)
	tclsh benchmark/report.tcl -synth build/bench/synth -timing build/bench/timing \
	    -document build/doc/datasheet.carry.md -out $@

build/doc/datasheet.noise.md: build/doc/datasheet.bench.md build/study/noise_margins.md
	tclsh study/noise_report.tcl -results build/study/noise -cells "$(CELLS)" -out build/study/noise_margins.md \
	    -document build/doc/datasheet.bench.md -datasheet $@

build/doc/datasheet.kit.md: build/doc/datasheet.noise.md build/study/nearest_kit_cell.md study/nearest_kit.tcl
	tclsh study/nearest_kit.tcl -report build/study/nearest_kit_cell.md -document build/doc/datasheet.noise.md \
	    -datasheet $@

build/doc/datasheet.delay.md: build/doc/datasheet.kit.md build/study/stage_delay.md study/excerpt.tcl
	tclsh study/excerpt.tcl -report build/study/stage_delay.md -section "Estimate Against Transient" \
	    -tag stage_delay -document build/doc/datasheet.kit.md -out $@

build/doc/datasheet.gap.md: build/doc/datasheet.delay.md build/study/stage_delay.md study/excerpt.tcl
	tclsh study/excerpt.tcl -report build/study/stage_delay.md -section "Largest Gap" -tag stage_gap \
	    -document build/doc/datasheet.delay.md -out $@

build/doc/datasheet.md: build/doc/datasheet.gap.md build/study/cv_over_i.md study/excerpt.tcl
	tclsh study/excerpt.tcl -report build/study/cv_over_i.md -section Figures -tag cv_over_i \
	    -document build/doc/datasheet.gap.md -out $@

# A fresh measurement of the kit, which [[rebuilt]] holds to the record
edges:
	@mkdir -p build
	tclsh layout/measure_kit.tcl -out build/kit_edges.tcl

# A fresh mapping of the functions onto the kit, which [[rebuilt]] holds to the report
kit-mapping:
	tclsh study/kit_mapping.tcl -out build/study/kit_mapping.md

#----------------------------------------------------------------------
# Study
#----------------------------------------------------------------------

STUDY_TEMPS  = -40 27 125 150
NOISE_RUNS   = $(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),\
                   $(STUDY_TEMPS:%=build/study/noise/$(cell)/$(corner)/%/margins.txt)))
NOISE        = study/noise.tcl study/extracted.tcl char/deck.tcl char/pool.tcl char/corners.tcl common/files.tcl \
               common/options.tcl
STUDY_REPORT = study/noise_report.tcl $(NOISE)

# Cell, corner and temperature of a run folder such as scaddle_fa_1/typ_1p20V_27C/-40
study_part = $(word $(2),$(subst /, ,$(1)))

KIT_CELLS     = sg13g2_xor2_1 sg13g2_xnor2_1 sg13g2_inv_2 sg13g2_and2_1 sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_a21o_1
KIT_EXTRACTED = $(KIT_CELLS:%=build/extracted/%.spice)
KIT_VIEWS     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
                $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
NEAREST_KIT   = study/nearest_kit.tcl study/nearest_kit_netlist.tcl study/kit_mapping.tcl study/kit_functions.v \
                char/liberty_read.tcl common/options.tcl $(CHAR)

STAGE_DELAY   = study/stage_delay.tcl study/cv_over_i.tcl study/benches.tcl study/extracted.tcl char/deck.tcl \
                char/corners.tcl char/pool.tcl common/files.tcl common/options.tcl
STUDY_CHAINS  = scaddle_fa_1 scaddle_maj3_1 scaddle_maji3_1

study: build/study/noise_margins.md build/study/nearest_kit_cell.md build/study/stage_delay.md \
       build/study/cv_over_i.md figures

# One bench run for each cell, CI corner and temperature, as signoff
# runs it on its own extraction
build/study/noise/%/margins.txt: build/extracted/$$(call study_part,$$*,1).spice $(NOISE)
	PDK=ihp-sg13g2 tclsh study/noise.tcl -cell $(call study_part,$*,1) -netlist $< \
	    -corner $(call study_part,$*,2) -temp $(call study_part,$*,3) -work build/study/noise/$* > /dev/null

build/study/noise_margins.md: $(NOISE_RUNS) $(STUDY_REPORT)
	tclsh study/noise_report.tcl -results build/study/noise -cells "$(CELLS)" -out $@

# The kit cells of the nearest-kit comparison, extracted as the Scaddle
# cells are
$(KIT_EXTRACTED) &: signoff/kit_cells.toml $(KIT_VIEWS)
	PDK=ihp-sg13g2 signoff extract signoff/kit_cells.toml $(KIT_CELLS)
	for netlist in $(KIT_EXTRACTED); do test -s $$netlist || exit 1; done

build/study/nearest_kit_cell.md: $(EXTRACTED) $(KIT_EXTRACTED) lef/scaddle.lef $(NEAREST_KIT)
	tclsh study/nearest_kit.tcl -out $@ -data build/study/nearest_kit_cell.tsv

build/study/stage_delay.md build/study/stage_delay.tsv &: $(EXTRACTED) $(STAGE_DELAY)
	PDK=ihp-sg13g2 tclsh study/stage_delay.tcl -out build/study/stage_delay.md -data build/study/stage_delay.tsv \
	    -work build/study/stage_delay

build/study/cv_over_i.md: $(EXTRACTED) $(STAGE_DELAY)
	PDK=ihp-sg13g2 tclsh study/cv_over_i.tcl -out $@ -work build/study/cv_over_i

# Drawn by every make study into doc/figures and committed with the
# reports
figures: $(NOISE_RUNS) build/study/stage_delay.tsv study/plots.tcl char/corners.tcl common/files.tcl \
         common/options.tcl
	tclsh study/plots.tcl -noise build/study/noise -cells "$(CELLS)" -stage-delay build/study/stage_delay.tsv \
	    -chains "$(STUDY_CHAINS)" -bit 1 -out doc/figures

#----------------------------------------------------------------------
# Test block
#----------------------------------------------------------------------

KIT_LIB      = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
KIT_MODELS   = build/block/models/sg13g2_stdcell.v
BLOCK_SDC    = block/scaddle_block.sdc
BLOCK_CORNER = typ slow

# Netlists of the comparison, and the adder map's own in both forms
COMPARED    = $(foreach variant,scaddle kit behavioural,$(variant)_area $(variant)_speed)
MAPPED      = $(foreach form,carry_save ripple,$(form)_area $(form)_speed)
SYNTHESISED = $(COMPARED) $(MAPPED)

BLOCK_TIMING = $(foreach netlist,$(COMPARED),$(BLOCK_CORNER:%=build/block/timing/$(netlist)_%.rpt))
BLOCK_POWER  = $(COMPARED:%=build/block/power/%.rpt)
BLOCK_SIMS   = $(SYNTHESISED:%=build/block/sim/%/passed) build/block/sim/routed/passed
MAP_CHECKS   = $(MAPPED:%=build/block/synth/%.cells)

block: build/block/routed.txt $(BLOCK_SIMS) $(MAP_CHECKS) build/block/comparison.md build/block/carry.md

$(KIT_MODELS): block/kit_models.tcl common/options.tcl
	tclsh block/kit_models.tcl -out $@

SYNTH = yosys/synth.tcl common/sdc.tcl yosys/scaddle_map.v lib/scaddle_typ_1p20V_27C.lib

# Synthesis of each variant under the area and the speed script
build/block/synth/scaddle_%:     BLOCK_SOURCES = block/scaddle_block.v block/arithmetic.v
build/block/synth/scaddle_%:     BLOCK_CELLS   = lib/scaddle_typ_1p20V_27C.lib
build/block/synth/kit_%:         BLOCK_SOURCES = block/scaddle_block.v block/arithmetic.v block/kit_equivalents.v
build/block/synth/behavioural_%: BLOCK_SOURCES = block/scaddle_block.v block/behavioural.v
build/block/synth/carry_save_%:  BLOCK_SOURCES = block/scaddle_block.v block/behavioural.v
build/block/synth/carry_save_%:  BLOCK_CELLS   = lib/scaddle_typ_1p20V_27C.lib
build/block/synth/carry_save_%:  BLOCK_MAP     = yosys/scaddle_map.v
build/block/synth/carry_save_%:  BLOCK_FORM    = carry_save
build/block/synth/ripple_%:      BLOCK_SOURCES = block/scaddle_block.v block/behavioural.v
build/block/synth/ripple_%:      BLOCK_CELLS   = lib/scaddle_typ_1p20V_27C.lib
build/block/synth/ripple_%:      BLOCK_MAP     = yosys/scaddle_map.v
build/block/synth/ripple_%:      BLOCK_FORM    = ripple

build/block/synth/%.v build/block/synth/%.stat &: $(SYNTH) $(BLOCK_SDC) block/scaddle_block.v block/arithmetic.v \
        block/kit_equivalents.v block/behavioural.v
	@mkdir -p build/block/synth
	TMPDIR=/tmp SYNTH_TOP=scaddle_block SYNTH_SOURCES="$(BLOCK_SOURCES)" SYNTH_SCRIPT=$(lastword $(subst _, ,$*)) \
	    SYNTH_SDC=$(BLOCK_SDC) SYNTH_KIT_LIBERTY=$(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib \
	    SYNTH_CELL_LIBERTY="$(BLOCK_CELLS)" SYNTH_ADDER_MAP="$(BLOCK_MAP)" SYNTH_MAP_FORM="$(BLOCK_FORM)" \
	    SYNTH_NETLIST=build/block/synth/$*.v SYNTH_STAT=build/block/synth/$*.stat \
	    yosys -q -l build/block/synth/$*.log -c yosys/synth.tcl > /dev/null

# Every cell that the adder map targets must be in its netlist
build/block/synth/%.cells: build/block/synth/%.stat yosys/scaddle_map.v block/map_check.tcl common/options.tcl
	tclsh block/map_check.tcl -map yosys/scaddle_map.v -stat $< -form $(BLOCK_FORM) > $@

# Place and route, from the committed LEF and Liberty. The flow's own
# make runs alone, as it does not build under this make's job server.
BLOCK_FLOW    = build/block/flow
BLOCK_RESULTS = $(BLOCK_FLOW)/results/ihp-sg13g2/scaddle_block/base

build/block/6_final.odb build/block/6_final.gds build/block/6_final.def build/block/6_final.v &: \
        build/block/synth/scaddle_speed.v block/config.mk $(BLOCK_SDC) $(GDS) lef/scaddle.lef \
        lib/scaddle_typ_1p20V_27C.lib lib/scaddle_slow_1p08V_125C.lib
	rm -rf $(BLOCK_FLOW)
	mkdir -p $(BLOCK_FLOW)
	cp build/block/synth/scaddle_speed.v $(BLOCK_FLOW)/scaddle_block.v
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL PDK=ihp-sg13g2 TMPDIR=/tmp make -C $(FLOW_HOME) \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    BLOCK_RUN=$(CURDIR)/$(BLOCK_FLOW) WORK_HOME=$(CURDIR)/$(BLOCK_FLOW) NUM_CORES=$$(nproc) finish \
	    > build/block/flow.log 2>&1 || { tail -30 build/block/flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.def \
	    $(BLOCK_RESULTS)/6_final.v build/block/

build/block/routed.txt: build/block/6_final.def block/routed_report.tcl common/files.tcl common/options.tcl
	tclsh block/routed_report.tcl -run $(BLOCK_FLOW) -design scaddle_block -out $@

# Exhaustive vectors on every netlist, with the activity of the
# compared ones kept for their energy
build/block/sim/%/passed: build/block/synth/%.v $(KIT_MODELS) block/block_tb.v block/simulate.tcl verilog/scaddle.v \
        common/options.tcl
	rm -rf build/block/sim/$*
	tclsh block/simulate.tcl -netlist $< -work build/block/sim/$* -sdc $(BLOCK_SDC) -kit-models $(KIT_MODELS) \
	    $(if $(filter $*,$(COMPARED)),-vcd build/block/sim/$*/block.vcd)
	touch $@

build/block/sim/routed/passed: build/block/6_final.v $(KIT_MODELS) block/block_tb.v block/simulate.tcl verilog/scaddle.v \
        common/options.tcl
	rm -rf build/block/sim/routed
	tclsh block/simulate.tcl -netlist $< -work build/block/sim/routed -sdc $(BLOCK_SDC) -kit-models $(KIT_MODELS)
	touch $@

# Delay at both CI corners and energy at the typical one
TYP_LIBERTY  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib lib/scaddle_typ_1p20V_27C.lib
SLOW_LIBERTY = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib lib/scaddle_slow_1p08V_125C.lib

define block_timing
	@mkdir -p build/block/timing
	TIMING_NETLIST=$< TIMING_TOP=scaddle_block TIMING_LIBERTY="$(1)" TIMING_SDC=$(BLOCK_SDC) TIMING_CORNER=$(2) \
	    TIMING_REPORT=$@ sta -no_init -no_splash -exit block/timing.tcl
endef

build/block/timing/%_typ.rpt: build/block/synth/%.v block/timing.tcl $(BLOCK_SDC) $(TYP_LIBERTY)
	$(call block_timing,$(TYP_LIBERTY),typ)

build/block/timing/%_slow.rpt: build/block/synth/%.v block/timing.tcl $(BLOCK_SDC) $(SLOW_LIBERTY)
	$(call block_timing,$(SLOW_LIBERTY),slow)

build/block/power/%.rpt: build/block/synth/%.v build/block/sim/%/passed block/power.tcl block/timing.tcl $(TYP_LIBERTY)
	@mkdir -p build/block/power
	POWER_NETLIST=$< POWER_TOP=scaddle_block POWER_LIBERTY="$(TYP_LIBERTY)" POWER_SDC=$(BLOCK_SDC) POWER_CORNER=typ \
	    POWER_VCD=build/block/sim/$*/block.vcd POWER_SCOPE=block_tb/dut POWER_REPORT=$@ \
	    sta -no_init -no_splash -exit block/power.tcl

build/block/comparison.md: $(BLOCK_TIMING) $(BLOCK_POWER) block/compare.tcl common/files.tcl common/options.tcl
	tclsh block/compare.tcl -synth build/block/synth -timing build/block/timing -power build/block/power -out $@

# Carry delay per bit along the adder's chains, Scaddle against the kit
CARRY_NETS    = adder.carry[0] adder.chain[0].carry_bar adder.carry[2] adder.chain[2].carry_bar adder.carry[4] \
                adder.carry[5] adder.carry[6] adder.carry[7] adder.carry[8]
CARRY_REPORTS = $(foreach netlist,scaddle_speed kit_speed,$(BLOCK_CORNER:%=build/block/carry/$(netlist)_%.rpt))

define block_carry
	@mkdir -p build/block/carry
	CARRY_NETLIST=$< CARRY_TOP=scaddle_block CARRY_LIBERTY="$(1)" CARRY_SDC=$(BLOCK_SDC) CARRY_CORNER=$(2) \
	    CARRY_NETS="$(CARRY_NETS)" CARRY_REPORT=$@ sta -no_init -no_splash -exit block/carry.tcl
endef

build/block/carry/%_typ.rpt: build/block/synth/%.v block/carry.tcl block/timing.tcl $(BLOCK_SDC) $(TYP_LIBERTY)
	$(call block_carry,$(TYP_LIBERTY),typ)

build/block/carry/%_slow.rpt: build/block/synth/%.v block/carry.tcl block/timing.tcl $(BLOCK_SDC) $(SLOW_LIBERTY)
	$(call block_carry,$(SLOW_LIBERTY),slow)

build/block/carry.md: $(CARRY_REPORTS) block/carry_report.tcl common/files.tcl common/options.tcl
	tclsh block/carry_report.tcl -reports build/block/carry -out $@

#----------------------------------------------------------------------
# Arithmetic benchmark
#----------------------------------------------------------------------

BENCH_KERNELS  = adder16 multiplier8x8_signed multiplier16x16 mac16x16
BENCH_NETLISTS = $(foreach kernel,$(BENCH_KERNELS),$(foreach form,kit carry_save ripple,\
                     $(kernel)/$(form)_area $(kernel)/$(form)_speed))
BENCH_TIMING   = $(foreach netlist,$(BENCH_NETLISTS),$(BLOCK_CORNER:%=build/bench/timing/$(netlist)_%.rpt))
BENCH_SIMS     = $(BENCH_NETLISTS:%=build/bench/sim/%/passed)

# Kernel, script and form of a netlist stem such as mac16x16/ripple_speed,
# and the Scaddle views that its form reads
bench_kernel  = $(patsubst %/,%,$(dir $(1)))
bench_script  = $(lastword $(subst _, ,$(notdir $(1))))
bench_form    = $(patsubst %_$(call bench_script,$(1)),%,$(notdir $(1)))
bench_scaddle = $(if $(filter kit,$(call bench_form,$(1))),,$(2))

bench: build/bench/benchmark.md $(BENCH_SIMS)

build/bench/synth/%.v build/bench/synth/%.stat &: $(SYNTH) benchmark/kernels.v benchmark/$$(call bench_kernel,$$*).sdc
	@mkdir -p $(dir build/bench/synth/$*)
	TMPDIR=/tmp SYNTH_TOP=$(call bench_kernel,$*) SYNTH_SOURCES=benchmark/kernels.v \
	    SYNTH_SCRIPT=$(call bench_script,$*) SYNTH_SDC=benchmark/$(call bench_kernel,$*).sdc \
	    SYNTH_KIT_LIBERTY=$(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib \
	    SYNTH_CELL_LIBERTY="$(call bench_scaddle,$*,lib/scaddle_typ_1p20V_27C.lib)" \
	    SYNTH_ADDER_MAP="$(call bench_scaddle,$*,yosys/scaddle_map.v)" \
	    SYNTH_MAP_FORM="$(call bench_scaddle,$*,$(call bench_form,$*))" \
	    SYNTH_NETLIST=build/bench/synth/$*.v SYNTH_STAT=build/bench/synth/$*.stat \
	    yosys -q -l build/bench/synth/$*.log -c yosys/synth.tcl > /dev/null

define bench_timing
	@mkdir -p $(dir $@)
	TIMING_NETLIST=$< TIMING_TOP=$(call bench_kernel,$*) TIMING_LIBERTY="$(1)" \
	    TIMING_SDC=benchmark/$(call bench_kernel,$*).sdc TIMING_CORNER=$(2) TIMING_REPORT=$@ \
	    sta -no_init -no_splash -exit block/timing.tcl > $(basename $@).log 2>&1 || { cat $(basename $@).log; exit 1; }
endef

build/bench/timing/%_typ.rpt: build/bench/synth/%.v block/timing.tcl benchmark/$$(call bench_kernel,$$*).sdc \
        $(TYP_LIBERTY)
	$(call bench_timing,$(TYP_LIBERTY),typ)

build/bench/timing/%_slow.rpt: build/bench/synth/%.v block/timing.tcl benchmark/$$(call bench_kernel,$$*).sdc \
        $(SLOW_LIBERTY)
	$(call bench_timing,$(SLOW_LIBERTY),slow)

build/bench/sim/%/passed: build/bench/synth/%.v benchmark/kernels.v benchmark/kernel_tb.v benchmark/simulate.tcl \
        block/simulate.tcl verilog/scaddle.v $(KIT_MODELS) common/options.tcl
	rm -rf build/bench/sim/$*
	tclsh benchmark/simulate.tcl -kernel $(call bench_kernel,$*) -rtl benchmark/kernels.v -netlist $< \
	    -work build/bench/sim/$* -kit-models $(KIT_MODELS)
	touch $@

build/bench/benchmark.md: $(BENCH_TIMING) $(BENCH_NETLISTS:%=build/bench/synth/%.stat) $(BENCH_SIMS) $(BENCH_REPORT)
	tclsh benchmark/report.tcl -synth build/bench/synth -timing build/bench/timing -out $@

# One kernel placed and routed by the user's recipe, with the same
# kernel on kit cells alone beside it. CI leaves it out for its time.
ROUTE_KERNEL  = mac16x16
ROUTE_NETLIST = carry_save_speed kit_speed

bench-route: $(ROUTE_NETLIST:%=build/bench/route/%/routed.txt)
	PDK=ihp-sg13g2 signoff run signoff/$(ROUTE_KERNEL).toml --only routed

build/bench/route/%/6_final.odb build/bench/route/%/6_final.gds build/bench/route/%/6_final.def &: \
        build/bench/synth/$(ROUTE_KERNEL)/%.v benchmark/config.mk benchmark/$(ROUTE_KERNEL).sdc $(GDS) lef/scaddle.lef \
        lib/scaddle_typ_1p20V_27C.lib lib/scaddle_slow_1p08V_125C.lib
	rm -rf build/bench/route/$*
	mkdir -p build/bench/route/$*
	cp $< build/bench/route/$*/$(ROUTE_KERNEL).v
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL PDK=ihp-sg13g2 TMPDIR=/tmp make -C $(FLOW_HOME) \
	    DESIGN_CONFIG=$(CURDIR)/benchmark/config.mk BENCH_KERNEL=$(ROUTE_KERNEL) \
	    BENCH_RUN=$(CURDIR)/build/bench/route/$* WORK_HOME=$(CURDIR)/build/bench/route/$* NUM_CORES=$$(nproc) finish \
	    > build/bench/route/$*/flow.log 2>&1 || { tail -30 build/bench/route/$*/flow.log; exit 1; }
	cp $(foreach view,odb gds def,build/bench/route/$*/results/ihp-sg13g2/$(ROUTE_KERNEL)/base/6_final.$(view)) \
	    build/bench/route/$*/

build/bench/route/%/routed.txt: build/bench/route/%/6_final.def block/routed_report.tcl common/files.tcl common/options.tcl
	tclsh block/routed_report.tcl -run build/bench/route/$* -design $(ROUTE_KERNEL) -out $@ \
	    $(if $(filter kit_%,$*),-reference yes)

#----------------------------------------------------------------------
# Checks
#----------------------------------------------------------------------

views: cdl layout lef pins edges kit-mapping extract lib verilog

signoff: views block study
	PDK=ihp-sg13g2 signoff run signoff/scaddle.toml

# The hold and noise tests simulate extracted cells
test: $(EXTRACTED) $(KIT_EXTRACTED)
	tclsh tests/all.tcl

# The committed record is regenerated only when the kit changes
kit-edges:
	tclsh layout/measure_kit.tcl

# The committed datasheet's pin table, after a change of pins
pin-table: build/lef/scaddle.lef
	tclsh layout/pin_access.tcl -lef build/lef/scaddle.lef -record layout/kit_edges.tcl \
	    -document doc/datasheet.md -out doc/datasheet.md

# The committed Liberty, Verilog and datasheet timing tables, after a
# change of cells or drivers
commit-views: $(LIBERTY) build/verilog/scaddle.v
	cp $(LIBERTY) lib/
	cp build/verilog/scaddle.v verilog/
	tclsh char/datasheet.tcl -typical build/lib/scaddle_typ_1p20V_27C.lib -slow build/lib/scaddle_slow_1p08V_125C.lib \
	    -document doc/datasheet.md -out doc/datasheet.md

# The committed datasheet's block comparison, after a change of the
# block, its scripts or the committed views
commit-block: build/block/comparison.md build/block/carry.md
	tclsh block/compare.tcl -synth build/block/synth -timing build/block/timing -power build/block/power \
	    -document doc/datasheet.md -out doc/datasheet.md
	tclsh block/carry_report.tcl -reports build/block/carry -document doc/datasheet.md -out doc/datasheet.md

# The committed datasheet's benchmark tables, after a change of the
# kernels, the map or the committed views
commit-bench: build/bench/benchmark.md
	tclsh benchmark/report.tcl -synth build/bench/synth -timing build/bench/timing \
	    -document doc/datasheet.md -out doc/datasheet.md

# The committed study reports and the datasheet's study tables, after
# a change of cells or study scripts
commit-study: study
	cp build/study/noise_margins.md build/study/nearest_kit_cell.md build/study/stage_delay.md \
	    build/study/cv_over_i.md study/reports/
	tclsh study/noise_report.tcl -results build/study/noise -cells "$(CELLS)" -out build/study/noise_margins.md \
	    -document doc/datasheet.md -datasheet doc/datasheet.md
	tclsh study/nearest_kit.tcl -report build/study/nearest_kit_cell.md -document doc/datasheet.md \
	    -datasheet doc/datasheet.md
	tclsh study/excerpt.tcl -report build/study/stage_delay.md -section "Estimate Against Transient" \
	    -tag stage_delay -document doc/datasheet.md -out doc/datasheet.md
	tclsh study/excerpt.tcl -report build/study/stage_delay.md -section "Largest Gap" -tag stage_gap \
	    -document doc/datasheet.md -out doc/datasheet.md
	tclsh study/excerpt.tcl -report build/study/cv_over_i.md -section Figures -tag cv_over_i \
	    -document doc/datasheet.md -out doc/datasheet.md

clean:
	rm -rf build
