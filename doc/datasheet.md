# Scaddle Cell Library Datasheet

## 1. Design

Scaddle is an add-on library of arithmetic cells for the IHP SG13G2 process. Its cells sit in the 3.78 um rows of sg13g2_stdcell on the kit's 0.48 um CoreSite and abut the kit's cells on either side. Every cell is static complementary CMOS on the kit's low-voltage devices sg13_lv_nmos and sg13_lv_pmos at a gate length of 0.13 um and runs from the 1.2 V core supply. Each cell ties its own wells under both rails in the kit's way, so no tap cell is needed.

The first cell drawn is scaddle_xor2_2. The other cells of the first release, the second-release items and the corners still to be characterised are rows of signoff/pending.

## 2. Cells

The table lists the cells that are drawn and pass the drawn checks of `signoff run signoff/scaddle.toml` (drc, abutment, lvs, pex, lef and original).

| Cell | Function | Drive | Transistors | Width (sites) | Area (um2) |
|---|---|---|---|---|---|
| scaddle_xor2_2 | X = A ^ B | 2 | 14 | 10 | 18.144 |

The kit ships no XOR at drive 2. Its nearest equal at that drive is the mapping of sg13g2_xnor2_1 driving sg13g2_inv_2, and sg13g2_xor2_1 is the nearest single cell at drive 1. The table below sets both beside scaddle_xor2_2. Each kit width is the SIZE line of the cell's MACRO in the kit's sg13g2_stdcell.lef (3.84 um for xnor2_1 and xor2_1, 1.92 um for inv_2), and each area is that width times the 3.78 um row.

| Kit cell or mapping | Drive | Width (sites) | Area (um2) | scaddle_xor2_2 against it |
|---|---|---|---|---|
| sg13g2_xnor2_1 driving sg13g2_inv_2 | 2 | 12 | 21.773 | 2 sites narrower |
| sg13g2_xor2_1 | 1 | 8 | 14.515 | 2 sites wider |

scaddle_xor2_2 is two sites narrower than the kit's drive-2 mapping and two sites wider than sg13g2_xor2_1. The two extra sites hold the drive-2 output inverter, whose devices equal those of sg13g2_inv_2, while the kit's xor2_1 drives its output straight from the complex gate at drive 1. The cell holds 0.71 sites for each transistor, against the kit's density of about 0.8. The cell's area is the figure scaddle_xor2_2.area_um2 of the lvs check in that run.

## 3. Row Template

The row edges are measured from the kit's GDS by `make kit-edges` (`tclsh layout/measure_kit.tcl`), which reads the records of sg13g2_stdcell.gds in plain Tcl and writes layout/kit_edges.tcl. The reference cell is sg13g2_inv_1, and the spread column gives the least and greatest value over the 84 row cells of the kit. Extents along x are given as the overhang past the cell boundary on each side.

| Feature | Kit layer | Extent in y (um) | Overhang in x (um) | Spread over the kit |
|---|---|---|---|---|
| Cell height | prBoundary 189/4 | 0 to 3.780 | 0 | 3.780 in every cell |
| Site width | prBoundary 189/4 | | | 0.480, greatest common divisor of all widths |
| VSS rail | Metal1 8/0 | -0.220 to 0.220 | 0 | the same in every cell |
| VDD rail | Metal1 8/0 | 3.560 to 4.000 | 0 | the same in every cell |
| Substrate tie | Activ 1/0 | -0.150 to 0.150 | 0 | the same in every cell |
| Well tie | Activ 1/0 | 3.630 to 3.930 | 0 | the same in every cell |
| Tie contacts | Cont 6/0 | 0.160 squares centred on the rails | first centre 0.240, pitch 0.480 | the same where present |
| NWell | NWell 31/0 | 1.750 to 4.170 | 0.240 | bottom 1.750 to 2.215, overhang 0.240 to 0.300 |
| pSD at the substrate tie | pSD 14/0 | -0.180 to 0.180 | 0.070 | overhang 0.030 to 0.300 |
| pSD over the PMOS | pSD 14/0 | 1.760 to 3.600 | 0.070 | bottom 1.760 to 2.460, overhang 0.065 to 0.160 |

Every `make` measures the kit again into build/kit_edges.tcl, and the rebuilt check of `signoff run signoff/scaddle.toml` holds the committed record equal to it, so a change in the kit's GDS stops the build until `make kit-edges` is run and the new record is committed.

Scaddle cells draw these edges with the reference cell's values. The pSD over the PMOS is written as a Magic mask hint across the full width plus the overhang, and the pSD of the substrate tie is derived by Magic from the tie, 0.030 past each side.

The transistors of every cell sit in fixed bands that layout/row.tcl derives from these edges and from the kit's rule deck. NMOS islands start at y = 0.480, where the gate keeps 0.30 um from the tie's pSD (pSD.j), and PMOS islands end at y = 3.300, where the PMOS pSD still encloses the gate by 0.30 um (pSD.i). The channel between the islands holds three rows of poly contacts.

## 4. scaddle_xor2_2

### 4.1 Circuit

The cell computes X = A ^ B in three stages. A NAND2 gives nand = !(A & B). An OAI21 gives xnor = !((A | B) & nand), which is the complex XNOR gate, and an inverter at drive 2 gives X. The NMOS devices of the OAI21 put the nand-gated device next to VSS with A and B in parallel above it, and its PMOS stack puts B next to VDD, because that order lets the NAND2 and the OAI21 share one diffusion island of each polarity.

The ports are listed below in the order of the schematic's symbol.

| Port | Direction | Use |
|---|---|---|
| X | output | signal |
| A | input | signal |
| B | input | signal |
| VDD | inout | power |
| VSS | inout | ground |

The devices are listed below as the schematic holds them. All have l = 0.13 um.

| Stage | NMOS | PMOS |
|---|---|---|
| NAND2 | 2 in series, w = 0.64 um | 2 in parallel, w = 1.00 um |
| OAI21 | nand device w = 0.64 um to VSS, A and B devices in parallel, w = 0.64 um | B and A in series, w = 1.00 um, nand device w = 1.00 um in parallel |
| Output inverter | 2 fingers, w = 0.74 um each | 2 fingers, w = 1.12 um each |

### 4.2 Layout

The layout is 10 sites wide (4.80 um) and uses Metal1 alone. The NAND2 and the OAI21 share one NMOS island and the output inverter has its own, while one PMOS island runs the full cell and is wider under the inverter. The A pin is a bar in the middle contact row of the channel, the B net crosses the xnor connection on a Metal1 track over the PMOS, and the X pin is a vertical strip over the inverter's shared drain.

The signal pins are Metal1 shapes, as in the kit's cells, and each is long enough to offer a router several places for a Via1. The table gives each pin's main shape as lef/scaddle.lef holds it. The ORFS ihp-sg13g2 platform lays its routing tracks from the die origin, so where a track crosses a pin depends on where the cell is placed, and the layout itself guarantees no track crossing inside a pin. Pin access is shown only by a routed block, and none has been routed with the cell yet.

| Pin | Main shape | Extent in x (um) | Extent in y (um) | Width (um) | Length (um) | Metal1 area (um2) |
|---|---|---|---|---|---|---|
| A | horizontal bar in the middle contact row | 0.550 to 2.170 | 1.600 to 1.820 | 0.220 | 1.620 | 0.374 |
| B | horizontal bar over the PMOS, with a leg down to each input gate | 1.270 to 3.035 | 2.720 to 2.880 | 0.160 | 1.765 | 0.578 |
| X | vertical strip over the inverter's shared drain | 3.800 to 4.070 | 0.500 to 3.280 | 0.270 | 2.780 | 0.812 |

The legs of B run down to y = 2.000 at x = 1.07 to 1.43 um and to y = 1.995 at x = 2.72 to 3.035 um, and the X strip widens to x = 3.735 um between y = 1.750 and 2.700 um. The areas are those of the whole pin, legs included.

## 5. Sign-off

`make` builds the CDL, GDS and LEF of every cell and runs `signoff run signoff/scaddle.toml`. Only a last line of SIGNOFF PASS is signed off. Every check that fails today, and every cell, corner, study item, block and fault that is not built yet, stands in signoff/pending with its reason, so the run ends with SIGNOFF OPEN.
