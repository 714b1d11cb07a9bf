#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run_flow.tcl   ORFS flow and corner timing of the decimator
# ---------------------------------------------------------------------------

namespace eval ::decimator_flow {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable design  sinc3_decimator
    variable variant base
    variable derate  0.05
}

# Liberty of each timing corner, as named in the platform folder
set ::decimator_flow::corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc ::decimator_flow::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not installed"
    }
    return [lindex $path 0]
}

proc ::decimator_flow::need_file {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    return $path
}

proc ::decimator_flow::slurp {path} {
    set channel [open [need_file $path]]
    set text [read $channel]
    close $channel
    return $text
}

proc ::decimator_flow::run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1}]} {
        error "[file tail [lindex $args 0]] failed; see $log"
    }
}

# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------

# Detailed-route DRC from the router's report, which must agree with the
# last count in its log, plus the antenna nets of the final check
proc ::decimator_flow::route_violations {reports logs} {
    set report [slurp [file join $reports 5_route_drc.rpt]]
    set drc [regexp -all -line {^\s*violation type:} $report]

    set log [slurp [file join $logs 5_2_route.log]]
    set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\d+)} $log]
    if {![llength $counts]} {
        error "no violation count in [file join $logs 5_2_route.log]"
    }
    if {[lindex $counts end] != $drc} {
        error "5_route_drc.rpt lists $drc violations, the route log [lindex $counts end]"
    }

    set antennas [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations} $log]
    if {![llength $antennas]} {
        error "no antenna check in [file join $logs 5_2_route.log]"
    }
    return [expr {$drc + [lindex $antennas end]}]
}

# ---------------------------------------------------------------------------
# Corner timing
# ---------------------------------------------------------------------------

# One corner a session, with the early and late derate on every delay
proc ::decimator_flow::timing_script {results liberty} {
    variable derate
    set early [expr {1.0 - $derate}]
    set late [expr {1.0 + $derate}]
    return [string map [list @RESULTS@ $results @LIBERTY@ $liberty @EARLY@ $early @LATE@ $late] {
read_db       @RESULTS@/6_final.odb
read_liberty  @LIBERTY@
read_sdc      @RESULTS@/6_final.sdc
read_spef     @RESULTS@/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early @EARLY@
set_timing_derate -late  @LATE@

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

set block [ord::get_db_block]
set core  [$block getCoreArea]
set unit  [$block getDbUnitsPerMicron]
set cells 0
foreach instance [$block getInsts] {
    if {![[$instance getMaster] isFiller]} {
        incr cells
    }
}
puts "figure core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $unit / $unit}]]"
puts "figure cell_count = $cells"
puts "figure flop_count = [llength [all_registers -cells]]"
}]
}

proc ::decimator_flow::corner_figures {log} {
    set text [slurp $log]
    set figures [dict create]
    foreach {check name} {max setup min hold} {
        if {![regexp -line "^worst slack $check (-?\[0-9.\]+)\$" $text -> slack]} {
            error "no $name slack in $log"
        }
        dict set figures $name $slack
    }
    foreach name {core_area_um2 cell_count flop_count} {
        if {![regexp -line "^figure $name = (\[0-9.\]+)\$" $text -> value]} {
            error "no $name in $log"
        }
        dict set figures $name $value
    }
    return $figures
}

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

proc ::decimator_flow::main {} {
    variable root
    variable design
    variable variant
    variable corners

    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not hold the ORFS flow"
    }
    set flowHome $::env(FLOW_HOME)
    set make [tool make]
    set openroad [tool openroad]
    tool yosys
    tool klayout

    set work [file join $root build flow]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work $::env(SIGNOFF_DIR)
    }
    set work [file normalize $work]

    # Stale steps of an earlier run would be taken as up to date
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work

    set started [clock seconds]
    run_logged [file join $work flow.log] $make -C $flowHome \
            DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
            FLOW_VARIANT=$variant NUM_CORES=2 finish
    set minutes [expr {([clock seconds] - $started) / 60.0}]

    set tail [file join ihp-sg13g2 $design $variant]
    set results [file join $work results $tail]
    foreach name {6_final.odb 6_final.sdc 6_final.spef} {
        need_file [file join $results $name]
    }
    set violations [route_violations [file join $work reports $tail] [file join $work logs $tail]]

    set libraries [file join $flowHome platforms ihp-sg13g2 lib]
    foreach {corner liberty} $corners {
        set script [file join $work timing_$corner.tcl]
        set channel [open $script w]
        puts $channel [timing_script $results [need_file [file join $libraries $liberty]]]
        close $channel
        set log [file join $work timing_$corner.log]
        run_logged $log $openroad -exit -no_init $script
        dict set figures $corner [corner_figures $log]
    }

    puts "route_violations = $violations"
    foreach name {setup hold} {
        foreach corner {slow fast} {
            puts "${name}_slack_${corner}_ns = [dict get $figures $corner $name]"
        }
    }
    foreach name {core_area_um2 cell_count flop_count} {
        puts "$name = [dict get $figures slow $name]"
    }
    puts stderr [format "run_flow: flow took %.1f minutes" $minutes]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv]} {
        puts stderr "usage: tclsh flow/run_flow.tcl"
        exit 2
    }
    if {[catch {::decimator_flow::main} problem]} {
        puts stderr "run_flow: $problem"
        exit 1
    }
}
