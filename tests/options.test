#======================================================================
# options.test    Tests of the shared command-line option parser
#======================================================================

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root common options.tcl]

set usage "usage: tool -in FILE -out FILE ?-note TEXT?"

proc parsed {arguments} {
    global usage
    if {[catch {options::parse $arguments {-in -out -note} {-in -out} $usage} result options]} {
        return [list [lindex [dict get $options -errorcode] 0] $result]
    }
    return $result
}

test parse-1.1 {required and optional options come back as a dict} -body {
    parsed {-out b.txt -in a.txt -note {two words}}
} -result {-out b.txt -in a.txt -note {two words}}

test parse-1.2 {an optional option may be left out} -body {
    parsed {-in a.txt -out b.txt}
} -result {-in a.txt -out b.txt}

test parse-1.3 {a required option left out is a usage error} -body {
    parsed {-in a.txt -note x}
} -result [list USAGE $usage]

test parse-1.4 {an unknown option is a usage error} -body {
    parsed {-in a.txt -out b.txt -extra x}
} -result [list USAGE $usage]

test parse-1.5 {an option given twice is a usage error} -body {
    parsed {-in a.txt -out b.txt -in c.txt}
} -result [list USAGE $usage]

test parse-1.6 {an option without its value is a usage error} -body {
    parsed {-in a.txt -out}
} -result [list USAGE $usage]

test parse-1.7 {no arguments at all is a usage error} -body {
    parsed {}
} -result [list USAGE $usage]

cleanupTests
