#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# decimator_bench.tcl   runs the decimator bench in Icarus
# ---------------------------------------------------------------------------

namespace eval ::decimator_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ---------------------------------------------------------------------------
# Case files
# ---------------------------------------------------------------------------

# Bits of one case file as a string of 0 and 1. A line that starts with '#'
# is a comment, whitespace is ignored, and anything else is an error.
proc ::decimator_bench::read_case {path} {
    if {![file isfile $path]} {
        error "$path: no such case file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set bits {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        set line [string map {" " "" \t "" \r ""} $line]
        if {![regexp {^[01]*$} $line]} {
            regexp {[^01]} $line bad
            error "$path line $number: unexpected character '$bad'"
        }
        append bits $line
    }
    if {$bits eq ""} {
        error "$path: holds no bits"
    }
    return $bits
}

# Every *.bits file of a folder, sorted by name
proc ::decimator_bench::case_files {folder} {
    if {![file isdirectory $folder]} {
        error "$folder: no case folder"
    }
    set paths [lsort [glob -nocomplain -directory $folder -types f *.bits]]
    if {![llength $paths]} {
        error "$folder: no *.bits case files"
    }
    return $paths
}

# Stimulus for the bench: 'C' before each case, 64 bits a line
proc ::decimator_bench::write_stimulus {paths stimulus} {
    set channel [open $stimulus w]
    foreach path $paths {
        puts $channel C
        set bits [read_case $path]
        for {set index 0} {$index < [string length $bits]} {incr index 64} {
            puts $channel [string range $bits $index [expr {$index + 63}]]
        }
    }
    close $channel
}

# ---------------------------------------------------------------------------
# Bench run
# ---------------------------------------------------------------------------

proc ::decimator_bench::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not installed"
    }
    return [lindex $path 0]
}

# Runs a program with its output in a log; a non-zero exit is an error
proc ::decimator_bench::run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1}]} {
        error "[file tail [lindex $args 0]] failed; see $log"
    }
}

proc ::decimator_bench::summary {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set pattern {decimator_tb summary: failures = (\d+) checked_words = (\d+) unknown_outputs = (\d+)}
    if {![regexp -line $pattern $text -> failures checked unknown]} {
        error "no summary line in $log"
    }
    return [list $failures $checked $unknown]
}

proc ::decimator_bench::main {} {
    variable root

    set runFolder [file join $root build decimator]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set runFolder $::env(SIGNOFF_DIR)
    }
    file mkdir $runFolder

    set paths [case_files [file join $root tests cases]]
    set stimulus [file join $runFolder stimulus.txt]
    write_stimulus $paths $stimulus

    set iverilog [tool iverilog]
    set vvp [tool vvp]
    set image [file join $runFolder decimator_tb.vvp]
    file delete $image
    run_logged [file join $runFolder compile.log] $iverilog -g2012 -o $image \
            [file join $root tb decimator_tb.sv] [file join $root rtl sinc3_decimator.sv]
    set log [file join $runFolder bench.log]
    run_logged $log $vvp -n $image +stimulus=$stimulus

    lassign [summary $log] failures checked unknown
    puts "failures = $failures"
    puts "checked_words = $checked"
    puts "unknown_outputs = $unknown"
    if {$failures || $unknown} {
        puts stderr "decimator_bench: mismatches are listed in $log"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv]} {
        puts stderr "usage: tclsh tb/decimator_bench.tcl"
        exit 2
    }
    if {[catch {::decimator_bench::main} problem]} {
        puts stderr "decimator_bench: $problem"
        exit 1
    }
}
