#======================================================================
# hold.test    Fastest full-adder sum arc against a simulation
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join /tmp hold_[pid]]
file delete -force $scratch
file mkdir $scratch
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
source [file join $root char liberty_read.tcl]

set library [file join $root lib scaddle_typ_1p20V_27C.lib]
set netlist [file join $root build extracted scaddle_fa_1.spice]
set kit     [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# Grid point of the datasheet, indices into the kit's grid
set slew_index 0
set load_index 1

#----------------------------------------------------------------------
# Liberty side
#----------------------------------------------------------------------

# Every A to S timing group of scaddle_fa_1 with its when and its
# least delay at the grid point
proc sum_groups {path} {
    global slew_index load_index
    set cell [liberty_read::cell [liberty_read::parse_file $path] scaddle_fa_1]
    set result {}
    foreach pin [liberty_read::children $cell pin] {
        if {[dict get $pin args] ne "S"} {
            continue
        }
        foreach timing [liberty_read::children $pin timing] {
            if {[liberty_read::attribute $timing related_pin] ne "A"} {
                continue
            }
            set least {}
            foreach type {cell_rise cell_fall} {
                set table [liberty_read::table [lindex [liberty_read::children $timing $type] 0]]
                set value [lindex [dict get $table values] $slew_index $load_index]
                if {$least eq {} || $value < $least} {
                    set least $value
                }
            }
            lappend result [list [liberty_read::attribute $timing when {}] $least \
                [lindex [dict get $table index_1] $slew_index] [lindex [dict get $table index_2] $load_index]]
        }
    }
    return $result
}

#----------------------------------------------------------------------
# Simulation side
#----------------------------------------------------------------------

# A deck of its own, with ngspice's default solver and a 2 ps step,
# so that it shares no setting with the characterisation drivers
proc simulate {b c slew load} {
    global kit netlist scratch
    set folder [file join $scratch B${b}C$c]
    file mkdir $folder
    set ramp [expr {$slew / 0.6}]
    set vdd 1.2
    set lines [list "* scaddle_fa_1 A to S at B=$b C=$c" \
        ".lib $kit/models/cornerMOSlv.lib mos_tt" \
        ".include $netlist" \
        ".temp 27" \
        "vvdd VDD 0 $vdd" "vvss VSS 0 0" \
        "va A 0 pwl(0 0 0.1n 0 [expr {0.1 + $ramp}]n $vdd 2n $vdd [expr {2.0 + $ramp}]n 0)" \
        "vb B 0 [expr {$b * $vdd}]" "vc C 0 [expr {$c * $vdd}]" \
        "cs S 0 ${load}p" "cco CO 0 ${load}p" \
        "xdut S CO A B C VDD VSS scaddle_fa_1" \
        ".control" \
        "tran 1p 4n 0 2p" \
        "meas tran in_rise when v(a)=0.6 rise=1" \
        "meas tran in_fall when v(a)=0.6 fall=1" \
        "meas tran out_a when v(s)=0.6 cross=1" \
        "meas tran out_b when v(s)=0.6 cross=2" \
        "echo result \$&in_rise \$&in_fall \$&out_a \$&out_b" \
        ".endc" ".end"]
    spill [file join $folder deck.sp] [join $lines \n]\n
    set init {}
    foreach module {psp103 psp103_nqs r3_cmc mosvar} {
        lappend init "osdi '$kit/osdi/$module.osdi'"
    }
    spill [file join $folder .spiceinit] "set num_threads=1\n[join $init \n]\n"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {![regexp -line {^result (\S+) (\S+) (\S+) (\S+)$} $output - in_rise in_fall out_a out_b]} {
        error "ngspice gave no result at B=$b C=$c (status $status)"
    }
    list [expr {($out_a - $in_rise) * 1e9}] [expr {($out_b - $in_fall) * 1e9}]
}

#----------------------------------------------------------------------
# Tests
#----------------------------------------------------------------------

test hold-1.1 {the extracted full adder and the typical Liberty are present} -body {
    list [file isfile $library] [file isfile $netlist]
} -result {1 1}

test hold-1.2 {the least A to S delay comes from an arc with B equal to C} -body {
    set groups [sum_groups $library]
    set fastest [lindex [lsort -real -index 1 $groups] 0]
    expr {[lindex $fastest 0] in {!B&!C B&C}}
} -result 1

# With B unequal to C the carry-bar stage switches first
test hold-1.3 {both arcs with B unequal to C are slower than both with B equal to C} -body {
    set least_of {}
    foreach when {!B&!C B&C !B&C B&!C} {
        dict set least_of $when [lindex [lsearch -inline -index 0 -exact $groups $when] 1]
    }
    expr {max([dict get $least_of !B&!C], [dict get $least_of B&C]) < min([dict get $least_of !B&C], [dict get $least_of B&!C])}
} -result 1

test hold-1.4 {the least A to S delay is within 5% of a simulation at B = C} -body {
    lassign $fastest when least slew load
    set simulated {}
    foreach state {{0 0} {1 1}} {
        lappend simulated {*}[simulate {*}$state $slew $load]
    }
    set fastest_simulated [tcl::mathfunc::min {*}$simulated]
    set error [expr {abs($least - $fastest_simulated) / $fastest_simulated}]
    if {$error > 0.05} {
        error [format "Liberty %.4f ns against %.4f ns simulated (%.1f%%)" $least $fastest_simulated [expr {100 * $error}]]
    }
    format ok
} -result ok

file delete -force $scratch
cleanupTests
