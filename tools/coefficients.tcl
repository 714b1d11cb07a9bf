#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# coefficients.tcl   feedback coefficients of a CT sigma-delta loop
# ---------------------------------------------------------------------------
#
# The loop filter is K(s) = a1/(Ts) + ... + an/(Ts)^n and the DAC pulse is
# u(t - td) - u(t - td - tau), as in section II (Fig. 1, eq. 6) of "A
# Current-Mode Continuous-Time Sigma-Delta Modulator with Delayed
# Return-to-Zero Feedback". The loop gain is taken to the z domain with the
# residue form of the modified z-transform (section II.A, eq. 8) and matched
# to the discrete-time loop gain of NTF = (1 - z^-1)^n in the form C A = D B
# (section III, eqs. 12 to 15) of "Systematic Approach for Discrete-Time to
# Continuous-Time Transformation of Sigma-Delta Modulators". Note that a_n
# feeds the first integrator and a1 the last one.

namespace eval ::coefficients {
    variable orderLimit    30
    variable ratioLimit    1000
    variable fractionLimit 1000
}

# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

proc ::coefficients::number {name value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || abs($number) > 1e300} {
        error "$name must be a finite number, got \"$value\""
    }
    return $number
}

# Orders above the limit were not checked against exact rational arithmetic.
proc ::coefficients::check_pulse {order td tau} {
    variable orderLimit
    if {![string is entier -strict $order] || $order < 1 || $order > $orderLimit} {
        error "order must be a whole number from 1 to $orderLimit, got \"$order\""
    }
    set td  [number td $td]
    set tau [number tau $tau]
    if {$tau <= 0.0} {
        error "tau must be more than 0 (got $tau T)"
    }
    if {$td < 0.0 || $td >= 1.0} {
        error "td must lie in 0 <= td < T (got $td T)"
    }

    # Decimal fractions such as 0.35 + 0.65 may round just above 1.
    if {$td + $tau > 1.0 + 1e-12} {
        error "td + tau must not exceed T (got $td T + $tau T)"
    }
    return [list $order $td $tau]
}

# ---------------------------------------------------------------------------
# Power series in x = Ts
# ---------------------------------------------------------------------------

proc ::coefficients::exp_series {rate degree} {
    set series {}
    set term 1.0
    for {set i 0} {$i <= $degree} {incr i} {
        lappend series $term
        set term [expr {$term * $rate / ($i + 1)}]
    }
    return $series
}

proc ::coefficients::series_product {first second degree} {
    set product [lrepeat [expr {$degree + 1}] 0.0]
    for {set i 0} {$i <= $degree} {incr i} {
        for {set j 0} {$i + $j <= $degree} {incr j} {
            lset product [expr {$i + $j}] [expr {[lindex $product [expr {$i + $j}]]
                    + [lindex $first $i] * [lindex $second $j]}]
        }
    }
    return $product
}

# Residue of e^(mTs) / (T^k s^(k+1) (z - e^(Ts))) at s = 0. With w = 1/(z - 1),
# 1/(z - e^x) = sum_j w^(j+1) (e^x - 1)^j, so the residue is
# sum_j c(k,j) / (z - 1)^(j+1) with c(k,j) = [x^k] e^(mx) (e^x - 1)^j.
# The result is the table c(k,j) for k = 1..order and j = 0..k.
proc ::coefficients::residue_table {m order} {
    set step [exp_series 1.0 $order]
    lset step 0 0.0
    set shifted [exp_series $m $order]

    set power [lrepeat [expr {$order + 1}] 0.0]
    lset power 0 1.0
    set columns {}
    for {set j 0} {$j <= $order} {incr j} {
        lappend columns [series_product $shifted $power $order]
        set power [series_product $power $step $order]
    }

    set table {}
    for {set k 1} {$k <= $order} {incr k} {
        set row {}
        for {set j 0} {$j <= $k} {incr j} {
            lappend row [lindex $columns $j $k]
        }
        lappend table $row
    }
    return $table
}

# ---------------------------------------------------------------------------
# Numerator match
# ---------------------------------------------------------------------------

# Numerators are matched in powers of y = z - 1 rather than of z. Both express
# the same identity, but this basis keeps the system triangular and free of
# binomial terms, which cost eight digits by order 20 in powers of z.

proc ::coefficients::binomial {n k} {
    set value 1.0
    for {set i 1} {$i <= $k} {incr i} {
        set value [expr {$value * ($n - $k + $i) / $i}]
    }
    return $value
}

# Target loop gain 1 - 1/NTF = ((z - 1)^n - z^n) / (z - 1)^n. Its numerator
# is -sum C(n,i) y^i for i = 0..n-1, listed from y^(n-1) down to y^0.
proc ::coefficients::target_numerator {order} {
    set numerator {}
    for {set i [expr {$order - 1}]} {$i >= 0} {incr i -1} {
        lappend numerator [expr {-[binomial $order $i]}]
    }
    return $numerator
}

# Row j holds the y^(n-1-j) coefficient of G_c(z) (z - 1)^n, column k the
# a_k term: c(k,j) at m1 minus c(k,j) at m2. The j = k term is 1 at every m,
# so it cancels between the two pulse edges.
proc ::coefficients::loop_matrix {order m1 m2} {
    set rising  [residue_table $m1 $order]
    set falling [residue_table $m2 $order]

    set matrix {}
    for {set j 0} {$j < $order} {incr j} {
        set row {}
        for {set k 1} {$k <= $order} {incr k} {
            if {$j < $k} {
                lappend row [expr {[lindex $rising [expr {$k - 1}] $j]
                        - [lindex $falling [expr {$k - 1}] $j]}]
            } else {
                lappend row 0.0
            }
        }
        lappend matrix $row
    }
    return $matrix
}

# ---------------------------------------------------------------------------
# Linear system
# ---------------------------------------------------------------------------

proc ::coefficients::solve_linear {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    if {$scale == 0.0} {
        error "the coefficient matrix is zero"
    }

    set rows {}
    foreach row $matrix value $vector {
        lappend rows [concat $row [list $value]]
    }

    # Elimination with partial pivoting
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $rows $r $col]) > abs([lindex $rows $pivot $col])} {
                set pivot $r
            }
        }
        if {abs([lindex $rows $pivot $col]) < 1e-13 * $scale} {
            error "the coefficient matrix is singular"
        }
        if {$pivot != $col} {
            set swap [lindex $rows $col]
            lset rows $col [lindex $rows $pivot]
            lset rows $pivot $swap
        }
        set head [lindex $rows $col]
        for {set r [expr {$col + 1}]} {$r < $size} {incr r} {
            set factor [expr {[lindex $rows $r $col] / [lindex $head $col]}]
            if {$factor == 0.0} {
                continue
            }
            set row [lindex $rows $r]
            for {set c $col} {$c <= $size} {incr c} {
                lset row $c [expr {[lindex $row $c] - $factor * [lindex $head $c]}]
            }
            lset rows $r $row
        }
    }

    # Back substitution
    set solution [lrepeat $size 0.0]
    for {set r [expr {$size - 1}]} {$r >= 0} {incr r -1} {
        set sum [lindex $rows $r $size]
        for {set c [expr {$r + 1}]} {$c < $size} {incr c} {
            set sum [expr {$sum - [lindex $rows $r $c] * [lindex $solution $c]}]
        }
        lset solution $r [expr {$sum / [lindex $rows $r $r]}]
    }
    return $solution
}

# ---------------------------------------------------------------------------
# Coefficients
# ---------------------------------------------------------------------------

proc ::coefficients::solve {order td tau} {
    lassign [check_pulse $order $td $tau] order td tau
    set m1 [expr {1.0 - $td}]
    set m2 [expr {max(0.0, 1.0 - $td - $tau)}]

    set matrix [loop_matrix $order $m1 $m2]
    set target [target_numerator $order]
    set result [solve_linear $matrix $target]

    # Loop-gain match
    set worst 0.0
    set size 0.0
    foreach row $matrix wanted $target {
        set sum 0.0
        foreach value $row coefficient $result {
            set sum [expr {$sum + $value * $coefficient}]
        }
        set worst [expr {max($worst, abs($sum - $wanted))}]
        set size [expr {max($size, abs($wanted))}]
    }
    if {$worst > 1e-9 * $size} {
        error "order $order loses the loop-gain match to rounding\
                (residual [format %.3g [expr {$worst / $size}]])"
    }
    return $result
}

# DAC k drives integrator k, which takes a_(n+1-k).
proc ::coefficients::dac_currents {coefficients fullscale} {
    set currents {}
    foreach value [lreverse $coefficients] {
        lappend currents [expr {abs($value) * $fullscale / 2.0}]
    }
    return $currents
}

proc ::coefficients::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# Smallest whole units IREF : DAC1 : ... : DACn, or an empty list when no
# exact ratio exists with IREF at or below the limit.
proc ::coefficients::mirror_ratios {iref currents} {
    variable ratioLimit
    set ratios [lmap current $currents {expr {$current / $iref}}]
    for {set units 1} {$units <= $ratioLimit} {incr units} {
        set counts [list $units]
        foreach ratio $ratios {
            set scaled [expr {$ratio * $units}]
            set count [expr {round($scaled)}]
            if {abs($scaled - $count) > 1e-6 * max(1.0, $scaled)} {
                break
            }
            lappend counts $count
        }
        if {[llength $counts] == [llength $ratios] + 1} {
            set divisor 0
            foreach count $counts {
                set divisor [gcd $divisor $count]
            }
            return [lmap count $counts {expr {$count / $divisor}}]
        }
    }
    return {}
}

proc ::coefficients::fraction {value} {
    variable fractionLimit
    for {set denominator 1} {$denominator <= $fractionLimit} {incr denominator} {
        set numerator [expr {round($value * $denominator)}]
        if {abs($value - double($numerator) / $denominator) < 1e-11 * max(1.0, abs($value))} {
            if {$denominator == 1} {
                return $numerator
            }
            return $numerator/$denominator
        }
    }
    return ""
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

proc ::coefficients::parse_options {arguments} {
    set options [dict create -order 2 -td 0.25 -tau 0.75 -fullscale 10 -iref 10]
    if {[llength $arguments] % 2} {
        error "options come in pairs (-order N -td F -tau F -fullscale UA -iref UA),\
                got \"$arguments\""
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option \"$name\"; expected -order, -td, -tau, -fullscale or -iref"
        }
        dict set options $name $value
    }
    foreach name {-fullscale -iref} {
        set value [number $name [dict get $options $name]]
        if {$value <= 0.0} {
            error "$name must be more than 0 uA, got $value"
        }
        dict set options $name $value
    }
    return $options
}

proc ::coefficients::report {options} {
    set order     [dict get $options -order]
    set td        [dict get $options -td]
    set tau       [dict get $options -tau]
    set fullscale [dict get $options -fullscale]
    set iref      [dict get $options -iref]

    set coefficients [solve $order $td $tau]
    set currents [dac_currents $coefficients $fullscale]
    set ratios [mirror_ratios $iref $currents]

    set lines {}
    set k 0
    foreach value $coefficients {
        incr k
        set exact [fraction $value]
        set text [format %.10g $value]
        if {$exact ne "" && $exact ne $text} {
            set text [format "%-20s (%s)" $text $exact]
        }
        lappend lines [format "%-14s = %s" a$k $text]
    }

    set names {IREF}
    set k 0
    foreach current $currents {
        incr k
        set source a[expr {$order + 1 - $k}]
        lappend lines [format "%-14s = %-20s (%s into integrator %d)" \
                dac${k}_ua [format %.3f $current] $source $k]
        lappend names DAC$k
    }
    if {[llength $ratios]} {
        lappend lines [format "%-14s = %-20s (%s)" mirror_ratios \
                [join $ratios " : "] [join $names " : "]]
    }
    return [list [join $lines \n] [llength $ratios]]
}

proc ::coefficients::main {arguments} {
    variable ratioLimit
    if {[catch {report [parse_options $arguments]} result]} {
        puts stderr "coefficients: $result"
        return 1
    }
    lassign $result text found
    puts $text
    if {!$found} {
        puts stderr "coefficients: note: no whole-unit mirror ratio with IREF\
                at $ratioLimit units or fewer"
    }
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::coefficients::main $::argv]
}
