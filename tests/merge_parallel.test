# ---------------------------------------------------------------------------
# merge_parallel.test   tests of the parallel-unit merge
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set tool [file join [file dirname [file dirname [file normalize [info script]]]] \
        tools merge_parallel.tcl]
source $tool

# Exit status, standard output and standard error of the tool
proc run_tool {args} {
    set outputFile [makeFile {} merge_parallel.stdout]
    set errorFile [makeFile {} merge_parallel.stderr]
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
    removeFile merge_parallel.stdout
    removeFile merge_parallel.stderr
    return $result
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc netlist {name body} {
    return [makeFile ".subckt cell a b g vss\n$body\n.ends cell\n" $name]
}

# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------

test merge_parallel-1.1 {two units of one stack level become one device} -body {
    set input [netlist two.sp [join {
        {X1 a g b vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=18u l=10u}
        {X2 a g b vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=18u l=10u}
        {C1 a vss 2f}
    } \n]]
    set output [file join [temporaryDirectory] two.out]
    list [run_tool $input $output] [slurp $output]
} -cleanup {
    removeFile two.sp
    removeFile two.out
} -result [list {0 {merge_parallel: 2 MOS devices in two.sp, 1 after merging} {}} \
        ".subckt cell a b g vss\nX1 a g b vss sg13_hv_nmos ad=2e-12 pd=4e-06 as=2e-12 ps=4e-06 w=3.6e-05 l=10u ng=2\nC1 a vss 2f\n.ends cell\n"]

# Unequal widths in both orders and swapped drain and source give one sum.
test merge_parallel-1.2 {swapped ends and either order give the same width} -body {
    set first [netlist forward.sp [join {
        {X1 a g b vss sg13_hv_pmos w=1.5u l=2u}
        {X2 b g a vss sg13_hv_pmos w=4.5u l=2u ng=3}
    } \n]]
    set second [netlist backward.sp [join {
        {X1 b g a vss sg13_hv_pmos w=4.5u l=2u ng=3}
        {X2 a g b vss sg13_hv_pmos w=1.5u l=2u}
    } \n]]
    set out1 [file join [temporaryDirectory] forward.out]
    set out2 [file join [temporaryDirectory] backward.out]
    ::merge_parallel::merge $first $out1
    ::merge_parallel::merge $second $out2
    list [regexp -inline {w=\S+} [slurp $out1]] [regexp -inline {w=\S+} [slurp $out2]]
} -cleanup {
    foreach name {forward.sp backward.sp forward.out backward.out} {
        removeFile $name
    }
} -result {w=6e-06 w=6e-06}

test merge_parallel-1.3 {another gate, bulk, length or model keeps devices apart} -body {
    set input [netlist apart.sp [join {
        {X1 a g b vss sg13_hv_nmos w=2u l=1u}
        {X2 a b b vss sg13_hv_nmos w=2u l=1u}
        {X3 a g b a sg13_hv_nmos w=2u l=1u}
        {X4 a g b vss sg13_hv_nmos w=2u l=2u}
        {X5 a g b vss sg13_hv_pmos w=2u l=1u}
        {X6 a g vss vss sg13_hv_nmos w=2u l=1u}
    } \n]]
    ::merge_parallel::merge $input [file join [temporaryDirectory] apart.out]
} -cleanup {
    removeFile apart.sp
    removeFile apart.out
} -result {6 6}

test merge_parallel-1.4 {a series stack keeps every level} -body {
    set input [netlist stack.sp [join {
        {X1 a g m1 vss sg13_hv_nmos w=18u l=10u}
        {X2 m1 g vss vss sg13_hv_nmos w=18u l=10u}
        {X3 a g m1 vss sg13_hv_nmos w=18u l=10u}
        {X4 m1 g vss vss sg13_hv_nmos w=18u l=10u}
    } \n]]
    ::merge_parallel::merge $input [file join [temporaryDirectory] stack.out]
} -cleanup {
    removeFile stack.sp
    removeFile stack.out
} -result {4 2}

test merge_parallel-1.6 {finger counts add up, so the finger width is kept} -body {
    set input [netlist fingers.sp [join {
        {X1 a g b vss sg13_hv_nmos w=3u l=2u ng=2}
        {X2 a g b vss sg13_hv_nmos w=1.5u l=2u}
        {X3 b g a vss sg13_hv_nmos w=1.5u l=2u ng=1}
    } \n]]
    set output [file join [temporaryDirectory] fingers.out]
    ::merge_parallel::merge $input $output
    regexp -inline {w=\S+ l=\S+ ng=\S+} [slurp $output]
} -cleanup {
    removeFile fingers.sp
    removeFile fingers.out
} -result {{w=6e-06 l=2u ng=4}}

test merge_parallel-1.8 {another finger width keeps devices apart} -body {
    set input [netlist widths.sp "X1 a g b vss sg13_hv_nmos w=3u l=2u\nX2 a g b vss sg13_hv_nmos w=1.5u l=2u"]
    ::merge_parallel::merge $input [file join [temporaryDirectory] widths.out]
} -cleanup {
    removeFile widths.sp
    removeFile widths.out
} -result {2 2}

test merge_parallel-1.7 {a multiplier is refused} -body {
    set input [netlist multiplier.sp "X1 a g b vss sg13_hv_nmos w=1u l=1u m=2\nX2 a g b vss sg13_hv_nmos w=1u l=1u"]
    ::merge_parallel::merge $input [file join [temporaryDirectory] multiplier.out]
} -cleanup {
    removeFile multiplier.sp
} -returnCodes error -match glob -result {*line 3: X2 or X1 carries m, which is not merged}

test merge_parallel-1.5 {continuation lines are read} -body {
    set input [netlist joined.sp "X1 a g b vss sg13_hv_nmos\n+ w=1u l=1u\nX2 a g b vss sg13_hv_nmos w=1u\n+ l=1u"]
    set output [file join [temporaryDirectory] joined.out]
    ::merge_parallel::merge $input $output
    regexp -inline {w=\S+} [slurp $output]
} -cleanup {
    removeFile joined.sp
    removeFile joined.out
} -result {w=2e-06}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test merge_parallel-2.1 {a missing input fails and writes nothing} -body {
    set output [file join [temporaryDirectory] none.out]
    list [run_tool [file join [temporaryDirectory] absent.sp] $output] [file exists $output]
} -match glob -result {{1 {} {merge_parallel: netlist "*absent.sp" does not exist}} 0}

test merge_parallel-2.2 {a garbled device line fails with its line number} -body {
    set input [netlist garbled.sp "X1 a g b vss sg13_hv_nmos w=1u l=1u\nX2 a g b vss sg13_hv_nmos w=1u l=abc"]
    set output [file join [temporaryDirectory] garbled.out]
    list [run_tool $input $output] [file exists $output]
} -cleanup {
    removeFile garbled.sp
} -match glob -result {{1 {} {merge_parallel: *garbled.sp line 3: "abc" is not a number}} 0}

test merge_parallel-2.3 {a device without a width fails} -body {
    set input [netlist nowidth.sp "X1 a g b vss sg13_hv_nmos l=1u"]
    lrange [run_tool $input [file join [temporaryDirectory] nowidth.out]] 0 end
} -cleanup {
    removeFile nowidth.sp
} -match glob -result {1 {} {merge_parallel: *nowidth.sp line 2: device X1 has no w}}

test merge_parallel-2.4 {a file without a subcircuit or without devices fails} -body {
    set plain [makeFile "X1 a g b vss sg13_hv_nmos w=1u l=1u\n" plain.sp]
    set empty [netlist empty.sp "C1 a vss 1f"]
    list [lindex [run_tool $plain [file join [temporaryDirectory] plain.out]] 2] \
            [lindex [run_tool $empty [file join [temporaryDirectory] empty.out]] 2]
} -cleanup {
    removeFile plain.sp
    removeFile empty.sp
} -match glob -result {{merge_parallel: netlist "*plain.sp" holds no .subckt} {merge_parallel: netlist "*empty.sp" holds no MOS device}}

test merge_parallel-2.5 {bad arguments fail} -setup {
    set input [netlist args.sp "X1 a g b vss sg13_hv_nmos w=1u l=1u"]
} -body {
    list [lindex [run_tool] 0] [lindex [run_tool $input] 0] [lindex [run_tool $input $input] 0] \
            [lindex [run_tool $input a b] 0]
} -cleanup {
    removeFile args.sp
} -result {1 1 1 1}

cleanupTests
