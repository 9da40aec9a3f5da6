#======================================================================
# simulate.tcl    Random-vector Icarus run of a kernel netlist
#======================================================================

namespace eval kernel {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable bench   [file join $root benchmark kernel_tb.v]
    variable cycles  20000
    variable seed    1
    variable timeout 1800

    variable summary_pattern {^kernel_tb: cycles (\d+) of (\d+), mismatches (\d+)$}
}

source [file join $kernel::root block simulate.tcl]

proc kernel::fail {message} {
    error $message {} SIMULATE
}

#----------------------------------------------------------------------
# Netlist
#----------------------------------------------------------------------

# Width of a port of the netlist's one module, 1 for a scalar
proc kernel::port_width {text direction port} {
    set pattern "^\\s*$direction\\s+(?:\\\[(\\d+):(\\d+)\\\]\\s+)?$port\\s*;"
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 3} {
        fail "netlist declares $direction $port [expr {[llength $found] / 3}] times, and once is needed"
    }
    lassign $found - high low
    if {$high eq ""} {
        return 1
    }
    if {$low != 0} {
        fail "netlist $direction $port runs \[$high:$low\], and \[N:0\] is needed"
    }
    expr {$high + 1}
}

# The netlist under another module name, beside the RTL of the same
# name, and the widths of its operands and result
proc kernel::prepare {kernel netlist work} {
    set text [files::read_text $netlist "netlist" SIMULATE]
    set pattern "^module\\s+[string map {\\ \\\\} $kernel]\\s*\\("
    set heads [regexp -all -line -inline {^module\s+[^\s(]+} $text]
    if {[llength $heads] != 1 || ![regexp -line $pattern $text]} {
        fail "netlist $netlist holds [llength $heads] modules, and one named $kernel is needed"
    }
    regsub -line $pattern $text "module ${kernel}_netlist (" text

    set width   [port_width $text input a]
    set b_width [port_width $text input b]
    if {$b_width != $width} {
        fail "netlist operands are $width and $b_width bits wide, and equal widths are needed"
    }
    set y_width [port_width $text output y]
    foreach port {clk rst_n} {
        port_width $text input $port
    }

    file mkdir $work
    set renamed [file join $work netlist.v]
    files::write_text $renamed $text
    list $renamed $width $y_width
}

#----------------------------------------------------------------------
# Log
#----------------------------------------------------------------------

# Cycles checked, from the bench's one summary line, or an error naming
# what is missing, garbled or short
proc kernel::judge {text expected} {
    variable summary_pattern
    lassign [simulate::bench_lines $text kernel_tb $summary_pattern] summaries mismatches
    set listing [simulate::listing $mismatches]
    if {[llength $summaries] != 1} {
        fail "[llength $summaries] summary lines from the bench, and one is expected$listing"
    }
    lassign [lindex $summaries 0] checked total count
    if {$total != $expected} {
        fail "the bench runs $total cycles, not $expected"
    }
    if {$count != 0} {
        fail "the bench reports mismatches $count$listing"
    }
    if {[llength $mismatches]} {
        fail "summary shows no mismatch, yet the log has [llength $mismatches] mismatch lines$listing"
    }
    if {$checked != $expected} {
        fail "$checked of $expected cycles checked"
    }
    return $checked
}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

proc kernel::main {arguments} {
    variable bench
    variable cycles
    variable seed
    variable timeout
    set usage "usage: tclsh benchmark/simulate.tcl -kernel NAME -rtl FILE -netlist NETLIST -work DIR ?-kit-models COPY | -models FILES? ?-cycles COUNT? ?-timeout SECONDS?"
    set options [options::parse $arguments {-kernel -rtl -netlist -work -kit-models -models -cycles -timeout} \
                     {-kernel -rtl -netlist -work} $usage]
    if {[dict exists $options -kit-models] && [dict exists $options -models]} {
        error $usage {} USAGE
    }
    foreach {option name} {-cycles cycles -timeout timeout} {
        if {[dict exists $options $option]} {
            set value [dict get $options $option]
            if {![string is integer -strict $value] || $value <= 0} {
                error $usage {} USAGE
            }
            set $name $value
        }
    }

    if {[dict exists $options -models]} {
        set models [dict get $options -models]
    } else {
        set kit_models $simulate::kit_models
        if {[dict exists $options -kit-models]} {
            set kit_models [dict get $options -kit-models]
        }
        set models [list $kit_models $simulate::kit_udp $simulate::cells]
    }

    set kernel  [dict get $options -kernel]
    set rtl     [dict get $options -rtl]
    set netlist [dict get $options -netlist]
    set work    [dict get $options -work]
    if {![file isfile $rtl]} {
        fail "RTL $rtl not found"
    }
    lassign [prepare $kernel $netlist $work] renamed width y_width

    set parameters [list WIDTH $width Y_WIDTH $y_width CYCLES $cycles SEED $seed]
    # Without -gspecify every cell switches at once, which is all that a
    # check of function needs, and Icarus runs about 15 times faster.
    set flags [list -DKERNEL=$kernel -DKERNEL_NETLIST=${kernel}_netlist]
    set text [simulate::icarus $bench kernel_tb $parameters $flags $renamed [concat $models [list $rtl]] \
                  $work {} $timeout]
    if {[catch {judge $text $cycles} checked]} {
        fail "$checked\nsee [file join $work simulate.log]"
    }
    puts "simulate: $netlist of $kernel matches its RTL, $checked cycles checked with seed $seed, mismatches 0"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {kernel::main $argv} message options]} {
        puts stderr "simulate: $message"
        if {[lindex [dict get $options -errorcode] 0] eq "USAGE"} {
            exit 2
        }
        exit 1
    }
}
