#======================================================================
# kit_models.tcl    Kit cell models without their ifnone paths
#======================================================================

namespace eval kit_models {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable kit [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]

    variable ifnone_pattern {^\s*ifnone\M}
    variable alone_pattern  {^\s*ifnone\s*$}
    variable edge_pattern   {^\s*\(\s*(posedge|negedge)\s+[A-Za-z_][A-Za-z0-9_]*\s*[*=]>.*;\s*$}
}

source [file join $kit_models::root common options.tcl]

proc kit_models::fail {message} {
    error $message {} KIT_MODELS
}

#----------------------------------------------------------------------
# Bytes
#----------------------------------------------------------------------

# The kit's bytes, line endings included, pass through unchanged, so
# the files are read and written as binary, not with files::read_text.
proc kit_models::read_bytes {path what} {
    if {![file isfile $path]} {
        fail "$what $path not found"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

proc kit_models::write_bytes {path data} {
    file mkdir [file dirname $path]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# A carriage return shows as \r, so that line endings that differ show
proc kit_models::shown {line} {
    string map [list \r \\r] [string trim $line " \t"]
}

#----------------------------------------------------------------------
# Removal
#----------------------------------------------------------------------

# Lines of the kit text kept in the copy, as pairs of line number
# (from 1) and line. Each ifnone line and the edge-sensitive path line
# after it go. Icarus 13 drops such a path with "sorry: ifnone with an
# edge-sensitive path is not supported", one line for each of them.
proc kit_models::kept_lines {kit_text} {
    variable ifnone_pattern
    variable alone_pattern
    variable edge_pattern
    set lines [split $kit_text \n]
    set count [llength $lines]
    set kept  {}
    set pairs 0
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {![regexp $ifnone_pattern $line]} {
            lappend kept [expr {$index + 1}] $line
            continue
        }
        set number [expr {$index + 1}]
        if {![regexp $alone_pattern $line]} {
            fail "line $number \"[shown $line]\" holds more than the ifnone keyword"
        }
        set next [lindex $lines $number]
        if {$number >= $count || ![regexp $edge_pattern $next]} {
            fail "ifnone of line $number is not followed by an edge-sensitive path line"
        }
        incr pairs
        incr index
    }
    if {!$pairs} {
        fail "no ifnone line found"
    }
    list $pairs $kept
}

proc kit_models::strip {kit_text} {
    lassign [kept_lines $kit_text] pairs kept
    set lines {}
    foreach {number line} $kept {
        lappend lines $line
    }
    list $pairs [join $lines \n]
}

#----------------------------------------------------------------------
# Comparison
#----------------------------------------------------------------------

# Number of ifnone pairs removed, or an error naming the first copy
# line that differs from the kit with those pairs removed
proc kit_models::compare {copy_text kit_text} {
    lassign [kept_lines $kit_text] pairs kept
    set copy [split $copy_text \n]
    set index 0
    foreach {number line} $kept {
        if {$index >= [llength $copy]} {
            fail "copy ends after line $index, where kit line $number \"[shown $line]\" follows"
        }
        set copy_line [lindex $copy $index]
        incr index
        if {$copy_line ne $line} {
            fail "copy line $index \"[shown $copy_line]\" differs from kit line $number \"[shown $line]\""
        }
    }
    if {$index < [llength $copy]} {
        fail "copy line [expr {$index + 1}] \"[shown [lindex $copy $index]]\" follows the kit's last line"
    }
    return $pairs
}

proc kit_models::check {copy kit} {
    set copy_text [read_bytes $copy "copy"]
    set kit_text  [read_bytes $kit "kit models"]
    if {[catch {compare $copy_text $kit_text} pairs]} {
        fail "$copy against $kit: $pairs"
    }
    return $pairs
}

proc kit_models::write {out kit} {
    if {[file normalize $out] eq [file normalize $kit]} {
        fail "the copy $out would overwrite the kit's file"
    }
    set kit_text [read_bytes $kit "kit models"]
    if {[catch {strip $kit_text} result]} {
        fail "$kit: $result"
    }
    lassign $result pairs text
    write_bytes $out $text
    check $out $kit
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc kit_models::main {arguments} {
    variable kit
    set usage "usage: tclsh block/kit_models.tcl -out FILE|-check COPY ?-kit KIT_V?"
    set options [options::parse $arguments {-out -check -kit} {} $usage]
    if {[dict exists $options -out] == [dict exists $options -check]} {
        error $usage {} USAGE
    }
    if {![dict exists $options -kit]} {
        dict set options -kit $kit
    }

    set kit_path [dict get $options -kit]
    if {[dict exists $options -out]} {
        write [dict get $options -out] $kit_path
        return
    }
    set copy  [dict get $options -check]
    set pairs [check $copy $kit_path]
    puts "kit_models: $copy equals $kit_path less its $pairs ifnone paths"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {kit_models::main $argv} message options]} {
        puts stderr "kit_models: $message"
        if {[lindex [dict get $options -errorcode] 0] eq "USAGE"} {
            exit 2
        }
        exit 1
    }
}
