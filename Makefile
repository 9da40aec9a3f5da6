#======================================================================
# Makefile    Build and sign-off of the Scaddle cell library
#======================================================================

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

# A failed pin table must not leave a datasheet that looks up to date
.DELETE_ON_ERROR:

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Central cells first, so that their faults show first
CELLS = scaddle_xor2_2 scaddle_ha_1 scaddle_maj3_1 scaddle_fa_1

# Corners characterised on every landing
CORNERS = typ_1p20V_27C slow_1p08V_125C

GDS       = $(CELLS:%=build/gds/%.gds)
CDL       = $(CELLS:%=build/cdl/%.cdl)
RAW_LEF   = $(CELLS:%=build/lef/raw/%.lef)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
LIBERTY   = $(CORNERS:%=build/lib/scaddle_%.lib)
CHAR      = char/characterise.tcl char/cells.tcl char/corners.tcl char/deck.tcl char/pool.tcl char/liberty.tcl \
            common/files.tcl

.PHONY: all cdl layout lef pins edges kit-mapping extract lib verilog views signoff test kit-edges pin-table \
        commit-views clean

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

build/verilog/scaddle.v: build/lib/scaddle_typ_1p20V_27C.lib char/verilog.tcl char/liberty_read.tcl common/files.tcl
	@mkdir -p build/verilog
	tclsh char/verilog.tcl -lib $< -out $@

# The datasheet with a fresh pin table and timing tables, which
# [[rebuilt]] holds to the committed one
pins: build/doc/datasheet.md

build/doc/datasheet.pins.md: build/lef/scaddle.lef layout/kit_edges.tcl layout/pin_access.tcl common/files.tcl \
                             doc/datasheet.md
	tclsh layout/pin_access.tcl -lef build/lef/scaddle.lef -record layout/kit_edges.tcl \
	    -document doc/datasheet.md -out $@

build/doc/datasheet.md: build/doc/datasheet.pins.md $(LIBERTY) char/datasheet.tcl char/liberty_read.tcl common/files.tcl
	tclsh char/datasheet.tcl -typical build/lib/scaddle_typ_1p20V_27C.lib -slow build/lib/scaddle_slow_1p08V_125C.lib \
	    -document build/doc/datasheet.pins.md -out $@

# A fresh measurement of the kit, which [[rebuilt]] holds to the record
edges:
	@mkdir -p build
	tclsh layout/measure_kit.tcl -out build/kit_edges.tcl

# A fresh mapping of the functions onto the kit, which [[rebuilt]] holds to the report
kit-mapping:
	tclsh study/kit_mapping.tcl -out build/study/kit_mapping.md

#----------------------------------------------------------------------
# Checks
#----------------------------------------------------------------------

views: cdl layout lef pins edges kit-mapping extract lib verilog

signoff: views
	PDK=ihp-sg13g2 signoff run signoff/scaddle.toml

# The hold test simulates the extracted full adder
test: build/extracted/scaddle_fa_1.spice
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

clean:
	rm -rf build
