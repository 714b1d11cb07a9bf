# ---------------------------------------------------------------------------
# device_count.test   tests of the MOS device count
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set tool [file join [file dirname [file dirname [file normalize [info script]]]] \
        tools device_count.tcl]
source $tool

# Exit status, standard output and standard error of the tool
proc run_tool {args} {
    set outputFile [makeFile {} device_count.stdout]
    set errorFile [makeFile {} device_count.stderr]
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
    removeFile device_count.stdout
    removeFile device_count.stderr
    return $result
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

# A made-up kit folder stands in for PDK_ROOT. Its files do not exist, so
# reading one fails the test.
set folder [makeDirectory netlists]
set kit [makeDirectory kit]
file mkdir [file join $folder cells]
set savedRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set ::env(PDK_ROOT) $kit

# inverter 2, buffer 2 x 2 + 1, top 2 x 5 + 2 = 12
makeFile [subst -nocommands {* nested count
.lib $kit/models/cornerMOShv.lib mos_tt
.include $kit/models/sg13g2_bondpad.lib
.include cells/logic.spice
.param vddd=1.2
xbuf1 a b vddd 0 buffer
xbuf2 b c vddd 0 buffer
XINV c d vddd 0 INVERTER
xr1 d 0 0 rppd w=1u l=10u m=1 ; a kit resistor, not counted
.control
xjunk a b nothere
.endc
.end
x99 a b nothere
}] top.sp $folder

makeFile {* logic cells
.include inverter.spice
.subckt buffer in out vdd vss
xa in mid vdd vss inverter
xb mid out vdd vss inverter
* a comment between continuation lines
xm3 out
+ in vss vss
+ sg13_lv_nmos w = 1u l = 0.13u
.ends
.subckt unused a
xm1 a a a a sg13_hv_nmos
.ends unused
} logic.spice [file join $folder cells]

makeFile {.subckt inverter in out vdd vss params: size=1
xm1 out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as='1u * 0.34u' ad='1u * 0.34u'
XM2 out in vdd vdd SG13_HV_PMOS
+ w=2u l=0.45u ng=1 $ a thick-oxide pull-up
.ends inverter
} inverter.spice [file join $folder cells]

proc deck {name text} {
    makeFile $text $name $::folder
}

# ---------------------------------------------------------------------------
# Counts
# ---------------------------------------------------------------------------

test device_count-1.1 {a nested netlist with includes counts 12} -body {
    ::device_count::count [file join $folder top.sp]
} -result 12

test device_count-1.2 {the command line prints the count} -body {
    run_tool [file join $folder top.sp]
} -result {0 {mos_devices = 12} {}}

test device_count-1.3 {a library section inside the deck is skipped} -body {
    ::device_count::count [deck section.sp {* library section
.lib extra
xq a b c d sg13_hv_nmos
.endl
x1 a b c d sg13_hv_pmos
.end
}]
} -cleanup {
    removeFile section.sp $folder
} -result 1

test device_count-1.4 {a deck with no devices counts 0} -body {
    ::device_count::count [deck empty.sp {* title only
r1 a 0 1k
.end
}]
} -cleanup {
    removeFile empty.sp $folder
} -result 0

test device_count-1.5 {the title line is never read as an instance} -body {
    ::device_count::count [deck title.sp {x1 a b c d nothere
x2 a b c d sg13_lv_pmos
}]
} -cleanup {
    removeFile title.sp $folder
} -result 1

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test device_count-2.1 {an undefined subcircuit fails} -body {
    run_tool [deck undefined.sp {* undefined
.include cells/logic.spice
x1 a b vddd 0 buffer
x2 a b vddd 0 bufer
}]
} -cleanup {
    removeFile undefined.sp $folder
} -match glob -result {1 {} {device_count: *undefined.sp:4: subcircuit bufer is neither defined nor a kit device}}

test device_count-2.2 {a missing include fails} -body {
    run_tool [deck missing.sp {* missing include
.include cells/absent.spice
}]
} -cleanup {
    removeFile missing.sp $folder
} -match glob -result {1 {} {device_count: "*missing.sp" includes "*absent.spice", which does not exist}}

test device_count-2.3 {a subcircuit that contains itself fails} -body {
    run_tool [deck loop.sp {* loop
.subckt ring a
x1 a ring
.ends
x1 a ring
}]
} -cleanup {
    removeFile loop.sp $folder
} -result {1 {} {device_count: subcircuit ring instantiates itself}}

test device_count-2.4 {an M element fails} -body {
    lindex [run_tool [deck element.sp {* element
m1 d g s b nmos1 w=1u l=1u
}]] 2
} -cleanup {
    removeFile element.sp $folder
} -match glob -result {device_count: *element.sp:2: MOS element "m1" is not one of the kit's MOS subcircuits*}

test device_count-2.5 {a subcircuit without .ends fails} -body {
    lindex [run_tool [deck open.sp {* open
.subckt half a
x1 a a a a sg13_hv_nmos
}]] 2
} -cleanup {
    removeFile open.sp $folder
} -match glob -result {device_count: subcircuit half (at *open.sp:2) has no .ends}

test device_count-2.6 {a subcircuit defined twice fails} -body {
    lindex [run_tool [deck twice.sp {* twice
.subckt cell a
.ends
.subckt CELL a
.ends
}]] 2
} -cleanup {
    removeFile twice.sp $folder
} -match glob -result {device_count: *twice.sp:4: subcircuit cell is defined again (first at *twice.sp:2)}

test device_count-2.7 {a missing deck and a missing argument fail} -body {
    list [run_tool [file join $folder absent.sp]] [run_tool]
} -match glob -result {{1 {} {device_count: deck "*absent.sp" does not exist}}\
        {1 {} {device_count: usage: device_count.tcl DECK}}}

test device_count-2.8 {an unset PDK_ROOT fails} -setup {
    unset ::env(PDK_ROOT)
} -body {
    run_tool [file join $folder top.sp]
} -cleanup {
    set ::env(PDK_ROOT) $kit
} -result {1 {} {device_count: PDK_ROOT is not set, so the kit's files cannot be told from the deck's}}

test device_count-2.9 {an instance with no subcircuit name fails} -body {
    lindex [run_tool [deck bare.sp {* bare
x1 w=1u
}]] 2
} -cleanup {
    removeFile bare.sp $folder
} -match glob -result {device_count: *bare.sp:2: instance "x1 w=1u" names no subcircuit}

if {$savedRoot eq ""} {
    unset -nocomplain ::env(PDK_ROOT)
} else {
    set ::env(PDK_ROOT) $savedRoot
}
removeDirectory netlists
removeDirectory kit
cleanupTests
