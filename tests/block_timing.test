#======================================================================
# block_timing.test    Tests of the register-to-register delay figure
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root block timing.tcl]
set cases   [file join $root tests cases block compare]
set scratch [file join /tmp block_timing_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source $script
source [file join $cases run_sta.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_lib  [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set typical  [file join $kit_lib sg13g2_stdcell_typ_1p20V_25C.lib]
set slow     [file join $kit_lib sg13g2_stdcell_slow_1p08V_125C.lib]

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

proc case {name} {
    global cases
    file join $cases $name
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lindex [dict get $options -errorcode] 0] $message]
    }
    return "no failure"
}

proc probe_settings {name args} {
    global typical scratch
    dict merge [dict create \
        TIMING_NETLIST [case timing_probe.v] \
        TIMING_TOP     timing_probe \
        TIMING_LIBERTY $typical \
        TIMING_SDC     [case timing_probe.sdc] \
        TIMING_CORNER  typ \
        TIMING_REPORT  [file join $scratch $name.rpt]] $args
}

# Report of timing.tcl on the probe as a dict, or the failure
proc probe_report {name args} {
    global script
    set settings [probe_settings $name {*}$args]
    lassign [run_sta $script $settings] status output
    if {$status ne 0} {
        return [list $status $output]
    }
    report_fields [dict get $settings TIMING_REPORT]
}

# Rows of OpenSTA's own end-point report of every path of the probe,
# as endpoint, required, arrival and slack, a second reading of the
# arrivals that timing.tcl picks from
proc endpoint_rows {} {
    global scratch typical
    set listing [file join $scratch endpoints.tcl]
    spill $listing [join [list \
        "read_liberty $typical" \
        "read_verilog [case timing_probe.v]" \
        "link_design timing_probe" \
        "read_sdc [case timing_probe.sdc]" \
        "report_checks -group_path_count 100 -endpoint_path_count 2 -format end -digits 4"] \n]
    lassign [run_sta $listing {}] status output
    if {$status ne 0} {
        error "endpoint listing failed: $output"
    }
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+\(\S+\)\s+(\S+)\s+(\S+)\s+(\S+)\s+\(MET\)} $line -> endpoint required arrival slack]} {
            lappend rows [list $endpoint $required $arrival $slack]
        }
    }
    return $rows
}

proc greatest_row {rows endpoints} {
    set best {}
    foreach row $rows {
        if {[lindex $row 0] in $endpoints && ($best eq {} || [lindex $row 2] > [lindex $best 2])} {
            set best $row
        }
    }
    return $best
}

#----------------------------------------------------------------------
# Pickers
#----------------------------------------------------------------------

set early {arrival 0.5 slack 4.0 startpoint a endpoint x/D edge rise}
set late  {arrival 0.9 slack 3.9 startpoint b endpoint y/D edge fall}
set tight {arrival 0.8 slack 3.7 startpoint c endpoint z/D edge rise}

test pick-1.1 {the largest arrival is picked when it comes second} -body {
    dict get [timing::latest [list $early $late]] endpoint
} -result y/D

test pick-1.2 {the largest arrival is picked when it comes first} -body {
    dict get [timing::latest [list $late $early]] endpoint
} -result y/D

test pick-1.3 {the arrival is picked, not the least slack} -body {
    dict get [timing::latest [list $tight $late $early]] endpoint
} -result y/D

test pick-1.4 {the least slack is found in either order} -body {
    list [timing::least_slack [list $early $tight $late]] [timing::least_slack [list $late $tight $early]] \
        [timing::least_slack [list $tight $early]]
} -result {3.7 3.7 3.7}

test pick-1.5 {no path fails} -body {
    list [failure {timing::latest {}}] [failure {timing::least_slack {}}]
} -result {{TIMING {no register-to-register path}} {TIMING {no register-to-register path}}}

test pick-1.6 {a garbled arrival fails} -body {
    failure {timing::latest [list $early [dict replace $late arrival 0.9.1]]}
} -result {TIMING {path to y/D has arrival "0.9.1"}}

test pick-1.7 {an arrival of NaN fails} -body {
    failure {timing::latest [list [dict replace $early arrival NaN] $late]}
} -result {TIMING {path to x/D has arrival "NaN"}}

#----------------------------------------------------------------------
# Probe under OpenSTA
#----------------------------------------------------------------------

test probe-2.1 {the figure is the four-inverter register path, not a port path} -body {
    set fields [probe_report figure]
    set rows [endpoint_rows]
    set register [greatest_row $rows {long_capture/D short_capture/D}]
    set port [greatest_row $rows {port_capture/D launch/D}]
    list [dict get $fields endpoint] [dict get $fields startpoint] \
        [expr {[dict get $fields arrival_ns] eq [lindex $register 2]}] \
        [expr {[dict get $fields arrival_ns] < [lindex $port 2]}]
} -result {long_capture/D launch 1 1}

test probe-2.2 {the slack is of the picked path} -body {
    set fields [probe_report slack]
    set register [greatest_row [endpoint_rows] {long_capture/D short_capture/D}]
    expr {[dict get $fields slack_ns] eq [lindex $register 3]}
} -result 1

test probe-2.3 {setup is the period less the required time of the picked path} -body {
    set fields [probe_report setup]
    set register [greatest_row [endpoint_rows] {long_capture/D short_capture/D}]
    list [expr {abs([dict get $fields setup_ns] - (5.0 - [lindex $register 1])) <= 0.0001}] \
        [expr {[dict get $fields setup_ns] > 0}]
} -result {1 1}

test probe-2.4 {the worst slack is over register paths, not the output port path} -body {
    set fields [probe_report worst]
    set rows [endpoint_rows]
    set least {}
    foreach row $rows {
        if {[lindex $row 0] in {long_capture/D short_capture/D} && ($least eq {} || [lindex $row 3] < $least)} {
            set least [lindex $row 3]
        }
    }
    set port_slack [lindex [lsearch -inline -index 0 $rows out] 3]
    list [expr {[dict get $fields worst_slack_ns] eq $least}] [expr {$port_slack < $least}]
} -result {1 1}

test probe-2.5 {the report names netlist, design, corner, libraries and both edges of two pins} -body {
    set fields [probe_report names]
    list [dict keys $fields] [dict get $fields netlist] [dict get $fields design] [dict get $fields corner] \
        [dict get $fields libraries] [dict get $fields paths]
} -result {{netlist design corner libraries period_ns paths arrival_ns setup_ns slack_ns startpoint endpoint edge worst_slack_ns} timing_probe timing_probe typ sg13g2_stdcell_typ_1p20V_25C 4}

test probe-2.7 {the report names the netlist by its file and the design by its top} -body {
    set netlist [file join $scratch renamed_netlist.v]
    file copy -force [case timing_probe.v] $netlist
    set fields [probe_report renamed TIMING_NETLIST $netlist]
    list [dict get $fields netlist] [dict get $fields design]
} -result {renamed_netlist timing_probe}

test probe-2.6 {the slow corner gives a larger figure} -body {
    set typical_fields [probe_report typical_corner]
    set slow_fields [probe_report slow_corner TIMING_LIBERTY $slow TIMING_CORNER slow]
    list [dict get $slow_fields corner] \
        [expr {[dict get $slow_fields arrival_ns] > [dict get $typical_fields arrival_ns]}]
} -result {slow 1}

#----------------------------------------------------------------------
# Faults
#----------------------------------------------------------------------

test fault-3.1 {a Liberty of the other corner fails} -body {
    probe_report wrong_corner TIMING_CORNER slow
} -result {1 {timing: library sg13g2_stdcell_typ_1p20V_25C is not of corner slow, whose libraries carry slow_1p08V_125C}}

test fault-3.2 {an unknown corner fails} -body {
    probe_report unknown_corner TIMING_CORNER fast
} -result {1 {timing: corner fast is not one of typ, slow}}

test fault-3.3 {a missing setting fails} -body {
    run_sta $script [dict remove [probe_settings unset] TIMING_SDC]
} -result {1 {timing: TIMING_SDC is not set}}

test fault-3.4 {a missing netlist fails} -body {
    probe_report no_netlist TIMING_NETLIST [file join $scratch absent.v]
} -match glob -result {1 {timing: netlist */absent.v not found}}

test fault-3.5 {a missing Liberty fails} -body {
    probe_report no_liberty TIMING_LIBERTY [file join $scratch absent.lib]
} -match glob -result {1 {timing: Liberty */absent.lib not found}}

test fault-3.6 {a cell without Liberty fails rather than cutting its paths} -body {
    set netlist [file join $scratch unbound.v]
    spill $netlist [string map {"sg13g2_inv_1    long_2" "nokit_inv_1     long_2"} [slurp [case timing_probe.v]]]
    probe_report unbound TIMING_NETLIST $netlist
} -match glob -result {1 {*timing: *unbound.v: no Liberty cell for long_2 (nokit_inv_1)}}

test fault-3.7 {a netlist without a register path fails} -body {
    set netlist [file join $scratch ports_only.v]
    spill $netlist [join {
        "module timing_probe (clk, in, out);"
        "  input clk;"
        "  input in;"
        "  output out;"
        "  wire high;"
        "  sg13g2_tiehi tie (.L_HI(high));"
        "  sg13g2_dfrbpq_1 only (.CLK(clk), .D(in), .RESET_B(high), .Q(out));"
        "endmodule"
    } \n]
    probe_report ports_only TIMING_NETLIST $netlist
} -result {1 {timing: no register-to-register path}}

test fault-3.8 {an SDC of two clocks fails} -body {
    set sdc [file join $scratch two_clocks.sdc]
    spill $sdc "[slurp [case timing_probe.sdc]]\ncreate_clock -name other -period 3.000\n"
    probe_report two_clocks TIMING_SDC $sdc
} -match glob -result {1 {timing: *two_clocks.sdc defines 2 clocks, and one is needed}}

test fault-3.9 {an SDC without a clock fails} -body {
    set sdc [file join $scratch no_clock.sdc]
    spill $sdc "set_input_transition 0.0966 \[get_ports in\]\n"
    probe_report no_clock TIMING_SDC $sdc
} -match glob -result {1 {timing: *no_clock.sdc defines 0 clocks, and one is needed}}

file delete -force $scratch
cleanupTests
