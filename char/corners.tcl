#======================================================================
# corners.tcl    Process, supply and temperature of each corner
#======================================================================

namespace eval corners {
    # Sections of the kit's cornerMOSlv.lib
    variable table {
        typ_1p20V_27C   {section mos_tt  vdd 1.20  temp 27}
        slow_1p08V_125C {section mos_ss  vdd 1.08  temp 125}
        fast_1p32V_m40C {section mos_ff  vdd 1.32  temp -40}
        slow_1p08V_m40C {section mos_ss  vdd 1.08  temp -40}
        fast_1p32V_125C {section mos_ff  vdd 1.32  temp 125}
        sf_1p20V_27C    {section mos_sf  vdd 1.20  temp 27}
        fs_1p20V_27C    {section mos_fs  vdd 1.20  temp 27}
        slow_1p08V_150C {section mos_ss  vdd 1.08  temp 150}
    }
}

proc corners::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "unknown corner $name (known: [join [dict keys $table] {, }])" {} CHARACTERISE
    }
    dict get $table $name
}
