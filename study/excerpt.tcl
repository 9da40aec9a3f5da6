#======================================================================
# excerpt.tcl    One section of a study report spliced into a document
#======================================================================

namespace eval excerpt {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $excerpt::root common files.tcl]
source [file join $excerpt::root common options.tcl]

proc excerpt::fail {message} {
    error $message {} STUDY
}

# The body of the second-level section with this title, without its
# heading, up to the next second-level heading
proc excerpt::section {text title source} {
    set found {}
    set lines [split $text \n]
    foreach line $lines index [lsearch -all $lines *] {
        if {[regexp {^## (?:\d+\. )?(.*)$} $line - heading] && $heading eq $title} {
            lappend found $index
        }
    }
    if {[llength $found] != 1} {
        fail "$source has [llength $found] sections titled \"$title\", not one"
    }
    set body {}
    foreach line [lrange $lines [expr {[lindex $found 0] + 1}] end] {
        if {[string match "## *" $line]} {
            break
        }
        lappend body $line
    }
    set body [string trim [join $body \n]]
    if {$body eq ""} {
        fail "section \"$title\" of $source is empty"
    }
    return $body
}

proc excerpt::main {arguments} {
    set usage "usage: excerpt.tcl -report REPORT -section TITLE -tag TAG -document DOCUMENT -out OUT"
    set options [options::parse $arguments {-report -section -tag -document -out} \
        {-report -section -tag -document -out} $usage]
    set report [dict get $options -report]
    set tag    [dict get $options -tag]
    set body   [section [files::read_text $report "report" STUDY] [dict get $options -section] $report]
    files::write_table [dict get $options -out] [dict get $options -document] \
        "<!-- begin study/excerpt.tcl $tag -->" "<!-- end study/excerpt.tcl $tag -->" $body STUDY
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {excerpt::main $argv} message options]} {
        puts stderr "excerpt: $message"
        exit [expr {[lindex [dict get $options -errorcode] 0] eq "USAGE" ? 2 : 1}]
    }
}
