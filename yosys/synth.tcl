#======================================================================
# synth.tcl    Yosys synthesis of a design with Scaddle cells
#======================================================================

yosys -import

source [file join [file dirname [file dirname [file normalize [info script]]]] common sdc.tcl]

# Settings come from the environment, as in the flow's own scripts
foreach name {SYNTH_TOP SYNTH_SOURCES SYNTH_SCRIPT SYNTH_SDC SYNTH_KIT_LIBERTY SYNTH_NETLIST SYNTH_STAT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "synth.tcl: $name is not set"
    }
}
set top        $::env(SYNTH_TOP)
set script     $::env(SYNTH_SCRIPT)
set kit        $::env(SYNTH_KIT_LIBERTY)
set cells      [expr {[info exists ::env(SYNTH_CELL_LIBERTY)] ? $::env(SYNTH_CELL_LIBERTY) : ""}]
set adder_map  [expr {[info exists ::env(SYNTH_ADDER_MAP)] ? $::env(SYNTH_ADDER_MAP) : ""}]
set form       [expr {[info exists ::env(SYNTH_MAP_FORM)] && $::env(SYNTH_MAP_FORM) ne "" ? $::env(SYNTH_MAP_FORM) : "carry_save"}]

# The carry-save form maps only the $fa cells of multiplier and
# multi-operand trees, and the ripple form every adding $alu as well.
switch -- $form {
    carry_save { set form_defines {} }
    ripple     { set form_defines {-D SCADDLE_RIPPLE} }
    default    { error "synth.tcl: SYNTH_MAP_FORM is $form, and carry_save or ripple is needed" }
}
if {$form ne "carry_save" && $adder_map eq ""} {
    error "synth.tcl: SYNTH_MAP_FORM is $form, and no SYNTH_ADDER_MAP is set"
}
if {$adder_map ne "" && $cells eq ""} {
    error "synth.tcl: SYNTH_ADDER_MAP is set, and SYNTH_CELL_LIBERTY must name the Scaddle Liberty"
}

# The area script is Yosys's own ABC script, and the speed script is
# the flow's, with the clock period as its delay target.
switch -- $script {
    area    { set abc_script "" }
    speed   {
        if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
            error "synth.tcl: FLOW_HOME is not set, and the speed script is the flow's"
        }
        set abc_script [file join $::env(FLOW_HOME) scripts abc_speed.script]
    }
    default { error "synth.tcl: SYNTH_SCRIPT is $script, and area or speed is needed" }
}
foreach path [concat $::env(SYNTH_SOURCES) $kit $cells $adder_map $abc_script] {
    if {![file isfile $path]} {
        error "synth.tcl: $path not found"
    }
}
set period_ps [expr {round([sdc::period $::env(SYNTH_SDC)] * 1000)}]

#----------------------------------------------------------------------
# Sources
#----------------------------------------------------------------------

read_liberty -lib $kit
if {$cells ne ""} {
    read_liberty -lib $cells
}
foreach path $::env(SYNTH_SOURCES) {
    read_verilog -sv $path
}
hierarchy -check -top $top

#----------------------------------------------------------------------
# Coarse synthesis
#----------------------------------------------------------------------

# The hierarchy stays until the cells are mapped, so that a kit-only
# module of a Scaddle function is mapped on its own, as a cell would be.
synth -top $top -run :fine

# Partial-product bits that are constant 0 must show as constants
# before the map, or they become full adders with a tied input.
if {$adder_map ne ""} {
    maccmap
    opt_expr -fine
    opt -fast
    techmap {*}$form_defines -map $adder_map
    opt -fast -purge
}

synth -top $top -run fine:
opt -purge

#----------------------------------------------------------------------
# Mapping onto the kit
#----------------------------------------------------------------------

# Scaddle cells reach the netlist only as instances or through the
# adder map, so ABC and the flip-flop mapping see the kit alone.
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use_args [concat {*}[lmap cell $dont_use {list -dont_use $cell}]]

dfflibmap -liberty $kit {*}$dont_use_args
opt
setundef -zero

if {$script eq "area"} {
    abc -liberty $kit {*}$dont_use_args
} else {
    set constraints [file rootname $::env(SYNTH_NETLIST)].constr
    set handle [open $constraints w]
    puts $handle "set_driving_cell sg13g2_buf_4"
    puts $handle "set_load 6.0"
    close $handle
    abc -script $abc_script -liberty $kit {*}$dont_use_args -constr $constraints -D $period_ps
}

flatten
splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X

#----------------------------------------------------------------------
# Checks and netlist
#----------------------------------------------------------------------

check -assert -mapped

set stat_args [list -liberty $kit]
if {$cells ne ""} {
    lappend stat_args -liberty $cells
}
tee -q -o $::env(SYNTH_STAT) stat {*}$stat_args

write_verilog -noattr -noexpr -nohex -nodec $::env(SYNTH_NETLIST)
