#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# device_count.tcl   MOS devices simulated by a SPICE deck
# ---------------------------------------------------------------------------

namespace eval ::device_count {
    variable mosDevices {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}

    # Subcircuits of the kit's ngspice models that a deck may instantiate
    variable kitDevices {
        sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos sg13_hv_svaricap
        rppd rhigh rsil rparasitic cap_cmim cap_rfcmim cparasitic
        npn13g2 npn13g2_5t npn13g2l npn13g2l_5t npn13g2v npn13g2v_5t pnpmpa
        ntap1 ptap1 dantenna dpantenna dpwdnw ddnwpsub isolbox schottky_nbl1
        nmoscl_2 nmoscl_4 diodevdd_2kv diodevdd_4kv diodevss_2kv diodevss_4kv
        bondpad
    }
}

# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

proc ::device_count::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's files cannot be told from the deck's"
    }
    return [file normalize $::env(PDK_ROOT)]
}

proc ::device_count::inside {path root} {
    set path [file normalize $path]
    return [expr {$path eq $root || [string first $root/ $path] == 0}]
}

# Statements of one file with continuations joined, comments dropped and
# .include files spliced in. Each entry is {where text}.
proc ::device_count::read_file {path root isDeck {chain {}}} {
    set path [file normalize $path]
    if {$path in $chain} {
        error "\"$path\" includes itself"
    }
    if {![file isfile $path]} {
        if {[llength $chain]} {
            error "\"[lindex $chain end]\" includes \"$path\", which does not exist"
        }
        error "deck \"$path\" does not exist"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # The first line of a deck is its title.
    if {$isDeck} {
        set lines [lreplace $lines 0 0 ""]
    }

    set statements {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {;.*$} $line "" line
        regsub {\s\$\s.*$|\s\$$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "$path:$number: continuation line with nothing to continue"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $path:$number $line]
    }

    set result {}
    set skipping ""
    foreach statement $statements {
        lassign $statement where text
        set keyword [string tolower [lindex [split $text] 0]]
        if {$skipping ne ""} {
            if {$keyword eq $skipping} {
                set skipping ""
            }
            continue
        }
        switch -- $keyword {
            .control {
                set skipping .endc
            }
            .lib {
                # A .lib with one argument opens a section, with two it calls one.
                if {[llength [regexp -all -inline {\S+} $text]] == 2} {
                    set skipping .endl
                }
            }
            .include - .inc {
                set name [string trim [string trim [string range $text [string length $keyword] end]] {"'}]
                if {$name eq ""} {
                    error "$where: .include names no file"
                }
                if {[file pathtype $name] ne "absolute"} {
                    set name [file join [file dirname $path] $name]
                }
                if {![inside $name $root]} {
                    lappend result {*}[read_file $name $root 0 [linsert $chain end $path]]
                }
            }
            .end {
                if {$isDeck} {
                    break
                }
                lappend result $statement
            }
            default {
                lappend result $statement
            }
        }
    }
    if {$skipping ne ""} {
        error "$path: no $skipping before the end of the file"
    }
    return $result
}

# ---------------------------------------------------------------------------
# Hierarchy
# ---------------------------------------------------------------------------

# Subcircuit name of an X instance: the last word before the first parameter.
proc ::device_count::instance_target {where text} {
    regsub -all {\s*=\s*} $text = text
    set words {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string first = $word] >= 0} {
            break
        }
        if {[string tolower $word] ne "params:"} {
            lappend words $word
        }
    }
    if {[llength $words] < 2} {
        error "$where: instance \"$text\" names no subcircuit"
    }
    return [string tolower [lindex $words end]]
}

# Returns a dict of subcircuit name to its instances, with the top level
# under the empty name. Each instance is {where target}.
proc ::device_count::parse {statements} {
    set bodies [dict create "" {}]
    set origins [dict create]
    set open {}
    foreach statement $statements {
        lassign $statement where text
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        set scope [expr {[llength $open] ? [lindex $open end] : ""}]
        switch -glob -- $first {
            .subckt {
                set name [string tolower [lindex $words 1]]
                if {$name eq ""} {
                    error "$where: .subckt without a name"
                }
                if {[dict exists $origins $name]} {
                    error "$where: subcircuit $name is defined again\
                            (first at [dict get $origins $name])"
                }
                dict set origins $name $where
                dict set bodies $name {}
                lappend open $name
            }
            .ends {
                if {![llength $open]} {
                    error "$where: .ends without .subckt"
                }
                set open [lrange $open 0 end-1]
            }
            x* {
                dict lappend bodies $scope [list $where [instance_target $where $text]]
            }
            m* {
                error "$where: MOS element \"[lindex $words 0]\" is not one of the kit's\
                        MOS subcircuits, so it cannot be counted"
            }
        }
    }
    if {[llength $open]} {
        error "subcircuit [lindex $open end] (at [dict get $origins [lindex $open end]])\
                has no .ends"
    }
    return $bodies
}

proc ::device_count::expand {bodies name {chain {}}} {
    variable mosDevices
    variable kitDevices
    upvar #0 ::device_count::memo memo
    if {[info exists memo($name)]} {
        return $memo($name)
    }
    if {$name in $chain} {
        error "subcircuit $name instantiates itself"
    }
    set total 0
    foreach instance [dict get $bodies $name] {
        lassign $instance where target
        if {[dict exists $bodies $target]} {
            incr total [expand $bodies $target [linsert $chain end $name]]
        } elseif {$target in $mosDevices} {
            incr total
        } elseif {$target ni $kitDevices} {
            error "$where: subcircuit $target is neither defined nor a kit device"
        }
    }
    set memo($name) $total
    return $total
}

proc ::device_count::count {deck} {
    set root [pdk_root]
    set bodies [parse [read_file $deck $root 1]]
    array unset ::device_count::memo
    try {
        return [expand $bodies ""]
    } finally {
        array unset ::device_count::memo
    }
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc ::device_count::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "device_count: usage: device_count.tcl DECK"
        return 1
    }
    if {[catch {count [lindex $arguments 0]} result]} {
        puts stderr "device_count: $result"
        return 1
    }
    puts "mos_devices = $result"
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::device_count::main $::argv]
}
