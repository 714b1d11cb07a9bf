# ---------------------------------------------------------------------------
# decimator_bench.test   tests of the decimator bench script
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tb decimator_bench.tcl]
source $tool

proc case_file {name text} {
    makeFile $text $name
}

# A copy of the bench, the design and the given cases in a scratch tree
proc scratch_tree {name cases} {
    set tree [makeDirectory $name]
    file delete -force $tree
    file mkdir $tree
    foreach folder {rtl tb} {
        file copy [file join $::root $folder] [file join $tree $folder]
    }
    if {$cases ne "none"} {
        file mkdir [file join $tree tests cases]
        foreach {file text} $cases {
            set channel [open [file join $tree tests cases $file] w]
            puts $channel $text
            close $channel
        }
    }
    return $tree
}

# Exit status, standard output and standard error of the tree's bench
proc run_bench {tree} {
    set outputFile [file join $tree bench.stdout]
    set errorFile [file join $tree bench.stderr]
    set code 0
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $tree run]
    if {[catch {exec [info nameofexecutable] [file join $tree tb decimator_bench.tcl] \
            > $outputFile 2> $errorFile} problem options]} {
        set details [dict get $options -errorcode]
        set code [expr {[lindex $details 0] eq "CHILDSTATUS" ? [lindex $details 2] : $problem}]
    }
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    set result [list $code]
    foreach path [list $outputFile $errorFile] {
        set channel [open $path]
        lappend result [string trimright [read $channel]]
        close $channel
    }
    return $result
}

# ---------------------------------------------------------------------------
# Case files
# ---------------------------------------------------------------------------

test decimator_bench-1.1 {comments and whitespace are dropped} -body {
    ::decimator_bench::read_case [case_file good.bits "# by hand\n01 1\n\t10\r\n\n# end\n0"]
} -cleanup {
    removeFile good.bits
} -result 011100

test decimator_bench-1.2 {any other character is refused with its line} -body {
    ::decimator_bench::read_case [case_file bad.bits "# by hand\n0101\n01x1\n"]
} -cleanup {
    removeFile bad.bits
} -returnCodes error -match glob -result {*bad.bits line 3: unexpected character 'x'}

test decimator_bench-1.3 {a '#' inside a line is no comment} -body {
    ::decimator_bench::read_case [case_file late.bits "0101 # not here\n"]
} -cleanup {
    removeFile late.bits
} -returnCodes error -match glob -result {*late.bits line 1: unexpected character '#'}

test decimator_bench-1.4 {a case without bits is refused} -body {
    ::decimator_bench::read_case [case_file empty.bits "# nothing\n\n"]
} -cleanup {
    removeFile empty.bits
} -returnCodes error -match glob -result {*empty.bits: holds no bits}

test decimator_bench-1.5 {a missing case file is refused} -body {
    ::decimator_bench::read_case [file join [temporaryDirectory] absent.bits]
} -returnCodes error -match glob -result {*absent.bits: no such case file}

test decimator_bench-1.6 {a missing folder is refused} -body {
    ::decimator_bench::case_files [file join [temporaryDirectory] absent]
} -returnCodes error -match glob -result {*absent: no case folder}

test decimator_bench-1.7 {a folder without *.bits is refused} -setup {
    set folder [makeDirectory nocases]
    makeFile 0101 notes.txt $folder
} -body {
    ::decimator_bench::case_files $folder
} -cleanup {
    removeDirectory nocases
} -returnCodes error -match glob -result {*nocases: no \*.bits case files}

test decimator_bench-1.8 {every *.bits file is taken, sorted} -setup {
    set folder [makeDirectory twocases]
    makeFile 1 b.bits $folder
    makeFile 0 model_a.bits $folder
    makeFile 0 a.bits $folder
} -body {
    lmap path [::decimator_bench::case_files $folder] {file tail $path}
} -cleanup {
    removeDirectory twocases
} -result {a.bits b.bits model_a.bits}

# ---------------------------------------------------------------------------
# Whole script
# ---------------------------------------------------------------------------

test decimator_bench-2.1 {a garbled case fails before any simulation} -body {
    set tree [scratch_tree garbled {good.bits 0101 bad.bits "01\n012"}]
    lassign [run_bench $tree] code output problem
    list $code $output [string match {*bad.bits line 2: unexpected character '2'} $problem] \
            [file exists [file join $tree run decimator_tb.vvp]]
} -cleanup {
    removeDirectory garbled
} -result {1 {} 1 0}

test decimator_bench-2.2 {a missing case folder fails} -body {
    set tree [scratch_tree nofolder none]
    lassign [run_bench $tree] code output problem
    list $code $output [string match {*tests/cases: no case folder} $problem]
} -cleanup {
    removeDirectory nofolder
} -result {1 {} 1}

test decimator_bench-2.3 {a missing simulator fails} -setup {
    set tree [scratch_tree nosimulator {ones.bits 1111}]
    set savedPath $::env(PATH)
    set ::env(PATH) [makeDirectory emptybin]
} -body {
    lassign [run_bench $tree] code output problem
    list $code $output $problem
} -cleanup {
    set ::env(PATH) $savedPath
    removeDirectory emptybin
    removeDirectory nosimulator
} -result {1 {} {decimator_bench: iverilog is not installed}}

test decimator_bench-2.4 {a bench that prints no summary fails} -body {
    set tree [scratch_tree nosummary {ones.bits 1111}]
    set channel [open [file join $tree tb decimator_tb.sv] w]
    puts $channel "module decimator_tb; initial \$finish; endmodule"
    close $channel
    lassign [run_bench $tree] code output problem
    list $code $output [string match {*no summary line in *bench.log} $problem]
} -cleanup {
    removeDirectory nosummary
} -result {1 {} 1}

test decimator_bench-2.5 {a design that does not compile fails} -body {
    set tree [scratch_tree broken {ones.bits 1111}]
    set channel [open [file join $tree rtl sinc3_decimator.sv] a]
    puts $channel "module broken ("
    close $channel
    lassign [run_bench $tree] code output problem
    list $code $output [string match {*iverilog failed; see *compile.log} $problem]
} -cleanup {
    removeDirectory broken
} -result {1 {} 1}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

# 1024 ones give words 0 to 8, and the restart section of the bench adds 19.
test decimator_bench-3.1 {full scale passes with every word counted} -body {
    set tree [scratch_tree fullscale [list ones.bits [string repeat 1 1024]]]
    run_bench $tree
} -cleanup {
    removeDirectory fullscale
} -result [list 0 "failures = 0\nchecked_words = 28\nunknown_outputs = 0" {}]

test decimator_bench-3.2 {the planted comb fault is caught} -body {
    set tree [scratch_tree combfault [list ones.bits [string repeat 1 1024]]]
    exec patch -p1 -d $tree -i [file join $root tests faults sinc3_comb_delay.patch]
    lassign [run_bench $tree] code output
    regexp {failures = (\d+)} $output -> failures
    list $code [expr {$failures > 0}]
} -cleanup {
    removeDirectory combfault
} -result {0 1}

cleanupTests
