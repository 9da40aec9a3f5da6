#======================================================================
# excerpt.test    Tests of the report excerpts spliced into the datasheet
#======================================================================

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root study excerpt.tcl]
set scratch [file join /tmp excerpt_test_[pid]]
file delete -force $scratch
file mkdir $scratch
source $script

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

set report "Generated.\n\n# Report\n\n## 1. Design\n\nText.\n\n## 2. Figures\n\nThe table.\n\n| a |\n|---|\n| 1 |\n\n## 3. Largest Gap\n\nOne line.\n"

#----------------------------------------------------------------------
# Sections
#----------------------------------------------------------------------

test section-1.1 {a section runs to the next second-level heading} -body {
    excerpt::section $report Figures report
} -result "The table.\n\n| a |\n|---|\n| 1 |"

test section-1.2 {the last section runs to the end} -body {
    excerpt::section $report "Largest Gap" report
} -result "One line."

test section-1.3 {a title that is not there fails} -body {
    error_of {excerpt::section $report Method report}
} -result {report has 0 sections titled "Method", not one}

test section-1.4 {a title given twice fails} -body {
    error_of {excerpt::section "$report\n## 4. Figures\n\nAgain.\n" Figures report}
} -result {report has 2 sections titled "Figures", not one}

test section-1.5 {an empty section fails} -body {
    error_of {excerpt::section "## 1. Figures\n\n## 2. Other\n\nText.\n" Figures report}
} -result {section "Figures" of report is empty}

test section-1.6 {a title matches whole, not in part} -body {
    error_of {excerpt::section $report Gap report}
} -result {report has 0 sections titled "Gap", not one}

#----------------------------------------------------------------------
# Command
#----------------------------------------------------------------------

test main-2.1 {the excerpt goes between the markers of its tag} -body {
    spill [file join $scratch report.md] $report
    spill [file join $scratch document.md] \
        "# Datasheet\n<!-- begin study/excerpt.tcl gap -->\nold\n<!-- end study/excerpt.tcl gap -->\nafter\n"
    set result [run_script $script -report [file join $scratch report.md] -section "Largest Gap" -tag gap \
        -document [file join $scratch document.md] -out [file join $scratch out.md]]
    list $result [slurp [file join $scratch out.md]]
} -result {{0 {}} {# Datasheet
<!-- begin study/excerpt.tcl gap -->
One line.
<!-- end study/excerpt.tcl gap -->
after
}}

test main-2.2 {a document without the tag's markers fails} -body {
    spill [file join $scratch report.md] $report
    spill [file join $scratch other.md] \
        "# Datasheet\n<!-- begin study/excerpt.tcl delay -->\n<!-- end study/excerpt.tcl delay -->\n"
    run_script $script -report [file join $scratch report.md] -section "Largest Gap" -tag gap \
        -document [file join $scratch other.md] -out [file join $scratch out2.md]
} -match glob -result {1 {excerpt: *no "<!-- begin study/excerpt.tcl gap -->" followed by *}}

test main-2.3 {a missing report fails} -body {
    run_script $script -report [file join $scratch absent.md] -section Figures -tag gap \
        -document [file join $scratch other.md] -out [file join $scratch out3.md]
} -match glob -result {1 {excerpt: report * not found}}

test main-2.4 {an option left out is a usage error} -body {
    run_script $script -report [file join $scratch report.md] -section Figures
} -match glob -result {2 {excerpt: usage: *}}

file delete -force $scratch
cleanupTests
