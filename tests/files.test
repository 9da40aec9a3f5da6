#======================================================================
# files.test    Tests of the shared text file helpers
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join /tmp files_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root common files.tcl]

set begin "<!-- begin x -->"
set end   "<!-- end x -->"

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lindex [dict get $options -errorcode] 0] $message]
    }
    return "no failure"
}

#----------------------------------------------------------------------
# Reading and writing
#----------------------------------------------------------------------

test read-1.1 {a missing file fails with the caller's code and words} -body {
    failure {files::read_text [file join $scratch absent.txt] "track script" PINACCESS}
} -match glob -result {PINACCESS {track script */absent.txt not found}}

test read-1.2 {a written file reads back, in a folder made for it} -body {
    files::write_text [file join $scratch new deep out.txt] "one\ntwo\n"
    files::read_text [file join $scratch new deep out.txt] "text"
} -result "one\ntwo\n"

#----------------------------------------------------------------------
# Marked sections
#----------------------------------------------------------------------

test splice-2.1 {the text between the markers is replaced and the rest kept} -body {
    spill [file join $scratch doc.md] "head\n$begin\nold\n$end\ntail\n"
    files::splice [file join $scratch doc.md] $begin $end "new"
} -result "head\n$begin\nnew\n$end\ntail\n"

test splice-2.2 {an end marker before the begin marker fails} -body {
    spill [file join $scratch reversed.md] "$end\n$begin\n"
    failure {files::splice [file join $scratch reversed.md] $begin $end "new" DATASHEET}
} -match glob -result {DATASHEET {*reversed.md: no "<!-- begin x -->" followed by "<!-- end x -->"}}

test splice-2.3 {a begin marker given twice fails} -body {
    spill [file join $scratch twice.md] "$begin\n$end\n$begin\n"
    failure {files::splice [file join $scratch twice.md] $begin $end "new"}
} -match glob -result {FILES {*twice.md: marker "<!-- begin x -->" given twice}}

test splice-2.4 {a missing document fails} -body {
    failure {files::splice [file join $scratch absent.md] $begin $end "new"}
} -match glob -result {FILES {document */absent.md not found}}

test table-3.1 {a table without a document is written on its own with a final newline} -body {
    files::write_table [file join $scratch table.md] "" $begin $end "| a |"
    slurp [file join $scratch table.md]
} -result "| a |\n"

test table-3.2 {a table with a document is spliced into a copy, and the document is kept} -body {
    set document [file join $scratch document.md]
    spill $document "head\n$begin\nold\n$end\ntail\n"
    files::write_table [file join $scratch spliced.md] $document $begin $end "| a |" COMPARE
    list [slurp [file join $scratch spliced.md]] [slurp $document]
} -result [list "head\n$begin\n| a |\n$end\ntail\n" "head\n$begin\nold\n$end\ntail\n"]

test table-3.3 {a document without the markers fails with the caller's code and writes nothing} -body {
    set document [file join $scratch unmarked.md]
    spill $document "head\n"
    list [failure {files::write_table [file join $scratch none.md] $document $begin $end "| a |" REPORT}] \
        [file exists [file join $scratch none.md]]
} -match glob -result {{REPORT {*unmarked.md: no "<!-- begin x -->" followed by "<!-- end x -->"}} 0}

file delete -force $scratch
cleanupTests
