#======================================================================
# sdc.test    Tests of the clock period read from an SDC
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join /tmp sdc_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root common sdc.tcl]

# Path of an SDC holding the given lines
proc sdc_file {name args} {
    global scratch
    set path [file join $scratch $name.sdc]
    spill $path "[join $args \n]\n"
    return $path
}

proc outcome {path} {
    list [catch {sdc::period $path} result] $result
}

#----------------------------------------------------------------------
# Period
#----------------------------------------------------------------------

test period-1.1 {the period of the one create_clock line is returned} -body {
    outcome [sdc_file found \
        "# clock" \
        "create_clock -name clk -period 7.250 \[get_ports clk\]" \
        "set_input_delay 1.000 -clock clk \[all_inputs\]"]
} -result {0 7.250}

test period-1.2 {the block's own SDC gives 5 ns} -body {
    outcome [file join $root block scaddle_block.sdc]
} -result {0 5.000}

test period-1.3 {a period given before the clock name is read alike} -body {
    outcome [sdc_file order "create_clock -period 2.5 -name clk \[get_ports clk\]"]
} -result {0 2.5}

test period-1.4 {a period just past zero is returned} -body {
    outcome [sdc_file least "create_clock -name clk -period 0.001 \[get_ports clk\]"]
} -result {0 0.001}

#----------------------------------------------------------------------
# Faults
#----------------------------------------------------------------------

test fault-2.1 {an SDC without create_clock fails} -body {
    outcome [sdc_file none "set_input_delay 1.000 -clock clk \[all_inputs\]"]
} -match glob -result {1 {SDC */none.sdc holds 0 create_clock lines, and one is needed}}

test fault-2.2 {two create_clock lines fail} -body {
    outcome [sdc_file two \
        "create_clock -name clk -period 5.000 \[get_ports clk\]" \
        "create_clock -name fast -period 2.000 \[get_ports fast\]"]
} -match glob -result {1 {SDC */two.sdc holds 2 create_clock lines, and one is needed}}

test fault-2.3 {a non-numeric period fails} -body {
    outcome [sdc_file word "create_clock -name clk -period five \[get_ports clk\]"]
} -match glob -result {1 {SDC */word.sdc: no numeric -period in "create_clock -name clk -period five *"}}

test fault-2.4 {a period given as a variable fails} -body {
    outcome [sdc_file variable "create_clock -name clk -period \$period \[get_ports clk\]"]
} -match glob -result {1 {SDC */variable.sdc: no numeric -period in *}}

test fault-2.5 {a missing file fails} -body {
    outcome [file join $scratch absent.sdc]
} -match glob -result {1 {SDC */absent.sdc not found}}

test fault-2.6 {a zero period fails} -body {
    outcome [sdc_file zero "create_clock -name clk -period 0.000 \[get_ports clk\]"]
} -match glob -result {1 {SDC */zero.sdc: period 0.000 is not positive}}

test fault-2.7 {a negative period fails} -body {
    outcome [sdc_file negative "create_clock -name clk -period -5.000 \[get_ports clk\]"]
} -match glob -result {1 {SDC */negative.sdc: no numeric -period in *}}

test fault-2.8 {create_clock without a period fails} -body {
    outcome [sdc_file bare "create_clock -name clk \[get_ports clk\]"]
} -match glob -result {1 {SDC */bare.sdc: no numeric -period in *}}

file delete -force $scratch
cleanupTests
