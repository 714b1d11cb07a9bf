#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# merge_parallel.tcl   merge parallel MOS units of an extracted netlist
# ---------------------------------------------------------------------------

namespace eval ::merge_parallel {
    variable usage "merge_parallel.tcl INPUT OUTPUT"
    variable scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    variable summed {w ad as pd ps}
}

# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

proc ::merge_parallel::value {text where} {
    variable scales
    set text [string tolower [string trim $text "'"]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "$where: \"$text\" is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set found 0
        foreach {name factor} $scales {
            if {[string match $name* $suffix]} {
                set scale $factor
                set found 1
                break
            }
        }
        if {!$found} {
            error "$where: \"$text\" has an unknown unit"
        }
    }
    return [expr {$number * $scale}]
}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

# Continuation lines are joined so that every device is one line.
proc ::merge_parallel::read_lines {path} {
    if {![file isfile $path]} {
        error "netlist \"$path\" does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* [string trimleft $line]]} {
            if {![llength $lines]} {
                error "$path line $number: a continuation line starts the file"
            }
            lset lines end 1 "[lindex $lines end 1] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# A MOS instance is X name, four nodes, a model of the kit and name=value pairs.
proc ::merge_parallel::parse_mos {line where} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6} {
        error "$where: a device line needs four nodes and a model, got \"$line\""
    }
    lassign $fields name drain gate source bulk model
    set parameters [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $field -> key text]} {
            error "$where: \"$field\" is not a name=value pair"
        }
        dict set parameters [string tolower $key] $text
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$where: device $name has no $key"
        }
    }
    return [list $name $drain $gate $source $bulk $model $parameters]
}

proc ::merge_parallel::is_mos {line} {
    set fields [regexp -all -inline {\S+} $line]
    return [expr {[string match -nocase x* [lindex $fields 0]]
            && [regexp -nocase {^sg13_(hv|lv)_(nmos|pmos)$} [lindex $fields 5]]}]
}

# ---------------------------------------------------------------------------
# Merge
# ---------------------------------------------------------------------------

# Devices of one model, gate, bulk, length and finger width whose drain and
# source nets are the same pair, in either order, are one device of the summed
# width. Their finger counts add up too, so the merged device keeps the finger
# width that was drawn, which the model's narrow-width terms depend on.
proc ::merge_parallel::merge {input output} {
    variable summed
    set lines [read_lines $input]
    if {![llength [lsearch -all -regexp [lmap entry $lines {lindex $entry 1}] {^\s*\.subckt\s}]]} {
        error "netlist \"$input\" holds no .subckt"
    }

    set order {}
    set groups [dict create]
    set count 0
    foreach entry $lines {
        lassign $entry number line
        if {![is_mos $line]} {
            lappend order [list text $line]
            continue
        }
        incr count
        lassign [parse_mos $line "$input line $number"] name drain gate source bulk model parameters
        set length [value [dict get $parameters l] "$input line $number"]
        set fingers [expr {[dict exists $parameters ng]
                ? [value [dict get $parameters ng] "$input line $number"] : 1}]
        if {$fingers < 1} {
            error "$input line $number: device $name has ng = $fingers"
        }
        set finger [expr {[value [dict get $parameters w] "$input line $number"] / $fingers}]
        set ends [lsort [list $drain $source]]
        set key [list [string tolower $model] $gate $bulk $ends [format %.6g $length] \
                [format %.6g $finger]]
        if {![dict exists $groups $key]} {
            lappend order [list device $key]
            dict set groups $key [list $name $drain $gate $source $bulk $model $parameters]
            continue
        }
        set merged [dict get $groups $key]
        set total [lindex $merged 6]
        foreach parameter $summed {
            if {[dict exists $parameters $parameter] != [dict exists $total $parameter]} {
                error "$input line $number: $name and [lindex $merged 0] differ in giving $parameter"
            }
            if {[dict exists $parameters $parameter]} {
                set sum [expr {[value [dict get $total $parameter] "$input line $number"]
                        + [value [dict get $parameters $parameter] "$input line $number"]}]
                dict set total $parameter [format %.6g $sum]
            }
        }
        foreach device [list $parameters $total] {
            if {[dict exists $device m]} {
                error "$input line $number: $name or [lindex $merged 0] carries m, which is not merged"
            }
        }
        set fingers 0
        foreach device [list $total $parameters] {
            incr fingers [expr {[dict exists $device ng]
                    ? round([value [dict get $device ng] "$input line $number"]) : 1}]
        }
        dict set total ng $fingers
        lset merged 6 $total
        dict set groups $key $merged
    }
    if {!$count} {
        error "netlist \"$input\" holds no MOS device"
    }

    set text {}
    foreach item $order {
        lassign $item kind body
        if {$kind eq "text"} {
            lappend text $body
            continue
        }
        lassign [dict get $groups $body] name drain gate source bulk model parameters
        set pairs [lmap {key setting} $parameters {string cat $key = $setting}]
        lappend text [join [list $name $drain $gate $source $bulk $model {*}$pairs] " "]
    }
    set channel [open $output w]
    puts -nonewline $channel [join $text \n]
    close $channel
    return [list $count [dict size $groups]]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc ::merge_parallel::main {arguments} {
    variable usage
    if {[llength $arguments] != 2} {
        puts stderr "merge_parallel: usage: $usage"
        return 1
    }
    lassign $arguments input output
    if {[file normalize $input] eq [file normalize $output]} {
        puts stderr "merge_parallel: the output would overwrite the input \"$input\""
        return 1
    }
    if {[catch {merge $input $output} result]} {
        file delete -force $output
        puts stderr "merge_parallel: $result"
        return 1
    }
    lassign $result before after
    puts "merge_parallel: $before MOS devices in [file tail $input], $after after merging"
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::merge_parallel::main $::argv]
}
