#======================================================================
# recipe.test    The README's synthesis and flow recipe on the block
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root      [file dirname [file dirname [file normalize [info script]]]]
set readme    [file join $root README.md]
set scratch   [file join /tmp recipe_test_[pid]]
set pdk_root  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set models    [file join $scratch models sg13g2_stdcell.v]
file delete -force $scratch
file mkdir $scratch

# Yosys gets this long, and each Icarus step block/simulate.tcl's limit
set synth_limit    600
set simulate_limit 600

#----------------------------------------------------------------------
# Helpers
#----------------------------------------------------------------------

# The one fenced block between a recipe's markers, without its fences.
# A recipe that is missing, given twice or left unfenced fails.
proc recipe {text name} {
    set begin "<!-- begin recipe: $name -->\n"
    set end   "\n<!-- end recipe: $name -->"
    set count 0
    for {set at [string first $begin $text]} {$at >= 0} {set at [string first $begin $text [incr at]]} {
        incr count
    }
    set first [string first $begin $text]
    set last  [string first $end $text $first]
    if {$count != 1 || $last < 0} {
        error "recipe $name is given $count times, and once with both markers is needed"
    }
    set block [string range $text [expr {$first + [string length $begin]}] [expr {$last - 1}]]
    if {![regexp {^```[a-z]*\n(.*)\n```$} $block - lines]} {
        error "recipe $name is not one fenced block"
    }
    return $lines
}

# Lines between the marker comments of a flow configuration
proc marked {path} {
    set text [slurp $path]
    if {![regexp {\n# begin scaddle views\n(.*?)\n# end scaddle views\n} $text - lines]} {
        error "$path has no marked Scaddle views"
    }
    return $lines
}

# Exit status and output of a shell script run in a folder with the
# given settings, killed at the time limit
proc run_shell {folder limit settings script} {
    set path [file join $folder recipe.sh]
    spill $path "$script\n"
    set status 0
    if {[catch {exec env {*}$settings timeout --kill-after=10 $limit bash -e $path < /dev/null 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash"}]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [string trim $output]
}

proc synthesise {folder script} {
    global root pdk_root flow_home synth_limit
    file mkdir $folder
    set settings [list \
        PDK=ihp-sg13g2 \
        PDK_ROOT=$pdk_root \
        FLOW_HOME=$flow_home \
        SCADDLE=$root \
        DESIGN_TOP=scaddle_block \
        "DESIGN_SOURCES=[file join $root block scaddle_block.v] [file join $root block behavioural.v]" \
        DESIGN_SDC=[file join $root block scaddle_block.sdc]]
    run_shell $folder $synth_limit $settings "cd [list $folder]\n$script"
}

#----------------------------------------------------------------------
# Recipe blocks
#----------------------------------------------------------------------

set readme_text [slurp $readme]

test read-1.1 {the README gives one synthesis recipe and one flow recipe} -body {
    list [regexp {yosys\s.*yosys/synth\.tcl} [recipe $readme_text synthesis]] \
         [regexp {ADDITIONAL_LEFS} [recipe $readme_text flow]]
} -result {1 1}

test read-1.2 {a recipe given twice fails} -body {
    set block "<!-- begin recipe: flow -->\n```make\nX = 1\n```\n<!-- end recipe: flow -->\n"
    list [catch {recipe "$block\n$block" flow} message] $message
} -result {1 {recipe flow is given 2 times, and once with both markers is needed}}

test read-1.3 {a recipe without its fences fails} -body {
    list [catch {recipe "<!-- begin recipe: flow -->\nX = 1\n<!-- end recipe: flow -->\n" flow} message] $message
} -result {1 {recipe flow is not one fenced block}}

test read-1.4 {a missing recipe fails} -body {
    list [catch {recipe $readme_text placement} message] $message
} -result {1 {recipe placement is given 0 times, and once with both markers is needed}}

#----------------------------------------------------------------------
# Synthesis recipe
#----------------------------------------------------------------------

set folder [file join $scratch synthesis]
set stem   [file join $folder scaddle_block]

test synth-2.1 {the synthesis recipe runs as given on the block} -body {
    lindex [synthesise $folder [recipe $readme_text synthesis]] 0
} -result 0

test synth-2.2 {the recipe's netlist holds every cell of the map} -body {
    run_script [file join $root block map_check.tcl] -map [file join $root yosys scaddle_map.v] -stat $stem.stat \
        -form carry_save
} -match regexp -result {^0 \{map_check: cells of the carry_save form of \S+ in \S+\n  scaddle_fa_1 +[1-9][0-9]*\n  scaddle_ha_1 +[1-9][0-9]*\}$}

test synth-2.3 {the recipe's netlist passes every vector of the block} -body {
    run_script [file join $root block kit_models.tcl] -out $models
    run_script [file join $root block simulate.tcl] -netlist $stem.v -work [file join $scratch sim] \
        -sdc [file join $root block scaddle_block.sdc] -kit-models $models -timeout $simulate_limit
} -match glob -result "0 {simulate: * passes, adder 131072 and multiplier 256 vectors checked, mismatches 0}"

test synth-2.4 {the recipe fails without its design settings} -body {
    set script "unset DESIGN_TOP\n[recipe $readme_text synthesis]"
    synthesise [file join $scratch unset] $script
} -match glob -result {1 {*SYNTH_TOP is not set*}}

#----------------------------------------------------------------------
# Flow recipe
#----------------------------------------------------------------------

test flow-3.1 {the block's flow settings hold the README's lines as they stand} -body {
    expr {[marked [file join $root block config.mk]] eq [recipe $readme_text flow]}
} -result 1

test flow-3.2 {the benchmark's flow settings hold the README's lines as they stand} -body {
    expr {[marked [file join $root benchmark config.mk]] eq [recipe $readme_text flow]}
} -result 1

test flow-3.3 {a configuration without the marked lines fails} -body {
    spill [file join $scratch unmarked.mk] "export ADDITIONAL_LEFS = x.lef\n"
    list [catch {marked [file join $scratch unmarked.mk]} message] $message
} -match glob -result {1 {*unmarked.mk has no marked Scaddle views}}

file delete -force $scratch
cleanupTests
