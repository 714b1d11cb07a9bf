#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# bitstream_mean.tcl   bitstream mean error of the modulator run
# ---------------------------------------------------------------------------

namespace eval ::bitstream_mean {
    variable usage "bitstream_mean.tcl FILE -vddd V ?-threshold V? ?-settle N?\
            ?-count N? ?-target M?"

    # BS must be this fraction of VDDD clear of the threshold at every edge
    variable margin 0.25
}

# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

proc ::bitstream_mean::number {name value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || abs($number) > 1e300} {
        error "$name must be a finite number, got \"$value\""
    }
    return $number
}

proc ::bitstream_mean::whole {name value minimum} {
    if {![string is entier -strict $value] || $value < $minimum} {
        error "$name must be a whole number of $minimum or more, got \"$value\""
    }
    return [expr {$value}]
}

proc ::bitstream_mean::parse_options {arguments} {
    variable usage
    set options [dict create -settle 64 -count 384 -target 0.5]
    set file ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        if {[string match -* $name] && ![string is double -strict $name]} {
            if {$name ni {-vddd -threshold -settle -count -target}} {
                error "unknown option \"$name\"; usage: $usage"
            }
            if {![llength $arguments]} {
                error "option $name needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $name $value
        } elseif {$file eq ""} {
            set file $name
        } else {
            error "more than one waveform file given (\"$file\", \"$name\")"
        }
    }
    if {$file eq ""} {
        error "no waveform file given; usage: $usage"
    }
    if {![dict exists $options -vddd]} {
        error "-vddd is required; usage: $usage"
    }

    set vddd [number -vddd [dict get $options -vddd]]
    if {$vddd <= 0.0} {
        error "-vddd must be more than 0 V, got $vddd"
    }
    set threshold [expr {$vddd / 2.0}]
    if {[dict exists $options -threshold]} {
        set threshold [number -threshold [dict get $options -threshold]]
        if {$threshold <= 0.0 || $threshold >= $vddd} {
            error "-threshold must lie between 0 and VDDD ($vddd V), got $threshold"
        }
    }
    set target [number -target [dict get $options -target]]
    if {$target < -1.0 || $target > 1.0} {
        error "-target must lie in -1 to 1, got $target"
    }
    return [dict create file $file vddd $vddd threshold $threshold target $target \
            settle [whole -settle [dict get $options -settle] 0] \
            count [whole -count [dict get $options -count] 1]]
}

# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

# ngspice writes a header of vector names, then one "time bs cks" row per
# timepoint. The result is a flat list of time, BS and CKS.
proc ::bitstream_mean::read_waveform {path} {
    if {![file isfile $path]} {
        error "waveform file \"$path\" does not exist"
    }
    set channel [open $path r]
    try {
        set samples {}
        set header {}
        set number 0
        set previous ""
        while {[gets $channel line] >= 0} {
            incr number
            set line [string trim $line]
            if {$line eq ""} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {$header eq ""} {
                set header $line
                if {[llength $fields] != 3 || [lindex $fields 0] ne "time"
                        || ![string match -nocase *bs* [lindex $fields 1]]
                        || ![string match -nocase *cks* [lindex $fields 2]]} {
                    error "$path line $number: expected the header \"time v(bs) v(cks)\",\
                            got \"$line\""
                }
                continue
            }
            if {[llength $fields] != 3} {
                error "$path line $number: expected three numbers, got \"$line\""
            }
            foreach field $fields {
                if {![string is double -strict $field]
                        || [catch {expr {double($field)}} value] || abs($value) > 1e300} {
                    error "$path line $number: \"$field\" is not a finite number"
                }
            }
            lassign $fields time bs cks
            if {$previous ne "" && $time < $previous} {
                error "$path line $number: time $time runs backwards"
            }
            set previous $time
            lappend samples [expr {double($time)}] [expr {double($bs)}] [expr {double($cks)}]
        }
    } finally {
        close $channel
    }
    if {$header eq ""} {
        error "waveform file \"$path\" is empty"
    }
    if {![llength $samples]} {
        error "waveform file \"$path\" has a header but no samples"
    }
    return $samples
}

# ---------------------------------------------------------------------------
# Sampling
# ---------------------------------------------------------------------------

# One bit at each rising CKS crossing. Both timepoints around the crossing
# must show BS at a clear level, because an edge of BS inside that interval
# would make the bit depend on the timestep.
proc ::bitstream_mean::sample_bits {samples vddd threshold} {
    variable margin
    set low  [expr {$threshold - $margin * $vddd}]
    set high [expr {$threshold + $margin * $vddd}]

    set bits {}
    set times {}
    lassign [lrange $samples 0 2] lastTime lastBs lastCks
    foreach {time bs cks} [lrange $samples 3 end] {
        if {$lastCks < $threshold && $cks >= $threshold} {
            set crossing [expr {$lastTime + ($threshold - $lastCks) / ($cks - $lastCks)
                    * ($time - $lastTime)}]
            if {$lastBs <= $low && $bs <= $low} {
                lappend bits 0
            } elseif {$lastBs >= $high && $bs >= $high} {
                lappend bits 1
            } else {
                error "BS is [format %.3f $lastBs] V to [format %.3f $bs] V at the CKS\
                        edge at [format %.6g $crossing] s, not clear of the\
                        [format %.3f $threshold] V threshold"
            }
            lappend times $crossing
        }
        lassign [list $time $bs $cks] lastTime lastBs lastCks
    }
    return [list $bits $times]
}

# ---------------------------------------------------------------------------
# Figure
# ---------------------------------------------------------------------------

proc ::bitstream_mean::error_pct {bits target} {
    set sum 0
    foreach bit $bits {
        incr sum [expr {2 * $bit - 1}]
    }
    return [expr {100.0 * abs(double($sum) / [llength $bits] - $target)}]
}

# Edges of the measured window must be evenly spaced. A runt CKS pulse adds
# an edge and shifts every later bit.
proc ::bitstream_mean::check_spacing {times} {
    set intervals {}
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        lappend intervals [expr {$later - $earlier}]
    }
    if {![llength $intervals]} {
        return
    }
    set typical [lindex [lsort -real $intervals] [expr {[llength $intervals] / 2}]]
    foreach interval $intervals earlier [lrange $times 0 end-1] {
        if {abs($interval - $typical) > 0.1 * $typical} {
            error "CKS edge at [format %.6g $earlier] s is followed after\
                    [format %.4g $interval] s, not after the usual [format %.4g $typical] s"
        }
    }
}

proc ::bitstream_mean::measure {args} {
    return [dict get [record {*}$args] error_pct]
}

# The measured bits as a signed mean, its error against the target, and the
# time of the first measured CKS edge (the loop model starts there).
proc ::bitstream_mean::record {args} {
    set options [parse_options $args]
    set settle [dict get $options settle]
    set count  [dict get $options count]

    set samples [read_waveform [dict get $options file]]
    lassign [sample_bits $samples [dict get $options vddd] [dict get $options threshold]] \
            bits times
    set needed [expr {$settle + $count}]
    if {[llength $bits] < $needed} {
        error "[llength $bits] rising CKS edges in \"[dict get $options file]\",\
                $needed needed ($settle settling and $count measured)"
    }

    set last [expr {$needed - 1}]
    check_spacing [lrange $times $settle $last]
    set measured [lrange $bits $settle $last]
    set sum 0
    foreach bit $measured {
        incr sum [expr {2 * $bit - 1}]
    }
    return [dict create \
            error_pct [error_pct $measured [dict get $options target]] \
            mean [expr {double($sum) / $count}] \
            first_time [lindex $times $settle]]
}

# The loop starts railed from its operating point and repeats one decision
# until an integrator leaves its rail. The count is the periods before the
# first decision that differs from the first one.
proc ::bitstream_mean::start_periods {path vddd {threshold ""}} {
    set vddd [number -vddd $vddd]
    if {$vddd <= 0.0} {
        error "-vddd must be more than 0 V, got $vddd"
    }
    if {$threshold eq ""} {
        set threshold [expr {$vddd / 2.0}]
    }
    lassign [sample_bits [read_waveform $path] $vddd $threshold] bits
    if {[llength $bits] < 2} {
        error "[llength $bits] rising CKS edges in \"$path\", at least 2 needed"
    }
    set first [lindex $bits 0]
    set index 0
    foreach bit $bits {
        if {$bit != $first} {
            return $index
        }
        incr index
    }
    error "the decision never changes in the [llength $bits] periods of \"$path\""
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc ::bitstream_mean::main {arguments} {
    if {[catch {measure {*}$arguments} result]} {
        puts stderr "bitstream_mean: $result"
        return 1
    }
    puts "mean_error_pct = [format %.4f $result]"
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::bitstream_mean::main $::argv]
}
