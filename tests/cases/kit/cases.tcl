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

# NWell overhangs 300 and 240, pSD overhangs 100 and 70, and Metal1
# between the rails as the record needs
dict set kit_cases side_left_greater [concat $kit_frame {
    {31  0  -300  1750  1680  4170}
    {14  0  -100  -180  1510   180}
    {14  0  -100  1760  1510  3600}
    {8   0   600  1000   840  2000}
}]

dict set kit_cases side_right_greater [concat $kit_frame {
    {31  0  -240  1750  1740  4170}
    {14  0   -70  -180  1540   180}
    {14  0   -70  1760  1540  3600}
    {8   0   600  1000   840  2000}
}]

#----------------------------------------------------------------------
# Metal1 near the cell sides
#----------------------------------------------------------------------

# Reference cell with the NWell and pSD of sg13g2_inv_1
set kit_reference [concat $kit_frame {
    {31  0  -240  1750  1680  4170}
    {14  0   -70  -180  1510   180}
    {14  0   -70  1760  1510  3600}
}]

# Rails of a row cell, and Metal1 600 clear of both sides between them
set kit_rails {
    {189 4     0     0  1440  3780}
    {8   0     0  -220  1440   220}
    {8   0     0  3560  1440  4000}
}
set kit_body {8   0   600  1000   840  2000}

# Metal1 on the VSS rail up to its top edge, or 5 nm past it
dict set kit_cases vss_touching [concat $kit_rails [list $kit_body] {
    {8   0   100     0   300   220}
}]

dict set kit_cases vss_past [concat $kit_rails [list $kit_body] {
    {8   0   100     0   300   225}
}]

# Metal1 on the VDD rail down to its bottom edge, or 5 nm past it
dict set kit_cases vdd_touching [concat $kit_rails [list $kit_body] {
    {8   0  1140  3560  1340  3700}
}]

dict set kit_cases vdd_past [concat $kit_rails [list $kit_body] {
    {8   0  1140  3555  1340  3700}
}]

# Shapes 100 from the left and 150 from the right, in both orders
dict set kit_cases near_left_first [concat $kit_rails {
    {8   0   100  1000   300  2000}
    {8   0  1090  1000  1290  2000}
}]

dict set kit_cases near_right_first [concat $kit_rails {
    {8   0  1090  1000  1290  2000}
    {8   0   100  1000   300  2000}
}]

# VSS rail drawn with a strap leaving it 120 from the left, VDD rail
# with one leaving it 100 from the right
dict set kit_cases strap_merged {
    {189 4     0     0  1440  3780}
    {polygon 8 0  0 -220  1440 -220  1440 220  300 220  300 800  120 800  120 220  0 220  0 -220}
    {polygon 8 0  0 3560  1200 3560  1200 3000  1340 3000  1340 3560  1440 3560  1440 4000
        0 4000  0 3560}
}

# L whose foot reaches 200 from the left above the middle of its extent
dict set kit_cases shape_l [concat $kit_rails {
    {polygon 8 0  600 500  1000 500  1000 3000  200 3000  200 2700  600 2700  600 500}
}]

# Trapezoid slanting out to 100 from the left at its top and 340 from
# the right at its bottom
dict set kit_cases shape_trapezoid [concat $kit_rails {
    {polygon 8 0  300 1000  1100 1000  900 1800  100 1800  300 1000}
}]

# Parallelogram leaving the VSS rail, its left edge at 210 on the rail top
dict set kit_cases shape_leaning [concat $kit_rails {
    {polygon 8 0  100 0  400 0  900 1000  600 1000  100 0}
}]

# Rails only, as in a fill cell
dict set kit_cases rails_only $kit_rails

# Metal1 over the whole cell, one band holding both rails
dict set kit_cases rails_joined {
    {189 4     0     0  1440  3780}
    {8   0     0  -220  1440  4000}
}

# Row cells for the record, each with one shape near a side
dict set kit_cases reference_bare $kit_reference

dict set kit_cases reference_left_closer [concat $kit_reference {
    {8   0   100  1000   300  2000}
    {8   0  1040  1000  1240  2000}
}]

dict set kit_cases reference_right_closer [concat $kit_reference {
    {8   0   200  1000   400  2000}
    {8   0  1140  1000  1340  2000}
}]

dict set kit_cases left_100 [concat $kit_rails {
    {8   0   100  1000   300  2000}
}]

dict set kit_cases left_150 [concat $kit_rails {
    {8   0   150  1000   350  2000}
}]

dict set kit_cases right_100 [concat $kit_rails {
    {8   0  1140  1000  1340  2000}
}]

# Equal at 100 on both sides
dict set kit_cases both_100 [concat $kit_rails {
    {8   0   100  1000  1340  2000}
}]

# Metal1 outlines that do not close a polygon
dict set kit_cases outline_open [concat $kit_rails {
    {polygon 8 0  100 1000  300 1000  300 2000  100 2000}
}]

# Fourth point lacking its y, the outline still ending where it began
dict set kit_cases outline_odd [concat $kit_rails {
    {polygon 8 0  100 1000  300 1000  300 2000  100  100 1000}
}]

dict set kit_cases outline_two_points [concat $kit_rails {
    {polygon 8 0  100 1000  300 2000  100 1000}
}]
