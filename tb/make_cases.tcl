#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# make_cases.tcl   writes the decimator's bitstream cases
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root tests cases]

# Named seed of the random case
set random_case_seed 0x1f2e3d4c

# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

proc repeated {pattern count} {
    string repeat $pattern $count
}

# Bits from a 32-bit Galois LFSR
proc random_bits {seed count} {
    set state [expr {$seed & 0xffffffff}]
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        set low [expr {$state & 1}]
        set state [expr {$state >> 1}]
        if {$low} {
            set state [expr {$state ^ 0x80200003}]
        }
        append bits [expr {$state & 1}]
    }
    return $bits
}

# First-order modulator of integer levels in [-scale, scale], exact in integers
proc modulate {levels scale} {
    set accumulator 0
    set bits {}
    foreach level $levels {
        set decision [expr {$accumulator >= 0 ? 1 : -1}]
        append bits [expr {$decision > 0 ? 1 : 0}]
        incr accumulator [expr {$level - $decision * $scale}]
    }
    return $bits
}

proc ramp {from to count} {
    set levels {}
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [expr {$from + ($to - $from) * $index / $count}]
    }
    return $levels
}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

proc write_case {name description bits} {
    set channel [open [file join $::folder $name.bits] w]
    puts $channel "# made by tb/make_cases.tcl: $description"
    for {set index 0} {$index < [string length $bits]} {incr index 64} {
        puts $channel [string range $bits $index [expr {$index + 63}]]
    }
    close $channel
}

file mkdir $folder

write_case all_ones "1024 ones, positive full scale" [repeated 1 1024]
write_case all_zeros "1024 zeros, negative full scale" [repeated 0 1024]
write_case alternating "512 pairs of 1 0, zero input" [repeated 10 512]
write_case half_scale "first-order modulator at +1/2 for 1024 bits" \
        [modulate [lrepeat 1024 512] 1024]
write_case random "4096 bits of a 32-bit LFSR, seed random_case_seed = $random_case_seed" \
        [random_bits $random_case_seed 4096]

set sweep [concat [ramp 0 1024 1024] [lrepeat 512 1024] [ramp 1024 -1024 2048] \
        [lrepeat 512 -1024] [ramp -1024 0 1024]]
write_case full_scale_sweep \
        "first-order modulator ramped from 0 to +1, held, ramped to -1, held, back to 0" \
        [modulate $sweep 1024]
