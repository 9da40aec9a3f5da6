#======================================================================
# carry.test    Tests of the carry delay per bit of the block
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases block compare]
set scratch [file join /tmp carry_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root block carry_report.tcl]
source [file join $cases run_sta.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set typical  [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lindex [dict get $options -errorcode] 0] $message]
    }
    return "no failure"
}

# The error code and whether the message holds the given text
proc fails_with {script text} {
    set result [uplevel 1 [list failure $script]]
    list [lindex $result 0] [expr {[string first $text [lindex $result 1]] >= 0}]
}

set chain_nets {adder.carry[0] adder.chain[0].carry_bar adder.carry[2] adder.chain[2].carry_bar adder.carry[4]
                adder.carry[5] adder.carry[6] adder.carry[7] adder.carry[8]}

# Report text of one netlist and corner whose carry nets are reached at
# the given arrivals in ns, the same for both edges unless fall is given
proc report_text {netlist corner arrivals {fall {}}} {
    global chain_nets
    if {$fall eq {}} {
        set fall $arrivals
    }
    set lines [list "netlist  $netlist" "corner   $corner" "nets     [join $chain_nets]"]
    foreach edge {rise fall} values [list $arrivals $fall] {
        set index 0
        foreach net $chain_nets value $values {
            set cell [expr {$index ? "cell_$index" : "sg13g2_dfrbpq_1"}]
            lappend lines [format "point %-4s u%d/Y %s %.4f %s" $edge $index $net $value $cell]
            incr index
        }
    }
    return "[join $lines \n]\n"
}

# A folder of the four reports with per-bit steps in ps for the lower
# and upper stretches of each netlist at each corner
proc report_folder {name steps} {
    global scratch
    set folder [file join $scratch $name]
    foreach netlist {scaddle_speed kit_speed} {
        foreach corner {typ slow} {
            lassign [dict get $steps $netlist $corner] low high
            set arrivals {0.1}
            for {set bit 0} {$bit < 8} {incr bit} {
                set step [expr {$bit < 4 ? $low : $high}]
                lappend arrivals [expr {[lindex $arrivals end] + $step / 1000.0}]
            }
            spill [file join $folder ${netlist}_$corner.rpt] [report_text $netlist $corner $arrivals]
        }
    }
    return $folder
}

set plain_steps {
    scaddle_speed {typ {100 170} slow {160 260}}
    kit_speed     {typ {210 150} slow {330 230}}
}

#----------------------------------------------------------------------
# Reports
#----------------------------------------------------------------------

test read-1.1 {a report gives its netlist, corner and the points of both edges} -body {
    set path [file join $scratch read.rpt]
    spill $path [report_text kit_speed typ {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}]
    set report [carry_report::read_report $path]
    list [dict get $report netlist] [dict get $report corner] [llength [dict get $report points rise]] \
        [lindex [dict get $report points fall] 4]
} -result {kit_speed typ 9 {u4/Y {adder.carry[4]} 0.5000 cell_4}}

test read-1.2 {a missing report fails} -body {
    lindex [failure {carry_report::read_report [file join $scratch absent.rpt]}] 0
} -result CARRY

test read-1.3 {a garbled arrival fails} -body {
    set path [file join $scratch garbled.rpt]
    spill $path [string map {{0.3000} {0.3O00}} [report_text kit_speed typ {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}]]
    fails_with {carry_report::read_report $path} {garbled.rpt:6: arrival "0.3O00" is not a number}
} -result {CARRY 1}

test read-1.4 {an unknown line fails} -body {
    set path [file join $scratch unknown.rpt]
    spill $path "[report_text kit_speed typ {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}]slack 0.2\n"
    fails_with {carry_report::read_report $path} {unknown.rpt:22: unknown line "slack 0.2"}
} -result {CARRY 1}

test read-1.5 {a report without its fall path fails} -body {
    set path [file join $scratch rise_only.rpt]
    set lines [lsearch -all -inline -not -glob [split [report_text kit_speed typ {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}] \n] {point fall*}]
    spill $path [join $lines \n]
    fails_with {carry_report::read_report $path} {rise_only.rpt has no point of the fall path}
} -result {CARRY 1}

test read-1.6 {a report without its corner line fails} -body {
    set path [file join $scratch no_corner.rpt]
    set lines [lsearch -all -inline -not -glob [split [report_text kit_speed typ {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}] \n] {corner*}]
    spill $path [join $lines \n]
    fails_with {carry_report::read_report $path} {no_corner.rpt has no corner line}
} -result {CARRY 1}

test read-1.7 {a point line with a word missing fails} -body {
    set path [file join $scratch short.rpt]
    spill $path [string map {{0.4000 cell_3} {0.4000}} [report_text kit_speed typ {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}]]
    fails_with {carry_report::read_report $path} {short.rpt:7: "point rise u3/Y adder.chain[2].carry_bar 0.4000" is not a point}
} -result {CARRY 1}

test read-1.9 {a point line with a word too many fails} -body {
    set path [file join $scratch long.rpt]
    spill $path [string map {{0.4000 cell_3} {0.4000 cell_3 extra}} [report_text kit_speed typ {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}]]
    fails_with {carry_report::read_report $path} {long.rpt:7: "point rise u3/Y adder.chain[2].carry_bar 0.4000 cell_3 extra" is not a point}
} -result {CARRY 1}

test read-1.8 {an edge other than rise or fall fails} -body {
    set path [file join $scratch edge.rpt]
    spill $path [string map {{point fall} {point drop}} [report_text kit_speed typ {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}]]
    fails_with {carry_report::read_report $path} {edge.rpt:13: "point drop u0/Y adder.carry[0] 0.1000 sg13g2_dfrbpq_1" is not a point of a rise or fall path}
} -result {CARRY 1}

test arrival-1.9 {a carry net with no driver on the path fails} -body {
    set path [file join $scratch missing_net.rpt]
    spill $path [string map {{adder.carry[6] 0.7} {adder.other 0.7}} \
                     [report_text kit_speed typ {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}]]
    set report [carry_report::read_report $path]
    fails_with {carry_report::arrival $report rise {adder.carry[6]} $path} {the rise path has 0 drivers of adder.carry[6], and one is needed}
} -result {CARRY 1}

test arrival-1.10 {a carry net with two drivers on the path fails} -body {
    set path [file join $scratch two_drivers.rpt]
    spill $path [string map {{adder.carry[5] 0.6} {adder.carry[6] 0.6}} \
                     [report_text kit_speed typ {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}]]
    set report [carry_report::read_report $path]
    fails_with {carry_report::arrival $report rise {adder.carry[6]} $path} {the rise path has 2 drivers of adder.carry[6]}
} -result {CARRY 1}

#----------------------------------------------------------------------
# Figures
#----------------------------------------------------------------------

test figure-2.1 {the delay per bit is the arrival difference over four bits, in ps} -body {
    set figures [carry_report::collect [report_folder plain $plain_steps]]
    lmap key {maji3_1 fa_1 kit kit_low} {
        format %.1f/%.1f [dict get $figures $key typ rise] [dict get $figures $key slow fall]
    }
} -result {100.0/160.0 170.0/260.0 150.0/230.0 210.0/330.0}

test figure-2.2 {the cells of a stretch are those after its first net} -body {
    set figures [carry_report::collect [report_folder plain $plain_steps]]
    list [dict get $figures maji3_1 cells] [dict get $figures fa_1 cells]
} -result {{cell_1 cell_2 cell_3 cell_4} {cell_5 cell_6 cell_7 cell_8}}

test figure-2.3 {a report of another netlist under the expected name fails} -body {
    set folder [report_folder swapped $plain_steps]
    file copy -force [file join $folder kit_speed_typ.rpt] [file join $folder scaddle_speed_typ.rpt]
    fails_with {carry_report::collect $folder} {scaddle_speed_typ.rpt holds kit_speed at typ, not scaddle_speed at typ}
} -result {CARRY 1}

test figure-2.7 {a report of another corner under the expected name fails} -body {
    set folder [report_folder corner_swapped $plain_steps]
    file copy -force [file join $folder kit_speed_typ.rpt] [file join $folder kit_speed_slow.rpt]
    fails_with {carry_report::collect $folder} {kit_speed_slow.rpt holds kit_speed at typ, not kit_speed at slow}
} -result {CARRY 1}

test figure-2.4 {a chain that arrives no later at its end than at its start fails} -body {
    set folder [report_folder reversed $plain_steps]
    spill [file join $folder kit_speed_slow.rpt] \
        [report_text kit_speed slow {0.9 0.8 0.7 0.6 0.5 0.4 0.3 0.2 0.1}]
    fails_with {carry_report::collect $folder} {kit_speed_slow.rpt: the rise path reaches adder.carry[8] at 100.0 ps, not after adder.carry[4] at 500.0 ps}
} -result {CARRY 1}

test figure-2.6 {a chain that reaches its end at the time of its start fails} -body {
    set folder [report_folder still $plain_steps]
    spill [file join $folder kit_speed_typ.rpt] \
        [report_text kit_speed typ {0.1 0.2 0.3 0.4 0.5 0.5 0.5 0.5 0.5}]
    fails_with {carry_report::collect $folder} {kit_speed_typ.rpt: the rise path reaches adder.carry[8] at 500.0 ps, not after adder.carry[4] at 500.0 ps}
} -result {CARRY 1}

test figure-2.5 {a missing report fails} -body {
    set folder [report_folder partial $plain_steps]
    file delete [file join $folder kit_speed_slow.rpt]
    lindex [failure {carry_report::collect $folder}] 0
} -result CARRY

#----------------------------------------------------------------------
# Pickers
#----------------------------------------------------------------------

test worst-3.1 {the slower edge is picked when rise is slower} -body {
    carry_report::worst {maji3_1 {typ {rise 120.0 fall 90.0}}} maji3_1 typ
} -result 120.0

test worst-3.2 {the slower edge is picked when fall is slower} -body {
    carry_report::worst {maji3_1 {typ {rise 90.0 fall 120.0}}} maji3_1 typ
} -result 120.0

test beaten-3.3 {a candidate faster than both rivals is beaten by none} -body {
    carry_report::beaten {maji3_1 {typ {rise 100 fall 99}} fa_1 {typ {rise 170 fall 160}} kit {typ {rise 150 fall 140}}} typ
} -result {}

test beaten-3.4 {a rival 0.1 ps slower does not beat the candidate} -body {
    carry_report::beaten {maji3_1 {typ {rise 150.0 fall 99}} fa_1 {typ {rise 170 fall 160}} kit {typ {rise 140 fall 150.1}}} typ
} -result {}

test beaten-3.5 {a rival as fast as the candidate beats it} -body {
    carry_report::beaten {maji3_1 {typ {rise 150.0 fall 99}} fa_1 {typ {rise 170 fall 160}} kit {typ {rise 140 fall 150.0}}} typ
} -result {{kit 150.0}}

test beaten-3.6 {each faster rival is named, in either order of their speeds} -body {
    list \
        [carry_report::beaten {maji3_1 {typ {rise 200 fall 1}} fa_1 {typ {rise 170 fall 1}} kit {typ {rise 150 fall 1}}} typ] \
        [carry_report::beaten {maji3_1 {typ {rise 200 fall 1}} fa_1 {typ {rise 150 fall 1}} kit {typ {rise 170 fall 1}}} typ]
} -result {{{fa_1 170} {kit 150}} {{fa_1 150} {kit 170}}}

test table-3.7 {the table says when the alternating chain is the fastest} -body {
    set text [carry_report::table [carry_report::collect [report_folder plain $plain_steps]]]
    list [regexp {is the fastest of the three chains at both corners} $text] \
        [regexp {\| scaddle_maji3_1 alternating chain \| scaddle_speed \| cell_1, cell_2, cell_3, cell_4 \| 100.0 \| 100.0 \| 160.0 \| 160.0 \|} $text]
} -result {1 1}

test table-3.8 {the table names the rival that beats the chain at the slow corner} -body {
    set steps [dict replace $plain_steps kit_speed {typ {210 150} slow {330 155}}]
    set text [carry_report::table [carry_report::collect [report_folder slow_kit $steps]]]
    list [regexp {At the slow corner the scaddle_maji3_1 alternating chain is not the fastest, with 160.0 ps per bit on its slower edge against kit mapping of a full adder carry at 155.0 ps.} $text] \
        [regexp {At the typ corner} $text]
} -result {1 0}

#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

test main-4.1 {the script splices its table into a document} -body {
    set folder [report_folder spliced $plain_steps]
    set document [file join $scratch document.md]
    spill $document "# Test\n\n<!-- begin block/carry_report.tcl -->\nold\n<!-- end block/carry_report.tcl -->\n"
    set out [file join $scratch spliced.md]
    lassign [run_script [file join $root block carry_report.tcl] -reports $folder -document $document -out $out] status
    list $status [regexp {old} [slurp $out]] [regexp {100.0 \| 100.0} [slurp $out]]
} -result {0 0 1}

test main-4.2 {a missing option fails with the usage} -body {
    lindex [run_script [file join $root block carry_report.tcl] -reports $scratch] 0
} -result 2

#----------------------------------------------------------------------
# carry.tcl under OpenSTA
#----------------------------------------------------------------------

proc probe_carry {name nets} {
    global typical cases scratch
    set report [file join $scratch $name.rpt]
    set settings [dict create \
        CARRY_NETLIST [file join $cases timing_probe.v] \
        CARRY_TOP     timing_probe \
        CARRY_LIBERTY $typical \
        CARRY_SDC     [file join $cases timing_probe.sdc] \
        CARRY_CORNER  typ \
        CARRY_NETS    $nets \
        CARRY_REPORT  $report]
    foreach name [array names ::env CARRY_*] {
        unset ::env($name)
    }
    foreach {key value} $settings {
        set ::env($key) $value
    }
    set status 0
    if {[catch {exec sta -exit -no_init -no_splash [file join $::root block carry.tcl] < /dev/null 2>@1} output]} {
        set status 1
    }
    foreach {key value} $settings {
        unset ::env($key)
    }
    list $status $output $report
}

# The four-inverter path of the timing probe stands in for a chain
test sta-5.1 {each inverter step equals OpenSTA's own path report, rise and fall} -body {
    lassign [probe_carry chain {long_d[0] long_d[1] long_d[2] long_d[3]}] status output report
    set parsed [carry_report::read_report $report]
    set steps {}
    foreach edge {rise fall} {
        set first [carry_report::arrival $parsed $edge long_d\[0\] $report]
        set last  [carry_report::arrival $parsed $edge long_d\[3\] $report]
        lappend steps [expr {$last > $first}]
    }

    # Second reading from report_checks of the same path
    set listing [file join $scratch listing.tcl]
    spill $listing [join [list \
        "read_liberty $typical" \
        "read_verilog [file join $cases timing_probe.v]" \
        "link_design timing_probe" \
        "read_sdc [file join $cases timing_probe.sdc]" \
        "report_checks -rise_through \[get_nets long_d\\\[0\\\]\] -through \[get_nets long_d\\\[3\\\]\] -digits 4"] \n]
    lassign [run_sta $listing {}] sta_status text
    regexp {(\S+)\s+\S\s+long_4/Y} $text -> long_4
    set from_report [carry_report::arrival $parsed rise long_d\[3\] $report]
    list $status $steps [expr {abs($from_report - $long_4 * 1000.0) < 0.1}]
} -result {0 {1 1} 1}

# OpenSTA 2.x stops with a segmentation fault when the first net is the
# launching flip-flop's output net of this probe
test sta-5.5 {a crash of OpenSTA fails} -body {
    lassign [probe_carry crash {launch_q long_d[3]}] status output report
    list $status [file exists $report]
} -result {1 0}

test sta-5.2 {a net that is not in the design fails} -body {
    lassign [probe_carry absent {launch_q long_d[0] no_such_net}] status output
    list $status [regexp {no net no_such_net in the design} $output]
} -result {1 1}

test sta-5.3 {a single net is not a chain} -body {
    lassign [probe_carry single {launch_q}] status output
    list $status [regexp {needs two carry nets} $output]
} -result {1 1}

test sta-5.4 {nets on no common path fail} -body {
    lassign [probe_carry apart {long_d[0] short_d}] status output
    list $status [regexp {no path passes every carry net} $output]
} -result {1 1}

#----------------------------------------------------------------------
# Second simulation
#----------------------------------------------------------------------

# Rows of the markdown table that follows a line holding the given text
proc table_rows {path heading} {
    set lines [split [slurp $path] \n]
    set start [lsearch -glob $lines "*$heading*"]
    if {$start < 0} {
        error "no line \"$heading\" in $path"
    }
    set rows {}
    set inside 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match |* $line]} {
            set inside 1
            lappend rows [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        } elseif {$inside} {
            break
        }
    }
    return $rows
}

# Per-bit carry delay of the block's chain from the committed datasheet,
# and the mean transient delay of the middle bits of the study's chain
# of the same cell from its committed report, by corner and edge
proc carry_pairs {label chain} {
    global root
    set block [table_rows [file join $root doc datasheet.md] "<!-- begin block/carry_report.tcl -->"]
    set study [table_rows [file join $root study reports stage_delay.md] "mean transient delay of the middle bits"]
    set header [lindex $study 0]
    set column [lsearch -exact $header $chain]
    set row [lsearch -inline -index 0 $block $label]
    set pairs {}
    foreach {corner temp index} {typ_1p20V_27C 27 3 slow_1p08V_125C 125 5} {
        foreach edge {rise fall} offset {0 1} {
            set transient [lsearch -inline -all -index 0 $study $corner]
            set transient [lsearch -inline -index 1 [lsearch -inline -all -index 2 $transient $edge] $temp]
            lappend pairs [lindex $row [expr {$index + $offset}]] [lindex $transient $column]
        }
    }
    return $pairs
}

# OpenSTA on the Liberty and ngspice on the extracted chain are two
# readings of the same carry. The block's nets carry routing-free loads
# and the study's chain one sum input a bit, so a band of 20% is kept.
test second-6.1 {the alternating chain's delay per bit agrees with the study's transient within 20%} -body {
    lmap {block study} [carry_pairs "scaddle_maji3_1 alternating chain" scaddle_maji3_1] {
        expr {$block / $study > 0.8 && $block / $study < 1.25}
    }
} -result {1 1 1 1}

test second-6.2 {the full adder's carry agrees within 20%, with its fall slower than its rise in both} -body {
    set pairs [carry_pairs "scaddle_fa_1 C to CO" scaddle_fa_1]
    set result [lmap {block study} $pairs {expr {$block / $study > 0.8 && $block / $study < 1.25}}]
    foreach {rise_block rise_study fall_block fall_study} $pairs {
        lappend result [expr {$fall_block > $rise_block}] [expr {$fall_study > $rise_study}]
    }
    return $result
} -result {1 1 1 1 1 1 1 1}

file delete -force $scratch
cleanupTests
