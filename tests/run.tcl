#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl   unit tests of the Tcl tools
# ---------------------------------------------------------------------------

package require tcltest 2.5

set testFolder [file dirname [file normalize [info script]]]

# Scratch folder
set base /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set base $::env(TMPDIR)
}
set scratch [file join $base abi_rzsigmadelta_tests_[pid]]
file mkdir $scratch

tcltest::configure -testdir $testFolder -tmpdir $scratch -file *.test {*}$argv
set expected [lsort [lmap path [tcltest::GetMatchingFiles] {file tail $path}]]
if {![llength $expected]} {
    puts stderr "run.tcl: no test files to run in $testFolder"
    file delete -force $scratch
    exit 1
}

# A test file that stops before cleanupTests reports nothing and would pass
# unseen, so every file's report is recorded as runAllTests adds it up.
set reported {}
proc note_report {name index operation} {
    if {$index eq "Total" && [uplevel 1 {info exists testFile}]} {
        lappend ::reported [uplevel 1 {set testFile}]
    }
}
trace add variable ::tcltest::numTests write note_report

# runAllTests gives failures and test files that errored in its result,
# never in the exit status.
set failed [tcltest::runAllTests]
file delete -force $scratch

set silent {}
foreach name $expected {
    if {$name ni $reported} {
        lappend silent $name
    }
}
if {[llength $silent]} {
    puts stderr "run.tcl: no test report from [join $silent {, }]"
    set failed 1
}
exit [expr {$failed ? 1 : 0}]
