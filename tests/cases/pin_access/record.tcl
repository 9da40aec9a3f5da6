# Hand-written measured record case
set kit_edges(site_width)   0.480
set kit_edges(vss_rail)     {-0.220 0.220}
set kit_edges(vdd_rail)     {3.560 4.000}
set kit_edges(side_metal1)  0.105
