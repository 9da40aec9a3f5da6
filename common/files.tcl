#======================================================================
# files.tcl    Text files and marked sections shared by the scripts
#======================================================================

namespace eval files {}

# Each script keeps its own error code, which the caller passes
proc files::read_text {path what {code FILES}} {
    if {![file isfile $path]} {
        error "$what $path not found" {} $code
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc files::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    fconfigure $handle -translation lf
    puts -nonewline $handle $text
    close $handle
}

# The document with the text between its two markers replaced
proc files::splice {path begin_marker end_marker table {code FILES}} {
    set text  [read_text $path "document" $code]
    set begin [string first $begin_marker $text]
    set end   [string first $end_marker $text]
    if {$begin < 0 || $end < $begin} {
        error "$path: no \"$begin_marker\" followed by \"$end_marker\"" {} $code
    }
    if {[string first $begin_marker $text [expr {$begin + 1}]] >= 0} {
        error "$path: marker \"$begin_marker\" given twice" {} $code
    }
    set head [string range $text 0 [expr {$begin + [string length $begin_marker] - 1}]]
    set tail [string range $text $end end]
    return "$head\n$table\n$tail"
}

# A table written on its own, or spliced into a copy of a document
# where one is given
proc files::write_table {out document begin_marker end_marker table {code FILES}} {
    if {$document ne ""} {
        set text [splice $document $begin_marker $end_marker $table $code]
    } else {
        set text "$table\n"
    }
    write_text $out $text
}
