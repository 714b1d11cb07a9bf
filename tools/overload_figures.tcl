#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# overload_figures.tcl   recovery figures of the overload run
# ---------------------------------------------------------------------------

namespace eval ::overload_figures {
    variable toolFolder [file dirname [file normalize [info script]]]
    variable window 64
    variable tolerance 0.02
    variable usage "overload_figures.tcl WAVEFORM -vddd V -step SECONDS -target MEAN"
}
source [file join $::overload_figures::toolFolder bitstream_mean.tcl]

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Periods are counted from the step: decision k is the k-th CKS edge after it.
# The decision held at the step is the one of the last edge before it. The
# running mean at decision k is the mean of the 64 decisions that end with it,
# those before the step included, as a 64-tap boxcar on the bitstream would
# give it; recovery is the first k at which it lies within 2% of full scale of
# the new input. A loop that followed the step at once would reach it at about
# k = 62, so the figure holds the boxcar's own length.
proc ::overload_figures::recovery {bits times step target} {
    variable window
    variable tolerance

    set after [lsearch -exact -real -sorted -bisect $times $step]
    if {$after < 0} {
        error "no CKS edge before the step at [format %.6g $step] s"
    }
    if {$after + 1 < $window} {
        error "[expr {$after + 1}] decisions before the step, at least $window needed"
    }
    set held [lindex $bits $after]
    set count [expr {[llength $bits] - $after - 1}]
    if {$count < $window} {
        error "$count decisions after the step, at least $window needed"
    }
    ::bitstream_mean::check_spacing [lrange $times $after end]

    set first ""
    for {set k 1} {$k <= $count} {incr k} {
        if {[lindex $bits [expr {$after + $k}]] != $held} {
            set first $k
            break
        }
    }
    if {$first eq ""} {
        error "the decision never changes in the $count periods after the step"
    }

    set sum 0
    foreach bit [lrange $bits [expr {$after - $window + 1}] $after] {
        incr sum [expr {2 * $bit - 1}]
    }
    set back ""
    for {set k 1} {$k <= $count} {incr k} {
        set entering [lindex $bits [expr {$after + $k}]]
        set leaving [lindex $bits [expr {$after + $k - $window}]]
        incr sum [expr {2 * $entering - 2 * $leaving}]
        if {abs(double($sum) / $window - $target) <= $tolerance + 1e-12} {
            set back $k
            break
        }
    }
    if {$back eq ""} {
        error "the running mean of $window decisions never comes within\
                [expr {100 * $tolerance}]% of full scale of $target in the $count\
                periods after the step"
    }
    return [dict create held $held first_change $first recovery $back decisions $count]
}

proc ::overload_figures::figures {arguments} {
    variable usage
    set file ""
    set options {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {$name in {-vddd -step -target}} {
            if {![llength $arguments]} {
                error "option $name needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $name [::bitstream_mean::number $name $value]
        } elseif {[string match -* $name]} {
            error "unknown option \"$name\"; usage: $usage"
        } elseif {$file eq ""} {
            set file $name
        } else {
            error "more than one waveform file given"
        }
    }
    foreach name {-vddd -step -target} {
        if {![dict exists $options $name]} {
            error "$name is required; usage: $usage"
        }
    }
    if {$file eq ""} {
        error "no waveform file given; usage: $usage"
    }
    set vddd [dict get $options -vddd]
    if {$vddd <= 0.0} {
        error "-vddd must be more than 0 V"
    }
    if {abs([dict get $options -target]) > 1.0} {
        error "-target must lie within -1 and 1"
    }

    lassign [::bitstream_mean::sample_bits [::bitstream_mean::read_waveform $file] \
            $vddd [expr {$vddd / 2.0}]] bits times
    set result [recovery $bits $times [dict get $options -step] [dict get $options -target]]
    return [list \
            "held_decision = [dict get $result held]" \
            "first_change_periods = [dict get $result first_change]" \
            "recovery_periods = [dict get $result recovery]" \
            "decisions_after_step = [dict get $result decisions]"]
}

proc ::overload_figures::main {arguments} {
    if {[catch {figures $arguments} lines]} {
        puts stderr "overload_figures: $lines"
        return 1
    }
    puts [join $lines \n]
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::overload_figures::main $::argv]
}
