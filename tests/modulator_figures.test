# ---------------------------------------------------------------------------
# modulator_figures.test   tests of the modulator bench figures
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set tool [file join [file dirname [file dirname [file normalize [info script]]]] \
        tools modulator_figures.tcl]

# Exit status, standard output and standard error of the tool
proc run_tool {args} {
    set outputFile [makeFile {} modulator_figures.stdout]
    set errorFile [makeFile {} modulator_figures.stderr]
    set code 0
    if {[catch {exec [info nameofexecutable] $::tool {*}$args > $outputFile 2> $errorFile} \
            problem options]} {
        set details [dict get $options -errorcode]
        set code [expr {[lindex $details 0] eq "CHILDSTATUS" ? [lindex $details 2] : $problem}]
    }
    set result [list $code]
    foreach path [list $outputFile $errorFile] {
        set channel [open $path]
        lappend result [string trimright [read $channel]]
        close $channel
    }
    removeFile modulator_figures.stdout
    removeFile modulator_figures.stderr
    return $result
}

# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

# 448 periods, five of every eight high: mean(2 BS - 1) = 0.25, so 25% off.
proc write_bitstream {folder} {
    set period 78.125e-9
    set rows [list " time            v(bs)           v(cks)         "]
    set level 0.0
    for {set index 0} {$index < 448} {incr index} {
        set start [expr {$index * $period}]
        set next [expr {[lindex {1 0 1 1 0 1 0 1} [expr {$index % 8}]] * 1.2}]
        foreach {offset bs cks} [list 0 $level 0 9.7e-9 $level 0 9.9e-9 $next 0 \
                39.0e-9 $next 0 39.2e-9 $next 1.2 77.9e-9 $next 1.2] {
            lappend rows [format " %.8e  %.8e  %.8e " [expr {$start + $offset}] $bs $cks]
        }
        set level $next
    }
    makeFile [join $rows \n] bitstream.txt $folder
}

proc write_deck {folder} {
    makeFile {* run at tt, 3.3 V, 27 C
.include cells.spice
x1 in inb out vddd 0 level_down
.end
} run.sp $folder
    makeFile {.subckt level_down in inb out vddd vss
xm1 outb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm2 out inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm3 outb out vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
} cells.spice $folder
}

proc write_log {folder {repeat 1}} {
    set lines {{Circuit: * run at tt, 3.3 v, 27 c} {No. of Data Rows : 3584}}
    for {set i 0} {$i < $repeat} {incr i} {
        lappend lines {Transient timepoints = 3590} {Accepted timepoints = 3584} \
                {Rejected timepoints = 6}
    }
    makeFile [join $lines \n] run.log $folder
}

proc run_folder {name} {
    set folder [makeDirectory $name]
    write_bitstream $folder
    write_deck $folder
    write_log $folder
    return $folder
}

# The deck names no kit file, so a made-up kit folder is enough.
set kit [makeDirectory kit]

proc with_environment {settings script} {
    set settings [dict merge [list PDK_ROOT $::kit] $settings]
    set saved {}
    foreach name {SIGNOFF_DIR SIGNOFF_VDDD SIGNOFF_IIN PDK_ROOT} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        unset -nocomplain ::env($name)
    }
    foreach {name value} $settings {
        set ::env($name) $value
    }
    try {
        uplevel 1 $script
    } finally {
        foreach name {SIGNOFF_DIR SIGNOFF_VDDD SIGNOFF_IIN PDK_ROOT} {
            unset -nocomplain ::env($name)
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

test modulator_figures-1.1 {a complete run folder gives the six figures} -setup {
    set folder [run_folder complete]
} -body {
    with_environment [list SIGNOFF_DIR $folder SIGNOFF_VDDD 1.2] {run_tool}
} -cleanup {
    removeDirectory complete
} -result {0 {mean_error_pct = 25.0000
transistor_mean = 0.250000
first_measured_us = 5.039100
start_periods = 1
mos_devices = 3
timepoints = 3584} {}}

# mean(2 BS - 1) is 0.25 in the synthetic run
test modulator_figures-1.2 {the input set by iin moves the target} -setup {
    set folder [run_folder input]
} -body {
    lmap current {2.5u -2.5u 2.5e-6 8u} {
        with_environment [list SIGNOFF_DIR $folder SIGNOFF_VDDD 1.2 SIGNOFF_IIN $current] {
            lindex [lindex [run_tool] 1] 2
        }
    }
} -cleanup {
    removeDirectory input
} -result {0.0000 50.0000 0.0000 55.0000}

test modulator_figures-1.3 {a bad iin fails} -setup {
    set folder [run_folder badinput]
} -body {
    lmap current {8uA 11u -20u five} {
        with_environment [list SIGNOFF_DIR $folder SIGNOFF_VDDD 1.2 SIGNOFF_IIN $current] {
            lindex [run_tool] 0
        }
    }
} -cleanup {
    removeDirectory badinput
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test modulator_figures-2.1 {a missing bitstream fails and prints no figure} -setup {
    set folder [run_folder nobits]
    removeFile bitstream.txt $folder
} -body {
    with_environment [list SIGNOFF_DIR $folder SIGNOFF_VDDD 1.2] {run_tool}
} -cleanup {
    removeDirectory nobits
} -match glob -result {1 {} {modulator_figures: waveform file "*bitstream.txt" does not exist}}

test modulator_figures-2.2 {a missing deck fails} -setup {
    set folder [run_folder nodeck]
    removeFile run.sp $folder
} -body {
    with_environment [list SIGNOFF_DIR $folder SIGNOFF_VDDD 1.2] {run_tool}
} -cleanup {
    removeDirectory nodeck
} -match glob -result {1 {} {modulator_figures: deck "*run.sp" does not exist}}

test modulator_figures-2.3 {a missing log fails} -setup {
    set folder [run_folder nolog]
    removeFile run.log $folder
} -body {
    with_environment [list SIGNOFF_DIR $folder SIGNOFF_VDDD 1.2] {run_tool}
} -cleanup {
    removeDirectory nolog
} -match glob -result {1 {} {modulator_figures: simulation log "*run.log" does not exist}}

test modulator_figures-2.4 {a log without timepoints fails} -setup {
    set folder [run_folder notime]
    makeFile "Circuit: * run at tt\nNo. of Data Rows : 3584" run.log $folder
} -body {
    with_environment [list SIGNOFF_DIR $folder SIGNOFF_VDDD 1.2] {run_tool}
} -cleanup {
    removeDirectory notime
} -match glob -result {1 {} {modulator_figures: no "Accepted timepoints" line in "*run.log"}}

test modulator_figures-2.5 {a repeated timepoints line fails} -setup {
    set folder [run_folder twice]
    write_log $folder 2
} -body {
    with_environment [list SIGNOFF_DIR $folder SIGNOFF_VDDD 1.2] {run_tool}
} -cleanup {
    removeDirectory twice
} -match glob -result {1 {} {modulator_figures: 2 "Accepted timepoints" lines in "*run.log", one expected}}

test modulator_figures-2.6 {a garbled timepoints line fails} -setup {
    set folder [run_folder garbled]
    makeFile "Accepted timepoints = many" run.log $folder
} -body {
    with_environment [list SIGNOFF_DIR $folder SIGNOFF_VDDD 1.2] {run_tool}
} -cleanup {
    removeDirectory garbled
} -match glob -result {1 {} {modulator_figures: "Accepted timepoints = many" in "*run.log" is not a positive count}}

test modulator_figures-2.7 {a deck with an undefined cell fails} -setup {
    set folder [run_folder nocell]
    makeFile {} cells.spice $folder
} -body {
    with_environment [list SIGNOFF_DIR $folder SIGNOFF_VDDD 1.2] {run_tool}
} -cleanup {
    removeDirectory nocell
} -match glob -result {1 {} {modulator_figures: *run.sp:3: subcircuit level_down is neither defined nor a kit device}}

test modulator_figures-2.8 {missing settings fail} -setup {
    set folder [run_folder settings]
} -body {
    list [with_environment [list SIGNOFF_DIR $folder] {run_tool}] \
            [with_environment [list SIGNOFF_VDDD 1.2] {run_tool}] \
            [with_environment [list SIGNOFF_DIR $folder SIGNOFF_VDDD high] {run_tool}] \
            [with_environment [list SIGNOFF_DIR [file join $folder absent] SIGNOFF_VDDD 1.2] \
                {lindex [run_tool] 0}]
} -cleanup {
    removeDirectory settings
} -result {{1 {} {modulator_figures: SIGNOFF_VDDD is not set}}\
        {1 {} {modulator_figures: SIGNOFF_DIR is not set}}\
        {1 {} {modulator_figures: -vddd must be a finite number, got "high"}} 1}

test modulator_figures-2.9 {arguments are refused} -body {
    lindex [run_tool extra] 0
} -result 1

removeDirectory kit
cleanupTests
