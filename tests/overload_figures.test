# ---------------------------------------------------------------------------
# overload_figures.test   tests of the overload recovery figures
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set tool [file join [file dirname [file dirname [file normalize [info script]]]] \
        tools overload_figures.tcl]
source $tool

# Exit status, standard output and standard error of the tool
proc run_tool {args} {
    set outputFile [makeFile {} overload_figures.stdout]
    set errorFile [makeFile {} overload_figures.stderr]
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
    removeFile overload_figures.stdout
    removeFile overload_figures.stderr
    return $result
}

set period 78.125e-9

# Decision times, one a period, 0.6 periods into each
proc times {count} {
    lmap index [lseq 0 [expr {$count - 1}]] {expr {($index + 0.6) * $::period}}
}
if {[info commands lseq] eq ""} {
    proc lseq {from to} {
        set values {}
        for {set i $from} {$i <= $to} {incr i} {lappend values $i}
        return $values
    }
}

# 64 ones before the step, HOLD more ones after it, then 1110 repeated
# (mean 0.5) up to 384 decisions in all
proc record {hold} {
    set bits [lrepeat [expr {64 + $hold}] 1]
    while {[llength $bits] < 384} {
        lappend bits 1 1 1 0
    }
    return [lrange $bits 0 383]
}

# BS and CKS of a record, CKS rising 0.6 periods into each, as ngspice writes them
proc write_waveform {bits name} {
    set rows [list " time            v(bs)           v(cks)         "]
    set level 0.0
    set index 0
    foreach bit $bits {
        set start [expr {$index * $::period}]
        set next [expr {$bit * 1.2}]
        foreach {offset bs cks} [list 0 $level 0 5e-9 $level 0 5.2e-9 $next 0 \
                46.0e-9 $next 0 46.2e-9 $next 1.2 77.9e-9 $next 1.2] {
            lappend rows [format " %.8e  %.8e  %.8e " [expr {$start + $offset}] $bs $cks]
        }
        set level $next
        incr index
    }
    return [makeFile [join $rows \n] $name]
}

set step [expr {64 * $period}]

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# With a hold of h periods the boxcar holds 64 - k + h + 3 (k - h) / 4 ones
# at decision k, 48 of them first at k = 64 + h.
test overload_figures-1.1 {a loop that follows at once is back after the boxcar's length} -body {
    dict get [::overload_figures::recovery [record 0] [times 384] $step 0.5] recovery
} -result 64

test overload_figures-1.2 {a held decision adds to both figures} -body {
    set result [::overload_figures::recovery [record 20] [times 384] $step 0.5]
    list [dict get $result held] [dict get $result first_change] [dict get $result recovery] \
            [dict get $result decisions]
} -result {1 24 84 320}

test overload_figures-1.3 {the waveform gives the same figures} -setup {
    set file [write_waveform [record 20] held.txt]
} -body {
    run_tool $file -vddd 1.2 -step $step -target 0.5
} -cleanup {
    removeFile held.txt
} -result {0 {held_decision = 1
first_change_periods = 24
recovery_periods = 84
decisions_after_step = 320} {}}

# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

test overload_figures-2.1 {a decision that never changes is an error} -body {
    ::overload_figures::recovery [lrepeat 384 1] [times 384] $step 0.5
} -returnCodes error -result {the decision never changes in the 320 periods after the step}

test overload_figures-2.2 {a mean that never comes back is an error} -body {
    set bits [concat [lrepeat 64 1] 0 [lrepeat 319 1]]
    ::overload_figures::recovery $bits [times 384] $step 0.5
} -returnCodes error -match glob -result {the running mean of 64 decisions never comes within 2*}

test overload_figures-2.3 {too few decisions before the step} -body {
    ::overload_figures::recovery [record 0] [times 384] [expr {10 * $period}] 0.5
} -returnCodes error -result {10 decisions before the step, at least 64 needed}

test overload_figures-2.4 {a missing option} -body {
    run_tool nofile.txt -vddd 1.2 -step 5e-6
} -result {1 {} {overload_figures: -target is required; usage: overload_figures.tcl WAVEFORM -vddd V -step SECONDS -target MEAN}}

test overload_figures-2.5 {a target beyond full scale} -body {
    run_tool nofile.txt -vddd 1.2 -step 5e-6 -target 1.5
} -result {1 {} {overload_figures: -target must lie within -1 and 1}}

test overload_figures-2.6 {a missing waveform} -body {
    lindex [run_tool /nonexistent/held.txt -vddd 1.2 -step 5e-6 -target 0.5] 0
} -result 1

cleanupTests
