# Scaddle

## 1. Description

Scaddle is an add-on library of arithmetic standard cells for the IHP SG13G2 process. Its cells abut the kit's sg13g2_stdcell library in the same 3.78 um rows, so a block can place both libraries side by side.

The library holds four cells today: scaddle_xor2_2, a two-input XOR with drive strength 2, scaddle_ha_1, a half adder, scaddle_maj3_1, a three-input majority gate that serves as a carry cell, and scaddle_fa_1, a mirror full adder. The other cells of the library are listed in signoff/pending.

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
| Tcl 8.6 with tcllib | tclsh |
| GNU make | make |
| Project sign-off | signoff |

The sign-off command `signoff` is not part of this repository. It must be installed on the machine, and the project calls it as it is.

## 3. Building and testing

Two commands, each run from the repository's root, cover normal use.

| Command | Action |
|---|---|
| `make` | Builds every view of the cells that exist, then runs `signoff run signoff/scaddle.toml`. |
| `make test` | Runs the tests in tests/ and ends with the line `N passed, N failed`. |

The test run fails when any test fails or is skipped, when a test file stops before its summary, and when no test file is found.

## 4. Sign-off

The last line that `signoff` prints is its verdict. Only SIGNOFF PASS means that the library is signed off. SIGNOFF OPEN means that every check that failed has a row on signoff/pending, so the library is still in progress.

## 5. Repository layout

The repository is organised in the folders below.

| Folder | Contents |
|---|---|
| cells/ | Schematics and symbols of the cells, and the export of their CDL netlists |
| layout/ | Cell layouts and the row edges measured from the kit |
| lef/ | Abstract views of the cells for placement and routing |
| signoff/ | Sign-off configuration, specification limits and the pending list |
| study/ | Comparisons with the kit's cells and their short reports in study/reports/ |
| tests/ | Tests of the project's own scripts, run by tests/all.tcl |
| tests/cases/ | Test inputs written for this project |
| tests/fixtures/ | Test inputs taken from elsewhere |
| doc/ | Documents of the library |
| build/ | Generated views and reports, never committed |

## 6. Packages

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
