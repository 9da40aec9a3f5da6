#======================================================================
# kit_mapping.tcl    Kit cells chosen by Yosys for the arithmetic functions
#======================================================================

namespace eval kit_mapping {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable kit       ihp-sg13g2
    variable liberty   libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    variable functions {maj3 maji3 xor3 half_adder full_adder}

    # Kit cells are whole sites wide and stat prints the chip area to
    # 1e-6 um2, so a remainder past this (in sites) is a misread area.
    variable tolerance 1e-6
}

proc kit_mapping::slurp {path} {
    set handle [open $path r]
    set data [read $handle]
    close $handle
    return $data
}

#----------------------------------------------------------------------
# Row site
#----------------------------------------------------------------------

# Width and height of the kit's site, from the measured row record
proc kit_mapping::site {} {
    variable root
    set record [file join $root layout kit_edges.tcl]
    if {![file isfile $record]} {
        error "row record $record not found"
    }
    namespace eval edges [list source $record]
    list $edges::kit_edges(site_width) $edges::kit_edges(cell_height)
}

#----------------------------------------------------------------------
# Stat output
#----------------------------------------------------------------------

# Tables, cell rows and Chip area lines of `stat -liberty` output. Rows
# above the table's cells row count wires and ports; rows below it are
# cells, and a cell the Liberty lacks shows - or nothing for its area.
proc kit_mapping::parse_stat {text} {
    set number {\d+(?:\.\d+)?}
    set state  outside
    set tables 0
    set total  {}
    set cells  {}
    set chips  {}
    set index  0
    foreach line [split $text \n] {
        incr index

        # Table header
        if {[regexp {^\s*\+-+Local Count} $line]} {
            incr tables
            set state header
            set total {}
            continue
        }
        if {$state eq "header"} {
            if {[regexp {^\s*\|} $line]} {
                continue
            }
            set state body
        }

        # Table rows
        if {$state eq "body"} {
            set row [string trim $line]
            if {$row eq {}} {
                set state outside
                continue
            }
            if {![regexp "^(\\d+)\\s+(?:(-|$number)\\s+)?(\\S.*)\$" $row - count area name]} {
                error "line $index: cannot parse \"$row\""
            }
            if {$total eq {}} {
                if {$name eq "cells"} {
                    set total $count
                } elseif {$area ni {{} -}} {
                    error "line $index: cannot parse \"$row\""
                }
            } elseif {[regexp {\s} $name]} {
                error "line $index: cannot parse \"$row\""
            } elseif {$area in {{} -}} {
                error "line $index: the Liberty gives no area for cell $name"
            } else {
                lappend cells $name $count
            }
            continue
        }

        # Chip area
        if {[regexp "^\\s*Chip area for module '\\\\?(\[^'\]+)': ($number)\\s*\$" $line - module area]} {
            lappend chips $module $area
        }
    }
    dict create tables $tables total $total cells $cells chips $chips
}

# Kit cells, area and width in sites of one module's stat output
proc kit_mapping::measure {text module} {
    variable tolerance
    set stat [parse_stat $text]

    # Table
    set tables [dict get $stat tables]
    if {$tables == 0} {
        error "no cell table in the stat output"
    }
    if {$tables > 1} {
        error "the stat output holds $tables cell tables, not one"
    }
    set cells [dict get $stat cells]
    set count 0
    foreach {name number} $cells {
        incr count $number
    }
    set total [dict get $stat total]
    if {$total ne {} && $total != $count} {
        error "the cells row counts $total cells, and the cell rows add up to $count"
    }
    if {$count == 0} {
        error "no cells in the stat output of $module"
    }

    # Chip area
    set chips [dict get $stat chips]
    if {[llength $chips] == 0} {
        error "no Chip area line in the stat output"
    }
    if {[llength $chips] > 2} {
        error "the stat output holds [expr {[llength $chips] / 2}] Chip area lines, not one"
    }
    lassign $chips found area
    if {$found ne $module} {
        error "the stat output is of module $found, not $module"
    }

    # Width
    lassign [site] width height
    set sites [expr {$area / ($width * $height)}]
    if {abs($sites - round($sites)) > $tolerance} {
        error "chip area $area um2 of $module is [format %.7f $sites] sites, not a whole number"
    }
    dict create cells $cells area $area sites [expr {round($sites)}]
}

#----------------------------------------------------------------------
# Mapping
#----------------------------------------------------------------------

# Stat file of one module mapped by abc onto the Liberty. The mapped
# netlist is left beside it as FUNCTION.v.
proc kit_mapping::map_function {verilog function library scratch} {
    set stat [file join $scratch $function.stat]
    set netlist [file join $scratch $function.v]
    file delete $stat $netlist
    set commands [join [list \
        "read_verilog $verilog" \
        "hierarchy -top $function" \
        "synth -top $function -flatten" \
        "abc -liberty $library" \
        "opt_clean" \
        "tee -q -o $stat stat -liberty $library" \
        "write_verilog -noattr $netlist"] "; "]
    if {[catch {exec yosys -q -p $commands < /dev/null 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
        error "yosys failed on $function of $verilog:\n[string trim $output]"
    }
    if {![file isfile $stat]} {
        error "yosys wrote no stat file for $function at $stat"
    }
    return $stat
}

#----------------------------------------------------------------------
# Report
#----------------------------------------------------------------------

proc kit_mapping::format_report {rows source site} {
    lassign $site width height
    set lines [list \
        "Generated by study/kit_mapping.tcl from the kit's typical Liberty, $source. Do not edit." \
        {} \
        "# Kit Cells for the Arithmetic Functions" \
        {} \
        "Yosys synthesises each module of study/kit_functions.v and maps it onto sg13g2_stdcell with `abc -liberty`. The width is the area over the $width um by $height um site of layout/kit_edges.tcl." \
        {} \
        "| Function | Kit cells | Area (um2) | Width (sites) |" \
        "|---|---|---|---|"]
    foreach {function row} $rows {
        set cells [join [lmap {name count} [dict get $row cells] {string cat $count " " $name}] ", "]
        lappend lines [format "| %s | %s | %.3f | %d |" $function $cells \
            [dict get $row area] [dict get $row sites]]
    }
    return [join $lines \n]\n
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc kit_mapping::main {arguments} {
    variable root
    variable kit
    variable liberty
    variable functions
    set usage "usage: tclsh study/kit_mapping.tcl ?-out FILE? ?-scratch FOLDER? ?-verilog FILE?"
    if {[llength $arguments] % 2} {
        error $usage
    }
    set options [dict create \
        -out     [file join $root study reports kit_mapping.md] \
        -scratch [file join $root build study kit_mapping] \
        -verilog [file join $root study kit_functions.v]]
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error $usage
        }
        dict set options $option [file normalize $value]
    }
    set out     [dict get $options -out]
    set scratch [dict get $options -scratch]
    set verilog [dict get $options -verilog]

    # A failed run leaves no report behind to be taken for a fresh one
    file delete $out

    # Kit and tools
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        error "PDK_ROOT is not set"
    }
    set pdk_root [file normalize $::env(PDK_ROOT)]
    if {![file isdirectory [file join $pdk_root $kit]]} {
        error "kit folder $kit not found under PDK_ROOT $pdk_root"
    }
    set library [file join $pdk_root $kit $liberty]
    if {![file isfile $library]} {
        error "typical Liberty not found at $library"
    }
    if {![file isfile $verilog]} {
        error "Verilog file $verilog not found"
    }
    if {[auto_execok yosys] eq {}} {
        error "yosys is not on PATH"
    }
    set site [site]

    # Yosys runs abc on a thread pool unless this holds it to one thread.
    set ::env(YOSYS_MAX_THREADS) 1

    # Mapping
    file mkdir $scratch
    set rows {}
    foreach function $functions {
        set stat [map_function $verilog $function $library $scratch]
        if {[catch {measure [slurp $stat] $function} row]} {
            error "$stat: $row"
        }
        lappend rows $function $row
    }

    # Report
    file mkdir [file dirname $out]
    set partial $out.partial
    set handle [open $partial w]
    fconfigure $handle -translation lf
    puts -nonewline $handle [format_report $rows [file join $kit $liberty] $site]
    close $handle
    file rename -force $partial $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_mapping::main $argv} message]} {
        puts stderr "kit_mapping: $message"
        exit 1
    }
}
