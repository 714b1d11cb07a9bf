#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# modulator_figures.tcl   figures of the whole-modulator run
# ---------------------------------------------------------------------------

namespace eval ::modulator_figures {
    variable toolFolder [file dirname [file normalize [info script]]]
}
source [file join $::modulator_figures::toolFolder bitstream_mean.tcl]
source [file join $::modulator_figures::toolFolder device_count.tcl]

proc ::modulator_figures::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# The bench's input is 5 uA, half of full scale, unless a run sets iin.
proc ::modulator_figures::target {} {
    if {![info exists ::env(SIGNOFF_IIN)] || $::env(SIGNOFF_IIN) eq ""} {
        return 0.5
    }
    set text [string trim $::env(SIGNOFF_IIN)]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u?)$} $text -> number unit]} {
        error "SIGNOFF_IIN \"$text\" is not a current such as 5u or 5e-6"
    }
    set amps [expr {$unit eq "u" ? $number * 1e-6 : $number}]
    set share [expr {$amps / 10e-6}]
    if {abs($share) > 1.0} {
        error "SIGNOFF_IIN \"$text\" is beyond the 10 uA full scale"
    }
    return $share
}

# A second rusage line means the log holds more than one transient.
proc ::modulator_figures::timepoints {path} {
    if {![file isfile $path]} {
        error "simulation log \"$path\" does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set found [regexp -all -line -inline {^\s*Accepted timepoints\s*=\s*(\S*)\s*$} $text]
    if {![llength $found]} {
        error "no \"Accepted timepoints\" line in \"$path\""
    }
    if {[llength $found] > 2} {
        error "[expr {[llength $found] / 2}] \"Accepted timepoints\" lines in \"$path\", one expected"
    }
    set value [lindex $found 1]
    if {![string is entier -strict $value] || $value < 1} {
        error "\"Accepted timepoints = $value\" in \"$path\" is not a positive count"
    }
    return [expr {$value}]
}

proc ::modulator_figures::figures {} {
    set folder [setting SIGNOFF_DIR]
    set vddd [setting SIGNOFF_VDDD]
    if {![file isdirectory $folder]} {
        error "run folder \"$folder\" does not exist"
    }

    set bitstream [file join $folder bitstream.txt]
    set record [::bitstream_mean::record $bitstream -vddd $vddd -target [target]]
    set start [::bitstream_mean::start_periods $bitstream $vddd]
    set devices [::device_count::count [file join $folder run.sp]]
    set steps [timepoints [file join $folder run.log]]

    return [list \
            [format "mean_error_pct = %.4f" [dict get $record error_pct]] \
            [format "transistor_mean = %.6f" [dict get $record mean]] \
            [format "first_measured_us = %.6f" [expr {[dict get $record first_time] * 1e6}]] \
            "start_periods = $start" \
            "mos_devices = $devices" \
            "timepoints = $steps"]
}

proc ::modulator_figures::main {arguments} {
    if {[llength $arguments]} {
        puts stderr "modulator_figures: takes no arguments; it reads SIGNOFF_DIR and SIGNOFF_VDDD"
        return 1
    }
    if {[catch {figures} lines]} {
        puts stderr "modulator_figures: $lines"
        return 1
    }
    puts [join $lines \n]
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::modulator_figures::main $::argv]
}
