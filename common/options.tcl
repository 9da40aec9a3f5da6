#======================================================================
# options.tcl    Command-line options shared by the scripts
#======================================================================

namespace eval options {}

# Options as a dict. An odd count, an unknown or repeated option and a
# required one left out are usage errors, with the code USAGE.
proc options::parse {arguments allowed required usage} {
    if {[llength $arguments] % 2} {
        error $usage {} USAGE
    }
    set options [dict create]
    foreach {option value} $arguments {
        if {$option ni $allowed || [dict exists $options $option]} {
            error $usage {} USAGE
        }
        dict set options $option $value
    }
    foreach option $required {
        if {![dict exists $options $option]} {
            error $usage {} USAGE
        }
    }
    return $options
}
