# Scaddle

## 1. Description

Scaddle is an add-on library of arithmetic standard cells for the IHP SG13G2 process. Its cells abut the kit's sg13g2_stdcell library in the same 3.78 um rows, so a block can place both libraries side by side.

The library holds six cells today: scaddle_xor2_2, a two-input XOR with drive strength 2, scaddle_ha_1, a half adder, scaddle_maj3_1, a three-input majority gate that serves as a carry cell, scaddle_fa_1, a mirror full adder, scaddle_maji3_1, an inverting majority gate for carry chains of alternating polarity, and scaddle_xor3_1, a three-input XOR for the sums of such a chain. The other cells of the library are listed in signoff/pending.

## 2. Required tools

Scaddle builds with the open tools below. It finds the process kit ihp-sg13g2 under the folder named by PDK_ROOT, which defaults to /opt/pdk.

| Tool | Command |
|---|---|
| IHP SG13G2 kit | $PDK_ROOT/ihp-sg13g2 |
| Magic | magic |
| xschem | xschem |
| netgen | netgen |
| KLayout | klayout |
| ngspice | ngspice |
| Yosys | yosys |
| Icarus Verilog | iverilog |
| Tcl 8.6 with tcllib | tclsh |
| GNU make | make |
| gnuplot, Debian's gnuplot-nox | gnuplot |
| OpenROAD with OpenSTA | openroad, sta |
| OpenROAD-flow-scripts | make -C $FLOW_HOME |
| Project sign-off | signoff |

The sign-off command `signoff` is not part of this repository. It must be installed on the machine, and the project calls it as it is.

## 3. Building and testing

Two commands, each run from the repository's root, cover normal use.

| Command | Action |
|---|---|
| `make` | Builds every view of the cells that exist, characterises them at both CI corners, builds the test block and the benchmark, then runs `signoff run signoff/scaddle.toml`. |
| `make test` | Extracts the Scaddle cells and the kit cells of the study, runs the tests in tests/ and ends with the line `N passed, N failed`, followed by `, N listed misses` when a listed test fails. |

The test run fails when any test fails or is skipped, when a test file stops before its summary, and when no test file is found. A test that fails today stays in and is listed in tests/misses with its reason. Such a listed miss is counted apart and does not fail the run, and a listed test that passes again fails the run until its line is removed.

`make block` builds the test block of an 8-bit ripple adder and a 4 by 4 multiplier into build/block/. It synthesises the block with Yosys, places and routes it through OpenROAD-flow-scripts, found under FLOW_HOME (default /opt/orfs/flow), from the committed LEF and Liberty, runs every input vector on the synthesised and routed netlists in Icarus Verilog, compares the block with the same netlist on kit cells alone and times the carry of each chain of its adder bit by bit. `make commit-block` rewrites the comparison and carry tables of the datasheet after a change of the block or of the committed views. It synthesises the block's behavioural adder and multiplier through both forms of the adder map as well and runs every vector on them.

`make bench` synthesises the arithmetic kernels of benchmark/ on kit cells alone and through both forms of the adder map under both synthesis scripts, times each netlist at both CI corners with OpenSTA, checks each against its RTL in Icarus Verilog and writes the comparison into build/bench/benchmark.md. `make commit-bench` rewrites its tables in the datasheet. `make bench-route` places and routes the mac16x16 kernel through the recipe of section 4, beside the same kernel on kit cells alone, and runs the routed check of signoff/mac16x16.toml on it. CI leaves that target out for its time.

`make study` runs the study of section 14 of the datasheet. It sweeps the transfer curve of every inverting stage of every cell at both CI corners and four temperatures, estimates the stage delays of the fa_1, maj3_1 and maji3_1 carry chains against their transient delays, gives a CV/I figure for every output, sets each cell beside its nearest kit cells, writes the reports to build/study and draws the figures in doc/figures with gnuplot. `make commit-study` copies the reports to study/reports and rewrites the study tables of the datasheet. The sign-off runs the noise-margin benches itself on its own extraction.

A few more targets serve the work on cells. `make lib` characterises both CI corners into build/lib/ and prints the time of each corner, `make verilog` writes the Verilog models from the typical Liberty, and `make commit-views` copies the fresh Liberty and Verilog into lib/ and verilog/ and rewrites the timing tables of the datasheet. Characterisation runs as many ngspice jobs at once as there are cores, or as many as SCADDLE_JOBS gives.

## 4. Using Scaddle in a design

### 4.1 Synthesis

A design reaches the Scaddle cells through the Yosys script yosys/synth.tcl, the same script that synthesises the test block and the benchmark. It runs the coarse part of Yosys's `synth`, applies the adder map yosys/scaddle_map.v to the full adders of multiplier and multi-operand trees, maps the flip-flops and the rest of the logic onto the kit's typical Liberty through ABC, and writes a flat netlist. ABC sees the kit's Liberty alone, so a Scaddle cell enters the netlist only through the map or as an instance in the RTL. The script takes its settings from the environment, as listed in the table below.

| Setting | Value |
|---|---|
| SYNTH_TOP | Top module |
| SYNTH_SOURCES | Verilog sources, separated by spaces |
| SYNTH_SDC | SDC file with one create_clock, whose period is the delay target of the speed script |
| SYNTH_SCRIPT | `speed` for the flow's abc_speed.script under FLOW_HOME, or `area` for Yosys's own `abc -liberty` |
| SYNTH_KIT_LIBERTY | The kit's sg13g2_stdcell_typ_1p20V_25C.lib |
| SYNTH_CELL_LIBERTY | lib/scaddle_typ_1p20V_27C.lib, needed with a map |
| SYNTH_ADDER_MAP | yosys/scaddle_map.v, or empty for kit cells alone |
| SYNTH_MAP_FORM | `carry_save` (the default) or `ripple` |
| SYNTH_NETLIST, SYNTH_STAT | Netlist and Yosys statistics written |

The design is named in four shell variables, and the commands that follow them are used as they stand. TMPDIR is set short because ABC can hang under a long one.

```sh
export SCADDLE=$HOME/scaddle
export DESIGN_TOP=my_top
export DESIGN_SOURCES="rtl/my_top.v rtl/my_datapath.v"
export DESIGN_SDC=constraint.sdc
```

<!-- begin recipe: synthesis -->
```sh
TMPDIR=/tmp \
SYNTH_TOP=$DESIGN_TOP \
SYNTH_SOURCES="$DESIGN_SOURCES" \
SYNTH_SDC=$DESIGN_SDC \
SYNTH_SCRIPT=speed \
SYNTH_KIT_LIBERTY=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
SYNTH_CELL_LIBERTY=$SCADDLE/lib/scaddle_typ_1p20V_27C.lib \
SYNTH_ADDER_MAP=$SCADDLE/yosys/scaddle_map.v \
SYNTH_MAP_FORM=carry_save \
SYNTH_NETLIST=$DESIGN_TOP.v \
SYNTH_STAT=$DESIGN_TOP.stat \
yosys -q -l $DESIGN_TOP.synth.log -c $SCADDLE/yosys/synth.tcl
```
<!-- end recipe: synthesis -->

tests/recipe.test runs these commands on the test block, with its top, sources and SDC in the four variables, and runs every vector of the block on the netlist that they write.

### 4.2 Forms of the adder map

The map has two forms. The carry-save form, the default, maps the vector full adders ($fa) that Yosys's `maccmap` makes of multiplier and multi-operand trees onto scaddle_fa_1, and onto scaddle_ha_1 where an input is a constant 0. It leaves every adder, subtractor and comparator ($alu) to Yosys and ABC, which build a faster adder from kit gates than a ripple of Scaddle cells. The ripple form, chosen with SYNTH_MAP_FORM=ripple, also turns each adding $alu into an alternating-polarity chain of scaddle_maji3_1 and scaddle_xor3_1, with kit inverters on the operands and sums of every other bit. Neither form maps a subtractor or a comparator.

The benchmark of the Scaddle Cell Library Datasheet, section 13, measures both forms against kit cells alone, and the table below gives the choice that its figures support today.

| Design | Setting |
|---|---|
| Multipliers and sums of several operands with timing margin | ripple form: 0.64x to 0.69x the area under the speed script at 1.11x to 1.21x the delay, smaller than the carry-save form at the same delay |
| The same under the area script | ripple form: faster than kit cells alone on every kernel, at 0.86x to 1.02x the area |
| Adders alone under the speed script | ripple form for area, 0.93x the area at 1.11x the delay |
| Designs bound by delay | SYNTH_ADDER_MAP left empty, which gives kit cells alone |

### 4.3 Place and route

OpenROAD-flow-scripts places and routes the netlist on its ihp-sg13g2 platform when the design's config.mk names the netlist in SYNTH_NETLIST_FILES, which stops the flow's own synthesis, and adds the Scaddle views with the lines below, where SCADDLE is set to the path of this repository. The platform builds its Liberty lists from ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS and reads no fast Liberty. The GDS of the cells is built by `make layout` in this repository, into build/gds/.

<!-- begin recipe: flow -->
```make
export ADDITIONAL_LEFS      += $(SCADDLE)/lef/scaddle.lef
export ADDITIONAL_GDS       += $(sort $(wildcard $(SCADDLE)/build/gds/scaddle_*.gds))
export ADDITIONAL_TYP_LIBS  += $(SCADDLE)/lib/scaddle_typ_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS += $(SCADDLE)/lib/scaddle_slow_1p08V_125C.lib
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
```
<!-- end recipe: flow -->

FILL_CELLS leaves out the kit's sg13g2_decap_4 and sg13g2_decap_8, which the platform adds by default. With them, the routed mac16x16 of `make bench-route` failed the kit's DRC deck on rule M1.b once, between an sg13g2_decap_4 and the sg13g2_and2_1 beside it, two kit cells. block/config.mk and benchmark/config.mk hold these lines as they stand, and tests/recipe.test compares them.

The flow's own ADDER_MAP_FILE is not the route to the Scaddle cells. The flow then runs Yosys's extract_fa on the lowered netlist, which finds full and half adders in every carry chain, subtractors and comparators included, and the map turns each into a Scaddle cell. A 16-bit subtractor with a less-than comparator, taken through that sequence in a Yosys run outside make for this landing, came out with 8 scaddle_fa_1 and 15 scaddle_ha_1, where yosys/synth.tcl maps it onto kit cells alone in either form. At review, three arithmetic designs taken through ADDER_MAP_FILE came out 0.77x to 0.87x the area of kit cells alone and 0.68 to 0.85 ns slower.

## 5. Sign-off

The last line that `signoff` prints is its verdict. Only SIGNOFF PASS means that the library is signed off. SIGNOFF OPEN means that every check that failed has a row on signoff/pending, so the library is still in progress.

## 6. Repository layout

The repository is organised in the folders below.

| Folder | Contents |
|---|---|
| cells/ | Schematics and symbols of the cells, and the export of their CDL netlists |
| layout/ | Cell layouts and the row edges measured from the kit |
| lef/ | Abstract views of the cells for placement and routing |
| char/ | Characterisation drivers, and the writers of the Verilog models and the datasheet's timing tables |
| common/ | Text file, marked-section, command-line and SDC helpers that the scripts share |
| lib/ | Liberty of the two CI corners, generated by char/characterise.tcl |
| verilog/ | Verilog models of the cells, generated from the typical Liberty |
| signoff/ | Sign-off configuration, specification limits and the pending list |
| study/ | Comparisons with the kit's cells and their short reports in study/reports/ |
| block/ | Test block RTL, kit-only equivalents, SDC, flow settings, testbench and the comparison scripts |
| benchmark/ | Arithmetic kernels, their SDC files, bench and report scripts, and the flow settings of a routed kernel |
| yosys/ | Yosys synthesis script for designs with Scaddle cells, and the adder map |
| tests/ | Tests of the project's own scripts, run by tests/all.tcl |
| tests/cases/ | Test inputs written for this project |
| tests/fixtures/ | Test inputs taken from elsewhere |
| doc/ | Documents of the library |
| build/ | Generated views and reports, never committed |

## 7. Packages

The customer named the packages that Scaddle is built and checked with. The table below lists them with the command that runs each one.

| Package | Command |
|---|---|
| Tcl | tclsh |
| xschem | xschem |
| Magic | magic |
| netgen, or the KLayout LVS deck of the kit | netgen, klayout |
| ngspice | ngspice |
| Yosys | yosys |
| OpenROAD | openroad |
| Icarus Verilog | iverilog |

All of these packages are installed on the build machine, and the project uses no substitute for any of them.
