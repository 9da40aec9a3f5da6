#======================================================================
# sdc.tcl    Clock period read from an SDC file
#======================================================================

namespace eval sdc {}

# The one create_clock line of the file gives the period in ns
proc sdc::period {path} {
    if {![file isfile $path]} {
        error "SDC $path not found"
    }
    set handle [open $path r]
    set text   [read $handle]
    close $handle

    set periods {}
    foreach line [split $text \n] {
        if {[regexp {^\s*create_clock\M} $line]} {
            if {![regexp {\s-period\s+([0-9]+(?:\.[0-9]+)?)(?:\s|$)} $line -> period]} {
                error "SDC $path: no numeric -period in \"[string trim $line]\""
            }
            lappend periods $period
        }
    }
    if {[llength $periods] != 1} {
        error "SDC $path holds [llength $periods] create_clock lines, and one is needed"
    }
    set period [lindex $periods 0]
    if {$period <= 0} {
        error "SDC $path: period $period is not positive"
    }
    return $period
}
