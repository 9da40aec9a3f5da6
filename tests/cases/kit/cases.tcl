#======================================================================
# cases.tcl    Shape lists of the measure_kit.test GDS cases
#======================================================================

# Shapes are {layer datatype x0 y0 x1 y1} in database units (nm) on
# prBoundary 189/4, Metal1 8/0, Activ 1/0, Cont 6/0, pSD 14/0 and
# NWell 31/0. Each list is one cell; the tests name it nokit_cell.
set kit_cases [dict create]

#----------------------------------------------------------------------
# Rail length
#----------------------------------------------------------------------

dict set kit_cases rail_full {
    {189 4     0     0  1440  3780}
    {8   0     0  -220  1440   220}
    {8   0     0  3560  1440  4000}
    {14  0   -70  -180  1510   180}
}

# VSS rail 5 nm short of the right edge
dict set kit_cases rail_short {
    {189 4     0     0  1440  3780}
    {8   0     0  -220  1435   220}
    {8   0     0  3560  1440  4000}
    {14  0   -70  -180  1510   180}
}

#----------------------------------------------------------------------
# Band reach
#----------------------------------------------------------------------

# NWell of a 240 overhang slice and a 300 overhang slice
dict set kit_cases reach_narrow_below {
    {189 4     0     0  1440  3780}
    {31  0  -240  1750  1680  3000}
    {31  0  -300  3000  1740  4170}
}

dict set kit_cases reach_narrow_above {
    {189 4     0     0  1440  3780}
    {31  0  -300  1750  1740  3000}
    {31  0  -240  3000  1680  4170}
}

# Lower slice narrow on the left, upper slice narrow on the right
dict set kit_cases reach_crossed {
    {189 4     0     0  1440  3780}
    {31  0  -240  1750  1740  3000}
    {31  0  -300  3000  1680  4170}
}

#----------------------------------------------------------------------
# PMOS pSD
#----------------------------------------------------------------------

# Tie pSD and two bands in the upper half, the lower written first
dict set kit_cases pmos_lower_first {
    {189 4     0     0  1440  3780}
    {14  0   -70  -180  1510   180}
    {14  0   -70  1760  1510  2600}
    {14  0   -70  2800  1510  3600}
}

dict set kit_cases pmos_upper_first {
    {189 4     0     0  1440  3780}
    {14  0   -70  2800  1510  3600}
    {14  0   -70  1760  1510  2600}
    {14  0   -70  -180  1510   180}
}

#----------------------------------------------------------------------
# Tie contacts
#----------------------------------------------------------------------

# 200 and 160 squares on the VSS rail
dict set kit_cases size_larger_first {
    {189 4     0     0  1440  3780}
    {8   0     0  -220  1440   220}
    {6   0   140  -100   340   100}
    {6   0   640   -80   800    80}
}

dict set kit_cases size_larger_second {
    {189 4     0     0  1440  3780}
    {8   0     0  -220  1440   220}
    {6   0   160   -80   320    80}
    {6   0   620  -100   820   100}
}

# Gaps of 960 and 480 on the VSS rail of a cell four sites wide
dict set kit_cases pitch_larger_left {
    {189 4     0     0  1920  3780}
    {8   0     0  -220  1920   220}
    {6   0   160   -80   320    80}
    {6   0  1120   -80  1280    80}
    {6   0  1600   -80  1760    80}
}

dict set kit_cases pitch_larger_right {
    {189 4     0     0  1920  3780}
    {8   0     0  -220  1920   220}
    {6   0   160   -80   320    80}
    {6   0   640   -80   800    80}
    {6   0  1600   -80  1760    80}
}

# One contact on each rail, at x 240 and 720
dict set kit_cases first_on_vss {
    {189 4     0     0  1440  3780}
    {8   0     0  -220  1440   220}
    {8   0     0  3560  1440  4000}
    {6   0   160   -80   320    80}
    {6   0   640  3700   800  3860}
}

dict set kit_cases first_on_vdd {
    {189 4     0     0  1440  3780}
    {8   0     0  -220  1440   220}
    {8   0     0  3560  1440  4000}
    {6   0   640   -80   800    80}
    {6   0   160  3700   320  3860}
}

#----------------------------------------------------------------------
# Reference cell
#----------------------------------------------------------------------

# Rails, ties and tie contacts of sg13g2_inv_1
set kit_frame {
    {189 4     0     0  1440  3780}
    {8   0     0  -220  1440   220}
    {8   0     0  3560  1440  4000}
    {1   0     0  -150  1440   150}
    {1   0     0  3630  1440  3930}
    {6   0   160   -80   320    80}
    {6   0   640   -80   800    80}
    {6   0  1120   -80  1280    80}
    {6   0   160  3700   320  3860}
    {6   0   640  3700   800  3860}
    {6   0  1120  3700  1280  3860}
}

# NWell overhangs 300 and 240, pSD overhangs 100 and 70
dict set kit_cases side_left_greater [concat $kit_frame {
    {31  0  -300  1750  1680  4170}
    {14  0  -100  -180  1510   180}
    {14  0  -100  1760  1510  3600}
}]

dict set kit_cases side_right_greater [concat $kit_frame {
    {31  0  -240  1750  1740  4170}
    {14  0   -70  -180  1540   180}
    {14  0   -70  1760  1540  3600}
}]
