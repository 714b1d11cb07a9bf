# ---------------------------------------------------------------------------
# model_loop.test   known-answer tests of the loop model
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set coefficientTool [file join $root tools coefficients.tcl]
set vvp [file join [temporaryDirectory] model_loop.vvp]

set fullScale 10e-6
set period    78.125e-9
set pi        3.14159265358979323846

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Exit status, standard output and standard error of a command
proc run_command {args} {
    set outputFile [makeFile {} model_loop.stdout]
    set errorFile [makeFile {} model_loop.stderr]
    set code 0
    if {[catch {exec {*}$args > $outputFile 2> $errorFile} problem options]} {
        set details [dict get $options -errorcode]
        set code [expr {[lindex $details 0] eq "CHILDSTATUS" ? [lindex $details 2] : $problem}]
    }
    set result [list $code]
    foreach path [list $outputFile $errorFile] {
        set channel [open $path]
        lappend result [string trimright [read $channel]]
        close $channel
    }
    removeFile model_loop.stdout
    removeFile model_loop.stderr
    return $result
}

# a1 and a2 from the coefficient tool, exact where it prints a fraction
proc coefficients {td tau} {
    set output [exec [info nameofexecutable] $::coefficientTool -order 2 -td $td -tau $tau]
    set values {}
    foreach name {a1 a2} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)(?:\\s+\\((-?\\d+)/(\\d+)\\))?" \
                $output -> value numerator denominator]} {
            error "no $name in the coefficient tool's output: $output"
        }
        if {$numerator ne ""} {
            set value [expr {double($numerator) / $denominator}]
        }
        lappend values $value
    }
    return $values
}

# Ideal loop with the coefficients of a td, tau pulse, changed by overrides
proc parameters {name td tau args} {
    lassign [coefficients $td $tau] a1 a2
    set ugf [expr {1.0 / (2.0 * $::pi * $::period)}]
    set figures [dict create \
        tper $::period  periods 300  ugf1_hz $ugf  ugf2_hz $ugf \
        leak1 0  leak2 0  range1_a 1  range2_a 1 \
        offset1_a 0  offset2_a 0  cmp_offset_a 0 \
        dac1_high_a [expr {$a2 * $::fullScale}]  dac1_low_a [expr {-$a2 * $::fullScale}] \
        dac1_zero_a 0 \
        dac2_high_a [expr {$a1 * $::fullScale}]  dac2_low_a [expr {-$a1 * $::fullScale}] \
        dac2_zero_a 0 \
        window_start_s [expr {$td * $::period}]  window_width_s [expr {$tau * $::period}] \
        input_dc_a 0  input_amp_a 0  input_freq_hz 0  x1_init_a 0  x2_init_a 0 \
        jitter_rms_s 0  jitter_seed 1 \
        out1_k2_per_a 0  out1_k3_per_a2 0 \
        loss1_k1 0  loss1_k2_per_a 0  loss1_k3_per_a2 0  loss1_span_a 1 \
        loss2_k1 0  loss2_k2_per_a 0  loss2_k3_per_a2 0  loss2_span_a 1 \
        dac1_k1_per_a 0  dac1_k2_per_a2 0  dac1_follow 0]
    set figures [dict merge $figures $args]
    set lines {}
    dict for {key value} $figures {
        if {[string is double -strict $value]} {
            set value [format %.17g $value]
        }
        lappend lines "$key $value"
    }
    return [makeFile [join $lines \n] $name]
}

# Runs the model and returns its states as rows of period, bs, x1 and x2
proc run_model {params args} {
    set states [makeFile {} model_loop.states]
    set bits [makeFile {} model_loop.bits]
    lassign [run_command vvp -n $::vvp +params=$params +bits=$bits +states=$states {*}$args] \
            code output message
    if {$code != 0 || ![string match "*model_run: done*" $output]} {
        error "model run failed ($code): $output $message"
    }
    set rows {}
    set channel [open $states]
    while {[gets $channel line] >= 0} {
        if {![string match #* $line]} {
            lappend rows $line
        }
    }
    close $channel
    removeFile model_loop.states
    removeFile model_loop.bits
    return $rows
}

# Drive bits that keep the second-order loop bounded: decisions of the
# discrete-time loop with a seeded dither of +-2 at the quantizer.
proc dithered_drive {name count seed} {
    expr {srand($seed)}
    set y 0.0
    set yLast 0.0
    set vLast 0
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set bit [expr {$y + 4.0 * rand() - 2.0 > 0.0}]
        set v [expr {2 * $bit - 1}]
        lappend bits $bit
        set next [expr {2.0 * $y - $yLast - 2 * $v + $vLast}]
        set yLast $y
        set y $next
        set vLast $v
    }
    return [list [makeFile [join $bits {}] $name] $bits]
}

# Discrete-time loop with NTF (1 - z^-1)^2 for decisions v = 2 bs - 1:
#   y[n] = 2 y[n-1] - y[n-2] - 2 v[n-1] + v[n-2]
# with y[0] = y[-1] = 0 and v[-1] = 0, which are a model that starts with
# both states at zero and no pulse of an earlier decision.
proc discrete_loop {bits} {
    set ys {0.0}
    set yLast 0.0
    set vLast 0
    foreach bit [lrange $bits 0 end-1] {
        set v [expr {2 * $bit - 1}]
        set y [lindex $ys end]
        lappend ys [expr {2.0 * $y - $yLast - 2 * $v + $vLast}]
        set yLast $y
        set vLast $v
    }
    return $ys
}

# Largest |x2(nT) / I_FS - y[n]| over the run
proc loop_error {rows ys} {
    if {[llength $rows] != [llength $ys]} {
        error "[llength $rows] states against [llength $ys] loop values"
    }
    set worst 0.0
    foreach row $rows y $ys {
        set worst [expr {max($worst, abs([lindex $row 3] / $::fullScale - $y))}]
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

test model_loop-0.1 {the model compiles under Icarus} -body {
    lindex [run_command iverilog -g2012 -o $vvp [file join $root model loop_model.sv] \
            [file join $root model model_run.sv]] 0
} -result 0

# ---------------------------------------------------------------------------
# Discrete-time equivalence
# ---------------------------------------------------------------------------

lassign [dithered_drive drive.bits 300 20240] driveFile driveBits

test model_loop-1.1 {delayed RZ at -4/3 and -13/6 matches the DT loop at every nT} -body {
    set rows [run_model [parameters rz.params 0.25 0.75] +drive=$driveFile]
    expr {[loop_error $rows [discrete_loop $driveBits]] < 1e-9}
} -result 1

test model_loop-1.2 {the drive keeps the DT loop busy and bounded} -body {
    set peak 0.0
    foreach y [discrete_loop $driveBits] {
        set peak [expr {max($peak, abs($y))}]
    }
    expr {$peak > 1.0 && $peak < 20.0}
} -result 1

test model_loop-1.3 {an NRZ pulse with the RZ coefficients does not match} -body {
    set params [parameters nrz.params 0.25 0.75 window_start_s 0 window_width_s $period]
    expr {[loop_error [run_model $params +drive=$driveFile] [discrete_loop $driveBits]] > 0.1}
} -result 1

test model_loop-1.4 {an NRZ pulse with Candy's -1 and -3/2 matches} -body {
    set rows [run_model [parameters candy.params 0 1] +drive=$driveFile]
    expr {[loop_error $rows [discrete_loop $driveBits]] < 1e-9}
} -result 1

# 0.1 T and 0.6 T lie between steps of T/16, so the step is cut at both edges.
test model_loop-1.5 {a pulse from 0.1 T to 0.6 T with its own coefficients matches} -body {
    set rows [run_model [parameters between.params 0.1 0.5] +drive=$driveFile]
    expr {[loop_error $rows [discrete_loop $driveBits]] < 1e-9}
} -result 1

# ---------------------------------------------------------------------------
# Integrators, input and noise
# ---------------------------------------------------------------------------

# Open loop with every DAC level at zero
proc quiet {name args} {
    parameters $name 0.25 0.75 dac1_high_a 0 dac1_low_a 0 dac2_high_a 0 dac2_low_a 0 {*}$args
}

set ugf [expr {1.0 / (2.0 * $pi * $period)}]

# x1 = (i / l1) (1 - exp(-a t)) and
# x2 = (i / l1) ((1 - exp(-b t)) / b - (exp(-a t) - exp(-b t)) / (b - a)) / T
# with a = l1 / T and b = l2 / T
test model_loop-2.1 {leak1 and leak2 give the exact exponentials on both states} -body {
    set leak1 0.02
    set leak2 0.05
    set current 3e-6
    set rows [run_model [quiet leak.params leak1 $leak1 leak2 $leak2 input_dc_a $current] \
            +drive=$driveFile]
    set a [expr {$leak1 / $period}]
    set b [expr {$leak2 / $period}]
    set worst 0.0
    foreach row $rows {
        lassign $row n bs x1 x2
        set t [expr {$n * $period}]
        set want1 [expr {$current / $leak1 * (1.0 - exp(-$a * $t))}]
        set want2 [expr {$current / $leak1 / $period * ((1.0 - exp(-$b * $t)) / $b
                - (exp(-$a * $t) - exp(-$b * $t)) / ($b - $a))}]
        set worst [expr {max($worst, abs($x1 - $want1), abs($x2 - $want2))}]
    }
    list [expr {$worst < 1e-9 * $fullScale}] [format %.2f [expr {[lindex $rows end 3] / 1e-6}]]
} -result {1 2987.36}

test model_loop-2.2 {leak2 settles the second state at offset2 / leak2} -body {
    set leak 0.03
    set current 2e-6
    set rows [run_model [quiet leak2.params leak2 $leak offset2_a $current] +drive=$driveFile]
    set worst 0.0
    foreach row $rows {
        lassign $row n bs x1 x2
        set want [expr {$current / $leak * (1.0 - exp(-$leak * $n))}]
        set worst [expr {max($worst, abs($x2 - $want))}]
    }
    list [expr {$worst < 1e-9 * $fullScale}] [format %.3f [expr {[lindex $rows end 3] / 1e-6}]]
} -result {1 66.658}

# x1 = w1 A (1 - cos(w t)) / w, exact at every step because the model takes
# the mean of the sine over each step
test model_loop-2.3 {a sine input integrates to its cosine} -body {
    set amplitude 5e-6
    set frequency 400e3
    set rows [run_model [quiet sine.params input_amp_a $amplitude input_freq_hz $frequency] \
            +drive=$driveFile]
    set omega [expr {2.0 * $pi * $frequency}]
    set worst 0.0
    foreach row $rows {
        lassign $row n bs x1 x2
        set want [expr {$amplitude * (1.0 - cos($omega * $n * $period)) / ($omega * $period)}]
        set worst [expr {max($worst, abs($x1 - $want))}]
    }
    expr {$worst < 1e-9 * $fullScale}
} -result 1

test model_loop-2.4 {noise values are held one period each} -body {
    set values {1e-6 -3e-6 2.5e-6 0 -0.5e-6 4e-6}
    set noise [makeFile "# amperes\n[join $values \n]" noise.txt]
    set rows [run_model [quiet noise.params periods 6] +drive=$driveFile +noise=$noise]
    set sum 0.0
    set result {}
    foreach row $rows value $values {
        lappend result [expr {abs([lindex $row 2] - $sum) < 1e-15}]
        set sum [expr {$sum + $value}]
    }
    set result
} -result {1 1 1 1 1 1}

test model_loop-2.5 {each state stops at its range} -body {
    set rows [run_model [quiet clip.params input_dc_a 10e-6 range1_a 30e-6 range2_a 50e-6] \
            +drive=$driveFile]
    lassign [lindex $rows end] n bs x1 x2
    list [format %.3g $x1] [format %.3g $x2]
} -result {3e-05 5e-05}

test model_loop-2.6 {the start states are taken from the parameter file} -body {
    set rows [run_model [quiet start.params periods 4 x1_init_a 3e-6 x2_init_a -2e-6] \
            +drive=$driveFile]
    lmap row $rows {format "%.3g %.3g" [lindex $row 2] [lindex $row 3]}
} -result {{3e-06 -2e-06} {3e-06 1e-06} {3e-06 4e-06} {3e-06 7e-06}}

# With x1 held at 1 uA and a unity second integrator, x2 gains y1 each period:
# 1 uA + 1e4 (1 uA)^2 + 1e10 (1 uA)^3. A first summing node that carries 1 uA
# but fits only to 0.5 uA loses 0.01 (0.5 uA) + 1e10 (0.5 uA)^3.
test model_loop-2.7 {the first output's bend and both losses reach the states} -body {
    set bend [run_model [quiet bend.params periods 3 x1_init_a 1e-6 out1_k2_per_a 1e4 \
            out1_k3_per_a2 1e10] +drive=$driveFile]
    set first [run_model [quiet loss1.params periods 2 input_dc_a 1e-6 loss1_k1 0.01 \
            loss1_k3_per_a2 1e10 loss1_span_a 0.5e-6] +drive=$driveFile]
    set second [run_model [quiet loss2.params periods 2 x1_init_a 1e-6 loss2_k1 0.02] \
            +drive=$driveFile]
    list [lmap row $bend {format %.6g [lindex $row 3]}] \
            [format %.6g [lindex $first end 2]] [format %.6g [lindex $second end 3]]
} -result {{0 1.02e-06 2.04e-06} 9.9375e-07 9.8e-07}

# With 1 uA through the first summing node, DAC1's pulse of 10 uA scales by
# 1 + 1e4 (1 uA) + 1e10 (1 uA)^2 and 0.02 (1 uA) follows the input: each
# period adds the input and 3/4 of that pulse to x1.
test model_loop-2.8 {DAC1's pulse follows the input through its summing node} -body {
    set params [parameters dacbend.params 0.25 0.75 dac2_high_a 0 dac2_low_a 0 \
            dac1_high_a -1e-5 dac1_low_a 1e-5 input_dc_a 1e-6 dac1_k1_per_a 1e4 \
            dac1_k2_per_a2 1e10 dac1_follow 0.02]
    set rows [run_model $params +drive=$driveFile]
    set want 0.0
    set worst 0.0
    foreach row $rows bit $driveBits {
        set worst [expr {max($worst, abs([lindex $row 2] - $want))}]
        set pulse [expr {($bit ? -1e-5 : 1e-5) * (1 + 1e4 * 1e-6 + 1e10 * 1e-12) + 0.02e-6}]
        set want [expr {$want + 1e-6 + 0.75 * $pulse}]
    }
    expr {$worst < 1e-9 * $fullScale}
} -result 1

# ---------------------------------------------------------------------------
# Window
# ---------------------------------------------------------------------------

# With the window from T/2 to 5T/4, a quarter of each pulse lands in the next
# period: x1(nT) is 3/4 of every earlier pulse but the last, plus half of it.
test model_loop-3.1 {a pulse that ends after the next decision carries over} -body {
    set params [parameters tail.params 0.25 0.75 window_start_s [expr {0.5 * $period}] \
            window_width_s [expr {0.75 * $period}] dac2_high_a 0 dac2_low_a 0 \
            dac1_high_a -1e-5 dac1_low_a 1e-5]
    set rows [run_model $params +drive=$driveFile]
    set done 0.0
    set last 0.0
    set worst 0.0
    foreach row $rows bit $driveBits {
        set want [expr {$done + 0.5 * $last}]
        set worst [expr {max($worst, abs([lindex $row 2] - $want))}]
        set done [expr {$done + 0.75 * $last}]
        set last [expr {$bit ? -1e-5 : 1e-5}]
    }
    expr {$worst < 1e-9 * $fullScale}
} -result 1

# Each edge moves on its own, so the width varies by sqrt(2) times the rms.
test model_loop-3.2 {jitter moves both edges of every pulse independently} -body {
    set rms 0.5e-9
    set width [expr {0.5 * $period}]
    set ones [makeFile [string repeat 1 2001] ones.bits]
    set params [parameters jitter.params 0.25 0.75 periods 2001 window_width_s $width \
            dac2_high_a 0 dac2_low_a 0 dac1_high_a -1e-5 dac1_low_a 1e-5 \
            jitter_rms_s $rms jitter_seed 5]
    set rows [run_model $params +drive=$ones]
    set widths {}
    foreach earlier [lrange $rows 0 end-1] later [lrange $rows 1 end] {
        lappend widths [expr {([lindex $earlier 2] - [lindex $later 2]) / 1e-5 * $period}]
    }
    set mean [expr {[tcl::mathop::+ {*}$widths] / [llength $widths]}]
    set sum 0.0
    foreach value $widths {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set spread [expr {sqrt($sum / ([llength $widths] - 1)) / (sqrt(2.0) * $rms)}]
    list [expr {abs($mean - $width) < 0.15 * $rms}] [expr {$spread > 0.9 && $spread < 1.1}]
} -result {1 1}

test model_loop-3.3 {one jitter seed repeats its bitstream and another does not} -body {
    set results {}
    foreach {name seed} {a 11 b 11 c 12} {
        set params [parameters seed_$name.params 0.25 0.75 periods 2000 \
                input_dc_a 1e-6 jitter_rms_s 1e-9 jitter_seed $seed]
        lappend results [join [lmap row [run_model $params] {lindex $row 1}] {}]
    }
    list [expr {[lindex $results 0] eq [lindex $results 1]}] \
            [expr {[lindex $results 0] eq [lindex $results 2]}]
} -result {1 0}

# ---------------------------------------------------------------------------
# Closed loop
# ---------------------------------------------------------------------------

proc loop_mean {rows} {
    set sum 0
    foreach row $rows {
        incr sum [expr {2 * [lindex $row 1] - 1}]
    }
    expr {double($sum) / [llength $rows]}
}

test model_loop-4.1 {+5 uA reads a mean of +0.5 and -5 uA reads -0.5} -body {
    set plus [run_model [parameters plus.params 0.25 0.75 periods 2048 input_dc_a 5e-6]]
    set minus [run_model [parameters minus.params 0.25 0.75 periods 2048 input_dc_a -5e-6]]
    list [format %.2f [loop_mean $plus]] [format %.2f [loop_mean $minus]]
} -result {0.50 -0.50}

test model_loop-4.2 {a comparator offset moves no DC mean but the decision level} -body {
    set rows [run_model [parameters comparator.params 0.25 0.75 periods 2048 \
            cmp_offset_a 3e-6]]
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [lindex $row 3]}]
    }
    list [expr {abs([loop_mean $rows]) < 0.005}] [expr {$sum / [llength $rows] < -1e-6}]
} -result {1 1}

test model_loop-4.3 {offset1 reads one to one at the output} -body {
    set rows [run_model [parameters offset.params 0.25 0.75 periods 4096 offset1_a -1e-6]]
    format %.2f [loop_mean $rows]
} -result -0.10

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

proc failed_run {params args} {
    set bits [file join [temporaryDirectory] failed.bits]
    lassign [run_command vvp -n $::vvp +params=$params +bits=$bits {*}$args] code output message
    list $code [regexp -inline {model_run: [^\n]*} "$output\n$message"]
}

test model_loop-5.1 {a missing parameter file fails} -body {
    failed_run [file join [temporaryDirectory] nothing.params]
} -match glob -result {1 {{model_run: cannot open parameter file "*nothing.params"}}}

test model_loop-5.2 {a value that is not a number fails} -body {
    regsub -line {^ugf2_hz .*$} [viewFile [parameters good.params 0.25 0.75]] \
            {ugf2_hz 2.0MHz} text
    failed_run [makeFile $text garbled.params]
} -match glob -result {1 {{model_run: *garbled.params line 4: ugf2_hz must be a number, got "2.0MHz*"}}}

test model_loop-5.3 {an unknown name fails} -body {
    set text "[viewFile [parameters good.params 0.25 0.75]]\ngain1 3"
    failed_run [makeFile $text unknown.params]
} -match glob -result {1 {{model_run: *unknown.params line 40: unknown name "gain1"}}}

test model_loop-5.4 {a missing name fails} -body {
    set text [join [lsearch -all -inline -not [split [viewFile \
            [parameters good.params 0.25 0.75]] \n] leak2*] \n]
    failed_run [makeFile $text short.params]
} -match glob -result {1 {{model_run: *short.params: no value for "leak2"}}}

test model_loop-5.5 {a name given twice, a third field and a fractional period count fail} -body {
    set good [viewFile [parameters good.params 0.25 0.75]]
    list [failed_run [makeFile "$good\nleak1 0" twice.params]] \
            [failed_run [makeFile "$good\nleak3 0 0" third.params]] \
            [lindex [failed_run [makeFile [string map {"periods 300" "periods 300.5"} $good] \
                    fraction.params]] 0]
} -match glob -result {{1 {{model_run: *line 40: "leak1" is given twice}}}\
        {1 {{model_run: *line 40: expected "name value", got 3 fields}}} 1}

test model_loop-5.6 {a window past the period and no +bits fail} -body {
    set wide [parameters wide.params 0.25 0.75 window_width_s 1e-7]
    list [failed_run $wide] \
            [lindex [run_command vvp -n $vvp +params=$wide] 0]
} -match glob -result {{1 {{model_run: *wide.params: window_width_s must lie in 0 < width <= tper}}} 1}

test model_loop-5.7 {a short noise file and a garbled drive file fail} -body {
    set params [parameters good.params 0.25 0.75]
    list [failed_run $params +noise=[makeFile "1e-9\n2e-9" short.noise]] \
            [failed_run $params +drive=[makeFile "0101\n01x1" bad.bits]]
} -match glob -result {{1 {{model_run: *short.noise holds 2 values, 300 needed}}}\
        {1 {{model_run: *bad.bits line 2: expected '0' or '1', got "x"}}}}

test model_loop-5.8 {a loss span of zero fails} -body {
    failed_run [parameters nospan.params 0.25 0.75 loss2_span_a 0]
} -match glob -result {1 {{model_run: *nospan.params: loss1_span_a and loss2_span_a must be more than 0}}}

file delete $vvp
cleanupTests
