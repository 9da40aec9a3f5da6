# Scaddle Cell Library Datasheet

## 1. Design

Scaddle is an add-on library of arithmetic cells for the IHP SG13G2 process. Its cells sit in the 3.78 um rows of sg13g2_stdcell on the kit's 0.48 um CoreSite and abut the kit's cells on either side. Every cell is static complementary CMOS on the kit's low-voltage devices sg13_lv_nmos and sg13_lv_pmos at a gate length of 0.13 um and runs from the 1.2 V core supply. Each cell ties its own wells under both rails in the kit's way, so no tap cell is needed.

Six cells are drawn so far. The four central cells are scaddle_xor2_2, scaddle_ha_1, scaddle_maj3_1 and scaddle_fa_1, and scaddle_maji3_1 and scaddle_xor3_1 serve the alternating-polarity carry chain of a ripple adder. The other cells of the first release, the second-release items and the corners still to be characterised are rows of signoff/pending.

## 2. Cells

The table lists the cells that are drawn and pass the drawn checks of `signoff run signoff/scaddle.toml` (drc, abutment, lvs, pex, lef and original). Each area is the figure CELL.area_um2 of the lvs check in that run.

| Cell | Function | Drive | Transistors | Width (sites) | Area (um2) | Sites per transistor |
|---|---|---|---|---|---|---|
| scaddle_xor2_2 | X = A ^ B | 2 | 14 | 10 | 18.144 | 0.71 |
| scaddle_ha_1 | S = A ^ B, CO = A & B | 1 | 14 | 12 | 21.773 | 0.86 |
| scaddle_maj3_1 | X = maj(A, B, C) | 1 | 12 | 8 | 14.515 | 0.67 |
| scaddle_fa_1 | S = A ^ B ^ C, CO = maj(A, B, C) | 1 | 28 | 19 | 34.474 | 0.68 |
| scaddle_maji3_1 | Y = !maj(A, B, C) | 1 | 20 | 13 | 23.587 | 0.65 |
| scaddle_xor3_1 | X = A ^ B ^ C | 1 | 20 | 14 | 25.402 | 0.70 |

All six cells use Metal1 alone. Each holds fewer sites for each transistor than the kit's density of about 0.8, except scaddle_ha_1 with 0.86, because the pin rule of section 10 cost it one site. The transistors of scaddle_maji3_1 are counted by finger.

The kit ships no XOR at drive 2, no half adder, no majority gate and no full adder, so each cell is set beside the kit cells that do the same work. For scaddle_xor2_2 these are sg13g2_xnor2_1 driving sg13g2_inv_2, its nearest equal at drive 2, and sg13g2_xor2_1, the nearest single cell at drive 1. Each kit width of that row is the SIZE line of the cell's MACRO in the kit's sg13g2_stdcell.lef (3.84 um for xnor2_1 and xor2_1, 1.92 um for inv_2). scaddle_xor3_1 is set beside two sg13g2_xor2_1 in series as well as beside its mapping. The half adder, the majority, the inverting majority, the three-input XOR and the full adder are set beside the cells that Yosys chooses when it maps the same function onto the kit with `abc -liberty` on the kit's typical Liberty, sg13g2_stdcell_typ_1p20V_25C.lib. That mapping is made by `make kit-mapping` (`tclsh study/kit_mapping.tcl`), whose report study/reports/kit_mapping.md gives the cells, their area and their width, and every `make` repeats it and holds the report equal to the fresh one. Each kit area is the width times the 3.78 um row.

| Scaddle cell | Kit cell or mapping | Drive | Width (sites) | Area (um2) | Scaddle cell against it |
|---|---|---|---|---|---|
| scaddle_xor2_2 | sg13g2_xnor2_1 driving sg13g2_inv_2 | 2 | 12 | 21.773 | 2 sites narrower |
| scaddle_xor2_2 | sg13g2_xor2_1 | 1 | 8 | 14.515 | 2 sites wider |
| scaddle_ha_1 | sg13g2_xor2_1 and sg13g2_and2_1 | 1 | 13 | 23.587 | 1 site narrower |
| scaddle_maj3_1 | two sg13g2_nand2_1 and sg13g2_o21ai_1 | 1 | 13 | 23.587 | 5 sites narrower |
| scaddle_fa_1 | sg13g2_a21o_1, sg13g2_and2_1 and two sg13g2_xor2_1 | 1 | 28 | 50.803 | 9 sites narrower |
| scaddle_maji3_1 | sg13g2_a21o_1 and sg13g2_o21ai_1 | 1 | 12 | 21.773 | 1 site wider |
| scaddle_xor3_1 | two sg13g2_xor2_1 in series | 1 | 16 | 29.030 | 2 sites narrower |
| scaddle_xor3_1 | two sg13g2_xnor2_1 | 1 | 16 | 29.030 | 2 sites narrower |

scaddle_xor2_2 is two sites wider than sg13g2_xor2_1 because its two extra sites hold the drive-2 output inverter, whose devices equal those of sg13g2_inv_2, while the kit's xor2_1 drives its output straight from the complex gate at drive 1. scaddle_ha_1 shares the nand of its XOR core with the carry, so CO costs one inverter where the kit mapping needs an and2_1. scaddle_maj3_1 computes the inverted majority in one mirror stage of ten transistors and restores it with one inverter, where the kit mapping takes three gates of 14 transistors. scaddle_fa_1 reuses that carry-bar stage for the sum, so S costs one mirror stage of 14 transistors and an inverter, where the kit mapping spends two XOR gates on it. scaddle_maji3_1 is one site wider than its kit mapping because every device of its mirror stage is doubled for the load of the carry chain (section 8.1). scaddle_xor3_1 holds two XOR cores without an inverter in 14 sites, two fewer than two kit XOR gates. Section 14.5 compares delay, energy, input capacitance and leakage with the same kit cells, and names each cell that is slower or hungrier than its kit side.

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

The layout is 10 sites wide (4.80 um) and uses Metal1 alone. The NAND2 and the OAI21 form the XOR core, which the procedure row::xor_core of layout/row.tcl draws in the left seven sites, so scaddle_ha_1 has the same core. The NAND2 and the OAI21 share one NMOS island and the output inverter has its own, while one PMOS island runs the full cell and is wider under the inverter. The A pin is a bar in the middle contact row of the channel, the B net crosses the xnor connection on a Metal1 track over the PMOS, and the X pin is a vertical strip over the inverter's shared drain.

The signal pins are Metal1 shapes, as in the kit's cells, and each is long enough to offer a router several places for a Via1. Section 10 gives the rule that every signal pin keeps for its Via1 landings and the table of each pin by track phase. The table below gives each pin's main shape as lef/scaddle.lef holds it.

| Pin | Main shape | Extent in x (um) | Extent in y (um) | Width (um) | Length (um) | Metal1 area (um2) |
|---|---|---|---|---|---|---|
| A | horizontal bar in the middle contact row | 0.550 to 2.170 | 1.600 to 1.820 | 0.220 | 1.620 | 0.374 |
| B | horizontal bar over the PMOS, with a leg down to each input gate | 1.270 to 3.035 | 2.720 to 2.880 | 0.160 | 1.765 | 0.578 |
| X | vertical strip over the inverter's shared drain | 3.800 to 4.070 | 0.500 to 3.280 | 0.270 | 2.780 | 0.812 |

The legs of B run down to y = 2.000 at x = 1.07 to 1.43 um and to y = 1.995 at x = 2.72 to 3.035 um, and the X strip widens to x = 3.735 um between y = 1.750 and 2.700 um. The areas are those of the whole pin, legs included.

## 5. scaddle_ha_1

### 5.1 Circuit

The half adder is the XOR core of scaddle_xor2_2 followed by two inverters at drive 1. The inverter on xnor gives S = A ^ B, and the inverter on the core's nand gives CO = A & B, so the carry needs no gate of its own. Both inverters have the devices of sg13g2_inv_1.

The ports are listed below in the order of the schematic's symbol.

| Port | Direction | Use |
|---|---|---|
| S | output | signal |
| CO | output | signal |
| A | input | signal |
| B | input | signal |
| VDD | inout | power |
| VSS | inout | ground |

The devices are listed below as the schematic holds them. All have l = 0.13 um.

| Stage | NMOS | PMOS |
|---|---|---|
| NAND2 | 2 in series, w = 0.64 um | 2 in parallel, w = 1.00 um |
| OAI21 | as in scaddle_xor2_2, w = 0.64 um | as in scaddle_xor2_2, w = 1.00 um |
| S inverter | w = 0.74 um | w = 1.12 um |
| CO inverter | w = 0.74 um | w = 1.12 um |

### 5.2 Layout

The layout is 12 sites wide (5.76 um) and uses Metal1 alone. The XOR core sits 1.09 um from the left edge, with the S inverter at its right and the CO inverter at its left. The core's NMOS island ends in the nand column, so the CO inverter has an NMOS island of its own, while the PMOS of the CO inverter runs on into the core's PMOS island. nand reaches the CO inverter's gate along the middle contact row, left of the A bar.

The cell grew from 11 to 12 sites for the pin rule of section 10, which keeps each output pin at least 0.235 um from the cell side. Both output columns stand at the sides, and between them the spaces of contact to gate, contact to island edge and island to island run through the CO inverter, the XOR core and the S inverter. From the CO pin at 0.235 um to the S pin 0.235 um from the right side that chain needs 5.34 um, more than the 5.28 um of 11 sites. The extra room lies right of the S inverter.

The table gives each pin's main shape as lef/scaddle.lef holds it. A and B have the shapes of scaddle_xor2_2 moved 1.09 um to the right.

| Pin | Main shape | Extent in x (um) | Extent in y (um) | Width (um) | Length (um) | Metal1 area (um2) |
|---|---|---|---|---|---|---|
| A | horizontal bar in the middle contact row | 1.640 to 3.260 | 1.600 to 1.820 | 0.220 | 1.620 | 0.374 |
| B | horizontal bar over the PMOS, with a leg down to each input gate | 2.360 to 4.125 | 2.720 to 2.880 | 0.160 | 1.765 | 0.578 |
| S | vertical strip over the S inverter's drain | 5.000 to 5.230 | 0.500 to 3.280 | 0.230 | 2.780 | 0.639 |
| CO | vertical strip over the CO inverter's drain | 0.235 to 0.445 | 0.500 to 3.280 | 0.210 | 2.780 | 0.584 |

## 6. scaddle_maj3_1

### 6.1 Circuit

The cell computes X = maj(A, B, C) in two stages. A mirror stage gives cob = !maj(A, B, C), and an inverter with the devices of sg13g2_inv_1 gives X. Each network of the mirror stage holds A and B in parallel, in series with C, beside A and B in series. The pull-up network has the same form as the pull-down network, which is valid because the majority function is self-dual.

The ports are listed below in the order of the schematic's symbol.

| Port | Direction | Use |
|---|---|---|
| X | output | signal |
| A | input | signal |
| B | input | signal |
| C | input | signal |
| VDD | inout | power |
| VSS | inout | ground |

The devices are listed below as the schematic holds them. All have l = 0.13 um.

| Stage | NMOS | PMOS |
|---|---|---|
| Mirror majority | 5 devices, w = 0.64 um | 5 devices, w = 1.00 um |
| Output inverter | w = 0.74 um | w = 1.12 um |

### 6.2 Layout

The layout is 8 sites wide (3.84 um) and uses Metal1 alone. The gates of the mirror stage run A, B, C, B, A from the left on one island of each polarity, and the inverter shares the last supply column and widens the islands under it. The two ends of the parallel pair are joined along the upper NMOS and the lower PMOS contact rows. cob leaves the mirror stage along the same rows and climbs the channel left of the inverter's gate, so no input bar crosses it.

Each input is a horizontal bar along one contact row of the channel. B and C are 0.22 um tall, so a Via1 can land anywhere along them, and A, between them, is 0.16 um tall with a wide landing at each end beyond the B bar. The table gives each pin's main shape as lef/scaddle.lef holds it.

| Pin | Main shape | Extent in x (um) | Extent in y (um) | Width (um) | Length (um) | Metal1 area (um2) |
|---|---|---|---|---|---|---|
| A | horizontal bar in the middle contact row, with a landing at each end | 0.425 to 2.875 | 1.630 to 1.790 | 0.160 | 2.450 | 0.692 |
| B | horizontal bar in the lower contact row | 0.965 to 2.305 | 1.230 to 1.450 | 0.220 | 1.340 | 0.295 |
| C | horizontal bar in the upper contact row | 0.250 to 2.875 | 1.970 to 2.190 | 0.220 | 2.625 | 0.577 |
| X | vertical strip over the inverter's drain | 3.395 to 3.605 | 0.500 to 3.280 | 0.210 | 2.780 | 0.584 |

The landings of A reach down to y = 1.230 at x = 0.425 to 0.785 um and at x = 2.485 to 2.875 um, and the area of A includes them. The X strip stands 0.235 um from the right side for the pin rule of section 10, so the inverter's gate and the cob wall sit 0.055 um and 0.090 um further left than in the first drawing, and the last A contact stands on the left edge of its gate to keep Gat.b from the pad of the cob wall.

## 7. scaddle_fa_1

### 7.1 Circuit

The cell is a mirror full adder in two stages with an inverter on each output. The carry-bar stage is the mirror majority stage of scaddle_maj3_1 and gives cob = !maj(A, B, C). The sum-bar stage gives sum_bar = !(A ^ B ^ C). Its pull-down network holds A, B and C in parallel, in series with a device gated by cob, beside A, B and C in series, so it conducts when one input is high and the carry is not, or when all three are high. The pull-up network has the same form. The inverter on cob gives CO and the inverter on sum_bar gives S, and both have the devices of sg13g2_inv_1.

The schematic names the two inner nodes cob and sum_bar, and `signoff extract signoff/scaddle.toml scaddle_fa_1` keeps both names in the extracted netlist, so a bench can probe them.

The ports are listed below in the order of the schematic's symbol.

| Port | Direction | Use |
|---|---|---|
| S | output | signal |
| CO | output | signal |
| A | input | signal |
| B | input | signal |
| C | input | signal |
| VDD | inout | power |
| VSS | inout | ground |

The devices are listed below as the schematic holds them. All have l = 0.13 um.

| Stage | NMOS | PMOS |
|---|---|---|
| Carry-bar mirror | 5 devices, w = 0.64 um | 5 devices, w = 1.00 um |
| Sum-bar mirror | 7 devices, w = 0.64 um | 6 devices, w = 1.00 um, and the cob device, w = 0.66 um |
| S inverter | w = 0.74 um | w = 1.12 um |
| CO inverter | w = 0.74 um | w = 1.12 um |

The PMOS of the cob device is narrower than the others because cob lands on its gate close to the PMOS island, as section 7.2 describes.

### 7.2 Layout

The layout is 19 sites wide (9.12 um) and uses Metal1 alone. From the left, the CO inverter shares its supply column with the carry-bar stage, whose gates run A, B, C, B, A. The diffusion then breaks, and the sum-bar stage runs A, B, C in parallel, the cob device, and A, B, C in series, before the S inverter shares the last supply column. The ends of each parallel group are joined along the upper NMOS contact row and the middle PMOS contact row.

cob leaves the carry-bar stage along the upper NMOS row and the lower PMOS row and climbs the channel right of the CO inverter's gate. It also runs along the lower PMOS row, which no other node uses, to the gate of the cob device, and lands there above the upper contact row of the channel. That landing needs 0.14 um between its cut and the PMOS island (Cnt.e), so the island is 0.66 um wide under the cob device. sum_bar runs along the upper NMOS row and the middle PMOS row and climbs the channel left of the S inverter's gate. Both climbs lie outside the input bars, so each input is one bar along the whole channel.

B and C are 0.22 um tall, so a Via1 can land along most of them, and A, between them, is 0.16 um tall with a wide landing at its left end, where B and C have not yet begun. C narrows to 0.16 um from x = 5.965 to 6.585 um, where it passes below the cob landing. The table gives each pin's main shape as lef/scaddle.lef holds it.

| Pin | Main shape | Extent in x (um) | Extent in y (um) | Width (um) | Length (um) | Metal1 area (um2) |
|---|---|---|---|---|---|---|
| A | horizontal bar in the middle contact row, with a landing at its left end | 0.965 to 7.045 | 1.630 to 1.790 | 0.160 | 6.080 | 1.461 |
| B | horizontal bar in the lower contact row | 1.755 to 7.585 | 1.230 to 1.450 | 0.220 | 5.830 | 1.283 |
| C | horizontal bar in the upper contact row | 2.295 to 8.125 | 1.970 to 2.190 | 0.220 | 5.830 | 1.245 |
| S | vertical strip over the S inverter's drain | 8.675 to 8.885 | 0.500 to 3.280 | 0.210 | 2.780 | 0.584 |
| CO | vertical strip over the CO inverter's drain | 0.235 to 0.445 | 0.500 to 3.280 | 0.210 | 2.780 | 0.584 |

The landing of A spans x = 0.965 to 1.575 um and y = 1.230 to 2.190 um, and the area of A includes it. Both output strips stand 0.235 um from their sides for the pin rule of section 10. The CO inverter and the cob wall therefore sit 0.070 um and 0.090 um further right than in the first drawing, and the S inverter and the sum_bar wall 0.055 um and 0.090 um further left, within the same 19 sites. The last C contact stands on the left edge of its gate to keep Gat.b from the pad of the sum_bar wall.

## 8. scaddle_maji3_1

### 8.1 Circuit

The cell computes Y = !maj(A, B, C) in one mirror stage, the stage of scaddle_maj3_1 without its inverter. Each network holds A and B in parallel, in series with C, beside A and B in series, and the C device sits next to Y in both networks. Because the majority function is self-dual, maj(!A, !B, !C) = !maj(A, B, C), so a chain of these cells with inverted operands at every other bit carries without an inverter on the carry path (section 12.1).

In that chain the carry of each bit drives the C input of the next bit and the C input of the same bit's scaddle_xor3_1, about 6.6 um of gate against the 1.9 um of the inverter that the mirror stage of scaddle_maj3_1 drives. Every device is therefore two fingers of the widths of scaddle_maj3_1's mirror stage. A single wider finger does not fit, because the row's channel must hold three rows of poly contacts for the three input bars. Section 14.3 gives the stage delay of the extracted chain. With its sum load, a middle bit carries in 90.8 ps on the rise and 89.3 ps on the fall at typ_1p20V_27C and 27 C, against 97.5 ps and 107.8 ps for a bit of scaddle_maj3_1 with no sum load, and section 12.7 gives the same order in the block.

The ports are listed below in the order of the schematic's symbol.

| Port | Direction | Use |
|---|---|---|
| Y | output | signal |
| A | input | signal |
| B | input | signal |
| C | input | signal |
| VDD | inout | power |
| VSS | inout | ground |

The devices are listed below as the schematic holds them. All have l = 0.13 um, and each w is the total of two fingers (ng = 2).

| Stage | NMOS | PMOS |
|---|---|---|
| Mirror majority | 5 devices, w = 1.28 um | 5 devices, w = 2.00 um |

### 8.2 Layout

The layout is 13 sites wide (6.24 um) and uses Metal1 alone. Its 20 fingers give 0.65 sites for each transistor. The gates run A, B, B, A, A, C, C, A, B, B from the left on one island of each polarity, between supply columns at both ends and at the fifth and ninth contact columns. The finger pairs of B, A and C that share a contact column are joined in poly, each under one poly contact. The or-nodes and the and-nodes are joined along the two NMOS contact rows and the Metal1 track over the PMOS.

Y is contacted in two columns, which are joined by a bar along the upper NMOS contact row and one along the lower PMOS contact row. Both bars run to a wall at the left end that climbs the channel 0.235 um from the side, so the three input bars run the channel to its right with no wall to cross. The wall and the bars make the Y pin. The order of the gates was chosen from every order of one island of each polarity that closes in Metal1, and it gives the shortest Y of those. Y carries about 2.7 fF of wiring, most of it in the two bars.

The table below gives each pin's main shape as lef/scaddle.lef holds it.

| Pin | Main shape | Extent in x (um) | Extent in y (um) | Width (um) | Length (um) | Metal1 area (um2) |
|---|---|---|---|---|---|---|
| A | horizontal bar in the middle contact row, with a landing at its left end | 0.695 to 4.735 | 1.630 to 1.790 | 0.160 | 4.040 | 0.898 |
| B | horizontal bar in the lower contact row | 1.505 to 5.545 | 1.230 to 1.450 | 0.220 | 4.040 | 0.889 |
| C | horizontal bar in the upper contact row | 3.165 to 4.425 | 1.970 to 2.190 | 0.220 | 1.260 | 0.277 |
| Y | vertical wall at the left end with a bar along each of two contact rows | 0.235 to 3.925 | 0.890 to 2.530 | 0.280 | 1.640 | 1.550 |

The landing of A reaches down to y = 1.230 at x = 0.695 to 1.325 um, and the area of A includes it. The bars of Y are 0.160 um tall and run from the wall to x = 3.925 um along y = 0.890 to 1.050 and y = 2.370 to 2.530 um, and the area of Y includes them.

## 9. scaddle_xor3_1

### 9.1 Circuit

The cell computes X = A ^ B ^ C in two XNOR cores and has no output inverter. The first core is the XOR core of scaddle_xor2_2. A NAND2 gives nand_ab = !(A & B), and an OAI21 gives xnor_ab = !((A | B) & nand_ab). The output core is the same pair of gates on xnor_ab and C. A NAND2 gives nand_c = !(xnor_ab & C), and an OAI21 gives X = !((xnor_ab | C) & nand_c), which is the XNOR of xnor_ab and C and so equals A ^ B ^ C. An inverter after the second core would turn the cell into an XNOR3, so the OAI21 drives X itself at drive 1, as the kit's sg13g2_xor2_1 drives its output from its complex gate.

C is the late input of a ripple adder's sum, so it enters the output core only and reaches X through at most two stages. In that core C takes the place next to the output in each series pair, which is the upper NMOS of the NAND2 and the PMOS of the OAI21 that joins X. The schematic names the inner nodes nand_ab, xnor_ab and nand_c, and `signoff extract` keeps these names in the extracted netlist, so a bench can probe them.

The ports are listed below in the order of the schematic's symbol.

| Port | Direction | Use |
|---|---|---|
| X | output | signal |
| A | input | signal |
| B | input | signal |
| C | input | signal |
| VDD | inout | power |
| VSS | inout | ground |

The devices are listed below as the schematic holds them. All have l = 0.13 um.

| Stage | NMOS | PMOS |
|---|---|---|
| NAND2 on A and B | 2 in series, A next to nand_ab, w = 0.64 um | 2 in parallel, w = 1.00 um |
| OAI21 giving xnor_ab | as in scaddle_xor2_2, w = 0.64 um | as in scaddle_xor2_2, w = 1.00 um |
| NAND2 on xnor_ab and C | 2 in series, C next to nand_c, w = 0.64 um | 2 in parallel, w = 1.00 um |
| OAI21 giving X | nand_c device w = 0.64 um to VSS, xnor_ab and C devices in parallel, w = 0.64 um | xnor_ab and C in series with C next to X, w = 1.00 um, nand_c device w = 1.00 um in parallel |

### 9.2 Layout

The layout is 14 sites wide (6.72 um) and uses Metal1 alone. Its 20 transistors give 0.70 sites for each transistor, and two sg13g2_xor2_1 take 16 sites. The procedure row::xor_core draws the XOR core in the left seven sites, as in scaddle_xor2_2. The output core is the mirror image of that core, with gates from the left on xnor_ab, C, nand_c, xnor_ab and C. It has an NMOS island of its own, while the core's PMOS island runs on under it, so the PMOS stacks of both OAI21 gates end on one VDD column at x = 3.465 um. The islands end at x = 6.285 um, past the 6.24 um of a 13-site cell, so the two cores at the gate pitch of the XOR core need the fourteenth site.

The contact that takes xnor to the inverter of scaddle_xor2_2 here lands xnor_ab on the first gate of the output core. From that contact xnor_ab climbs the channel beside the gate to the Metal1 track over the PMOS and runs along it to its gate in the output NAND2, so both gates that it drives are reached in Metal1. nand_c climbs the channel in the last column at the right and reaches its gate along the upper NMOS contact row. The X node climbs the channel between the xnor_ab climb and the C bar and joins its PMOS contact along the upper contact row of the channel.

The signal pins are Metal1 shapes and lie at least 0.55 um from either side. C is a horizontal bar in the middle contact row, like A. X widens into a pad over its NMOS contact, below the C bar, where a whole Via1 landing fits at every track phase. Section 10 gives each pin by track phase. The table below gives each pin's main shape as lef/scaddle.lef holds it.

| Pin | Main shape | Extent in x (um) | Extent in y (um) | Width (um) | Length (um) | Metal1 area (um2) |
|---|---|---|---|---|---|---|
| A | horizontal bar in the middle contact row | 0.550 to 2.170 | 1.600 to 1.820 | 0.220 | 1.620 | 0.374 |
| B | horizontal bar over the PMOS, with a leg down to each input gate | 1.270 to 3.035 | 2.720 to 2.880 | 0.160 | 1.765 | 0.578 |
| C | horizontal bar in the middle contact row | 4.250 to 5.870 | 1.600 to 1.820 | 0.220 | 1.620 | 0.356 |
| X | pad over the NMOS contact of X | 3.800 to 4.560 | 0.890 to 1.420 | 0.530 | 0.760 | 0.683 |

A and B have the shapes of scaddle_xor2_2. The A bar widens to y = 1.575 um at x = 0.550 to 1.240 um, and the legs of B run down to y = 2.000 um at x = 1.07 to 1.43 um and to y = 1.995 um at x = 2.72 to 3.035 um. From the X pad a strip 0.160 um wide climbs at x = 3.910 to 4.070 um to y = 2.160 um and turns right to the PMOS contact of X at x = 4.400 to 4.660 um, whose top is at y = 2.530 um. The areas are those of the whole pin.

## 10. Pin Access

The ORFS ihp-sg13g2 platform lays its Metal2 tracks at a 0.42 um pitch from the die origin. Over the 0.48 um sites a track therefore crosses a placed cell at one of seven phases, from 0 to 0.36 um in steps of 0.06 um past its left edge, and a cell mirrored about its vertical axis (MY or R180) shows its pins from the other side. The router lands Via1 on a Metal1 pin with a landing of 0.21 by 0.29 um or 0.29 by 0.21 um, the Metal1 shapes of the platform's single-cut Via1 vias. The table below takes each landing centred on a track, half way between two tracks or at the centre of a pin rectangle, and on a pin narrower than the landing, the landing then overhangs the pin by up to 0.145 um.

Every signal pin keeps one rule. At each phase and in both mirror states, either an on-track landing fits wholly inside one rectangle of the pin, or every landing that overhangs its rectangle leaves M1.b (0.18 um) to the Metal1 of the neighbouring cell. The neighbour's Metal1 is taken at the least distance from the shared side over the kit and over Scaddle itself. For the kit it is the closest Metal1 between the rails in any row cell of sg13g2_stdcell, on either side, which `make kit-edges` measures from the kit's GDS into layout/kit_edges.tcl. For Scaddle it is the closest Metal1 between the rails in any cell, or the closest landing centred anywhere on a signal pin. Each output pin therefore stands at least 0.235 um from its cell side, so a landing that overhangs it by 0.145 um keeps 0.090 um, and two such landings meeting at a shared side keep 0.180 um.

The table below is written by `tclsh layout/pin_access.tcl` from lef/scaddle.lef, the measured record, the technology LEF and make_tracks.tcl of the platform, and the kit's rule deck. Each entry reads "in" where an on-track landing fits inside the pin at that phase and "out" where none does, followed by the least gap in um that an overhanging landing leaves to the neighbour's Metal1. The script fails when a row does not meet the rule, and every `make` writes this file again into build/doc/datasheet.md, which the rebuilt check of `signoff run signoff/scaddle.toml` holds equal to the committed one. `make pin-table` rewrites the table here after a change of pins.

<!-- begin layout/pin_access.tcl -->
The neighbour's Metal1 is taken 0.090 um from the shared side, the least of the kit's 0.105 um and Scaddle's own 0.090 um, and an overhanging landing must leave M1.b, 0.180 um.

| Cell | Pin | Orientations | 0.000 | 0.060 | 0.120 | 0.180 | 0.240 | 0.300 | 0.360 | Rule |
|---|---|---|---|---|---|---|---|---|---|---|
| scaddle_fa_1 | S | R0, MX | out 0.245 | out 0.185 | out 0.285 | out 0.275 | out 0.215 | out 0.285 | out 0.285 | met |
| scaddle_fa_1 | S | MY, R180 | out 0.285 | out 0.215 | out 0.275 | out 0.285 | out 0.185 | out 0.245 | out 0.285 | met |
| scaddle_fa_1 | CO | R0, MX | out 0.285 | out 0.215 | out 0.275 | out 0.285 | out 0.185 | out 0.245 | out 0.285 | met |
| scaddle_fa_1 | CO | MY, R180 | out 0.245 | out 0.185 | out 0.285 | out 0.275 | out 0.215 | out 0.285 | out 0.285 | met |
| scaddle_fa_1 | A | R0, MX | in 0.995 | in 1.055 | in 1.115 | in 0.965 | in 1.025 | in 1.085 | in 0.935 | met |
| scaddle_fa_1 | A | MY, R180 | in 1.085 | in 1.025 | in 0.965 | in 1.115 | in 1.055 | in 0.995 | in 0.935 | met |
| scaddle_fa_1 | B | R0, MX | in 1.505 | in 1.655 | in 1.595 | in 1.535 | in 1.685 | in 1.625 | in 1.565 | met |
| scaddle_fa_1 | B | MY, R180 | in 1.625 | in 1.685 | in 1.535 | in 1.595 | in 1.655 | in 1.505 | in 1.565 | met |
| scaddle_fa_1 | C | R0, MX | out 1.085 | out 1.025 | out 0.965 | out 1.115 | out 1.055 | out 0.995 | out 1.145 | met |
| scaddle_fa_1 | C | MY, R180 | out 0.995 | out 1.055 | out 1.115 | out 0.965 | out 1.025 | out 1.085 | out 1.145 | met |
| scaddle_ha_1 | S | R0, MX | out 0.590 | out 0.590 | out 0.545 | out 0.485 | out 0.590 | out 0.575 | out 0.515 | met |
| scaddle_ha_1 | S | MY, R180 | out 0.575 | out 0.590 | out 0.485 | out 0.545 | out 0.590 | out 0.590 | out 0.515 | met |
| scaddle_ha_1 | CO | R0, MX | out 0.285 | out 0.215 | out 0.275 | out 0.285 | out 0.185 | out 0.245 | out 0.285 | met |
| scaddle_ha_1 | CO | MY, R180 | out 0.245 | out 0.185 | out 0.285 | out 0.275 | out 0.215 | out 0.285 | out 0.285 | met |
| scaddle_ha_1 | A | R0, MX | in 1.625 | in 1.685 | in 1.745 | in 1.595 | in 1.655 | in 1.715 | in 1.775 | met |
| scaddle_ha_1 | A | MY, R180 | in 1.715 | in 1.655 | in 1.595 | in 1.745 | in 1.685 | in 1.625 | in 1.775 | met |
| scaddle_ha_1 | B | R0, MX | out 1.660 | out 1.655 | out 1.595 | in 1.660 | out 1.660 | out 1.625 | out 1.660 | met |
| scaddle_ha_1 | B | MY, R180 | out 1.625 | out 1.660 | in 1.660 | out 1.595 | out 1.655 | out 1.660 | out 1.660 | met |
| scaddle_maj3_1 | X | R0, MX | out 0.215 | out 0.285 | out 0.285 | out 0.245 | out 0.185 | out 0.285 | out 0.275 | met |
| scaddle_maj3_1 | X | MY, R180 | out 0.285 | out 0.215 | out 0.275 | out 0.285 | out 0.185 | out 0.245 | out 0.285 | met |
| scaddle_maj3_1 | A | R0, MX | out 0.575 | out 0.425 | in 0.485 | in 0.545 | in 0.395 | out 0.455 | out 0.515 | met |
| scaddle_maj3_1 | A | MY, R180 | out 0.425 | out 0.575 | out 0.515 | out 0.455 | in 0.395 | in 0.545 | in 0.485 | met |
| scaddle_maj3_1 | B | R0, MX | in 0.995 | in 1.055 | in 1.115 | in 0.965 | in 1.025 | in 1.085 | in 0.935 | met |
| scaddle_maj3_1 | B | MY, R180 | in 1.055 | in 0.995 | in 0.935 | in 1.085 | in 1.025 | in 0.965 | in 1.115 | met |
| scaddle_maj3_1 | C | R0, MX | in 0.365 | in 0.215 | in 0.275 | in 0.335 | in 0.395 | in 0.245 | in 0.305 | met |
| scaddle_maj3_1 | C | MY, R180 | in 0.215 | in 0.365 | in 0.305 | in 0.245 | in 0.395 | in 0.335 | in 0.275 | met |
| scaddle_maji3_1 | Y | R0, MX | out 0.320 | out 0.215 | out 0.275 | out 0.320 | out 0.185 | out 0.245 | in 0.305 | met |
| scaddle_maji3_1 | Y | MY, R180 | in 0.305 | out 0.245 | out 0.185 | out 0.320 | out 0.275 | out 0.215 | out 0.320 | met |
| scaddle_maji3_1 | A | R0, MX | in 0.785 | in 0.845 | in 0.695 | in 0.755 | in 0.815 | in 0.665 | in 0.725 | met |
| scaddle_maji3_1 | A | MY, R180 | in 0.725 | in 0.665 | in 0.815 | in 0.755 | in 0.695 | in 0.845 | in 0.785 | met |
| scaddle_maji3_1 | B | R0, MX | in 0.725 | in 0.665 | in 0.815 | in 0.755 | in 0.695 | in 0.845 | in 0.785 | met |
| scaddle_maji3_1 | B | MY, R180 | in 0.785 | in 0.845 | in 0.695 | in 0.755 | in 0.815 | in 0.665 | in 0.725 | met |
| scaddle_maji3_1 | C | R0, MX | in 1.775 | in 1.925 | in 1.865 | in 1.805 | in 1.955 | in 1.895 | in 1.835 | met |
| scaddle_maji3_1 | C | MY, R180 | in 1.835 | in 1.895 | in 1.955 | in 1.805 | in 1.865 | in 1.925 | in 1.775 | met |
| scaddle_xor2_2 | X | R0, MX | out 0.755 | in 0.695 | in 0.810 | in 0.785 | out 0.725 | out 0.810 | out 0.810 | met |
| scaddle_xor2_2 | X | MY, R180 | in 0.785 | in 0.810 | in 0.695 | out 0.755 | out 0.810 | out 0.810 | out 0.725 | met |
| scaddle_xor2_2 | A | R0, MX | in 0.575 | in 0.635 | in 0.695 | in 0.545 | in 0.605 | in 0.665 | in 0.515 | met |
| scaddle_xor2_2 | A | MY, R180 | in 0.545 | in 0.695 | in 0.635 | in 0.575 | in 0.515 | in 0.665 | in 0.605 | met |
| scaddle_xor2_2 | B | R0, MX | out 1.195 | out 1.055 | out 1.115 | out 1.175 | out 1.025 | out 1.085 | in 1.145 | met |
| scaddle_xor2_2 | B | MY, R180 | out 1.175 | out 1.115 | out 1.055 | out 1.195 | in 1.145 | out 1.085 | out 1.025 | met |
| scaddle_xor3_1 | X | R0, MX | in 2.045 | in 2.135 | in 2.135 | in 2.075 | in 2.015 | in 2.135 | in 2.105 | met |
| scaddle_xor3_1 | X | MY, R180 | in 2.045 | in 2.105 | in 2.135 | in 2.015 | in 2.075 | in 2.135 | in 2.135 | met |
| scaddle_xor3_1 | A | R0, MX | in 0.575 | in 0.635 | in 0.695 | in 0.545 | in 0.605 | in 0.665 | in 0.515 | met |
| scaddle_xor3_1 | A | MY, R180 | in 0.575 | in 0.515 | in 0.665 | in 0.605 | in 0.545 | in 0.695 | in 0.635 | met |
| scaddle_xor3_1 | B | R0, MX | out 1.195 | out 1.055 | out 1.115 | out 1.175 | out 1.025 | out 1.085 | in 1.145 | met |
| scaddle_xor3_1 | B | MY, R180 | out 1.195 | in 1.145 | out 1.085 | out 1.025 | out 1.175 | out 1.115 | out 1.055 | met |
| scaddle_xor3_1 | C | R0, MX | in 0.995 | in 0.935 | in 0.875 | in 0.815 | in 0.965 | in 0.905 | in 0.845 | met |
| scaddle_xor3_1 | C | MY, R180 | in 0.995 | in 0.845 | in 0.905 | in 0.965 | in 0.815 | in 0.875 | in 0.935 | met |
<!-- end layout/pin_access.tcl -->

A routed probe put the rule to the router. The block held 60 scaddle_fa_1, 30 scaddle_ha_1, 30 scaddle_maj3_1 and 60 scaddle_xor2_2 among 40 sg13g2_dfrbp_1 and 92 kit gates whose output pins lie close to their sides (sg13g2_and2_1, and2_2, xor2_1, a21o_1, o21ai_1, nand2b_1, nor3_1 and mux2_1). It went through OpenROAD-flow-scripts on the ihp-sg13g2 platform with the platform's own make_tracks.tcl, CORE_UTILIZATION 72, PLACE_DENSITY 0.78, FILL_CELLS sg13g2_fill_1 and sg13g2_fill_2, DETAILED_ROUTE_END_ITERATION 20 and OR_SEED 7, with a stand-in Liberty whose delays are placeholders. A hook before detailed routing mirrored every other Scaddle instance about its vertical axis. The run folder and its scripts lie outside the repository and are not committed. The results are given in the table below.

| Figure | Before the redraw | After the redraw |
|---|---|---|
| Scaddle instances in R0, MX, MY and R180 in the final DEF | 48, 42, 37, 53 | 50, 40, 44, 46 |
| Final utilisation | 77.5% | 77.5% |
| Violations after routing iterations 0, 1, 2 and 3 | 242, 94, 85, 0 | 299, 121, 83, 0 |
| Metal1 spacing markers at a Scaddle pin during routing | 4 in iterations 1 and 2, at fa_1 S and maj3_1 X | none |
| Global and detailed routing time on 4 threads | 85 s and 286 s | 71 s and 252 s |
| `signoff run` with the block as [routed], check routed | not judged, the cells had changed | 6 of 6 items passed |

Before the redraw, the router left the landing on fa_1 S 0.175 um from the VSS Metal1 of a mirrored scaddle_xor2_2 and the landing on maj3_1 X 0.175 um from Metal1 of sg13g2_o21ai_1, and cleared both only by rerouting. After the redraw, no marker of any iteration touched a Scaddle cell.

## 11. Timing and Power

### 11.1 Characterisation

The Liberty files lib/scaddle_typ_1p20V_27C.lib and lib/scaddle_slow_1p08V_125C.lib are written by `make lib` (`tclsh char/characterise.tcl -corner NAME`) from ngspice runs on the netlists that `signoff extract signoff/scaddle.toml CELL` writes with wire resistance and capacitance (parasitics = "rc"), the same netlists that the sign-off simulates again. Each file records the SHA-256 digest of every netlist that it was characterised from in its header. The corners are given in the table below.

| Corner | Models in cornerMOSlv.lib | Supply (V) | Temperature (C) |
|---|---|---|---|
| typ_1p20V_27C | mos_tt | 1.20 | 27 |
| slow_1p08V_125C | mos_ss | 1.08 | 125 |

The tables use the 7 by 7 grid of the kit's typical Liberty, from 18.6 ps to 2.507 ns of input slew and from 1 fF to 300 fF of load. Delays are taken between the 50% points of input and output, and slews between 20% and 80%, as in the kit's file. The input is a straight ramp whose 20% to 80% time is the grid's slew. Each transient holds the side inputs in one state and drives the related pin up and then down, so one run gives both input edges, and every output carries the grid's load. A job is one cell at one corner for one related pin, run in its own ngspice session with one thread and its own run folder under build/char, and a pool runs as many jobs as there are cores (or SCADDLE_JOBS), the longest first. The maximum time step is a twentieth of the window of the edge under measurement, with the solver settings of the sign-off's own arc decks (gear, KLU, reltol 1e-3, trtol 0.15). A value that ngspice does not print, or an output that has not settled within 2% of its rail when its window closes, fails the run with the cell, corner, grid point and side state named.

An arc from a pin to an output whose function is switched by one side state alone is written without a condition. Where several side states switch it, each state conducts through different transistors, so the arc is written once for each state with its own `when` and `sdf_cond`, beside a default arc that holds the slowest state at every grid point. scaddle_fa_1 shows why. With B = C its carry-bar stage stays still and S follows A through two stages, while with B unequal to C the carry-bar switches first and S follows through three. A single table would hold only the three-stage delay, which OpenSTA would also take as the least delay of a hold check. The default arc's states are screened at the four corner points of the grid, and the full grid is run for the slowest state of each edge and every state within 5% of it. In these six cells every sensitising state also has its own conditional arc, so every such state runs the full grid.

Internal energy is the energy that VDD delivers within the window of an output edge, less the leakage over the window and less the charge that the supply puts on the loads, shared equally by the outputs that switch in that window and averaged over the arc's states. Leakage is the power of every source, inputs included, at the operating point of each input vector. Pin capacitance is the charge that the input takes over the swing, averaged over the screening points of every side state in which the pin switches an output, with the least and greatest value as its range. In the side states that switch no output, the pins of scaddle_maj3_1 and scaddle_maji3_1 can take less charge than the range's low end.

### 11.2 Figures

The tables below are written by `tclsh char/datasheet.tcl` from the two Liberty files, at an input slew of 18.6 ps and a load of 23.4 fF, both points of the kit's grid. The Liberty files are those of the `taskset -c 0,1 make lib` run of section 11.3, on the netlists that `signoff extract` wrote from the layouts of this landing. Every `make` writes them again from the fresh Liberty into build/doc/datasheet.md, which the rebuilt check holds equal to this file, and `make commit-views` rewrites them here.

<!-- begin char/datasheet.tcl -->
Input capacitance of every pin, in fF as rise / fall, is given in the table below.

| Cell | Pin | typ_1p20V_27C | slow_1p08V_125C |
|---|---|---|---|
| scaddle_xor2_2 | A | 4.44 / 4.50 | 4.32 / 4.39 |
| scaddle_xor2_2 | B | 4.95 / 4.90 | 4.78 / 4.73 |
| scaddle_ha_1 | A | 4.45 / 4.52 | 4.33 / 4.40 |
| scaddle_ha_1 | B | 4.95 / 4.90 | 4.78 / 4.73 |
| scaddle_maj3_1 | A | 6.12 / 6.04 | 5.92 / 5.84 |
| scaddle_maj3_1 | B | 5.69 / 5.64 | 5.49 / 5.43 |
| scaddle_maj3_1 | C | 4.09 / 4.09 | 3.99 / 3.98 |
| scaddle_fa_1 | A | 11.16 / 11.16 | 10.82 / 10.82 |
| scaddle_fa_1 | B | 10.68 / 10.60 | 10.35 / 10.27 |
| scaddle_fa_1 | C | 9.11 / 9.08 | 8.83 / 8.81 |
| scaddle_maji3_1 | A | 10.88 / 10.76 | 10.48 / 10.36 |
| scaddle_maji3_1 | B | 11.91 / 11.81 | 11.49 / 11.40 |
| scaddle_maji3_1 | C | 5.80 / 5.80 | 5.60 / 5.59 |
| scaddle_xor3_1 | A | 4.43 / 4.50 | 4.32 / 4.38 |
| scaddle_xor3_1 | B | 4.95 / 4.90 | 4.78 / 4.73 |
| scaddle_xor3_1 | C | 4.50 / 4.57 | 4.38 / 4.44 |

Delay and output slew of every arc, in ps as output rise / output fall, are given in the table below. An arc with a condition holds its one side state, and the arc without one holds the slowest side state.

| Cell | Arc | Condition | Sense | Delay typ | Delay slow | Slew typ | Slew slow |
|---|---|---|---|---|---|---|---|
| scaddle_xor2_2 | A to X | none | non unate | 152 / 143 | 240 / 226 | 64 / 49 | 100 / 79 |
| scaddle_xor2_2 | A to X | `!B` | positive unate | 119 / 138 | 188 / 216 | 64 / 59 | 99 / 95 |
| scaddle_xor2_2 | A to X | `B` | negative unate | 152 / 143 | 240 / 226 | 64 / 49 | 100 / 79 |
| scaddle_xor2_2 | B to X | none | non unate | 154 / 146 | 243 / 231 | 64 / 49 | 99 / 79 |
| scaddle_xor2_2 | B to X | `!A` | positive unate | 127 / 143 | 202 / 224 | 64 / 59 | 100 / 95 |
| scaddle_xor2_2 | B to X | `A` | negative unate | 154 / 146 | 243 / 231 | 64 / 49 | 99 / 79 |
| scaddle_ha_1 | A to S | none | non unate | 183 / 176 | 287 / 282 | 106 / 80 | 164 / 132 |
| scaddle_ha_1 | A to S | `!B` | positive unate | 134 / 141 | 210 / 224 | 106 / 85 | 164 / 139 |
| scaddle_ha_1 | A to S | `B` | negative unate | 183 / 176 | 287 / 282 | 106 / 80 | 164 / 132 |
| scaddle_ha_1 | B to S | none | non unate | 182 / 179 | 285 / 286 | 106 / 80 | 163 / 132 |
| scaddle_ha_1 | B to S | `!A` | positive unate | 142 / 147 | 224 / 232 | 106 / 85 | 165 / 139 |
| scaddle_ha_1 | B to S | `A` | negative unate | 182 / 179 | 285 / 286 | 106 / 80 | 163 / 132 |
| scaddle_ha_1 | A to CO | none | positive unate | 152 / 117 | 240 / 184 | 108 / 82 | 167 / 133 |
| scaddle_ha_1 | B to CO | none | positive unate | 154 / 121 | 243 / 189 | 108 / 82 | 167 / 134 |
| scaddle_maj3_1 | A to X | none | positive unate | 158 / 170 | 250 / 268 | 108 / 89 | 169 / 145 |
| scaddle_maj3_1 | A to X | `!B&C` | positive unate | 158 / 170 | 250 / 268 | 108 / 89 | 168 / 145 |
| scaddle_maj3_1 | A to X | `B&!C` | positive unate | 158 / 168 | 250 / 265 | 109 / 89 | 169 / 145 |
| scaddle_maj3_1 | B to X | none | positive unate | 158 / 170 | 250 / 269 | 109 / 89 | 168 / 145 |
| scaddle_maj3_1 | B to X | `!A&C` | positive unate | 156 / 170 | 246 / 269 | 109 / 89 | 168 / 145 |
| scaddle_maj3_1 | B to X | `A&!C` | positive unate | 158 / 164 | 250 / 258 | 109 / 91 | 168 / 147 |
| scaddle_maj3_1 | C to X | none | positive unate | 151 / 162 | 238 / 256 | 109 / 89 | 168 / 148 |
| scaddle_maj3_1 | C to X | `!A&B` | positive unate | 150 / 162 | 237 / 255 | 109 / 89 | 169 / 145 |
| scaddle_maj3_1 | C to X | `A&!B` | positive unate | 151 / 161 | 238 / 256 | 109 / 91 | 168 / 148 |
| scaddle_fa_1 | A to S | none | non unate | 279 / 283 | 440 / 454 | 110 / 95 | 171 / 154 |
| scaddle_fa_1 | A to S | `!B&!C` | positive unate | 157 / 222 | 247 / 351 | 110 / 100 | 170 / 162 |
| scaddle_fa_1 | A to S | `!B&C` | negative unate | 279 / 277 | 440 / 444 | 110 / 94 | 171 / 152 |
| scaddle_fa_1 | A to S | `B&!C` | negative unate | 272 / 283 | 429 / 454 | 110 / 95 | 170 / 154 |
| scaddle_fa_1 | A to S | `B&C` | positive unate | 191 / 183 | 306 / 289 | 115 / 96 | 178 / 156 |
| scaddle_fa_1 | B to S | none | non unate | 282 / 280 | 444 / 448 | 110 / 95 | 171 / 154 |
| scaddle_fa_1 | B to S | `!A&!C` | positive unate | 163 / 231 | 257 / 366 | 109 / 100 | 169 / 162 |
| scaddle_fa_1 | B to S | `!A&C` | negative unate | 282 / 271 | 444 / 435 | 110 / 97 | 171 / 157 |
| scaddle_fa_1 | B to S | `A&!C` | negative unate | 261 / 280 | 411 / 448 | 110 / 95 | 171 / 154 |
| scaddle_fa_1 | B to S | `A&C` | positive unate | 196 / 190 | 313 / 300 | 115 / 94 | 178 / 152 |
| scaddle_fa_1 | C to S | none | non unate | 272 / 273 | 429 / 439 | 110 / 97 | 170 / 157 |
| scaddle_fa_1 | C to S | `!A&!B` | positive unate | 166 / 228 | 263 / 361 | 110 / 100 | 170 / 162 |
| scaddle_fa_1 | C to S | `!A&B` | negative unate | 272 / 273 | 429 / 439 | 110 / 97 | 170 / 157 |
| scaddle_fa_1 | C to S | `A&!B` | negative unate | 267 / 273 | 423 / 437 | 110 / 94 | 171 / 152 |
| scaddle_fa_1 | C to S | `A&B` | positive unate | 197 / 197 | 316 / 310 | 114 / 94 | 178 / 153 |
| scaddle_fa_1 | A to CO | none | positive unate | 190 / 214 | 302 / 337 | 113 / 99 | 175 / 159 |
| scaddle_fa_1 | A to CO | `!B&C` | positive unate | 190 / 214 | 302 / 337 | 113 / 99 | 175 / 159 |
| scaddle_fa_1 | A to CO | `B&!C` | positive unate | 186 / 209 | 297 / 329 | 113 / 99 | 175 / 159 |
| scaddle_fa_1 | B to CO | none | positive unate | 186 / 213 | 295 / 336 | 113 / 99 | 176 / 160 |
| scaddle_fa_1 | B to CO | `!A&C` | positive unate | 186 / 213 | 295 / 336 | 113 / 99 | 176 / 160 |
| scaddle_fa_1 | B to CO | `A&!C` | positive unate | 184 / 201 | 292 / 316 | 113 / 100 | 175 / 162 |
| scaddle_fa_1 | C to CO | none | positive unate | 185 / 207 | 295 / 326 | 113 / 99 | 175 / 162 |
| scaddle_fa_1 | C to CO | `!A&B` | positive unate | 184 / 207 | 293 / 326 | 113 / 99 | 176 / 159 |
| scaddle_fa_1 | C to CO | `A&!B` | positive unate | 185 / 206 | 295 / 326 | 113 / 101 | 175 / 162 |
| scaddle_maji3_1 | A to Y | none | negative unate | 128 / 100 | 197 / 161 | 145 / 103 | 224 / 171 |
| scaddle_maji3_1 | A to Y | `!B&C` | negative unate | 128 / 100 | 197 / 160 | 145 / 102 | 224 / 167 |
| scaddle_maji3_1 | A to Y | `B&!C` | negative unate | 126 / 100 | 195 / 161 | 142 / 103 | 219 / 171 |
| scaddle_maji3_1 | B to Y | none | negative unate | 133 / 102 | 205 / 164 | 145 / 104 | 224 / 171 |
| scaddle_maji3_1 | B to Y | `!A&C` | negative unate | 133 / 98 | 205 / 157 | 145 / 102 | 224 / 167 |
| scaddle_maji3_1 | B to Y | `A&!C` | negative unate | 121 / 102 | 185 / 164 | 145 / 104 | 223 / 171 |
| scaddle_maji3_1 | C to Y | none | negative unate | 120 / 93 | 185 / 150 | 142 / 102 | 219 / 167 |
| scaddle_maji3_1 | C to Y | `!A&B` | negative unate | 120 / 89 | 185 / 142 | 142 / 105 | 219 / 172 |
| scaddle_maji3_1 | C to Y | `A&!B` | negative unate | 115 / 93 | 176 / 150 | 146 / 102 | 226 / 167 |
| scaddle_xor3_1 | A to X | none | non unate | 293 / 275 | 463 / 447 | 240 / 170 | 372 / 280 |
| scaddle_xor3_1 | A to X | `!B&!C` | positive unate | 263 / 249 | 414 / 397 | 240 / 183 | 372 / 300 |
| scaddle_xor3_1 | A to X | `!B&C` | negative unate | 237 / 245 | 373 / 399 | 127 / 170 | 196 / 280 |
| scaddle_xor3_1 | A to X | `B&!C` | negative unate | 293 / 251 | 463 / 405 | 240 / 179 | 372 / 295 |
| scaddle_xor3_1 | A to X | `B&C` | positive unate | 244 / 275 | 388 / 447 | 127 / 170 | 195 / 280 |
| scaddle_xor3_1 | B to X | none | non unate | 295 / 276 | 466 / 450 | 240 / 170 | 372 / 281 |
| scaddle_xor3_1 | B to X | `!A&!C` | positive unate | 271 / 255 | 429 / 407 | 240 / 183 | 372 / 300 |
| scaddle_xor3_1 | B to X | `!A&C` | negative unate | 243 / 253 | 383 / 413 | 127 / 170 | 196 / 281 |
| scaddle_xor3_1 | B to X | `A&!C` | negative unate | 295 / 254 | 466 / 410 | 240 / 179 | 372 / 294 |
| scaddle_xor3_1 | B to X | `A&C` | positive unate | 248 / 276 | 392 / 450 | 127 / 170 | 195 / 281 |
| scaddle_xor3_1 | C to X | none | non unate | 189 / 171 | 293 / 277 | 240 / 181 | 372 / 297 |
| scaddle_xor3_1 | C to X | `!A&!B` | positive unate | 143 / 171 | 224 / 277 | 127 / 181 | 195 / 297 |
| scaddle_xor3_1 | C to X | `!A&B` | negative unate | 189 / 143 | 293 / 232 | 240 / 170 | 372 / 280 |
| scaddle_xor3_1 | C to X | `A&!B` | negative unate | 189 / 143 | 293 / 232 | 240 / 170 | 371 / 280 |
| scaddle_xor3_1 | C to X | `A&B` | positive unate | 143 / 171 | 225 / 276 | 127 / 179 | 196 / 294 |

Leakage, in pW as the mean over the input states with the least and greatest state, is given in the table below.

| Cell | typ_1p20V_27C | slow_1p08V_125C |
|---|---|---|
| scaddle_xor2_2 | 299 (274 to 351) | 1420 (1206 to 1900) |
| scaddle_ha_1 | 310 (293 to 322) | 1506 (1206 to 1702) |
| scaddle_maj3_1 | 202 (177 to 242) | 833 (566 to 1260) |
| scaddle_fa_1 | 438 (401 to 484) | 1754 (1356 to 2119) |
| scaddle_maji3_1 | 280 (185 to 405) | 1060 (181 to 2256) |
| scaddle_xor3_1 | 350 (307 to 396) | 1626 (1205 to 2048) |
<!-- end char/datasheet.tcl -->

### 11.3 Run Time

Characterising the six cells took 258.3 s at typ_1p20V_27C and 233.4 s at slow_1p08V_125C, 8.2 minutes for both corners with two workers, in the run of `.ci/run` under `taskset -c 0,1` on a fresh clone for this landing. Each corner ran 2,332 transients. The mean wall time of a transient, session start and model loading included, is given for each cell in the table below.

| Cell | Transients per corner | typ_1p20V_27C (s) | slow_1p08V_125C (s) |
|---|---|---|---|
| scaddle_xor2_2 | 212 | 0.134 | 0.131 |
| scaddle_ha_1 | 212 | 0.155 | 0.142 |
| scaddle_maj3_1 | 318 | 0.097 | 0.125 |
| scaddle_fa_1 | 636 | 0.338 | 0.287 |
| scaddle_maji3_1 | 318 | 0.156 | 0.130 |
| scaddle_xor3_1 | 636 | 0.230 | 0.209 |

Every sensitising side state of these cells has a conditional arc of its own, so each runs the full grid and screening removes no transient. Taking xor2_4 and xnor2_2 like xor2_2 and fa_2 like fa_1, the nine cells of the first release other than cmpr42_1 come to about 3,400 transients a corner and 12.5 minutes for both corners on 2 cores at this run's rate. cmpr42_1 is planned at 1,100 to 2,700 transients a corner at about 0.9 s each, which adds 16.5 to 40.5 minutes, so the first release would take 29 to 53 minutes against its budget of 25. The open budget is a row of signoff/pending.

### 11.4 Verilog Models

verilog/scaddle.v is written by `tclsh char/verilog.tcl` from the typical Liberty and holds one module for each cell, with a continuous assignment for each output and a specify block. Each path delay is the cell_rise and cell_fall of its timing group at an input slew of 18.6 ps and a load of 23.4 fF. A conditional arc becomes a state-dependent path with its `sdf_cond` as the condition, and where a pin has conditional arcs to an output its default arc is left out, because the conditional paths cover every state. The file holds no `ifnone` path and no edge-sensitive path, which Icarus Verilog 13 refuses together.

## 12. Test Block

### 12.1 Structure

The test block is an 8-bit ripple adder and a 4 by 4 unsigned multiplier side by side, with every input and output held in a kit flip-flop so that every path inside runs from register to register. Its top, block/scaddle_block.v, holds the registers, and block/arithmetic.v holds the adder and the multiplier on Scaddle cells. The adder's lower four bits are an alternating-polarity chain of scaddle_maji3_1 with scaddle_xor3_1 for the sums. The even bits take true operands and the true carry, and the odd bits take operands inverted by kit inverters off the carry path and the inverted carry, and invert their sums once more. Its upper four bits chain scaddle_fa_1 from the true carry of bit 3. The multiplier forms its 16 partial products in AND gates and reduces them in a Dadda tree, where two scaddle_ha_1 bring every column to three bits and four scaddle_fa_1 bring them to two. A ripple of two scaddle_ha_1 and three scaddle_fa_1 adds the two rows, and its top bit is a scaddle_maj3_1 carry with a sum of two scaddle_xor2_2, so that every Scaddle cell appears in the block. The block's ports are listed in the table below.

| Port | Width | Direction | Function |
|---|---|---|---|
| clk | 1 | input | Clock of all 42 flip-flops |
| adder_a, adder_b | 8 each | input | Adder operands |
| adder_ci | 1 | input | Adder carry-in |
| adder_sum | 9 | output | adder_a + adder_b + adder_ci, two clocks after the operands |
| multiplier_a, multiplier_b | 4 each | input | Multiplier operands |
| multiplier_product | 8 | output | multiplier_a * multiplier_b, two clocks after the operands |

The constraints in block/scaddle_block.sdc give one clock of 5.000 ns on clk, 1.000 ns of input and output delay on the other ports, sg13g2_buf_4 as the driver of every input and 6 fF on every output. The cells of the synthesised block are 11 scaddle_fa_1, 4 scaddle_ha_1, one scaddle_maj3_1, 4 scaddle_maji3_1, two scaddle_xor2_2, 4 scaddle_xor3_1, 16 sg13g2_and2_1 for the partial products, 6 kit inverters for the odd bits of the chain (sg13g2_inv_1 under the area script and sg13g2_inv_2 under the speed script), 42 sg13g2_dfrbpq_1 and one sg13g2_tiehi for their resets.

### 12.2 Synthesis

One Yosys script, yosys/synth.tcl, synthesises every netlist of this section. It is the script that a user of the library runs, as the README describes, and the block calls it like any design. It runs the coarse part of `synth` with the hierarchy kept, maps the flip-flops and the rest of the logic onto the kit's typical Liberty, sg13g2_stdcell_typ_1p20V_25C.lib, and flattens the design only then. ABC sees the kit's Liberty alone, so a Scaddle cell enters a netlist only as an instance of the RTL or through the adder map of section 12.4. The area script is Yosys's own `abc -liberty`, and the speed script is the flow's abc_speed.script with the clock period as its delay target. The Scaddle Liberty of the typical corner is read beside the kit's for the cell areas.

### 12.3 Gate-Level Simulation

block/block_tb.v applies one adder vector a clock, counting through all 131,072 values of adder_a, adder_b and adder_ci, and the 256 multiplier vectors over and over in the same clocks. Each output is compared just before the rising edge with the sum or product of the operands applied two clocks earlier, and an X or Z counts as a mismatch. `tclsh block/simulate.tcl` compiles a netlist with Icarus Verilog 13 and -gspecify on verilog/scaddle.v, the kit's sg13g2_udp.v and a copy of the kit's sg13g2_stdcell.v, runs it and passes only when the bench reports all 131,072 adder vectors and all 256 multiplier vectors with no mismatch. The kit's file as shipped makes Icarus print 68 lines of "sorry: ifnone with an edge-sensitive path is not supported", one for each `ifnone` path, so `tclsh block/kit_models.tcl` writes the copy under build/block/models/ with those 68 paths and their `ifnone` lines taken out, and holds every other byte equal to the kit's file. Every specify delay of the kit's models is zero, so the runs check function together with the Scaddle cells' own delays, not the kit's timing.

In the run of `make block` for this landing, every synthesised netlist of sections 12.4 and 12.5 and the routed netlist build/block/6_final.v passed every vector.

### 12.4 Adder Map

Yosys infers no full adder or half adder from `+` and `*`, so yosys/scaddle_map.v maps them onto the Scaddle cells. After the coarse synthesis, `maccmap` turns a multiplication or a sum of several operands into vector full adders ($fa, whose X output is the carry and Y output the sum) and a final adder ($alu). The map has two forms, which yosys/synth.tcl applies when SYNTH_ADDER_MAP names the file. The carry-save form, the default, turns each $fa bit into scaddle_fa_1, or into scaddle_ha_1 where one input is a constant 0, and leaves every $alu to Yosys and ABC. The ripple form, chosen by SYNTH_MAP_FORM=ripple, which defines SCADDLE_RIPPLE for the map, also turns each adding $alu into the alternating chain of section 12.1, a scaddle_maji3_1 and a scaddle_xor3_1 at every bit with the operands and the sum of each odd bit inverted. A bit with a constant 0 input becomes a scaddle_ha_1 or a wire instead, with its carry inverted where the chain's polarity needs it. Both forms leave a subtracting or comparing $alu to Yosys's own map.

The carry-save form became the default after the adder map of the first landing, which was a ripple of scaddle_fa_1 alone, was found to slow real designs down. Under the speed script, an 8-bit and a 16 by 16 multiply-accumulate came out 0.73x to 0.77x smaller but 1.2 to 2.5 ns slower than on kit cells alone, because each accumulator became a ripple of scaddle_fa_1 where ABC builds a faster adder from kit gates. The ripple form took the alternating chain when scaddle_maji3_1 and scaddle_xor3_1 joined the library, because the chain carries in less time per bit than scaddle_fa_1 (section 12.7). The benchmark of section 13 measures both forms on kernels of the project's own.

The block's top with the behavioural adder and multiplier of block/behavioural.v, which hold only `+` and `*`, goes through the map in both forms under both scripts on every `make block`, and `tclsh block/map_check.tcl` fails the build unless every Scaddle cell that the map instantiates is in the result. In the run of `make block` for this landing, the carry-save form gave 3 scaddle_fa_1 and 7 scaddle_ha_1 in the multiplier, with the adder left to ABC, at 3,122.6 um2 under the area script and 3,389.1 um2 under the speed script. The ripple form gave 3 scaddle_fa_1, 9 scaddle_ha_1, 12 scaddle_maji3_1 and 12 scaddle_xor3_1 at 3,195.2 um2 under the area script and 3,216.9 um2 under the speed script, against 3,151.5 um2 for the same RTL on kit cells alone under the area script. Every one of these netlists passed every vector.

tests/scaddle_map.test proves each form equal to Yosys's own map by SAT on 17 cases (adders with a carry, a constant and signed operands, truncated sums, unsigned and signed multipliers, a multiply-add, a subtractor, a comparator and hand-written $alu and $fa cells, one of them an $alu whose bit 0 has every input at 0), and counts the Scaddle cells and the $alu cells left in each. Two deliberate test bugs guard the two parts of the map. tests/faults/scaddle_map_swap.patch swaps the carry and the sum of the $fa part, and tests/faults/scaddle_map_ripple_swap.patch those of the $alu part. The test applies each to a copy of the map and requires the proofs of the part it swaps and the exhaustive vectors of the mapped block to fail.

### 12.5 Comparison with the Kit

The comparison is made like with like. The structural block is synthesised once with the Scaddle cells and once with block/kit_equivalents.v, which defines a kit-only module of the same function under each Scaddle cell's name, by the same script and SDC. The top with the behavioural adder and multiplier on kit cells alone is given as a reference for the architecture, since Yosys and ABC choose their structure themselves.

Area is the chip area of the Yosys statistics. Delay is the largest data arrival at a flip-flop's data pin over the paths that start at a flip-flop's clock pin, clock to output and logic with an ideal clock and no wire load, found by OpenSTA (`sta` with block/timing.tcl) on each corner's Liberty, the kit's sg13g2_stdcell_typ_1p20V_25C.lib with the Scaddle typ_1p20V_27C file and the kit's sg13g2_stdcell_slow_1p08V_125C.lib with the Scaddle slow_1p08V_125C file. Energy is OpenSTA's report_power at the typical corner with the activity of the netlist's own Icarus run over the exhaustive vectors, read from its VCD (block/power.tcl), times the 5.000 ns period, and it holds leakage. OpenSTA gives no switching energy to the clock net and the nets driven by ports, which are the same in every variant. The vectors count upwards, so the activity is that of a counting sequence and not of random data. The tables below are written by `tclsh block/compare.tcl` from the run of `make block`, every `make` writes them again into build/doc/datasheet.md for the rebuilt check, and `make commit-block` rewrites them here.

<!-- begin block/compare.tcl -->
The table below gives, for each variant and synthesis script, the cell area from the Yosys statistics, the largest register-to-register arrival at the typical and slow corners, and the energy per vector at the typical corner. Each figure is followed by its ratio to the kit variant under the same script.

| Variant | Script | Area (um2) | Area to kit | Typical delay (ns) | To kit | Slow delay (ns) | To kit | Energy per vector (pJ) | To kit |
|---|---|---|---|---|---|---|---|---|---|
| scaddle | area | 2955.7 | 0.944 | 1.329 | 0.710 | 2.121 | 0.723 | 3.017 | 1.001 |
| kit | area | 3131.2 | 1.000 | 1.873 | 1.000 | 2.934 | 1.000 | 3.014 | 1.000 |
| behavioural | area | 3151.5 | 1.006 | 1.358 | 0.725 | 2.143 | 0.731 | 3.037 | 1.008 |
| scaddle | speed | 2966.5 | 0.931 | 1.329 | 0.834 | 2.121 | 0.850 | 3.022 | 0.995 |
| kit | speed | 3187.9 | 1.000 | 1.594 | 1.000 | 2.497 | 1.000 | 3.036 | 1.000 |
| behavioural | speed | 3851.6 | 1.208 | 1.175 | 0.737 | 1.829 | 0.733 | 3.223 | 1.061 |

The table below gives the same comparison for the logic alone, the cell area less the flip-flops and the combinational share of the energy per vector, because the flip-flops are the same in every variant and dominate both figures.

| Variant | Script | Logic area (um2) | To kit | Logic energy per vector (fJ) | To kit |
|---|---|---|---|---|---|
| scaddle | area | 898.1 | 0.836 | 191.5 | 0.959 |
| kit | area | 1073.7 | 1.000 | 199.7 | 1.000 |
| behavioural | area | 1094.0 | 1.019 | 212.1 | 1.062 |
| scaddle | speed | 909.0 | 0.804 | 194.6 | 0.899 |
| kit | speed | 1130.4 | 1.000 | 216.3 | 1.000 |
| behavioural | speed | 1794.1 | 1.587 | 381.7 | 1.765 |
<!-- end block/compare.tcl -->

Under the area script the Scaddle block is smaller and faster than the kit mapping, 0.944 of its area and 0.710 of its delay at the typical corner. Its logic alone takes 0.836 of the area.

Under the speed script the Scaddle block is faster than the kit mapping as well, 0.834 of its delay at the typical corner and 0.850 at the slow corner, while it keeps 0.931 of the area. The structural Scaddle block gets nearly the same netlist from both scripts, because its arithmetic is fixed by the instances, and only the drive of the six inverters of the chain differs. Section 12.7 gives the carry delay per bit of each chain. The alternating chain of scaddle_maji3_1 in the lower four bits is the fastest carry of the block, while scaddle_fa_1 in the upper four bits is still slower than the kit's sg13g2_a21oi_1 and sg13g2_nor2_1 pair. A faster full adder is a matter for the drive-2 adder fa_2 of step 7.

Under the area script the Scaddle block takes 0.1% more energy per vector than the kit mapping, 3,017.0 fJ against 3,014.5 fJ. Its logic takes less, 191.5 fJ against 199.7 fJ, and its flip-flops more, 2,825.5 fJ against 2,814.8 fJ. Of the 135.9 fJ that the Scaddle cells take in that run, as block/power.tcl reports for each Scaddle cell, the 11 scaddle_fa_1 take 64.0 fJ, the 4 scaddle_xor3_1 26.0 fJ and the 4 scaddle_maji3_1 23.9 fJ. Under the speed script the Scaddle logic takes 0.899 of the kit mapping's energy.

### 12.6 Routed Block

`make block` places and routes the Scaddle netlist of the speed script through OpenROAD-flow-scripts on its ihp-sg13g2 platform with block/config.mk. It reads lef/scaddle.lef and both committed Scaddle Liberty files through ADDITIONAL_LEFS, ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, and the GDS of the fresh cells through ADDITIONAL_GDS, and it keeps the platform's own routing tracks. The netlist comes from yosys/synth.tcl through SYNTH_NETLIST_FILES. The die is 150.24 by 151.20 um around a core of 99.84 by 98.28 um, which leaves room for the power ring, the fill is sg13g2_fill_1 and sg13g2_fill_2 only, and detailed routing stops after at most 20 iterations with router seed 7. The figures below are those of build/block/routed.txt from the run of `make block` for this landing, with the flow on eight threads beside a run of `make -j4 bench`. The flow times the block on its platform's own copies of the kit's Liberty, revision 0.1.3, while section 12.5 reads revision 0.1.4 under PDK_ROOT, so the slacks of this table come from the older files.

| Figure | Value |
|---|---|
| Cell area | 3,732.2 um2 |
| Utilisation of the core | 38.0% |
| Wirelength after detailed routing | 3,676 um |
| Setup slack at the typical corner | 3.491 ns |
| Hold slack at the typical corner | 0.285 ns |
| Power at the typical corner, the flow's default activity | 0.690 mW |
| Flow time, all stages | 62 s |

The flow added 42 sg13g2_buf_1, 9 sg13g2_buf_4 and 6 sg13g2_inv_1 in its timing repair and clock tree, and gave every flip-flop a tie cell of its own. In the final DEF 16 Scaddle instances stand in R0 and 10 in MX, and none is mirrored about its vertical axis. The routed check of `signoff run signoff/scaddle.toml` passed the block, with every Scaddle cell used as now drawn, 2,360 devices matched in LVS and no DRC violation.

### 12.7 Carry Delay per Bit

The adder of the block holds three kinds of carry chain, which the table compares bit by bit. The lower four bits are the alternating chain of scaddle_maji3_1, the upper four bits are scaddle_fa_1, and the kit variant of the same structural block maps each full adder's carry onto kit gates. `sta` runs block/carry.tcl on the netlists of the speed script at both CI corners, with the Liberty files of section 12.5, and finds the worst path that passes every carry net of the adder in order, once with a rising and once with a falling edge on the first. `tclsh block/carry_report.tcl` takes the arrival at the driver of each carry net from those paths, divides the time across each stretch of four bits by four and writes the table below. Every `make` writes it again into build/doc/datasheet.md, and `make commit-block` rewrites it here. These figures are reported and gate nothing.

<!-- begin block/carry_report.tcl -->
The table below gives the carry delay per bit of each chain of the block's adder under the speed script, from OpenSTA's worst path through every carry net of the chain. The path is launched with a rising and with a falling carry into bit 0, and each figure is the mean over the four bits of its stretch. The cells are those that drive the carry path of the stretch.

| Chain | Netlist | Cells on the carry path | Typical, rise (ps) | Typical, fall (ps) | Slow, rise (ps) | Slow, fall (ps) |
|---|---|---|---|---|---|---|
| scaddle_maji3_1 alternating chain | scaddle_speed | scaddle_maji3_1 | 88.3 | 89.7 | 140.0 | 142.0 |
| scaddle_fa_1 C to CO | scaddle_speed | scaddle_fa_1 | 148.6 | 165.9 | 239.3 | 263.0 |
| kit mapping of a full adder carry | kit_speed | sg13g2_a21oi_1, sg13g2_nor2_1 | 141.4 | 125.2 | 220.3 | 197.4 |
| kit mapping of the lower four bits | kit_speed | sg13g2_a21o_1, sg13g2_o21ai_1 | 209.5 | 213.9 | 330.0 | 336.3 |

The scaddle_maji3_1 alternating chain is the fastest of the three chains at both corners on the slower edge of each.
<!-- end block/carry_report.tcl -->

## 13. Arithmetic Benchmark

### 13.1 Kernels

The benchmark measures the adder map on arithmetic kernels of the project's own, in benchmark/kernels.v, because the test block is too small to show how the map serves a real datapath. Every kernel holds its operands a and b and its result y in flip-flops with an active-low asynchronous reset rst_n, so that every timed path runs from register to register. The kernels and the clock periods of their SDC files in benchmark/ are given in the table below. Each SDC also puts 20% of the period on the input and output ports, drives the inputs with sg13g2_buf_4 and loads the outputs with 5 fF.

| Kernel | Function | Operands | Result | Period (ns) |
|---|---|---|---|---|
| adder16 | y = a + b | 16 bits unsigned | 17 bits | 2.000 |
| multiplier8x8_signed | y = a * b | 8 bits signed | 16 bits | 3.000 |
| multiplier16x16 | y = a * b | 16 bits unsigned | 32 bits | 5.000 |
| mac16x16 | y = y + a * b | 16 bits unsigned | 32-bit accumulator, wrapping | 5.000 |

### 13.2 Method

`make bench` synthesises each kernel with yosys/synth.tcl three times under each script, on kit cells alone, through the carry-save form of the map and through the ripple form. Area is the chip area of the Yosys statistics, and delay is the largest register-to-register arrival at each CI corner, found by OpenSTA with block/timing.tcl on the same Liberty as section 12.5. `tclsh benchmark/simulate.tcl` runs every netlist beside its RTL in Icarus Verilog with benchmark/kernel_tb.v, which drives both from the same random operands (20,000 cycles from seed 1, one operand in eight at an extreme value, and one cycle of reset in the middle of the run) and requires the two results to agree before every rising clock edge. That run compiles without specify delays, so it checks function and leaves timing to OpenSTA. `tclsh benchmark/report.tcl` writes the tables below, every `make` writes them again into build/doc/datasheet.md for the rebuilt check, and `make commit-bench` rewrites them here. CI runs the whole benchmark and prints its tables.

### 13.3 Results

<!-- begin benchmark/report.tcl -->
The table below gives, for each kernel, synthesis script and form of the adder map, the cell area from the Yosys statistics, the largest register-to-register arrival at the typical and slow corners and the Scaddle cells of the netlist. Each figure is followed by its ratio to the kit netlist of the same kernel and script.

| Kernel | Script | Form | Area (um2) | To kit | Typical delay (ns) | To kit | Slow delay (ns) | To kit | Scaddle cells |
|---|---|---|---|---|---|---|---|---|---|
| adder16 | area | kit | 3215.1 | 1.000 | 2.026 | 1.000 | 3.161 | 1.000 | none |
| adder16 | area | carry_save | 3215.1 | 1.000 | 2.026 | 1.000 | 3.161 | 1.000 | none |
| adder16 | area | ripple | 3293.1 | 1.024 | 1.736 | 0.857 | 2.754 | 0.871 | 1 scaddle_ha_1, 15 scaddle_maji3_1, 15 scaddle_xor3_1 |
| adder16 | speed | kit | 3583.4 | 1.000 | 1.579 | 1.000 | 2.462 | 1.000 | none |
| adder16 | speed | carry_save | 3583.4 | 1.000 | 1.579 | 1.000 | 2.462 | 1.000 | none |
| adder16 | speed | ripple | 3338.5 | 0.932 | 1.747 | 1.107 | 2.766 | 1.123 | 1 scaddle_ha_1, 15 scaddle_maji3_1, 15 scaddle_xor3_1 |
| multiplier8x8_signed | area | kit | 5455.4 | 1.000 | 2.718 | 1.000 | 4.210 | 1.000 | none |
| multiplier8x8_signed | area | carry_save | 5514.0 | 1.011 | 2.814 | 1.035 | 4.394 | 1.044 | 66 scaddle_fa_1, 24 scaddle_ha_1 |
| multiplier8x8_signed | area | ripple | 5564.8 | 1.020 | 2.415 | 0.889 | 3.834 | 0.911 | 66 scaddle_fa_1, 25 scaddle_ha_1, 10 scaddle_maji3_1, 11 scaddle_xor3_1 |
| multiplier8x8_signed | speed | kit | 8078.8 | 1.000 | 2.183 | 1.000 | 3.402 | 1.000 | none |
| multiplier8x8_signed | speed | carry_save | 5847.7 | 0.724 | 2.433 | 1.114 | 3.849 | 1.131 | 66 scaddle_fa_1, 24 scaddle_ha_1 |
| multiplier8x8_signed | speed | ripple | 5593.8 | 0.692 | 2.428 | 1.112 | 3.855 | 1.133 | 66 scaddle_fa_1, 25 scaddle_ha_1, 10 scaddle_maji3_1, 11 scaddle_xor3_1 |
| multiplier16x16 | area | kit | 17703.6 | 1.000 | 5.310 | 1.000 | 8.227 | 1.000 | none |
| multiplier16x16 | area | carry_save | 15324.4 | 0.866 | 4.540 | 0.855 | 7.189 | 0.874 | 192 scaddle_fa_1, 81 scaddle_ha_1 |
| multiplier16x16 | area | ripple | 15444.2 | 0.872 | 4.110 | 0.774 | 6.540 | 0.795 | 192 scaddle_fa_1, 82 scaddle_ha_1, 27 scaddle_maji3_1, 28 scaddle_xor3_1 |
| multiplier16x16 | speed | kit | 24946.1 | 1.000 | 3.453 | 1.000 | 5.406 | 1.000 | none |
| multiplier16x16 | speed | carry_save | 16997.1 | 0.681 | 4.144 | 1.200 | 6.557 | 1.213 | 192 scaddle_fa_1, 81 scaddle_ha_1 |
| multiplier16x16 | speed | ripple | 16199.0 | 0.649 | 4.106 | 1.189 | 6.536 | 1.209 | 192 scaddle_fa_1, 82 scaddle_ha_1, 27 scaddle_maji3_1, 28 scaddle_xor3_1 |
| mac16x16 | area | kit | 19093.6 | 1.000 | 5.588 | 1.000 | 8.582 | 1.000 | none |
| mac16x16 | area | carry_save | 16296.9 | 0.854 | 4.613 | 0.825 | 7.258 | 0.846 | 224 scaddle_fa_1, 75 scaddle_ha_1 |
| mac16x16 | area | ripple | 16416.7 | 0.860 | 4.110 | 0.735 | 6.540 | 0.762 | 224 scaddle_fa_1, 76 scaddle_ha_1, 27 scaddle_maji3_1, 28 scaddle_xor3_1 |
| mac16x16 | speed | kit | 26912.2 | 1.000 | 3.487 | 1.000 | 5.420 | 1.000 | none |
| mac16x16 | speed | carry_save | 17969.6 | 0.668 | 4.144 | 1.189 | 6.557 | 1.210 | 224 scaddle_fa_1, 75 scaddle_ha_1 |
| mac16x16 | speed | ripple | 17171.5 | 0.638 | 4.106 | 1.178 | 6.536 | 1.206 | 224 scaddle_fa_1, 76 scaddle_ha_1, 27 scaddle_maji3_1, 28 scaddle_xor3_1 |

The table below sets the carry_save form under the speed script against its targets on every kernel that multiplies. A ratio to the kit netlist at or below its target meets it.

| Kernel | Figure | To kit | Target | Outcome |
|---|---|---|---|---|
| multiplier8x8_signed | Area | 0.724 | 0.85 | met |
| multiplier8x8_signed | Typical delay | 1.114 | 1.00 | missed |
| multiplier8x8_signed | Slow delay | 1.131 | 1.00 | missed |
| multiplier16x16 | Area | 0.681 | 0.85 | met |
| multiplier16x16 | Typical delay | 1.200 | 1.00 | missed |
| multiplier16x16 | Slow delay | 1.213 | 1.00 | missed |
| mac16x16 | Area | 0.668 | 0.85 | met |
| mac16x16 | Typical delay | 1.189 | 1.00 | missed |
| mac16x16 | Slow delay | 1.210 | 1.00 | missed |
<!-- end benchmark/report.tcl -->

The carry-save form meets its area target on every kernel that multiplies and misses its delay target on each. Under the speed script the multipliers and the multiply-accumulate come out 0.67x to 0.72x the area of the kit-only netlists and 1.11x to 1.21x their delay. OpenSTA's report_checks at the typical corner, run for this landing on build/bench/synth/mac16x16/carry_save_speed.v outside make, puts the worst path of the 16 by 16 multiply-accumulate through six scaddle_fa_1 from A to S in the carry-save tree, 0.25 to 0.28 ns each, before the final adder that ABC builds from kit gates, while the speed script restructures the kit-only tree for depth at 1.4 times the area of its area-script netlist. A smaller but slower design is not the result that the map is for, so each missed target stands in signoff/pending with its figure, and the faster full adder scaddle_fa_2 and the compressor scaddle_cmpr42_1 of step 7 are judged by these rows.

Under the area script the carry-save form is both smaller and faster on the two 16 by 16 kernels (0.85x to 0.87x the area and 0.82x to 0.87x the delay), where Yosys's own ABC script gives a slower kit-only tree. On the signed 8 by 8 multiplier it is larger and slower than kit cells alone, 1.011x the area and 1.035x to 1.044x the delay. Its carry-save netlist forms the partial products in 61 sg13g2_and2_1 ahead of 66 scaddle_fa_1 and 24 scaddle_ha_1, while ABC's kit-only netlist has 11 sg13g2_and2_1 and folds the other partial products into its adder gates. Why the folding wins on this kernel and not on the 16 by 16 ones was not analysed here. The 16-bit adder takes no Scaddle cell in the carry-save form, as intended, and gives the kit-only netlist.

The ripple form builds every adding $alu as the alternating chain of scaddle_maji3_1 and scaddle_xor3_1. Under the speed script it is smaller than both other netlists of every kernel that multiplies, 0.64x to 0.69x the kit-only area, and its delay is 1.11x to 1.21x the kit-only delay at both corners, the range of the carry-save form. On the 16-bit adder it takes 0.93x the area and 1.11x to 1.12x the delay of the kit-only netlist, whose adder ABC builds for depth. Under the area script it is faster than kit cells alone on every kernel, 0.74x to 0.91x the delay, at 0.86x to 1.02x the area. In the first landing, when the ripple form chained scaddle_fa_1, it was the slowest netlist of every kernel, 1.12x to 1.85x the kit-only delay.

### 13.4 Routed Kernel

`make bench-route` places and routes the mac16x16 netlist of the carry-save form under the speed script through OpenROAD-flow-scripts by the recipe of the README, with benchmark/config.mk, and the kit-only netlist of the same kernel and script beside it with the same settings. Both run in folders of their own under build/bench/route/ at a core utilisation of 50%, with 25 um between core and die for the power ring, fill cells sg13g2_fill_1 and sg13g2_fill_2 only, at most 20 iterations of detailed routing and router seed 7. The figures below are those of block/routed_report.tcl on the two runs of `make -j2 bench-route` for this landing, each flow on eight threads. The slacks come from the flow's own timing at its typical corner, on the platform's copies of the kit's Liberty (revision 0.1.3), with the clock tree built, and the power is the flow's report_power at that corner with its default activity.

| Figure | Carry-save form | Kit cells alone | Ratio |
|---|---|---|---|
| Cell area (um2) | 19,022.2 | 26,718.9 | 0.712 |
| Die area (um2) | 57,396.2 | 79,529.6 | 0.722 |
| Wirelength (um) | 30,623 | 52,600 | 0.582 |
| Violations after detailed routing | 0 | 0 | |
| Setup slack (ns) | 0.471 | 0.500 | |
| Hold slack (ns) | 0.298 | 0.348 | |
| Power (mW) | 9.134 | 8.779 | 1.040 |

The carry-save kernel holds 224 scaddle_fa_1 and 75 scaddle_ha_1, 140 of them in R0 and 159 in MX, and none mirrored about its vertical axis. The routed check of `signoff run signoff/mac16x16.toml --only routed` passed it, with both cells used as now drawn, 13,098 devices matched in LVS and no violation in the kit's KLayout DRC deck. That configuration lists only scaddle_fa_1 and scaddle_ha_1, because the library's own routed check wants every row cell in its block and the kernel holds no other. After routing the carry-save kernel is 0.71x the cell area of the kit-only kernel with 29 ps less setup slack at its 5.000 ns clock, and it takes 4.0% more power.

Two earlier runs of the same kernel failed and led to the settings above. With the platform's 17.5 um between core and die, two Metal3 routes of input and output pins kept a spacing violation to the power ring's vias through all 20 iterations. With the platform's default fill, which adds sg13g2_decap_4 and sg13g2_decap_8, the routed carry-save kernel failed the KLayout DRC deck once on rule M1.b, between an sg13g2_decap_4 and the sg13g2_and2_1 beside it. Neither place involved a Scaddle cell.

## 14. Study

### 14.1 Method

The study applies the analysis of A Perspective on Symmetric Lateral Bipolar Transistors on SOI as a Complementary Bipolar Logic Technology to the CMOS stages of the six cells, the transfer curve at fan-out 1 of its Section III.A, the stage delay of its Section V.A and the CV/I of its Section VII, with the mid-swing delays of the device-level study of a 1 um BiCMOS inverter at 77 K. Only the noise margins carry a pass mark. The other figures are reported and compared. Every figure comes from ngspice on the netlists that `signoff extract signoff/scaddle.toml CELL` writes with wire resistance and capacitance, at the process and supply of both CI corners and at -40, 27, 125 and 150 C. `make study` runs the whole study, writes its reports to build/study, and draws the figures in doc/figures with gnuplot. The committed reports in study/reports are held equal to fresh ones by the rebuilt check of the sign-off, and `make commit-study` rewrites them with the tables of this section.

### 14.2 Noise Margins

Each inverting stage of a cell is a group of devices joined through their channels in the extracted netlist, so scaddle_xor2_2 has its NAND, its OAI and its output inverter, and scaddle_fa_1 has its carry-bar and sum-bar stages and two output inverters. `tclsh study/noise.tcl` cuts one input of one stage at a time from its driver and sweeps it, while a second copy of the same cut cell loads the stage's output with its own swept input, so that every stage drives an identical stage at fan-out 1. The pins hold every state in which the stage's switch-level logic lets that input switch the output, and states that leave the same side inputs are swept once. VIL and VIH are the inputs at which the transfer curve's slope first and last reaches -1, VOL and VOH are the levels that a long chain of identical stages settles at, and the margins are NML = VIL - VOL and NMH = VOH - VIH. The sign-off runs the same script as the benches noise_CELL of signoff/scaddle.toml on its own extraction, and requires the least margin of each cell to be at least 1 mV at both CI corners and all four temperatures.

<!-- begin study/noise_report.tcl -->
The least margins of each cell over both CI corners and -40, 27, 125 and 150 C are below, from the run of `make study` for this landing. The least share of Vdd/2 of all is 78.3%, the low margin of scaddle_fa_1 at typ_1p20V_27C and 150 C.

| Cell | Least NML (mV) | Where | Least NMH (mV) | Where |
|---|---|---|---|---|
| scaddle_xor2_2 | 473.5 | xnor from A, B=0 nand=1 at slow_1p08V_125C and 150 C | 454.2 | nand from A, B=1 at slow_1p08V_125C and 150 C |
| scaddle_ha_1 | 473.5 | xnor from A, B=0 nand=1 at slow_1p08V_125C and 150 C | 454.1 | nand from A, B=1 at slow_1p08V_125C and 150 C |
| scaddle_maj3_1 | 473.3 | cob from C, A=0 B=1 at slow_1p08V_125C and 150 C | 463.5 | cob from C, A=1 B=0 at slow_1p08V_125C and 150 C |
| scaddle_fa_1 | 448.6 | sum_bar from cob, A=0 B=1 C=1 at slow_1p08V_125C and 150 C | 463.4 | sum_bar from A, B=1 C=1 cob=0 at slow_1p08V_125C and 150 C |
| scaddle_maji3_1 | 473.3 | Y from C, A=1 B=0 at slow_1p08V_125C and 150 C | 463.5 | Y from C, A=0 B=1 at slow_1p08V_125C and 150 C |
| scaddle_xor3_1 | 473.5 | xnor_ab from A, B=0 nand_ab=1 at slow_1p08V_125C and 150 C | 454.2 | nand_ab from A, B=1 at slow_1p08V_125C and 150 C |
<!-- end study/noise_report.tcl -->

The report Noise Margins of the Scaddle Cells in study/reports gives the least margin at each corner and temperature and every stage at the typical corner, and doc/figures holds the transfer curves of every stage of each cell at typ_1p20V_27C and 27 C.

### 14.3 Stage Delay

`tclsh study/stage_delay.tcl` builds a carry chain of four scaddle_fa_1, one of four scaddle_maj3_1 and one of four scaddle_maji3_1, each bit's carry output driving the next bit's carry input C and one more cell loading the last bit. A is at VDD and B at VSS in every bit of the first two chains, so that the carry propagates. The carry path of each of their bits is two inverting stages, the carry-bar stage cob and the output inverter. The scaddle_maji3_1 chain is the alternating chain of the block's adder. Its odd bits take A at VSS and B at VDD, the inverted operands, its carry path is the mirror stage alone, and each carry also drives the C input of one scaddle_xor3_1, which stands for the sum of the bit that the carry enters, so that this chain carries the load it has in the block. Each stage's delay is estimated by the method of Section V.A of the complementary bipolar paper, as the time for its input to go from half the supply to its rail plus the integral of C(V)/I(V) at its output from its rail to half the supply, and a bit's estimate is the sum of its stages. C(V) is the total capacitance of the node, the charge that a 5 ns ramp draws on the extracted netlist with the driving stage held off, because the extracted netlist holds only the wiring and the charge of gates and junctions lives in the device models. I(V) is a DC sweep of the driving stage with its input at its final rail. The input counts as at its rail 10% of the supply short of it, where the driving current of the stage before has not yet fallen to zero. The transient delay runs from the middle of the input swing to the middle of the output swing, as in the BiCMOS study, with rise and fall named by the bit's carry output. Bit 0 takes its input from an ideal ramp of 18.6 ps and is given apart from the middle bits 1 and 2, which share one estimate beside the mean of their transient delays. The tables below give estimate / transient in ps from the run of `make study` for this landing.

<!-- begin study/excerpt.tcl stage_delay -->
Bit 0 takes its input from the ideal ramp and is given apart from the middle bits 1 and 2, whose input comes from a cell and whose load drives a cell. The middle bits share one estimate, which is set beside the mean of their transient delays.

The estimate and the transient delay of each stage of the scaddle_fa_1 chain, in ps as estimate / transient, are given in the table below.

| Corner | Temp (C) | Edge | Bit 0 cob | Bit 0 CO | Bit 0 | Middle cob | Middle CO | Middle bit |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | -40 | rise | 55.4 / 69.4 | 87.8 / 64.5 | 143.2 / 134.0 | 86.6 / 89.8 | 87.8 / 66.1 | 174.4 / 155.9 |
| typ_1p20V_27C | -40 | fall | 66.9 / 76.6 | 110.9 / 78.8 | 177.8 / 155.4 | 84.7 / 90.8 | 110.9 / 79.5 | 195.6 / 170.3 |
| typ_1p20V_27C | 27 | rise | 56.4 / 70.0 | 91.7 / 65.9 | 148.1 / 135.9 | 90.1 / 90.6 | 91.7 / 67.4 | 181.8 / 158.0 |
| typ_1p20V_27C | 27 | fall | 70.4 / 79.5 | 115.4 / 78.3 | 185.8 / 157.7 | 89.4 / 93.6 | 115.4 / 79.0 | 204.8 / 172.6 |
| typ_1p20V_27C | 125 | rise | 61.3 / 75.3 | 101.0 / 67.6 | 162.3 / 142.9 | 97.4 / 95.4 | 101.0 / 68.9 | 198.4 / 164.3 |
| typ_1p20V_27C | 125 | fall | 72.7 / 80.8 | 121.4 / 78.2 | 194.0 / 159.0 | 95.7 / 95.6 | 121.4 / 78.9 | 217.1 / 174.4 |
| typ_1p20V_27C | 150 | rise | 63.1 / 77.1 | 103.8 / 67.8 | 166.8 / 144.9 | 99.6 / 97.0 | 103.8 / 69.0 | 203.3 / 166.0 |
| typ_1p20V_27C | 150 | fall | 72.7 / 80.7 | 122.8 / 78.2 | 195.4 / 159.0 | 97.0 / 95.7 | 122.8 / 78.9 | 219.8 / 174.6 |
| slow_1p08V_125C | -40 | rise | 79.1 / 107.7 | 136.9 / 107.7 | 216.0 / 215.4 | 132.9 / 146.1 | 136.9 / 110.8 | 269.8 / 256.9 |
| slow_1p08V_125C | -40 | fall | 97.3 / 120.8 | 171.1 / 133.6 | 268.3 / 254.4 | 133.5 / 149.6 | 171.1 / 135.1 | 304.6 / 284.8 |
| slow_1p08V_125C | 27 | rise | 78.9 / 106.1 | 138.6 / 107.5 | 217.5 / 213.6 | 135.2 / 144.1 | 138.6 / 110.4 | 273.8 / 254.5 |
| slow_1p08V_125C | 27 | fall | 100.8 / 123.6 | 176.0 / 131.2 | 276.8 / 254.8 | 136.1 / 151.3 | 176.0 / 132.7 | 312.1 / 283.9 |
| slow_1p08V_125C | 125 | rise | 83.4 / 110.3 | 145.6 / 106.4 | 229.0 / 216.7 | 140.7 / 145.5 | 145.6 / 108.8 | 286.3 / 254.3 |
| slow_1p08V_125C | 125 | fall | 101.1 / 120.9 | 177.9 / 126.2 | 279.1 / 247.1 | 139.6 / 147.6 | 177.9 / 127.4 | 317.6 / 275.0 |
| slow_1p08V_125C | 150 | rise | 85.1 / 111.9 | 147.9 / 105.7 | 233.0 / 217.7 | 142.2 / 146.3 | 147.9 / 107.9 | 290.1 / 254.2 |
| slow_1p08V_125C | 150 | fall | 100.5 / 119.4 | 177.9 / 124.7 | 278.4 / 244.1 | 140.2 / 145.9 | 177.9 / 125.9 | 318.1 / 271.8 |

The estimate and the transient delay of each stage of the scaddle_maj3_1 chain, in ps as estimate / transient, are given in the table below.

| Corner | Temp (C) | Edge | Bit 0 cob | Bit 0 X | Bit 0 | Middle cob | Middle X | Middle bit |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | -40 | rise | 40.1 / 47.9 | 51.2 / 39.3 | 91.3 / 87.2 | 50.9 / 56.2 | 51.2 / 40.0 | 102.1 / 96.3 |
| typ_1p20V_27C | -40 | fall | 46.8 / 50.9 | 66.3 / 49.2 | 113.2 / 100.1 | 50.6 / 56.7 | 66.3 / 49.7 | 116.9 / 106.4 |
| typ_1p20V_27C | 27 | rise | 40.8 / 48.2 | 53.4 / 39.9 | 94.2 / 88.1 | 53.0 / 56.9 | 53.4 / 40.7 | 106.3 / 97.5 |
| typ_1p20V_27C | 27 | fall | 49.2 / 52.7 | 69.4 / 48.6 | 118.6 / 101.3 | 53.6 / 58.7 | 69.4 / 49.1 | 123.1 / 107.8 |
| typ_1p20V_27C | 125 | rise | 44.3 / 51.7 | 58.9 / 40.7 | 103.3 / 92.4 | 57.6 / 60.7 | 58.9 / 41.3 | 116.5 / 101.9 |
| typ_1p20V_27C | 125 | fall | 50.7 / 53.5 | 73.1 / 48.3 | 123.8 / 101.8 | 57.3 / 60.1 | 73.1 / 48.7 | 130.4 / 108.8 |
| typ_1p20V_27C | 150 | rise | 45.6 / 52.9 | 60.6 / 40.7 | 106.2 / 93.6 | 59.1 / 61.9 | 60.6 / 41.3 | 119.7 / 103.2 |
| typ_1p20V_27C | 150 | fall | 50.7 / 53.4 | 73.9 / 48.3 | 124.7 / 101.8 | 58.0 / 60.2 | 73.9 / 48.7 | 131.9 / 108.9 |
| slow_1p08V_125C | -40 | rise | 54.3 / 72.6 | 81.5 / 66.8 | 135.9 / 139.5 | 77.7 / 90.8 | 81.5 / 68.5 | 159.3 / 159.3 |
| slow_1p08V_125C | -40 | fall | 65.9 / 79.4 | 103.5 / 84.9 | 169.4 / 164.3 | 79.3 / 93.2 | 103.5 / 85.9 | 182.8 / 179.1 |
| slow_1p08V_125C | 27 | rise | 54.6 / 71.6 | 82.0 / 66.5 | 136.6 / 138.1 | 79.4 / 89.7 | 82.0 / 68.0 | 161.4 / 157.7 |
| slow_1p08V_125C | 27 | fall | 68.4 / 81.0 | 106.4 / 83.1 | 174.8 / 164.1 | 81.9 / 94.5 | 106.4 / 83.9 | 188.4 / 178.5 |
| slow_1p08V_125C | 125 | rise | 58.1 / 74.5 | 86.0 / 65.4 | 144.1 / 139.9 | 83.3 / 91.7 | 86.0 / 66.6 | 169.3 / 158.4 |
| slow_1p08V_125C | 125 | fall | 68.9 / 79.2 | 107.6 / 79.4 | 176.5 / 158.6 | 84.2 / 92.5 | 107.6 / 80.1 | 191.8 / 172.6 |
| slow_1p08V_125C | 150 | rise | 59.4 / 75.7 | 87.3 / 64.9 | 146.8 / 140.6 | 84.5 / 92.6 | 87.3 / 66.0 | 171.9 / 158.6 |
| slow_1p08V_125C | 150 | fall | 68.5 / 78.3 | 107.6 / 78.4 | 176.1 / 156.6 | 84.4 / 91.4 | 107.6 / 79.0 | 192.0 / 170.5 |

The estimate and the transient delay of each bit of the scaddle_maji3_1 chain, a single stage, in ps as estimate / transient, are given in the table below. Its odd and even bits hold different side inputs, so bits 1 and 2 have estimates of their own and each is set beside its own transient delay.

| Corner | Temp (C) | Edge | Bit 0 | Bit 1 | Bit 2 |
|---|---|---|---|---|---|
| typ_1p20V_27C | -40 | rise | 60.7 / 62.3 | 96.3 / 87.6 | 97.6 / 89.0 |
| typ_1p20V_27C | -40 | fall | 49.3 / 55.0 | 108.6 / 88.1 | 107.2 / 89.9 |
| typ_1p20V_27C | 27 | rise | 63.7 / 64.5 | 101.0 / 90.2 | 102.3 / 91.3 |
| typ_1p20V_27C | 27 | fall | 50.1 / 55.4 | 112.9 / 88.3 | 111.6 / 90.2 |
| typ_1p20V_27C | 125 | rise | 65.3 / 65.3 | 109.1 / 92.6 | 110.3 / 93.3 |
| typ_1p20V_27C | 125 | fall | 54.4 / 59.5 | 120.2 / 90.7 | 119.0 / 93.1 |
| typ_1p20V_27C | 150 | rise | 65.1 / 65.1 | 111.1 / 92.8 | 112.3 / 93.5 |
| typ_1p20V_27C | 150 | fall | 55.9 / 61.0 | 122.1 / 91.7 | 120.9 / 94.2 |
| slow_1p08V_125C | -40 | rise | 87.4 / 96.8 | 151.5 / 143.3 | 152.9 / 146.4 |
| slow_1p08V_125C | -40 | fall | 69.2 / 84.0 | 167.1 / 145.7 | 165.7 / 148.6 |
| slow_1p08V_125C | 27 | rise | 90.5 / 98.8 | 154.0 / 144.5 | 155.4 / 147.0 |
| slow_1p08V_125C | 27 | fall | 69.2 / 82.8 | 170.5 / 143.4 | 169.2 / 146.2 |
| slow_1p08V_125C | 125 | rise | 90.6 / 96.4 | 159.2 / 142.7 | 160.5 / 144.4 |
| slow_1p08V_125C | 125 | fall | 73.4 / 86.2 | 174.7 / 140.9 | 173.4 / 144.5 |
| slow_1p08V_125C | 150 | rise | 89.8 / 95.2 | 160.5 / 141.6 | 161.7 / 143.0 |
| slow_1p08V_125C | 150 | fall | 75.0 / 87.6 | 175.7 / 140.3 | 174.4 / 144.3 |
<!-- end study/excerpt.tcl stage_delay -->

The largest gaps between estimate and transient in that run are given below.

<!-- begin study/excerpt.tcl stage_gap -->
The estimate of a whole bit runs from 0.82 to 1.33 times its transient delay. Over whole bits, the estimate lies furthest from the transient delay at bit 1 of the scaddle_maji3_1 chain, typ_1p20V_27C at 150 C on the fall edge, where it is 122.1 ps against 91.7 ps, 1.33 times the transient. Over single stages, the estimate lies furthest from the transient delay at the CO stage of bit 0 of the scaddle_fa_1 chain, typ_1p20V_27C at 150 C on the fall edge, where it is 122.8 ps against 78.2 ps, 1.57 times the transient.
<!-- end study/excerpt.tcl stage_gap -->

The report Stage Delay of the Carry Chains in study/reports gives the transient delay of every bit, the capacitance of every node beside its extracted wiring, and the values of C and I under one worked estimate. doc/figures/stage_delay_scaddle_fa_1.svg, stage_delay_scaddle_maj3_1.svg and stage_delay_scaddle_maji3_1.svg draw the estimate and the transient delay of bit 1 against temperature.

At typ_1p20V_27C and 27 C, the mean transient delay of the middle bits is 90.8 ps on the rise and 89.3 ps on the fall in the scaddle_maji3_1 chain, against 97.5 ps and 107.8 ps in the scaddle_maj3_1 chain and 158.0 ps and 172.6 ps in the scaddle_fa_1 chain. At slow_1p08V_125C and 125 C the figures are 143.5 ps and 142.7 ps, 158.4 ps and 172.6 ps, and 254.3 ps and 275.0 ps. The scaddle_maji3_1 chain is the fastest of the three on both edges, although each of its carries also drives a sum and the other chains carry none.

### 14.4 CV/I

`tclsh study/cv_over_i.tcl` gives a CV/I figure for every cell output. C is the capacitance of the output node found by the same ramp with the output stage held off and one input of the same cell on the node, the carry input C for scaddle_maj3_1, scaddle_fa_1, scaddle_maji3_1 and scaddle_xor3_1 and A for the others. The wiring share beside it is the extracted capacitance of the output net and the load's input net. V is the supply, and I is the on-current of the output stage with its output at the far rail, the pull-up for rise and the pull-down for fall. The output stage of scaddle_maji3_1 is its mirror stage and that of scaddle_xor3_1 the OAI21 of its second core, and both are held at A = 1 and B = 0 with C switching, so that one path of the network conducts. The tables below come from the run of `make study` for this landing.

<!-- begin study/excerpt.tcl cv_over_i -->
The figures at the process and supply of typ_1p20V_27C are given in the table below, each as rise / fall.

| Cell | Output | Temp (C) | C (fF) | Wiring (fF) | I (uA) | CV/I (ps) |
|---|---|---|---|---|---|---|
| scaddle_xor2_2 | X | -40 | 7.83 / 7.89 | 1.86 | 495.5 / 590.5 | 19.0 / 16.0 |
| scaddle_xor2_2 | X | 27 | 7.82 / 7.89 | 1.86 | 469.7 / 572.7 | 20.0 / 16.5 |
| scaddle_xor2_2 | X | 125 | 7.81 / 7.91 | 1.86 | 456.2 / 524.6 | 20.5 / 18.1 |
| scaddle_xor2_2 | X | 150 | 7.80 / 7.94 | 1.86 | 456.0 / 511.7 | 20.5 / 18.6 |
| scaddle_ha_1 | S | -40 | 6.74 / 6.80 | 1.54 | 247.9 / 294.4 | 32.6 / 27.7 |
| scaddle_ha_1 | S | 27 | 6.72 / 6.79 | 1.54 | 235.0 / 285.6 | 34.3 / 28.5 |
| scaddle_ha_1 | S | 125 | 6.72 / 6.82 | 1.54 | 228.2 / 261.7 | 35.3 / 31.2 |
| scaddle_ha_1 | S | 150 | 6.72 / 6.83 | 1.54 | 228.1 / 255.3 | 35.3 / 32.1 |
| scaddle_ha_1 | CO | -40 | 6.67 / 6.72 | 1.46 | 248.0 / 294.3 | 32.3 / 27.4 |
| scaddle_ha_1 | CO | 27 | 6.65 / 6.72 | 1.46 | 235.0 / 285.6 | 34.0 / 28.2 |
| scaddle_ha_1 | CO | 125 | 6.65 / 6.74 | 1.46 | 228.2 / 261.7 | 34.9 / 30.9 |
| scaddle_ha_1 | CO | 150 | 6.64 / 6.76 | 1.46 | 228.1 / 255.3 | 34.9 / 31.8 |
| scaddle_maj3_1 | X | -40 | 6.03 / 6.03 | 2.10 | 246.5 / 294.4 | 29.4 / 24.6 |
| scaddle_maj3_1 | X | 27 | 6.03 / 6.03 | 2.10 | 233.8 / 285.6 | 31.0 / 25.4 |
| scaddle_maj3_1 | X | 125 | 6.05 / 6.06 | 2.10 | 227.2 / 261.8 | 31.9 / 27.8 |
| scaddle_maj3_1 | X | 150 | 6.05 / 6.07 | 2.10 | 227.1 / 255.4 | 32.0 / 28.5 |
| scaddle_fa_1 | S | -40 | 11.61 / 11.74 | 3.77 | 246.4 / 294.3 | 56.5 / 47.9 |
| scaddle_fa_1 | S | 27 | 11.60 / 11.59 | 3.77 | 233.7 / 285.5 | 59.6 / 48.7 |
| scaddle_fa_1 | S | 125 | 11.61 / 11.61 | 3.77 | 227.1 / 261.7 | 61.4 / 53.2 |
| scaddle_fa_1 | S | 150 | 11.62 / 11.63 | 3.77 | 227.0 / 255.3 | 61.4 / 54.7 |
| scaddle_fa_1 | CO | -40 | 11.56 / 11.70 | 3.71 | 246.4 / 294.3 | 56.3 / 47.7 |
| scaddle_fa_1 | CO | 27 | 11.55 / 11.54 | 3.71 | 233.7 / 285.5 | 59.3 / 48.5 |
| scaddle_fa_1 | CO | 125 | 11.57 / 11.57 | 3.71 | 227.1 / 261.7 | 61.1 / 53.0 |
| scaddle_fa_1 | CO | 150 | 11.57 / 11.59 | 3.71 | 227.0 / 255.3 | 61.2 / 54.5 |
| scaddle_maji3_1 | Y | -40 | 12.06 / 12.06 | 3.60 | 202.4 / 263.9 | 71.5 / 54.8 |
| scaddle_maji3_1 | Y | 27 | 12.06 / 12.06 | 3.60 | 193.8 / 259.8 | 74.7 / 55.7 |
| scaddle_maji3_1 | Y | 125 | 12.07 / 12.09 | 3.60 | 191.3 / 238.4 | 75.7 / 60.9 |
| scaddle_maji3_1 | Y | 150 | 12.05 / 12.12 | 3.60 | 192.0 / 232.1 | 75.3 / 62.6 |
| scaddle_xor3_1 | X | -40 | 7.88 / 7.94 | 2.10 | 102.3 / 132.0 | 92.5 / 72.2 |
| scaddle_xor3_1 | X | 27 | 7.87 / 7.94 | 2.10 | 97.9 / 129.9 | 96.4 / 73.3 |
| scaddle_xor3_1 | X | 125 | 7.85 / 7.96 | 2.10 | 96.5 / 119.2 | 97.6 / 80.1 |
| scaddle_xor3_1 | X | 150 | 7.85 / 7.98 | 2.10 | 96.9 / 116.1 | 97.2 / 82.5 |

The figures at the process and supply of slow_1p08V_125C are given in the table below, each as rise / fall.

| Cell | Output | Temp (C) | C (fF) | Wiring (fF) | I (uA) | CV/I (ps) |
|---|---|---|---|---|---|---|
| scaddle_xor2_2 | X | -40 | 7.77 / 7.79 | 1.86 | 281.2 / 327.5 | 29.8 / 25.7 |
| scaddle_xor2_2 | X | 27 | 7.74 / 7.79 | 1.86 | 269.4 / 325.5 | 31.0 / 25.8 |
| scaddle_xor2_2 | X | 125 | 7.75 / 7.82 | 1.86 | 269.6 / 309.8 | 31.0 / 27.2 |
| scaddle_xor2_2 | X | 150 | 7.75 / 7.83 | 1.86 | 272.0 / 305.2 | 30.8 / 27.7 |
| scaddle_ha_1 | S | -40 | 6.67 / 6.69 | 1.54 | 140.7 / 163.3 | 51.2 / 44.2 |
| scaddle_ha_1 | S | 27 | 6.65 / 6.69 | 1.54 | 134.7 / 162.4 | 53.3 / 44.5 |
| scaddle_ha_1 | S | 125 | 6.65 / 6.72 | 1.54 | 134.9 / 154.6 | 53.3 / 46.9 |
| scaddle_ha_1 | S | 150 | 6.66 / 6.73 | 1.54 | 136.0 / 152.3 | 52.8 / 47.7 |
| scaddle_ha_1 | CO | -40 | 6.60 / 6.62 | 1.46 | 140.7 / 163.3 | 50.7 / 43.8 |
| scaddle_ha_1 | CO | 27 | 6.58 / 6.62 | 1.46 | 134.8 / 162.4 | 52.7 / 44.0 |
| scaddle_ha_1 | CO | 125 | 6.58 / 6.65 | 1.46 | 134.9 / 154.6 | 52.7 / 46.4 |
| scaddle_ha_1 | CO | 150 | 6.58 / 6.66 | 1.46 | 136.1 / 152.3 | 52.3 / 47.2 |
| scaddle_maj3_1 | X | -40 | 5.98 / 5.98 | 2.10 | 140.1 / 163.4 | 46.1 / 39.5 |
| scaddle_maj3_1 | X | 27 | 5.98 / 5.98 | 2.10 | 134.2 / 162.4 | 48.2 / 39.8 |
| scaddle_maj3_1 | X | 125 | 6.01 / 6.01 | 2.10 | 134.4 / 154.7 | 48.3 / 42.0 |
| scaddle_maj3_1 | X | 150 | 6.02 / 6.02 | 2.10 | 135.6 / 152.4 | 47.9 / 42.7 |
| scaddle_fa_1 | S | -40 | 11.35 / 11.51 | 3.77 | 140.0 / 163.3 | 87.6 / 76.1 |
| scaddle_fa_1 | S | 27 | 11.35 / 11.37 | 3.77 | 134.2 / 162.4 | 91.4 / 75.6 |
| scaddle_fa_1 | S | 125 | 11.38 / 11.37 | 3.77 | 134.4 / 154.6 | 91.5 / 79.4 |
| scaddle_fa_1 | S | 150 | 11.40 / 11.39 | 3.77 | 135.5 / 152.3 | 90.8 / 80.7 |
| scaddle_fa_1 | CO | -40 | 11.31 / 11.47 | 3.71 | 140.0 / 163.3 | 87.2 / 75.8 |
| scaddle_fa_1 | CO | 27 | 11.31 / 11.33 | 3.71 | 134.2 / 162.4 | 91.0 / 75.4 |
| scaddle_fa_1 | CO | 125 | 11.34 / 11.33 | 3.71 | 134.4 / 154.6 | 91.2 / 79.1 |
| scaddle_fa_1 | CO | 150 | 11.36 / 11.35 | 3.71 | 135.5 / 152.3 | 90.5 / 80.5 |
| scaddle_maji3_1 | Y | -40 | 11.95 / 11.95 | 3.60 | 111.9 / 144.9 | 115.3 / 89.1 |
| scaddle_maji3_1 | Y | 27 | 11.96 / 11.96 | 3.60 | 108.7 / 146.8 | 118.8 / 87.9 |
| scaddle_maji3_1 | Y | 125 | 12.00 / 12.01 | 3.60 | 111.1 / 140.9 | 116.6 / 92.1 |
| scaddle_maji3_1 | Y | 150 | 12.01 / 12.03 | 3.60 | 112.7 / 138.7 | 115.1 / 93.7 |
| scaddle_xor3_1 | X | -40 | 7.81 / 7.83 | 2.10 | 56.4 / 72.4 | 149.5 / 116.7 |
| scaddle_xor3_1 | X | 27 | 7.78 / 7.83 | 2.10 | 54.8 / 73.4 | 153.5 / 115.2 |
| scaddle_xor3_1 | X | 125 | 7.79 / 7.86 | 2.10 | 55.9 / 70.4 | 150.3 / 120.5 |
| scaddle_xor3_1 | X | 150 | 7.79 / 7.87 | 2.10 | 56.7 / 69.4 | 148.3 / 122.6 |
<!-- end study/excerpt.tcl cv_over_i -->

### 14.5 Nearest Kit Cell

Each cell is set beside the kit cells that do its work at the same drive. scaddle_xor2_2 is compared with sg13g2_xnor2_1 driving sg13g2_inv_2, and also with sg13g2_xor2_1 at drive 1, which is not judged. scaddle_xor3_1 is compared with two sg13g2_xor2_1 in series and with its mapping. The other cells are compared with the kit cells that Yosys maps their functions onto with `abc -liberty`, the mapping of section 2. `tclsh study/nearest_kit.tcl` extracts the kit cells with `signoff extract signoff/kit_cells.toml` as the Scaddle cells are extracted, wraps each mapping in a subcircuit with the Scaddle cell's pins, and runs both sides through the characterisation decks at an input slew of 96.6 ps and loads of 1, 23.4 and 108 fF at both CI corners. Every side state that switches an output is simulated, and each side gives its own slowest state. A cell is named larger, slower or hungrier than its kit side when the greatest ratio of that kind over every arc, load and corner, rounded to three decimals, is above 1.000. Hungrier takes leakage and the switching energy of a whole output cycle, a rising and a falling edge, because the falling edge of scaddle_maji3_1 alone returns more charge to VDD through the gates of its one stage than the supply gives it. The report Scaddle Cells against the Nearest Kit Cells in study/reports gives every delay, energy, input capacitance and leakage.

<!-- begin study/nearest_kit.tcl -->
The verdict of each comparison, with the greatest ratio of each kind and where it falls, is given in the table below.

| Cell | Kit side | Larger | Slower | Hungrier |
|---|---|---|---|---|
| scaddle_xor2_2 | xnor2_1 driving inv_2 | no, 0.833x | yes, 1.074x (B to X fall, 1 fF, slow_1p08V_125C) | yes, 1.013x (energy, B to X cycle, 1 fF, slow_1p08V_125C) |
| scaddle_ha_1 | abc half_adder | no, 0.923x | yes, 1.537x (A to S rise, 1 fF, slow_1p08V_125C) | yes, 1.554x (energy, A to CO cycle, 1 fF, typ_1p20V_27C) |
| scaddle_maj3_1 | abc maj3 | no, 0.615x | yes, 1.336x (A to X fall, 1 fF, slow_1p08V_125C) | yes, 1.116x (energy, A to X cycle, 1 fF, slow_1p08V_125C) |
| scaddle_fa_1 | abc full_adder | no, 0.679x | yes, 2.638x (B to S rise, 1 fF, slow_1p08V_125C) | yes, 1.648x (energy, B to CO cycle, 1 fF, typ_1p20V_27C) |
| scaddle_maji3_1 | abc maji3 | yes, 1.083x | no, 0.856x (A to Y rise, 108 fF, slow_1p08V_125C) | yes, 1.005x (leakage, typ_1p20V_27C) |
| scaddle_xor3_1 | two xor2_1 in series | no, 0.875x | yes, 1.247x (C to X fall, 23.4 fF, slow_1p08V_125C) | yes, 1.019x (energy, B to X cycle, 1 fF, slow_1p08V_125C) |
| scaddle_xor3_1 | abc xor3 | no, 0.875x | yes, 2.201x (A to X fall, 1 fF, slow_1p08V_125C) | yes, 2.435x (energy, A to X cycle, 1 fF, typ_1p20V_27C) |

By that rule, scaddle_xor2_2 is slower and hungrier than xnor2_1 driving inv_2, scaddle_ha_1 is slower and hungrier than its abc mapping, scaddle_maj3_1 is slower and hungrier than its abc mapping, scaddle_fa_1 is slower and hungrier than its abc mapping, scaddle_maji3_1 is larger and hungrier than its abc mapping, scaddle_xor3_1 is slower and hungrier than two xor2_1 in series and scaddle_xor3_1 is slower and hungrier than its abc mapping.
<!-- end study/nearest_kit.tcl -->

The verdict rests on the single greatest ratio of each kind, so a cell named slower at one arc and load can be faster at others. The report gives the ratio of every arc at every load.

## 15. Sign-off

`make` builds the CDL, GDS and LEF of every cell, extracts each cell with `signoff extract`, characterises both CI corners, writes the Verilog models, the pin table of section 10 and the timing tables of section 11 again, measures the kit's row edges and maps the functions of section 2 onto the kit again, builds the test block of section 12 with its comparison and carry tables, the benchmark of section 13 and the study of section 14, and then runs `signoff run signoff/scaddle.toml`. Its routed check judges the routed block of section 12.6, and its spec check runs the noise-margin benches of section 14.2 on its own extraction at both CI corners and four temperatures. Its logic, liberty and arcs checks simulate the extracted netlists again against verilog/scaddle.v and the committed Liberty of both corners, and its rebuilt check holds the committed Liberty, Verilog, study reports and datasheet equal to the fresh ones. Only a last line of SIGNOFF PASS is signed off. Every check that fails today, and every cell, corner, study item, block and fault that is not built yet, stands in signoff/pending with its reason, so the run ends with SIGNOFF OPEN.

The same run plants the fault that Scaddle Specification names for the mirror adder. Its faults check applies tests/faults/fa_1_carry_bar_cut.patch to a copy of the project, which removes the wire that carries cob to its gate in the sum-bar stage, rebuilds only the GDS of scaddle_fa_1 and requires the lvs item of that cell to fail. In the run of `make` for this landing, the planted copy failed that item with 20 nets in the layout against 19 in the schematic, because the cob gate of the sum-bar stage was left on a net of its own.
