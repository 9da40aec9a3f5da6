#======================================================================
# write_gds.tcl    Writes the GDS test cases of measure_kit.test
#======================================================================

# GDS real8 of a positive value
proc real8_bytes {value} {
    set exponent 64
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 1.0 / 16} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set mantissa [expr {entier(round($value * 2**56))}]
    set bytes {}
    for {set i 0} {$i < 7} {incr i} {
        set bytes [linsert $bytes 0 [expr {$mantissa & 0xff}]]
        set mantissa [expr {$mantissa >> 8}]
    }
    binary format cc* $exponent $bytes
}

proc gds_record {type datatype {body {}}} {
    if {[string length $body] % 2} {
        append body \0
    }
    return "[binary format Scc [expr {4 + [string length $body]}] $type $datatype]$body"
}

# Cells as name -> list of {layer datatype x0 y0 x1 y1}, {sref name} or
# {polygon layer datatype x y ...}. A polygon's points are written as
# given, so its list repeats the first point last as GDS expects.
proc gds_write {path cells} {
    set stamp [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set data [gds_record 0x00 2 [binary format S 5]]
    append data [gds_record 0x01 2 $stamp] [gds_record 0x02 6 nokit]
    append data [gds_record 0x03 5 "[real8_bytes 1e-3][real8_bytes 1e-9]"]

    # Structures in the order given
    dict for {name shapes} $cells {
        append data [gds_record 0x05 2 $stamp] [gds_record 0x06 6 $name]
        foreach shape $shapes {
            if {[lindex $shape 0] eq "sref"} {
                append data [gds_record 0x0A 0] [gds_record 0x12 6 [lindex $shape 1]]
                append data [gds_record 0x10 3 [binary format I2 {0 0}]]
            } else {
                if {[lindex $shape 0] eq "polygon"} {
                    lassign $shape - layer datatype
                    set points [lrange $shape 3 end]
                } else {
                    lassign $shape layer datatype x0 y0 x1 y1
                    set points [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]
                }
                append data [gds_record 0x08 0] [gds_record 0x0D 2 [binary format S $layer]]
                append data [gds_record 0x0E 2 [binary format S $datatype]]
                append data [gds_record 0x10 3 [binary format I* $points]]
            }
            append data [gds_record 0x11 0]
        }
        append data [gds_record 0x07 0]
    }
    append data [gds_record 0x04 0]

    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}
