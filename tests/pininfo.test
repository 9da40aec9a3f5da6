#======================================================================
# pininfo.test    Tests of the .PININFO reader of the LEF writer
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases pininfo]
set scratch [file join /tmp pininfo_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root layout pininfo.tcl]

# A one-line .PININFO subcircuit written to scratch
proc cdl_with {name pininfo} {
    global scratch
    set path [file join $scratch $name.cdl]
    spill $path ".SUBCKT $name X A VDD VSS\n$pininfo\n.ENDS\n"
    return $path
}

#----------------------------------------------------------------------
# Normal netlists
#----------------------------------------------------------------------

test ports-1.1 {classes from the codes and uses from the supply names} -body {
    pininfo::ports [file join $cases case_nand.cdl] case_nand
} -result {Y {output signal} A {input signal} B {input signal} VDD {inout power} VSS {inout ground}}

test ports-1.2 {only the named subcircuit's line is read} -body {
    list [pininfo::ports [file join $cases case_two.cdl] case_buf] \
        [pininfo::ports [file join $cases case_two.cdl] case_helper]
} -result {{X {output signal} A {input signal} VDD {inout power} VSS {inout ground}} {Z {inout signal} C {output signal} VDD {inout power} VSS {inout ground}}}

test ports-1.3 {lower-case codes are read} -body {
    pininfo::ports [cdl_with nokit_lower "*.PININFO X:o A:i VDD:b VSS:b"] nokit_lower
} -result {X {output signal} A {input signal} VDD {inout power} VSS {inout ground}}

#----------------------------------------------------------------------
# Broken input
#----------------------------------------------------------------------

test input-2.1 {missing netlist fails} -body {
    pininfo::ports [file join $scratch absent.cdl] nokit_cell
} -returnCodes error -match glob -result {*/absent.cdl not found}

test input-2.2 {subcircuit without .PININFO fails} -body {
    pininfo::ports [cdl_with nokit_bare "* no pin line"] nokit_bare
} -returnCodes error -match glob -result {*/nokit_bare.cdl: no .PININFO line in subcircuit nokit_bare}

test input-2.3 {cell absent from the netlist fails} -body {
    pininfo::ports [file join $cases case_two.cdl] nokit_cell
} -returnCodes error -match glob -result {*/case_two.cdl: no .PININFO line in subcircuit nokit_cell}

test input-2.4 {unknown direction code fails} -body {
    pininfo::ports [cdl_with nokit_code "*.PININFO X:Z A:I VDD:B VSS:B"] nokit_code
} -returnCodes error -match glob -result {*/nokit_code.cdl:2: pin entry "X:Z" is not NAME:I, NAME:O or NAME:B}

test input-2.5 {entry without a code fails} -body {
    pininfo::ports [cdl_with nokit_bare_pin "*.PININFO X A:I VDD:B VSS:B"] nokit_bare_pin
} -returnCodes error -match glob -result {*/nokit_bare_pin.cdl:2: pin entry "X" is not NAME:I, NAME:O or NAME:B}

test input-2.6 {pin listed twice fails} -body {
    pininfo::ports [cdl_with nokit_twice "*.PININFO X:O A:I A:O VDD:B VSS:B"] nokit_twice
} -returnCodes error -match glob -result {*/nokit_twice.cdl:2: pin A is listed twice}

test input-2.7 {second .PININFO line fails} -body {
    pininfo::ports [cdl_with nokit_lines "*.PININFO X:O A:I\n*.PININFO VDD:B VSS:B"] nokit_lines
} -returnCodes error -match glob -result {*/nokit_lines.cdl:3: second .PININFO line in subcircuit nokit_lines}

test input-2.8 {empty .PININFO line fails} -body {
    pininfo::ports [cdl_with nokit_empty "*.PININFO"] nokit_empty
} -returnCodes error -match glob -result {*/nokit_empty.cdl: the .PININFO line of subcircuit nokit_empty lists no pin}

test input-2.9 {code longer than one letter fails} -body {
    pininfo::ports [cdl_with nokit_long "*.PININFO X:OUT A:I VDD:B VSS:B"] nokit_long
} -returnCodes error -match glob -result {*/nokit_long.cdl:2: pin entry "X:OUT" is not NAME:I, NAME:O or NAME:B}

file delete -force $scratch
cleanupTests
