#======================================================================
# liberty_read.tcl    Reader of Liberty library text
#======================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] common files.tcl]

namespace eval liberty_read {
    # Every character outside white space falls into one token, so a
    # gap between two matches is white space alone. The string and
    # comment forms also match when unterminated, to be reported.
    variable token_pattern [join {
        {"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*"?}
        {/\*(?:[^*]|\*+[^*/])*\**/?}
        {\\[ \t\r]*\n?}
        {[{}();:,]}
        {[^\s"{}();:,\\/]+}
        {\S}
    } |]

    variable string_pattern {^"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*"$}
}

proc liberty_read::fail {message} {
    error $message {} LIBERTY
}

# A message with the file, when known, and the line
proc liberty_read::located {source line message} {
    if {$source eq {}} {
        fail "line $line: $message"
    }
    fail "$source:$line: $message"
}

#----------------------------------------------------------------------
# Tokens
#----------------------------------------------------------------------

# Three lists of equal length: kind (w for a word, s for a string, or
# the punctuation character), text with strings unquoted, and line
proc liberty_read::tokens {text source} {
    variable token_pattern
    variable string_pattern
    set newlines [lmap range [regexp -all -indices -inline \n $text] {lindex $range 0}]
    lappend newlines [string length $text]
    set next [lindex $newlines 0]
    set line 1

    set kinds  {}
    set values {}
    set lines  {}
    foreach range [regexp -all -indices -inline $token_pattern $text] {
        lassign $range first last
        while {$next < $first} {
            set next [lindex $newlines $line]
            incr line
        }
        set token [string range $text $first $last]
        set head [string index $token 0]
        if {[string first $head "\{\}();:,"] >= 0} {
            lappend kinds $token
            lappend values $token
        } elseif {$head eq "\""} {
            if {[string first \\ $token] < 0} {
                if {[string length $token] < 2 || [string index $token end] ne "\""} {
                    located $source $line "unterminated string"
                }
                set token [string range $token 1 end-1]
            } else {
                if {![regexp $string_pattern $token]} {
                    located $source $line "unterminated string"
                }
                regsub -all {\\[ \t\r]*\n} [string range $token 1 end-1] {} token
                set token [string map {{\"} {"}} $token]
            }
            lappend kinds s
            lappend values $token
        } elseif {$head eq "/"} {
            if {$token eq "/"} {
                located $source $line "unexpected character \"/\""
            }
            if {[string length $token] < 4 || ![string match {/\**\*/} $token]} {
                located $source $line "unterminated comment"
            }
            continue
        } elseif {$head eq "\\"} {
            if {[string index $token end] ne "\n"} {
                located $source $line "backslash not at the end of its line"
            }
            continue
        } else {
            lappend kinds w
            lappend values $token
        }
        lappend lines $line
    }
    list $kinds $values $lines
}

proc liberty_read::describe {kind value} {
    switch -- $kind {
        w       { return "\"$value\"" }
        s       { return "string \"$value\"" }
        end     { return "the end of the file" }
        default { return "\"$kind\"" }
    }
}

#----------------------------------------------------------------------
# Groups
#----------------------------------------------------------------------

proc liberty_read::parse_file {path} {
    parse_text [files::read_text $path "Liberty file" LIBERTY] $path
}

# Returns the one top-level group. Each group is a dict of type, args,
# attributes as a flat name/value list in file order, groups, and the
# line of its opening.
proc liberty_read::parse_text {text {source {}}} {
    lassign [tokens $text $source] kinds values lines
    set count [llength $kinds]
    lappend kinds end
    lappend values {}
    lappend lines [expr {$count ? [lindex $lines end] : 1}]

    set stack     {}
    set group     [dict create type {} args {} attributes {} groups {} line 1]
    set rows      {}
    set templates [dict create]
    set i 0
    while {$i < $count} {
        set kind [lindex $kinds $i]
        set line [lindex $lines $i]

        # Closing brace
        if {$kind eq "\}"} {
            if {![llength $stack]} {
                located $source $line "\} with no group open"
            }
            set table [check_table $group $rows $templates $source]
            if {[string match *_template [dict get $group type]] && $table ne {}} {
                dict set templates [lindex [dict get $group args] 0] $table
            }
            set child $group
            lassign [lindex $stack end] group rows
            set stack [lreplace $stack[set stack {}] end end]
            dict lappend group groups $child
            incr i
            if {![llength $stack] && $i < $count} {
                located $source [lindex $lines $i] "text after the end of [where $child], which a \} too many may have closed early"
            }
            continue
        }

        if {$kind ne "w"} {
            located $source $line "expected a name, found [describe $kind [lindex $values $i]]"
        }
        set name [lindex $values $i]
        incr i
        set kind [lindex $kinds $i]
        if {![llength $stack] && $kind ne "("} {
            located $source $line "attribute $name outside any group"
        }

        # Simple attribute
        if {$kind eq ":"} {
            incr i
            set kind [lindex $kinds $i]
            if {$kind ni {w s}} {
                located $source [lindex $lines $i] "attribute $name has no value before [describe $kind [lindex $values $i]]"
            }
            set value [lindex $values $i]
            set value_line [lindex $lines $i]
            incr i
            if {[lindex $kinds $i] ne ";"} {
                located $source $value_line "missing ; after attribute $name"
            }
            incr i
            dict lappend group attributes $name $value
            continue
        }

        if {$kind ne "("} {
            located $source [lindex $lines $i] "expected : or ( after $name, found [describe $kind [lindex $values $i]]"
        }

        # Arguments
        incr i
        set arguments {}
        set argument_lines {}
        if {[lindex $kinds $i] eq ")"} {
            incr i
        } else {
            while 1 {
                set kind [lindex $kinds $i]
                if {$kind ni {w s}} {
                    located $source [lindex $lines $i] "expected a value in $name (...), found [describe $kind [lindex $values $i]]"
                }
                lappend arguments [lindex $values $i]
                lappend argument_lines [lindex $lines $i]
                incr i
                set kind [lindex $kinds $i]
                incr i
                if {$kind eq ")"} break
                if {$kind ne ","} {
                    located $source [lindex $lines [expr {$i - 1}]] "expected , or ) in $name (...), found [describe $kind [lindex $values [expr {$i - 1}]]]"
                }
            }
        }
        set close_line [lindex $lines [expr {$i - 1}]]
        set kind [lindex $kinds $i]
        incr i

        # Complex attribute
        if {$kind eq ";"} {
            if {![llength $stack]} {
                located $source $line "attribute $name outside any group"
            }
            dict lappend group attributes $name $arguments
            if {$name eq "values"} {
                set rows $argument_lines
            }
            continue
        }

        # Group
        if {$kind ne "\{"} {
            located $source $close_line "missing ; after $name ([join $arguments {, }])"
        }

        # A group inside one of its own type means a brace is missing.
        set outers [lmap open $stack {lindex $open 0}]
        lappend outers $group
        foreach outer $outers {
            if {[dict get $outer type] eq $name} {
                located $source $line "$name ([join $arguments {, }]) opens inside [where $outer], a \} is missing"
            }
        }
        lappend stack [list $group $rows]
        set group [dict create type $name args $arguments attributes {} groups {} line $line]
        set rows {}
    }

    # End of the text
    if {[llength $stack]} {
        located $source [dict get $group line] "text ends inside [name $group], a \} is missing"
    }
    if {![llength [dict get $group groups]]} {
        located $source [lindex $lines end] "no group in the text"
    }
    lindex [dict get $group groups] 0
}

#----------------------------------------------------------------------
# Tables
#----------------------------------------------------------------------

# Index points of a template, or the table of a group holding values.
# Rows holds the line of each values row, for the messages.
proc liberty_read::check_table {group rows templates source} {
    set has_values [has_attribute $group values]
    if {!$has_values && ![string match *_template [dict get $group type]]} {
        return {}
    }
    if {[catch {shape $group $templates} result]} {
        set line [dict get $group line]
        if {[regexp {^row (\d+) } $result - row] && $row < [llength $rows]} {
            set line [lindex $rows $row]
        } elseif {$has_values && [llength $rows]} {
            set line [lindex $rows end]
        }
        located $source $line "[name $group]: $result"
    }
    return $result
}

proc liberty_read::numbers {text what} {
    set numbers {}
    foreach entry [split $text ,] {
        set entry [string trim $entry]
        if {![regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $entry]} {
            if {$entry eq {}} {
                return -code error "$what has an empty entry"
            }
            return -code error "$what entry \"$entry\" is not a number"
        }
        lappend numbers $entry
    }
    return $numbers
}

# Indices and values of a group, with the indices of its template when
# the group gives none. A message without location on a mismatch.
proc liberty_read::shape {group templates} {
    set table [dict create index_1 {} index_2 {} values {}]
    set template [lindex [dict get $group args] 0]
    set own [expr {[has_attribute $group index_1] || [has_attribute $group index_2]}]
    if {$own || [string match *_template [dict get $group type]]} {
        foreach name {index_1 index_2} {
            if {[has_attribute $group $name]} {
                dict set table $name [numbers [join [attribute $group $name] ,] $name]
            }
        }
    } elseif {[dict exists $templates $template]} {
        set table [dict merge $table [dict get $templates $template]]
    } elseif {$template ne "scalar"} {
        return -code error "template $template is not defined before this table"
    }
    if {[has_attribute $group index_3]} {
        return -code error "index_3 is outside the tables this reader takes"
    }
    set points_1 [llength [dict get $table index_1]]
    set points_2 [llength [dict get $table index_2]]
    if {$points_2 && !$points_1} {
        return -code error "index_2 given without index_1"
    }
    if {![has_attribute $group values]} {
        return [dict remove $table values]
    }

    set rows [attribute $group values]
    if {$points_2} {
        set want_rows $points_1
        set want_columns $points_2
        set across "index_2 has $points_2 points"
    } elseif {$points_1} {
        set want_rows 1
        set want_columns $points_1
        set across "index_1 has $points_1 points"
    } else {
        set want_rows 1
        set want_columns 1
        set across "a scalar table has 1"
    }
    set values {}
    set row 0
    foreach text $rows {
        set numbers [numbers $text "row $row of values"]
        if {[llength $numbers] != $want_columns} {
            return -code error "row $row of values has [llength $numbers] numbers, $across"
        }
        lappend values $numbers
        incr row
    }
    if {[llength $rows] != $want_rows} {
        if {$points_2} {
            return -code error "values has [llength $rows] rows, index_1 has $points_1 points"
        }
        return -code error "values has [llength $rows] rows, a table without index_2 has 1"
    }
    dict set table values $values
}

# Index points and values of a table group such as cell_rise. A table
# without index_2 has one row. The library supplies templates for a
# group that gives no indices of its own.
proc liberty_read::table {group {library {}}} {
    set templates [dict create]
    if {$library ne {}} {
        foreach child [dict get $library groups] {
            if {[string match *_template [dict get $child type]]} {
                dict set templates [lindex [dict get $child args] 0] [shape $child {}]
            }
        }
    }
    if {![has_attribute $group values]} {
        fail "[where $group] has no values"
    }
    if {[catch {shape $group $templates} result]} {
        fail "[where $group]: $result"
    }
    return $result
}

#----------------------------------------------------------------------
# Look-ups
#----------------------------------------------------------------------

proc liberty_read::name {group} {
    format "%s (%s)" [dict get $group type] [join [dict get $group args] {, }]
}

proc liberty_read::where {group} {
    format "%s of line %s" [name $group] [dict get $group line]
}

proc liberty_read::children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc liberty_read::has_attribute {group name} {
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            return 1
        }
    }
    return 0
}

# The first value of an attribute
proc liberty_read::attribute {group name args} {
    if {[llength $args] > 1} {
        fail "usage: liberty_read::attribute GROUP NAME ?DEFAULT?"
    }
    foreach {key value} [dict get $group attributes] {
        if {$key eq $name} {
            return $value
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    fail "[where $group] has no attribute $name"
}

proc liberty_read::cell {library name} {
    foreach cell [children $library cell] {
        if {[dict get $cell args] eq [list $name]} {
            return $cell
        }
    }
    fail "library [join [dict get $library args] {, }] has no cell $name"
}
