#======================================================================
# compare.tcl    Area, delay and energy of the block variants
#======================================================================

namespace eval compare {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable begin_marker "<!-- begin block/compare.tcl -->"
    variable end_marker   "<!-- end block/compare.tcl -->"

    # Rows in this order, each figure divided by the kit's
    variable variants  {scaddle kit behavioural}
    variable scripts   {area speed}
    variable corners   {typ slow}
    variable reference kit
}

source [file join $compare::root common files.tcl]
source [file join $compare::root common options.tcl]

proc compare::fail {message} {
    error $message {} COMPARE
}

#----------------------------------------------------------------------
# Reports
#----------------------------------------------------------------------

# Plain decimal numbers only, so no NaN, Inf or hexadecimal
proc compare::positive {value what} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
        fail "$what \"$value\" is not a number"
    }
    if {$value <= 0} {
        fail "$what $value is not positive"
    }
    return $value
}

# A flat netlist has one module, so its statistics one chip area
proc compare::area {path} {
    set text [files::read_text $path "statistics" COMPARE]
    set areas [regexp -all -line -inline {^\s*Chip area for module '[^']*':\s*(\S+)\s*$} $text]
    if {[llength $areas] != 2} {
        fail "$path holds [expr {[llength $areas] / 2}] chip area lines, and one is needed"
    }
    positive [lindex $areas 1] "$path chip area"
}

# The flip-flops' share of the chip area, which the logic area leaves out
proc compare::sequential_area {path} {
    set text [files::read_text $path "statistics" COMPARE]
    set areas [regexp -all -line -inline {^\s*of which used for sequential elements:\s*(\S+)\s+\(} $text]
    if {[llength $areas] != 2} {
        fail "$path holds [expr {[llength $areas] / 2}] sequential area lines, and one is needed"
    }
    set value [lindex $areas 1]
    if {$value != 0} {
        positive $value "$path sequential area"
    }
    return $value
}

# Lines of a key and its value, as timing.tcl and power.tcl write them
proc compare::fields {path what} {
    set text [files::read_text $path $what COMPARE]
    set fields [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*?)\s*$} $line -> key value]} {
            fail "$path: line \"$line\" not understood"
        }
        if {[dict exists $fields $key]} {
            fail "$path gives $key twice"
        }
        dict set fields $key $value
    }
    return $fields
}

proc compare::field {fields key path} {
    if {![dict exists $fields $key]} {
        fail "$path has no $key"
    }
    dict get $fields $key
}

# The report must be of the netlist and corner that its name promises
proc compare::checked {path what netlist corner} {
    set fields [fields $path $what]
    foreach {key wanted} [list netlist $netlist corner $corner] {
        set value [field $fields $key $path]
        if {$value ne $wanted} {
            fail "$path is of $key $value, not $wanted"
        }
    }
    return $fields
}

proc compare::delay {path netlist corner} {
    set fields [checked $path "timing report" $netlist $corner]
    dict create \
        delay  [positive [field $fields arrival_ns $path] "$path arrival_ns"] \
        period [positive [field $fields period_ns $path] "$path period_ns"]
}

proc compare::energy {path netlist} {
    set fields [checked $path "power report" $netlist typ]
    dict create \
        energy  [positive [field $fields total_fJ $path] "$path total_fJ"] \
        logic   [positive [field $fields combinational_fJ $path] "$path combinational_fJ"] \
        period  [positive [field $fields period_ns $path] "$path period_ns"] \
        vectors [positive [field $fields vectors $path] "$path vectors"]
}

# Figures of every netlist, keyed by variant and script. All reports
# must share one clock period and the VCDs one count of vectors.
proc compare::collect {synth timing power} {
    variable variants
    variable scripts
    variable corners
    set figures [dict create]
    set shared  [dict create]
    foreach script $scripts {
        foreach variant $variants {
            set netlist ${variant}_$script
            set stat  [file join $synth $netlist.stat]
            set area  [area $stat]
            set logic [expr {$area - [sequential_area $stat]}]
            if {$logic <= 0} {
                fail "$stat gives no area outside its flip-flops"
            }
            dict set figures $variant $script area $area
            dict set figures $variant $script logic_area $logic
            foreach corner $corners {
                set path [file join $timing ${netlist}_$corner.rpt]
                set found [delay $path $netlist $corner]
                dict set figures $variant $script $corner [dict get $found delay]
                dict lappend shared period [list $path [dict get $found period]]
            }
            set path [file join $power $netlist.rpt]
            set found [energy $path $netlist]
            dict set figures $variant $script energy [dict get $found energy]
            dict set figures $variant $script logic_energy [dict get $found logic]
            dict lappend shared period [list $path [dict get $found period]]
            dict lappend shared vectors [list $path [dict get $found vectors]]
        }
    }
    dict for {key values} $shared {
        lassign [lindex $values 0] first_path first
        foreach pair $values {
            lassign $pair path value
            if {$value != $first} {
                fail "$path gives $key $value, and $first_path $first"
            }
        }
    }
    return $figures
}

#----------------------------------------------------------------------
# Table
#----------------------------------------------------------------------

proc compare::ratio {figure reference} {
    format %.3f [expr {double($figure) / $reference}]
}

# Table rows of each variant and script, each figure in its format
# and scale and followed by its ratio to the reference
proc compare::rows {figures columns} {
    variable variants
    variable scripts
    variable reference
    set lines {}
    foreach script $scripts {
        set base [dict get $figures $reference $script]
        foreach variant $variants {
            set row [dict get $figures $variant $script]
            set cells [list $variant $script]
            foreach {figure form scale} $columns {
                lappend cells [format $form [expr {[dict get $row $figure] * $scale}]]
                lappend cells [ratio [dict get $row $figure] [dict get $base $figure]]
            }
            lappend lines "| [join $cells { | }] |"
        }
    }
    return $lines
}

proc compare::table {figures} {
    variable reference
    set lines {}
    lappend lines "The table below gives, for each variant and synthesis script, the cell area from the Yosys statistics, the largest register-to-register arrival at the typical and slow corners, and the energy per vector at the typical corner. Each figure is followed by its ratio to the $reference variant under the same script."
    lappend lines ""
    lappend lines "| Variant | Script | Area (um2) | Area to $reference | Typical delay (ns) | To $reference | Slow delay (ns) | To $reference | Energy per vector (pJ) | To $reference |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    lappend lines {*}[rows $figures {area %.1f 1 typ %.3f 1 slow %.3f 1 energy %.3f 1e-3}]
    join $lines \n
}

# The arithmetic alone, as the flip-flops are the same in every variant
proc compare::logic_table {figures} {
    variable reference
    set lines {}
    lappend lines "The table below gives the same comparison for the logic alone, the cell area less the flip-flops and the combinational share of the energy per vector, because the flip-flops are the same in every variant and dominate both figures."
    lappend lines ""
    lappend lines "| Variant | Script | Logic area (um2) | To $reference | Logic energy per vector (fJ) | To $reference |"
    lappend lines "|---|---|---|---|---|---|"
    lappend lines {*}[rows $figures {logic_area %.1f 1 logic_energy %.1f 1}]
    join $lines \n
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc compare::main {arguments} {
    variable begin_marker
    variable end_marker
    set usage "usage: tclsh block/compare.tcl -synth DIR -timing DIR -power DIR -out FILE ?-document FILE?"
    set options [options::parse $arguments {-synth -timing -power -out -document} {-synth -timing -power -out} $usage]

    set figures [collect [dict get $options -synth] [dict get $options -timing] [dict get $options -power]]
    set table   "[table $figures]\n\n[logic_table $figures]"
    set document [expr {[dict exists $options -document] ? [dict get $options -document] : ""}]
    files::write_table [dict get $options -out] $document $begin_marker $end_marker $table COMPARE
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {compare::main $argv} message options]} {
        puts stderr "compare: $message"
        if {[lindex [dict get $options -errorcode] 0] eq "USAGE"} {
            exit 2
        }
        exit 1
    }
}
