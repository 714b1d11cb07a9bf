# ---------------------------------------------------------------------------
# bitstream_mean.test   tests of the bitstream mean measurement
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set tool [file join [file dirname [file dirname [file normalize [info script]]]] \
        tools bitstream_mean.tcl]
source $tool

# Exit status, standard output and standard error of the tool
proc run_tool {args} {
    set outputFile [makeFile {} bitstream_mean.stdout]
    set errorFile [makeFile {} bitstream_mean.stderr]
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
    removeFile bitstream_mean.stdout
    removeFile bitstream_mean.stderr
    return $result
}

# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------

# One bit a period in the layout that ngspice's wrdata writes. BS moves at
# T/8 and CKS rises at T/2, both with 0.2 ns edges. Option late moves the BS
# edge onto the CKS edge, runt adds a short CKS pulse at the end of that
# period, and weak holds BS at 45% of VDDD in that period.
proc stream {name bits args} {
    set settings [dict merge {vddd 1.2 late 0 runt -1 weak -1} $args]
    dict with settings {}
    set period 78.125e-9
    set edge 0.2e-9

    set rows [list [format " %-15s %-15s %-15s" time v(bs) v(cks)]]
    set level 0.0
    set index 0
    foreach bit $bits {
        set start [expr {$index * $period}]
        set middle [expr {$start + $period / 2}]
        set next [expr {$index == $weak ? 0.45 * $vddd : $bit * $vddd}]
        set points [list $start $level 0.0]
        if {$late} {
            lappend points $middle $level 0.0
        } else {
            set change [expr {$start + $period / 8}]
            lappend points $change $level 0.0 [expr {$change + $edge}] $next 0.0 \
                    $middle $next 0.0
        }
        lappend points [expr {$middle + $edge}] $next $vddd \
                [expr {$start + $period - $edge}] $next $vddd
        if {$index == $runt} {
            lappend points [expr {$start + $period - 0.9 * $edge}] $next 0.0 \
                    [expr {$start + $period - 0.5 * $edge}] $next $vddd
        }
        foreach {time bs cks} $points {
            lappend rows [format " %.8e  %.8e  %.8e " $time $bs $cks]
        }
        set level $next
        incr index
    }
    return [makeFile [join $rows \n] $name]
}

proc pattern {unit periods} {
    set bits {}
    while {[llength $bits] < $periods} {
        lappend bits {*}$unit
    }
    return [lrange $bits 0 [expr {$periods - 1}]]
}

# ---------------------------------------------------------------------------
# Known streams
# ---------------------------------------------------------------------------

test bitstream_mean-1.1 {three of four periods high read 0} -body {
    run_tool [stream quarter.txt [pattern {1 1 0 1} 448]] -vddd 1.2
} -cleanup {
    removeFile quarter.txt
} -result {0 {mean_error_pct = 0.0000} {}}

test bitstream_mean-1.2 {the inverted stream reads 100} -body {
    run_tool [stream inverted.txt [pattern {0 0 1 0} 448]] -vddd 1.2
} -cleanup {
    removeFile inverted.txt
} -result {0 {mean_error_pct = 100.0000} {}}

test bitstream_mean-1.3 {five of eight high, mean 0.25, reads 25} -body {
    run_tool [stream eighths.txt [pattern {1 0 1 1 0 1 0 1} 448]] -vddd 1.2
} -cleanup {
    removeFile eighths.txt
} -result {0 {mean_error_pct = 25.0000} {}}

test bitstream_mean-1.9 {the record keeps the sign of the mean and the first measured edge} -body {
    set record [::bitstream_mean::record [stream signed.txt [pattern {0 0 1 0} 448]] -vddd 1.2]
    list [dict get $record error_pct] [dict get $record mean] \
            [format %.3f [expr {[dict get $record first_time] * 1e9}]]
} -cleanup {
    removeFile signed.txt
} -result {100.0 -0.5 5039.162}

test bitstream_mean-1.4 {every period high reads 50} -body {
    run_tool [stream high.txt [pattern 1 448]] -vddd 1.2
} -cleanup {
    removeFile high.txt
} -result {0 {mean_error_pct = 50.0000} {}}

# Wrong bits before and after the window move the result if the window is
# off by one period at either end.
test bitstream_mean-1.5 {the 64 settling periods and the periods after 448 are skipped} -body {
    set bits [concat [pattern 0 64] [pattern 1 384] [pattern 0 8]]
    run_tool [stream settle.txt $bits] -vddd 1.2
} -cleanup {
    removeFile settle.txt
} -result {0 {mean_error_pct = 50.0000} {}}

test bitstream_mean-1.6 {-settle, -count and -target set the window and the goal} -body {
    set bits {0 0 0 1 0 1 0 0 0}
    ::bitstream_mean::measure [stream short.txt $bits] -vddd 1.2 -settle 3 -count 4 -target 0
} -cleanup {
    removeFile short.txt
} -result 0.0

test bitstream_mean-1.7 {a 1.08 V stream is read with its own threshold} -body {
    run_tool [stream low.txt [pattern {1 1 0 1} 448] vddd 1.08] -vddd 1.08
} -cleanup {
    removeFile low.txt
} -result {0 {mean_error_pct = 0.0000} {}}

# The deck writes its file with the same three commands as the modulator
# bench, so the test fails when ngspice changes the layout of wrdata.
test bitstream_mean-1.8 {a file written by ngspice is read} -setup {
    set folder [makeDirectory ngspice]
    set deck [makeFile {* wrdata layout
vcks cks 0 pulse(0 1.2 38.9625n 0.2n 0.2n 38.8625n 78.125n)
vbs bs 0 pulse(1.2 0 244.140625n 0.2n 0.2n 77.925n 312.5n)
rcks cks 0 1k
rbs bs 0 1k
.control
set num_threads=1
tran 0.5n 1000n
set wr_singlescale
set wr_vecnames
wrdata bitstream.txt v(bs) v(cks)
.endc
.end
} deck.sp $folder]
    set here [pwd]
} -body {
    cd $folder
    exec ngspice -b deck.sp > ngspice.log 2>@1
    run_tool [file join $folder bitstream.txt] -vddd 1.2 -settle 4 -count 8
} -cleanup {
    cd $here
    removeDirectory ngspice
} -result {0 {mean_error_pct = 0.0000} {}}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test bitstream_mean-2.1 {an empty file fails} -body {
    run_tool [makeFile {} empty.txt] -vddd 1.2
} -cleanup {
    removeFile empty.txt
} -match glob -result {1 {} {bitstream_mean: waveform file "*empty.txt" is empty}}

test bitstream_mean-2.2 {a header without samples fails} -body {
    run_tool [makeFile " time v(bs) v(cks)" header.txt] -vddd 1.2
} -cleanup {
    removeFile header.txt
} -match glob -result {1 {} {*has a header but no samples}}

test bitstream_mean-2.3 {a garbled line fails with its line number} -body {
    set path [stream garbled.txt [pattern {1 1 0 1} 448]]
    set channel [open $path a]
    puts $channel " 3.50000000e-05  1.2000000e+00"
    close $channel
    run_tool $path -vddd 1.2
} -cleanup {
    removeFile garbled.txt
} -match glob -result {1 {} {*garbled.txt line * expected three numbers, got "3.50000000e-05  1.2000000e+00"}}

test bitstream_mean-2.4 {a word in place of a number fails} -body {
    set path [makeFile " time v(bs) v(cks)\n 0.0 1.2 abc\n" word.txt]
    run_tool $path -vddd 1.2
} -cleanup {
    removeFile word.txt
} -match glob -result {1 {} {*word.txt line 2: "abc" is not a finite number}}

test bitstream_mean-2.5 {a foreign header fails} -body {
    set path [makeFile " time v(cks) v(bs)\n 0.0 0.0 0.0\n" swapped.txt]
    run_tool $path -vddd 1.2
} -cleanup {
    removeFile swapped.txt
} -match glob -result {1 {} {*expected the header "time v(bs) v(cks)", got "time v(cks) v(bs)"}}

test bitstream_mean-2.6 {one period too few fails} -body {
    run_tool [stream few.txt [pattern {1 1 0 1} 447]] -vddd 1.2
} -cleanup {
    removeFile few.txt
} -match glob -result {1 {} {bitstream_mean: 447 rising CKS edges in "*few.txt", 448 needed (64 settling and 384 measured)}}

test bitstream_mean-2.7 {a missing file fails} -body {
    run_tool [file join [temporaryDirectory] absent.txt] -vddd 1.2
} -match glob -result {1 {} {bitstream_mean: waveform file "*absent.txt" does not exist}}

test bitstream_mean-2.8 {BS moving at the sampling edge fails} -body {
    run_tool [stream late.txt [pattern {1 1 0 1} 448] late 1] -vddd 1.2
} -cleanup {
    removeFile late.txt
} -match glob -result {1 {} {bitstream_mean: BS is 0.000 V to 1.200 V at the CKS edge at * s, not clear of the 0.600 V threshold}}

test bitstream_mean-2.9 {BS held near the threshold fails} -body {
    run_tool [stream weak.txt [pattern 1 448] weak 200] -vddd 1.2
} -cleanup {
    removeFile weak.txt
} -match glob -result {1 {} {bitstream_mean: BS is 0.540 V to 0.540 V at the CKS edge at * s, not clear of the 0.600 V threshold}}

test bitstream_mean-2.10 {a runt CKS pulse in the window fails} -body {
    run_tool [stream runt.txt [pattern {1 1 0 1} 448] runt 100] -vddd 1.2
} -cleanup {
    removeFile runt.txt
} -match glob -result {1 {} {bitstream_mean: CKS edge at * s is followed after * s, not after the usual 7.813e-08 s}}

test bitstream_mean-2.11 {a VDDD far above the swing finds no edges} -body {
    run_tool [stream swing.txt [pattern {1 1 0 1} 448]] -vddd 3.3
} -cleanup {
    removeFile swing.txt
} -match glob -result {1 {} {bitstream_mean: 0 rising CKS edges in *}}

test bitstream_mean-2.12 {bad options fail} -setup {
    set path [stream options.txt [pattern {1 1 0 1} 448]]
} -body {
    lmap arguments [list \
            [list $path] \
            [list $path -vddd] \
            [list $path -vddd 1.2V] \
            [list $path -vddd 0] \
            [list $path -vddd 1.2 -settle -1] \
            [list $path -vddd 1.2 -count 0] \
            [list $path -vddd 1.2 -count 3.5] \
            [list $path -vddd 1.2 -target 2] \
            [list $path -vddd 1.2 -threshold 1.3] \
            [list $path -vddd 1.2 -period 78n] \
            [list $path $path -vddd 1.2] \
            [list -vddd 1.2]] {
        lindex [run_tool {*}$arguments] 0
    }
} -cleanup {
    removeFile options.txt
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test bitstream_mean-2.13 {a missing -vddd is named} -body {
    lindex [run_tool [file join [temporaryDirectory] any.txt]] 2
} -match glob -result {bitstream_mean: -vddd is required; usage: *}

# ---------------------------------------------------------------------------
# Periods until the first decision change
# ---------------------------------------------------------------------------

test bitstream_mean-3.1 {twenty high periods before the first low one read 20} -body {
    set path [stream rail_high.txt [concat [pattern 1 20] [pattern {0 1} 100]]]
    ::bitstream_mean::start_periods $path 1.2
} -cleanup {
    removeFile rail_high.txt
} -result 20

test bitstream_mean-3.2 {the same count from the low rail} -body {
    set path [stream rail_low.txt [concat [pattern 0 20] [pattern {1 0} 100]]]
    ::bitstream_mean::start_periods $path 1.2
} -cleanup {
    removeFile rail_low.txt
} -result 20

test bitstream_mean-3.3 {a change at the second period reads 1} -body {
    set path [stream early.txt [pattern {1 0} 60]]
    ::bitstream_mean::start_periods $path 1.2
} -cleanup {
    removeFile early.txt
} -result 1

test bitstream_mean-3.4 {a stream that never changes fails} -body {
    set path [stream stuck.txt [pattern 1 60]]
    ::bitstream_mean::start_periods $path 1.2
} -cleanup {
    removeFile stuck.txt
} -returnCodes error -match glob -result {the decision never changes in the 60 periods of *}

test bitstream_mean-3.5 {one period is too few} -body {
    set path [stream single.txt {1}]
    ::bitstream_mean::start_periods $path 1.2
} -cleanup {
    removeFile single.txt
} -returnCodes error -match glob -result {1 rising CKS edges in *, at least 2 needed}

test bitstream_mean-3.6 {a missing file or a bad supply fails} -body {
    set path [stream supply.txt [pattern {1 0} 10]]
    list [catch {::bitstream_mean::start_periods [file join [temporaryDirectory] none.txt] 1.2}] \
            [catch {::bitstream_mean::start_periods $path 0}] \
            [catch {::bitstream_mean::start_periods $path high}]
} -cleanup {
    removeFile supply.txt
} -result {1 1 1}

cleanupTests
