#======================================================================
# scaddle_map.test    Block synthesis through the adder map and its fault
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root      [file dirname [file dirname [file normalize [info script]]]]
set map       [file join $root yosys scaddle_map.v]
set fault     [file join $root tests faults scaddle_map_swap.patch]
set ripple_fault [file join $root tests faults scaddle_map_ripple_swap.patch]
set scratch   [file join /tmp scaddle_map_test_[pid]]
set pdk_root  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set kit_lib   [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set models    [file join $scratch models sg13g2_stdcell.v]
set swapped   [file join $scratch swapped yosys scaddle_map.v]
set ripple_swapped [file join $scratch ripple_swapped yosys scaddle_map.v]
set cases     [file join $root tests cases block map]
file delete -force $scratch
file mkdir $scratch

# Yosys gets this long, and each Icarus step block/simulate.tcl's limit
set synth_limit    600
set simulate_limit 600

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

# Exit status and output of a child run with settings in its
# environment, killed at the time limit
proc run_child {limit settings args} {
    set status 0
    if {[catch {exec env {*}$settings timeout --kill-after=10 $limit {*}$args < /dev/null 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash"}]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [string trim $output]
}

# Exit status and output of yosys/synth.tcl on the behavioural block
proc synthesise {adder_map form script stem} {
    global root pdk_root flow_home kit_lib synth_limit
    set settings [list \
        TMPDIR=/tmp \
        PDK=ihp-sg13g2 \
        PDK_ROOT=$pdk_root \
        FLOW_HOME=$flow_home \
        SYNTH_TOP=scaddle_block \
        "SYNTH_SOURCES=[file join $root block scaddle_block.v] [file join $root block behavioural.v]" \
        SYNTH_SCRIPT=$script \
        SYNTH_SDC=[file join $root block scaddle_block.sdc] \
        SYNTH_KIT_LIBERTY=$kit_lib \
        SYNTH_CELL_LIBERTY=[file join $root lib scaddle_typ_1p20V_27C.lib] \
        SYNTH_ADDER_MAP=$adder_map \
        SYNTH_MAP_FORM=$form \
        SYNTH_NETLIST=$stem.v \
        SYNTH_STAT=$stem.stat]
    file mkdir [file dirname $stem]
    run_child $synth_limit $settings yosys -q -l $stem.log -c [file join $root yosys synth.tcl]
}

proc map_check {adder_map form stem} {
    global root
    run_script [file join $root block map_check.tcl] -map $adder_map -stat $stem.stat -form $form
}

proc simulate {stem} {
    global root scratch models simulate_limit
    run_script [file join $root block simulate.tcl] -netlist $stem.v \
        -work [file join $scratch sim [file tail $stem]] \
        -sdc [file join $root block scaddle_block.sdc] \
        -kit-models $models -timeout $simulate_limit
}

# Exit status and error lines of a Yosys proof that one module of a case
# file maps, in the given form, onto the given counts of full adders,
# half adders, chain bits and ALUs left to Yosys, and equals Yosys's own
# map of it. A chain bit is one scaddle_maji3_1 and one scaddle_xor3_1.
# Verilog cases pass through the coarse steps of yosys/synth.tcl first.
proc prove {name adder_map form file top full half chain alus} {
    global root scratch synth_limit
    if {[file extension $file] eq ".il"} {
        set read [list "read_rtlil $file" "hierarchy -top $top"]
    } else {
        set read [list "read_verilog -sv $file" "hierarchy -top $top" \
                      "synth -top $top -run :fine" maccmap "opt -fast"]
    }
    set template {
        READ
        design -save start

        techmap
        opt -fast
        rename TOP gold
        design -stash gold

        design -load start
        techmap DEFINES -map MAP
        opt -fast -purge
        select -assert-none t:$fa t:$__*
        select -assert-count ALUS t:$alu
        select -assert-count FULL t:scaddle_fa_1
        select -assert-count HALF t:scaddle_ha_1
        select -assert-count CHAIN t:scaddle_maji3_1
        select -assert-count CHAIN t:scaddle_xor3_1
        read_verilog -specify MODELS
        delete t:$specify*
        hierarchy -top TOP
        flatten
        techmap
        opt -fast
        rename TOP gate
        design -stash gate

        design -copy-from gold -as gold gold
        design -copy-from gate -as gate gate
        miter -equiv -flatten -make_assert gold gate miter
        sat -verify -prove-asserts miter
    }
    set defines [dict get {carry_save {} ripple {-D SCADDLE_RIPPLE}} $form]
    set text [string map [list READ [join $read "\n        "] TOP $top MAP $adder_map DEFINES $defines FULL $full \
        HALF $half CHAIN $chain ALUS $alus MODELS [file join $root verilog scaddle.v]] $template]
    set stem [file join $scratch proof ${name}_${form}_$top]
    spill $stem.ys $text
    lassign [run_child $synth_limit {} yosys -q -l $stem.log -s $stem.ys] status output
    list $status [lsearch -all -inline -glob [split $output \n] ERROR:*]
}

proc missing_tools {names} {
    lmap name $names {
        if {[auto_execok $name] ne {}} continue
        set name
    }
}

#----------------------------------------------------------------------
# Tools and models
#----------------------------------------------------------------------

test tools-1.1 {yosys, Icarus, patch and timeout are on PATH} -body {
    missing_tools {yosys iverilog vvp patch timeout env}
} -result {}

test tools-1.2 {the kit models are copied without their ifnone paths} -body {
    lindex [run_script [file join $root block kit_models.tcl] -out $models] 0
} -result 0

#----------------------------------------------------------------------
# Fault
#----------------------------------------------------------------------

test fault-2.1 {both patches say they are deliberate test bugs} -body {
    list [lindex [split [slurp $fault] \n] 0] [lindex [split [slurp $ripple_fault] \n] 0]
} -match glob -result {{Deliberate test bug:*} {Deliberate test bug:*}}

# Each swapped copy serves every later test that names it
set product [slurp $map]
foreach {copy patch} [list $swapped $fault $ripple_swapped $ripple_fault] {
    file mkdir [file dirname $copy]
    file copy -force $map $copy
    lappend patched [lindex [run_child 60 {} patch -p1 -d [file dirname [file dirname $copy]] -i $patch] 0]
}

test fault-2.2 {the patch swaps the carry and sum of \$fa in a copy and leaves the product alone} -body {
    set expected [string map [list {.S(Y[i]), .CO(X[i])} {.S(X[i]), .CO(Y[i])}] $product]
    list [lindex $patched 0] [expr {[slurp $swapped] eq $expected}] \
        [expr {$expected ne $product}] [expr {[slurp $map] eq $product}]
} -result {0 1 1 1}

test fault-2.3 {the ripple patch swaps the carry and sum of \$alu in a copy and leaves the product alone} -body {
    set expected [string map [list {.S(Y[i]), .CO(carry[i+1])} {.S(carry[i+1]), .CO(Y[i])}] $product]
    list [lindex $patched 1] [expr {[slurp $ripple_swapped] eq $expected}] \
        [expr {$expected ne $product}] [expr {[slurp $map] eq $product}]
} -result {0 1 1 1}

#----------------------------------------------------------------------
# Real map
#----------------------------------------------------------------------

# The carry-save form maps only the multiplier's tree, and the ripple
# form also the adder and the multiplier's last adder, which become
# chains
set number 2
foreach {form cells} {
    carry_save {scaddle_fa_1 scaddle_ha_1}
    ripple     {scaddle_fa_1 scaddle_ha_1 scaddle_maji3_1 scaddle_xor3_1}
} {
    set listed [join [lmap cell $cells {string cat "\n  $cell *"}] ""]
    foreach script {area speed} {
        incr number
        set stem [file join $scratch synth ${form}_$script]

        test real-$number.1 "the block synthesises through the $form map under the $script script" -body {
            lindex [synthesise $map $form $script $stem] 0
        } -result 0

        test real-$number.2 "every cell of the map is in the $form $script stat" -body {
            map_check $map $form $stem
        } -match glob -result "0 {map_check: cells of the $form form of * in *$listed}"

        test real-$number.3 "the $form $script netlist passes every vector" -body {
            simulate $stem
        } -match glob -result "0 {simulate: * passes, adder 131072 and multiplier 256 vectors checked, mismatches 0}"
    }
}

#----------------------------------------------------------------------
# Swapped map
#----------------------------------------------------------------------

set stem [file join $scratch synth swapped_speed]

test swap-7.1 {the block synthesises through the swapped map} -body {
    lindex [synthesise $swapped carry_save speed $stem] 0
} -result 0

# The swap leaves the cell counts as they were, so only the vectors
# can catch it
test swap-7.2 {the map check alone passes the swapped map} -body {
    lindex [map_check $swapped carry_save $stem] 0
} -result 0

test swap-7.3 {the swapped netlist fails the multiplier vectors} -body {
    simulate $stem
} -match glob -result {1 {simulate: *block_tb: mismatch, multiplier_a *}}

set stem [file join $scratch synth ripple_swapped_speed]

test swap-7.4 {the block synthesises through the ripple-swapped map in the ripple form} -body {
    lindex [synthesise $ripple_swapped ripple speed $stem] 0
} -result 0

test swap-7.5 {the ripple-swapped netlist fails the adder vectors} -body {
    simulate $stem
} -match glob -result {1 {simulate: *block_tb: mismatch, adder_a *}}

#----------------------------------------------------------------------
# Proofs
#----------------------------------------------------------------------

# Form, case file, module, full adders, half adders, chain bits and
# ALUs left to Yosys. Bits with a constant 0 input become half adders or
# wires, in the \$fa map and in the chain alike, and an ALU that
# subtracts or compares stays for Yosys's own map in both forms. The
# carry-save form leaves every ALU to Yosys. Among the ripple rows,
# add_constant, multiply_signed, alu_constant and alu_zeros give chain
# bits that fall back to a half adder or a wire at even and at odd bits,
# and alu_zeros alone has a bit whose three inputs are 0.
set proofs {
    carry_save adders.v add_carry         0  0  0  1
    carry_save adders.v add_constant      0  0  0  1
    carry_save adders.v add_signed        0  0  0  1
    carry_save adders.v add_truncated     0  0  0  1
    carry_save adders.v multiply         15  1  0  1
    carry_save adders.v multiply_signed  16  7  0  1
    carry_save adders.v multiply_add     24  3  0  1
    carry_save adders.v subtract          0  0  0  1
    carry_save adders.v compare           0  0  0  1
    carry_save cells.il alu_outputs       0  0  0  1
    carry_save cells.il alu_signed_carry  0  0  0  1
    carry_save cells.il alu_constant      0  0  0  1
    carry_save cells.il alu_truncated     0  0  0  1
    carry_save cells.il alu_zeros         0  0  0  1
    carry_save cells.il alu_subtract      0  0  0  1
    carry_save cells.il fa_constants      2  3  0  0
    carry_save cells.il fa_chain          0  6  0  0
    ripple     adders.v add_carry         0  0  8  0
    ripple     adders.v add_constant      0  7  1  0
    ripple     adders.v add_signed        0  1  6  0
    ripple     adders.v add_truncated     0  1  3  0
    ripple     adders.v multiply         15  2  6  0
    ripple     adders.v multiply_signed  16  8  5  0
    ripple     adders.v multiply_add     24  4  7  0
    ripple     adders.v subtract          0  0  0  1
    ripple     adders.v compare           0  0  0  1
    ripple     cells.il alu_outputs       0  0  7  0
    ripple     cells.il alu_signed_carry  0  0  6  0
    ripple     cells.il alu_constant      0  2  1  0
    ripple     cells.il alu_truncated     0  0  3  0
    ripple     cells.il alu_zeros         0  3  1  0
    ripple     cells.il alu_subtract      0  0  0  1
    ripple     cells.il fa_constants      2  3  0  0
    ripple     cells.il fa_chain          0  6  0  0
}

set number 0
foreach {form file top full half chain alus} $proofs {
    incr number
    test proof-8.$number "$top in the $form form maps onto $full full and $half half adders and $chain chain bits and equals Yosys's map" -body {
        prove real $map $form [file join $cases $file] $top $full $half $chain $alus
    } -result {0 {}}
}

# Each swapped map must fail the proofs of the part it swaps, or the
# proofs above could pass an adder whose outputs are crossed. The ripple
# swap moves the constant carries of alu_zeros, whose counts through it
# are its own.
foreach {copy form file top full half chain alus} [list \
    $swapped        carry_save adders.v multiply      15  1  0  1 \
    $swapped        ripple     adders.v multiply      15  2  6  0 \
    $swapped        ripple     cells.il fa_constants   2  3  0  0 \
    $ripple_swapped ripple     adders.v add_carry      0  0  8  0 \
    $ripple_swapped ripple     cells.il alu_outputs    0  0  7  0 \
    $ripple_swapped ripple     cells.il alu_zeros      0  2  3  0] {
    incr number
    test proof-8.$number "$top in the $form form through the [file tail [file dirname [file dirname $copy]]] map fails the proof" -body {
        prove [file tail [file dirname [file dirname $copy]]] $copy $form [file join $cases $file] $top $full $half $chain $alus
    } -match glob -result {1 *proof did fail*}
}

# The \$fa swap leaves a case of \$alu cells alone, and the ripple swap
# one of \$fa cells, so each part of the map needs its own patch.
foreach {copy form file top full half chain alus} [list \
    $swapped        ripple     cells.il alu_outputs    0  0  7  0 \
    $ripple_swapped ripple     cells.il fa_constants   2  3  0  0] {
    incr number
    test proof-8.$number "$top in the $form form through the [file tail [file dirname [file dirname $copy]]] map still passes the proof" -body {
        prove [file tail [file dirname [file dirname $copy]]] $copy $form [file join $cases $file] $top $full $half $chain $alus
    } -result {0 {}}
}

file delete -force $scratch
cleanupTests
