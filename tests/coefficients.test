# ---------------------------------------------------------------------------
# coefficients.test   tests of the loop coefficient tool
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set tool [file join [file dirname [file dirname [file normalize [info script]]]] \
        tools coefficients.tcl]
source $tool

proc rounded {values} {
    lmap value $values {format %.9f $value}
}

# Exit status, standard output and standard error of the tool
proc run_tool {args} {
    set outputFile [makeFile {} coefficients.stdout]
    set errorFile [makeFile {} coefficients.stderr]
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
    removeFile coefficients.stdout
    removeFile coefficients.stderr
    return $result
}

# ---------------------------------------------------------------------------
# Second order
# ---------------------------------------------------------------------------

test coefficients-1.1 {delayed RZ, td = T/4 and tau = 3T/4, gives -13/6 and -4/3} -body {
    rounded [::coefficients::solve 2 0.25 0.75]
} -result {-2.166666667 -1.333333333}

test coefficients-1.2 {NRZ gives Candy's -3/2 and -1} -body {
    rounded [::coefficients::solve 2 0 1]
} -result {-1.500000000 -1.000000000}

# a1 = -1/2 - td/tau - T/tau and a2 = -T/tau, with td = 0.1 T and tau = 0.5 T
test coefficients-1.3 {another pulse follows the closed form of the RZ paper} -body {
    rounded [::coefficients::solve 2 0.1 0.5]
} -result {-2.700000000 -2.000000000}

test coefficients-1.4 {DAC currents put a2 into the first integrator} -body {
    lmap current [::coefficients::dac_currents [::coefficients::solve 2 0.25 0.75] 10] {
        format %.3f $current
    }
} -result {6.667 10.833}

test coefficients-1.5 {mirror ratios IREF : DAC1 : DAC2 are 12 : 8 : 13} -body {
    ::coefficients::mirror_ratios 10 \
            [::coefficients::dac_currents [::coefficients::solve 2 0.25 0.75] 10]
} -result {12 8 13}

# ---------------------------------------------------------------------------
# Other orders
# ---------------------------------------------------------------------------

# The first integrator ramps by a1 tau/T a period whatever td is, so
# G_c = a1 (tau/T) / (z - 1) against the target -1 / (z - 1), and a1 = -T/tau.
test coefficients-2.1 {first order is -T/tau for any delay} -body {
    concat [rounded [::coefficients::solve 1 0.3 0.5]] \
            [rounded [::coefficients::solve 1 0 0.5]] \
            [rounded [::coefficients::solve 1 0 1]]
} -result {-2.000000000 -2.000000000 -1.000000000}

# Third order, NRZ, derived by hand from the zero-order-hold equivalents of
# 1/(sT)^k: 1/(z - 1), (z + 1) / (2 (z - 1)^2) and (z^2 + 4z + 1) / (6 (z - 1)^3).
# The target is ((z - 1)^3 - z^3) / (z - 1)^3 = (-3z^2 + 3z - 1) / (z - 1)^3, so
#   z^2:   a1 + a2/2 + a3/6 = -3
#   z^1: -2 a1 + 2 a3/3     =  3
#   z^0:   a1 - a2/2 + a3/6 = -1
# The first minus the third gives a2 = -2. Adding the first and third rows to
# the second gives a3 = -1, and then a1 = -11/6.
test coefficients-2.2 {third order NRZ gives -11/6, -2 and -1} -body {
    rounded [::coefficients::solve 3 0 1]
} -result {-1.833333333 -2.000000000 -1.000000000}

test coefficients-2.3 {third order names its DACs from the first integrator on} -body {
    lindex [run_tool -order 3 -td 0 -tau 1] 1
} -match glob -result {*dac1_ua*= 5.000*(a3 into integrator 1)*dac3_ua*= 9.167*(a1 into integrator 3)*}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

test coefficients-3.1 {default run prints the coefficients, currents and ratios} -body {
    lassign [run_tool] code output message
    list $code [regexp -all -inline -line {^\S+\s+=\s+\S+} $output] $message
} -result {0 {{a1             = -2.166666667} {a2             = -1.333333333}\
        {dac1_ua        = 6.667} {dac2_ua        = 10.833} {mirror_ratios  = 12}} {}}

test coefficients-3.2 {the ratio line lists IREF first} -body {
    lindex [run_tool -order 2 -td 0.25 -tau 0.75 -fullscale 10 -iref 10] 1
} -match glob -result {*mirror_ratios  = 12 : 8 : 13 *(IREF : DAC1 : DAC2)}

test coefficients-3.3 {full scale scales the DAC currents} -body {
    lindex [run_tool -fullscale 20] 1
} -match glob -result {*dac1_ua        = 13.333 *dac2_ua        = 21.667 *}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test coefficients-4.1 {tau = 0 fails} -body {
    run_tool -tau 0
} -result {1 {} {coefficients: tau must be more than 0 (got 0.0 T)}}

test coefficients-4.2 {td + tau > T fails} -body {
    run_tool -td 0.5 -tau 0.6
} -result {1 {} {coefficients: td + tau must not exceed T (got 0.5 T + 0.6 T)}}

test coefficients-4.3 {td < 0 and td = T fail} -body {
    list [lindex [run_tool -td -0.1 -tau 0.5] 2] [lindex [run_tool -td 1 -tau 0.5] 2]
} -result {{coefficients: td must lie in 0 <= td < T (got -0.1 T)}\
        {coefficients: td must lie in 0 <= td < T (got 1.0 T)}}

test coefficients-4.4 {order 0 and a fractional order fail} -body {
    list [run_tool -order 0] [lindex [run_tool -order 1.5] 0]
} -result {{1 {} {coefficients: order must be a whole number from 1 to 30, got "0"}} 1}

test coefficients-4.5 {non-numeric input fails} -body {
    list [lindex [run_tool -td quarter] 2] [lindex [run_tool -tau nan] 2] \
            [lindex [run_tool -fullscale 10uA] 2]
} -result {{coefficients: td must be a finite number, got "quarter"}\
        {coefficients: tau must be a finite number, got "nan"}\
        {coefficients: -fullscale must be a finite number, got "10uA"}}

test coefficients-4.6 {unknown options, a missing value and a negative IREF fail} -body {
    list [lindex [run_tool -delay 0.25] 0] [lindex [run_tool -td] 0] \
            [lindex [run_tool -iref -10] 2]
} -result {1 1 {coefficients: -iref must be more than 0 uA, got -10.0}}

test coefficients-4.7 {the procedures raise the same errors} -body {
    list [catch {::coefficients::solve 2 0.25 0} message] $message
} -result {1 {tau must be more than 0 (got 0.0 T)}}

cleanupTests
