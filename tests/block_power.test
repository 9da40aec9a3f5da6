#======================================================================
# block_power.test    Tests of the energy per vector from a VCD
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root block power.tcl]
set cases   [file join $root tests cases block compare]
set scratch [file join /tmp block_power_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source $script
source [file join $cases run_sta.tcl]
source [file join $root char liberty_read.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set typical  [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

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

proc vcd_file {name text} {
    global scratch
    set path [file join $scratch $name.vcd]
    spill $path $text
    return $path
}

# The probe VCD with one text replaced, which must be there
proc probe_vcd {name from to} {
    set data [slurp [case energy_probe.vcd.txt]]
    if {[string first $from $data] < 0} {
        error "\"$from\" not found in the probe VCD"
    }
    vcd_file $name [string map [list $from $to] $data]
}

proc probe_settings {name args} {
    global typical scratch
    dict merge [dict create \
        POWER_NETLIST [case energy_probe.v] \
        POWER_TOP     energy_probe \
        POWER_LIBERTY $typical \
        POWER_SDC     [case energy_probe.sdc] \
        POWER_CORNER  typ \
        POWER_VCD     [case energy_probe.vcd.txt] \
        POWER_SCOPE   bench/dut \
        POWER_REPORT  [file join $scratch $name.rpt]] $args
}

proc probe_report {name args} {
    global script
    set settings [probe_settings $name {*}$args]
    lassign [run_sta $script $settings] status output
    if {$status ne 0} {
        return [list $status $output]
    }
    report_fields [dict get $settings POWER_REPORT]
}

# Table value at an index_1 point of the table and a load between two
# index_2 points, interpolated along index_2
proc table_value {table slew load} {
    set row [lsearch -real -exact [dict get $table index_1] $slew]
    if {$row < 0} {
        error "no index_1 point at $slew"
    }
    set loads  [dict get $table index_2]
    set values [lindex [dict get $table values] $row]
    for {set at 0} {$at < [llength $loads] - 1} {incr at} {
        set low  [lindex $loads $at]
        set high [lindex $loads [expr {$at + 1}]]
        if {$load >= $low && $load <= $high} {
            set part [expr {($load - $low) / ($high - $low)}]
            return [expr {[lindex $values $at] + $part * ([lindex $values [expr {$at + 1}]] - [lindex $values $at])}]
        }
    }
    error "load $load outside index_2"
}

proc pin_group {cell name} {
    foreach pin [liberty_read::children $cell pin] {
        if {[dict get $pin args] eq [list $name]} {
            return $pin
        }
    }
    error "no pin $name"
}

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# A design_power list of 24 figures with the given totals, in W
proc powers {internal switching leakage} {
    set total [expr {$internal + $switching + $leakage}]
    concat [list $internal $switching $leakage $total] [list $internal 0.0 $leakage [expr {$internal + $leakage}]] \
        [list 0.0 $switching 0.0 $switching] [lrepeat 12 0.0]
}

#----------------------------------------------------------------------
# Length of the VCD
#----------------------------------------------------------------------

test span-1.1 {the probe VCD spans 40 ns in ps, eight periods of 5 ns} -body {
    set span [power::vcd_span [case energy_probe.vcd.txt]]
    list $span [power::vectors $span 5.0]
} -result {{0.001 0 40000} 8}

test span-1.2 {Icarus's timescale over three lines in ns is read} -body {
    set span [power::vcd_span [vcd_file icarus "\$date\n\ttoday\n\$end\n\$timescale\n\t1ns\n\$end\n\$scope module t \$end\n\$var wire 1 ! clk \$end\n\$upscope \$end\n\$enddefinitions \$end\n#0\n\$dumpvars\n0!\n\$end\n#25\n1!\n#50\n0!\n"]]
    list $span [power::vectors $span 5.0]
} -result {{1 0 50} 10}

test span-1.3 {a span past a whole number of periods fails} -body {
    failure {power::vectors {0.001 0 40001} 5.0}
} -result {POWER {VCD spans 40.001 ns, not a whole number of 5.0 ns periods}}

test span-1.4 {a span short of one period fails} -body {
    failure {power::vectors {0.001 0 0} 5.0}
} -result {POWER {VCD spans 0.0 ns, not a whole number of 5.0 ns periods}}

test span-1.5 {a VCD without a timescale fails} -body {
    set path [probe_vcd no_timescale "\$timescale 1ps \$end\n" ""]
    failure {power::vcd_span $path}
} -match glob -result {POWER {VCD */no_timescale.vcd has no timescale of a known unit before its first time stamp}}

test span-1.6 {a timescale of an unknown unit fails} -body {
    set path [probe_vcd unknown_unit "\$timescale 1ps \$end" "\$timescale 1ks \$end"]
    failure {power::vcd_span $path}
} -match glob -result {POWER {VCD */unknown_unit.vcd has no timescale of a known unit *}}

test span-1.7 {a VCD without time stamps fails} -body {
    set path [vcd_file no_stamps "\$timescale 1ps \$end\n\$scope module t \$end\n\$var wire 1 ! clk \$end\n\$upscope \$end\n\$enddefinitions \$end\n\$dumpvars\n0!\n\$end\n"]
    failure {power::vcd_span $path}
} -match glob -result {POWER {VCD */no_stamps.vcd has no time stamp after its definitions}}

test span-1.8 {a missing VCD fails} -body {
    failure {power::vcd_span [file join $scratch absent.vcd]}
} -match glob -result {POWER {VCD */absent.vcd not found}}

test span-1.9 {the last stamp is found behind a long final step} -body {
    set long [string repeat "1!\n0!\n" 40000]
    set span [power::vcd_span [vcd_file long_tail "\$timescale 1ps \$end\n\$enddefinitions \$end\n#0\n0!\n#5000\n$long"]]
} -result {0.001 0 5000}

test span-1.10 {a line cut by the tail's edge is not taken for a stamp} -body {
    set head "\$timescale 1ps \$end\n\$enddefinitions \$end\n#0\n0!\n#5000\n"
    set text "$head[string repeat "0#9\n" 20000]b1 !\n"
    set path [vcd_file cut_tail $text]
    list [string range $text end-65535 end-65534] [power::vcd_span $path]
} -result {{#9} {0.001 0 5000}}

test span-1.11 {a first stamp cut by the head's edge is read whole} -body {
    set definitions "\$timescale 1ps \$end\n\$comment [string repeat x 65400] \$end\n\$enddefinitions \$end\n"
    set text "$definitions[string repeat " " [expr {65533 - [string length $definitions]}]]\n#10000\n0!\n#15000\n"
    set path [vcd_file cut_head $text]
    list [string range $text 65534 65535] [power::vcd_span $path]
} -result {{#1} {0.001 10000 15000}}

#----------------------------------------------------------------------
# Annotation and figures
#----------------------------------------------------------------------

test annotation-2.1 {every pin from the VCD passes and gives its count} -body {
    power::check_annotation "vcd           361\nunannotated     0\n"
} -result 361

test annotation-2.2 {one unannotated pin fails} -body {
    failure {power::check_annotation "vcd           360\nunannotated     1\n"}
} -result {POWER {1 pins have no activity from the VCD, so its scope or netlist differs}}

test annotation-2.3 {no pin from the VCD fails} -body {
    failure {power::check_annotation "unannotated     0\n"}
} -result {POWER {no pin has activity from the VCD}}

test annotation-2.4 {a count line without the unannotated count fails} -body {
    failure {power::check_annotation "vcd 361\n"}
} -result {POWER {activity annotation gives no count of unannotated pins}}

test annotation-2.5 {a line not understood fails} -body {
    failure {power::check_annotation "vcd 361\nunannotated 0\nUnannotated pins:\n"}
} -result {POWER {activity annotation line "Unannotated pins:" not understood}}

test energy-2.6 {watts times the period in ns give fJ} -body {
    set energies [power::energies [powers 2e-6 1e-6 1e-9] 5.0]
    lmap figure {internal switching leakage total} {format %.3f [dict get $energies total $figure]}
} -result {10.000 5.000 0.005 15.005}

test energy-2.7 {a list of the wrong length fails} -body {
    failure {power::energies [lrange [powers 2e-6 1e-6 1e-9] 0 end-1] 5.0}
} -result {POWER {OpenSTA gave 23 power figures, not 24}}

test energy-2.8 {a negative or NaN power fails} -body {
    list [failure {power::energies [lreplace [powers 2e-6 1e-6 1e-9] 1 1 -1e-6] 5.0}] \
        [failure {power::energies [lreplace [powers 2e-6 1e-6 1e-9] 0 0 NaN] 5.0}]
} -result {{POWER {OpenSTA gave total switching power "-1e-6"}} {POWER {OpenSTA gave total internal power "NaN"}}}

test energy-2.9 {a total that is not the sum of its parts fails} -body {
    failure {power::energies [lreplace [powers 2e-6 1e-6 1e-9] 3 3 4e-6] 5.0}
} -result {POWER {total power is not positive or not the sum of its internal, switching and leakage parts}}

test energy-2.10 {a zero total fails} -body {
    failure {power::energies [powers 0.0 0.0 0.0] 5.0}
} -result {POWER {total power is not positive or not the sum of its internal, switching and leakage parts}}

#----------------------------------------------------------------------
# Probe against the Liberty
#----------------------------------------------------------------------

# In eight vectors of 5 ns the probe VCD toggles the inverter six
# times, three rises and three falls of its output, which drives the A
# pins of eight NAND2 gates whose outputs stay high. OpenSTA takes a
# pin's capacitance for its max analysis as the top of the pin's rise
# and fall capacitance ranges, 15 % above the kit's nominal figure.
set library [liberty_read::parse_file $typical]
set nand_a  [pin_group [liberty_read::cell $library sg13g2_nand2_1] A]
set inv_y   [pin_group [liberty_read::cell $library sg13g2_inv_1] Y]
set load    [expr {8 * max([lindex [liberty_read::attribute $nand_a rise_capacitance_range] 1],
                           [lindex [liberty_read::attribute $nand_a fall_capacitance_range] 1])}]
set voltage 1.2
set toggles 6
set vectors 8

test probe-3.1 {switching energy is half C V squared a toggle, within 10 %} -body {
    set fields [probe_report switching]
    set expected [expr {0.5 * $load * $voltage ** 2 * $toggles / $vectors * 1000}]
    list [dict get $fields vectors] [within [dict get $fields switching_fJ] $expected 0.10] \
        [format %.2f $expected]
} -result {8 1 14.33}

test probe-3.2 {internal energy is the inverter's table at 96.6 ps and the load, within 20 %} -body {
    set fields [probe_report internal]
    set power [lindex [liberty_read::children $inv_y internal_power] 0]
    set rise [table_value [liberty_read::table [lindex [liberty_read::children $power rise_power] 0] $library] 0.0966 $load]
    set fall [table_value [liberty_read::table [lindex [liberty_read::children $power fall_power] 0] $library] 0.0966 $load]
    set expected [expr {($rise + $fall) * $toggles / 2 / $vectors * 1000}]
    list [within [dict get $fields internal_fJ] $expected 0.20] [format %.3f $expected]
} -result {1 1.309}

test probe-3.3 {the total holds leakage, and the parts add up to it} -body {
    set fields [probe_report total]
    set sum [expr {[dict get $fields internal_fJ] + [dict get $fields switching_fJ] + [dict get $fields leakage_fJ]}]
    list [expr {[dict get $fields leakage_fJ] > 0}] [expr {abs($sum - [dict get $fields total_fJ]) <= 0.0002}] \
        [dict get $fields combinational_fJ] [dict get $fields total_fJ] [dict get $fields sequential_fJ]
} -match glob -result {1 1 * * 0.0000}

test probe-3.4 {the report names netlist, corner, period and annotated pins} -body {
    set fields [probe_report names]
    list [dict keys $fields] [dict get $fields netlist] [dict get $fields corner] \
        [dict get $fields period_ns] [dict get $fields annotated_pins]
} -result {{netlist corner libraries period_ns vectors annotated_pins internal_fJ switching_fJ leakage_fJ total_fJ sequential_fJ combinational_fJ} energy_probe typ 5.0000 29}

test probe-3.5 {a kit-only netlist lists no Scaddle cell energy} -body {
    lsearch -all -inline [dict keys [probe_report kit_only]] scaddle_*
} -result {}

test probe-3.6 {a Scaddle cell's energy is listed and lies within the combinational share} -body {
    set vcd [probe_vcd xor_driver {$var wire 1 $ Y $end} "\$var wire 1 % B \$end\n\$var wire 1 \$ X \$end"]
    set fields [probe_report xor_driver POWER_NETLIST [case energy_probe_xor.v] POWER_VCD $vcd \
        POWER_LIBERTY [list $typical [file join $root lib scaddle_typ_1p20V_27C.lib]]]
    set cell [dict get $fields scaddle_xor2_2_fJ]
    list [expr {$cell > 0}] [expr {$cell < [dict get $fields combinational_fJ]}] \
        [lsearch -all -inline [dict keys $fields] scaddle_*]
} -result {1 1 scaddle_xor2_2_fJ}

#----------------------------------------------------------------------
# Faults under OpenSTA
#----------------------------------------------------------------------

test fault-4.1 {a scope that misses the netlist fails} -body {
    probe_report scope POWER_SCOPE bench/other
} -match glob -result {1 {*power: 29 pins have no activity from the VCD, so its scope or netlist differs}}

test fault-4.2 {a VCD without the cell pins fails} -body {
    set path [probe_vcd ports_only "\$scope module driver \$end" "\$scope module nokit_driver \$end"]
    probe_report ports_only POWER_VCD $path
} -match glob -result {1 {*power: 2 pins have no activity from the VCD, so its scope or netlist differs}}

test fault-4.3 {a VCD a part period long fails} -body {
    set path [probe_vcd part "#40000\n0!\n" "#40000\n0!\n#41000\n1\"\n"]
    probe_report part POWER_VCD $path
} -match glob -result {1 {power: VCD spans 41.0 ns, not a whole number of 5.0* ns periods}}

test fault-4.4 {a missing VCD fails} -body {
    probe_report missing POWER_VCD [file join $scratch absent.vcd]
} -match glob -result {1 {power: VCD */absent.vcd not found}}

test fault-4.5 {a missing setting fails} -body {
    run_sta $script [dict remove [probe_settings unset] POWER_SCOPE]
} -result {1 {power: POWER_SCOPE is not set}}

test fault-4.6 {a Liberty of the other corner fails} -body {
    probe_report corner POWER_CORNER slow
} -result {1 {power: library sg13g2_stdcell_typ_1p20V_25C is not of corner slow, whose libraries carry slow_1p08V_125C}}

file delete -force $scratch
cleanupTests
