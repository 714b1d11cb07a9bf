# ---------------------------------------------------------------------------
# decimator_flow.test   tests of the decimator flow script
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root flow run_flow.tcl]
source $tool

# Router report and log with the given DRC entries and counts
proc route_files {name entries counts antennas} {
    set folder [makeDirectory $name]
    set report {}
    foreach type $entries {
        append report "violation type: $type\n"
        append report "\tsrcs: net12 net40\n"
        append report "\tbbox = ( 10.1, 20.2 ) - ( 10.5, 20.6 ) on Layer Metal2\n"
    }
    makeFile $report 5_route_drc.rpt $folder
    set log {}
    foreach count $counts {
        append log "\[INFO DRT-0199\]   Number of violations = $count.\n"
    }
    foreach count $antennas {
        append log "\[INFO ANT-0002\] Found $count net violations.\n"
        append log "\[INFO ANT-0001\] Found 7 pin violations.\n"
    }
    makeFile $log 5_2_route.log $folder
    return $folder
}

proc timing_log {text} {
    makeFile $text timing.log
}

set goodTiming {worst slack max 58.5614
worst slack min -0.0312
figure core_area_um2 = 57496.5
figure cell_count = 1586
figure flop_count = 169}

# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------

test decimator_flow-1.1 {DRC entries and antenna nets add up} -body {
    set folder [route_files routed {Short Cut.Spacing} {317 101 2} {0 1}]
    ::decimator_flow::route_violations $folder $folder
} -cleanup {
    removeDirectory routed
} -result 3

test decimator_flow-1.2 {a clean route gives zero} -body {
    set folder [route_files clean {} {76 0} {0}]
    ::decimator_flow::route_violations $folder $folder
} -cleanup {
    removeDirectory clean
} -result 0

test decimator_flow-1.3 {report and log that disagree are refused} -body {
    set folder [route_files disagree {Short} {0} {0}]
    ::decimator_flow::route_violations $folder $folder
} -cleanup {
    removeDirectory disagree
} -returnCodes error -result {5_route_drc.rpt lists 1 violations, the route log 0}

test decimator_flow-1.4 {a log without a count is refused} -body {
    set folder [route_files nocount {} {} {0}]
    ::decimator_flow::route_violations $folder $folder
} -cleanup {
    removeDirectory nocount
} -returnCodes error -match glob -result {no violation count in *5_2_route.log}

test decimator_flow-1.5 {a log without the antenna check is refused} -body {
    set folder [route_files noantenna {} {0} {}]
    ::decimator_flow::route_violations $folder $folder
} -cleanup {
    removeDirectory noantenna
} -returnCodes error -match glob -result {no antenna check in *}

test decimator_flow-1.6 {a missing report is refused} -body {
    set folder [route_files noreport {} {0} {0}]
    file delete [file join $folder 5_route_drc.rpt]
    ::decimator_flow::route_violations $folder $folder
} -cleanup {
    removeDirectory noreport
} -returnCodes error -match glob -result {*5_route_drc.rpt is missing}

# ---------------------------------------------------------------------------
# Corner timing
# ---------------------------------------------------------------------------

test decimator_flow-2.1 {figures of one corner} -body {
    ::decimator_flow::corner_figures [timing_log $goodTiming]
} -cleanup {
    removeFile timing.log
} -result {setup 58.5614 hold -0.0312 core_area_um2 57496.5 cell_count 1586 flop_count 169}

test decimator_flow-2.2 {an infinite slack is refused} -body {
    ::decimator_flow::corner_figures [timing_log [string map {58.5614 INF} $goodTiming]]
} -cleanup {
    removeFile timing.log
} -returnCodes error -match glob -result {no setup slack in *timing.log}

test decimator_flow-2.3 {a missing figure is refused} -body {
    ::decimator_flow::corner_figures [timing_log [join [lrange [split $goodTiming \n] 0 3] \n]]
} -cleanup {
    removeFile timing.log
} -returnCodes error -match glob -result {no flop_count in *timing.log}

test decimator_flow-2.4 {the derate slows late paths and speeds early ones} -body {
    set script [::decimator_flow::timing_script /results /slow.lib]
    list [regexp -line {^set_timing_derate -early 0.95$} $script] \
            [regexp -line {^set_timing_derate -late +1.05$} $script] \
            [regexp -line {^read_liberty +/slow.lib$} $script]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Whole script
# ---------------------------------------------------------------------------

test decimator_flow-3.1 {no flow installation fails at once} -setup {
    set saved [array get ::env FLOW_HOME]
    set ::env(FLOW_HOME) [file join [temporaryDirectory] noflow]
} -body {
    set code [catch {exec [info nameofexecutable] $tool 2>@1} output options]
    list $code [lindex [dict get $options -errorcode] 0] [lindex [split $output \n] 0]
} -cleanup {
    unset ::env(FLOW_HOME)
    array set ::env $saved
} -result {1 CHILDSTATUS {run_flow: FLOW_HOME does not hold the ORFS flow}}

cleanupTests
