# ---------------------------------------------------------------------------
# rz_dac1.tcl   first feedback DAC drawn in Magic
# ---------------------------------------------------------------------------
# Run from the project root by make layout; writes build/layout/rz_dac1.gds.

drc off
set output build/layout/rz_dac1.gds
file mkdir [file dirname $output]
cellname create rz_dac1_parts
load rz_dac1_parts

# ---------------------------------------------------------------------------
# Drawing helpers (um)
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# square via centred on a point, with its metals
proc via {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# tap diffusion with its contact set in by 0.2 um, as Magic places cuts
# at the contact's own edge
proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# One generated cell per size; gate contacts top and bottom keep it centred.
proc device {type w l} {
    global devices
    if {![info exists devices($type,$w,$l)]} {
        set devices($type,$w,$l) [magic::gencell_makecell sg13g2::$type \
            w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    return $devices($type,$w,$l)
}

# Generating a cell moves the edit cell, so every size is made before any is placed.
foreach {type w l} {
    sg13_hv_nmos 28.8 10  sg13_hv_nmos 10 1  sg13_hv_nmos 15 1  sg13_hv_nmos 7.7 10
    sg13_hv_pmos 1 0.45 sg13_hv_pmos 53 0.5 sg13_hv_pmos 24 10 sg13_hv_pmos 6 10
    sg13_hv_pmos 36 10
} {
    device $type $w $l
}
load rz_dac1_parts

proc place {type w l x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell [device $type $w $l] $orient child 0 0
}

# Source/drain strip of a placed device: side -1 left, +1 right
proc strip {x l side} {
    return [list [expr {$x + $side * ($l / 2.0 + 0.06)}] [expr {$x + $side * ($l / 2.0 + 0.32)}]]
}

# Strip led out sideways at height yc, ending at xend
proc stub {x l side yc xend {half 0.3}} {
    lassign [strip $x $l $side] inner outer
    rect metal1 $inner [expr {$yc - $half}] $xend [expr {$yc + $half}]
}

# Strip led past the device end (dir -1 down, +1 up) to height yend,
# jogging outward first to clear the gate contact
proc tail {x y w l side dir yend} {
    lassign [strip $x $l $side] inner outer
    set edge [expr {$y + $dir * ($w / 2.0 - 0.07)}]
    set out [expr {$outer + $side * 0.3}]
    rect metal1 $inner [expr {$edge - $dir * 0.6}] $out $edge
    rect metal1 $outer [expr {$edge - $dir * 0.6}] $out $yend
    return [expr {($outer + $out) / 2.0}]
}

# Gate contact of a placed device (dir +1 top, -1 bottom)
proc gate {x y w l dir} {
    set near [expr {$y + $dir * ($w / 2.0 + 0.14)}]
    set far  [expr {$y + $dir * ($w / 2.0 + 0.30)}]
    return [list [expr {$x - $l / 2.0 + 0.02}] [expr {min($near, $far)}] \
                 [expr {$x + $l / 2.0 - 0.02}] [expr {max($near, $far)}]]
}

# ---------------------------------------------------------------------------
# Matched NMOS array
# ---------------------------------------------------------------------------
# Every unit is a stack of eight 28.8/10 devices along x; the rows are ordered
# so that MR (3 units) and each switched source (2 units) share one centroid.
# Rows 0 and 12 are poly-only dummies on VSS, which keep the gate pattern of
# the edge units without adding devices to the simulated netlist. A substrate tap runs
# between every two rows, so no device is far from a tie.

set unitW    28.8
set unitL    10
set stack    8
set pitchX   15.2
set pitchY   33.0
set rows     {dummy mr ap bn an bp mr bp an bn ap mr dummy}
set sources  {mr ap bp an bn}
set drainNet {ap aap bp abp mr vns bn abn an aan}
set trackX   {aap -6.2 abp -7.0 vns -7.8 abn -8.6 aan -9.4}
set lastX    [expr {($stack - 1) * $pitchX}]
set vssBar   [expr {$lastX + 5.9}]
set ringL    -12.0
set ringR    [expr {$vssBar + 3.8}]
set ringT    253.0
set row0     [expr {$ringT - 17.5 - 12 * $pitchY}]
set ringB    [expr {$row0 - 17.5}]

for {set r 0} {$r < [llength $rows]} {incr r} {
    set kind [lindex $rows $r]
    set y [expr {$row0 + $r * $pitchY}]
    if {$kind eq "dummy"} {
        # each stripe tied to the ring beside it, so no net floats
        set side [expr {$r == 0 ? -1 : 1}]
        set ring [expr {$r == 0 ? $ringB + 0.6 : $ringT - 0.6}]
        for {set k 0} {$k < $stack} {incr k} {
            set x [expr {$k * $pitchX}]
            rect poly [expr {$x - $unitL / 2.0}] [expr {$y - $unitW / 2.0 - 0.2}] \
                [expr {$x + $unitL / 2.0}] [expr {$y + $unitW / 2.0 + 0.2}]
            set end [expr {$y + $side * ($unitW / 2.0 + 0.2)}]
            set cut [expr {$end + $side * 0.7}]
            rect poly [expr {$x - 0.45}] $end [expr {$x + 0.45}] [expr {$cut + $side * 0.45}]
            rect pc [expr {$x - 0.2}] [expr {$cut - 0.2}] [expr {$x + 0.2}] [expr {$cut + 0.2}]
            rect metal1 [expr {$x - 0.35}] [expr {$cut - $side * 0.35}] [expr {$x + 0.35}] $ring
        }
        if {$r < 12} {
            set ty [expr {$y + $pitchY / 2.0}]
            tap hvpsd hvpsc $ringL [expr {$ty - 0.4}] $ringR [expr {$ty + 0.4}]
        }
        continue
    }
    for {set k 0} {$k < $stack} {incr k} {
        place sg13_hv_nmos $unitW $unitL [expr {$k * $pitchX}] $y
    }

    # series joints, each tied to its source's track in the gap
    for {set k 0} {$k < $stack - 1} {incr k} {
        set x [expr {$k * $pitchX}]
        rect metal1 [expr {$x + 5.06}] [expr {$y - 4.0}] [expr {$x + $pitchX - 5.06}] [expr {$y + 4.0}]
        set track [expr {$x + 6.2 + 0.8 * [lsearch $sources $kind]}]
        via via1 $track $y
    }

    # gate line, drain and source
    lassign [gate 0 $y $unitW $unitL 1] x1 g1 x2 g2
    rect metal1 -8.05 $g1 [expr {$lastX + 4.98}] $g2
    via via1 -7.8 [expr {($g1 + $g2) / 2.0}]
    set net [dict get $drainNet $kind]
    set tx [dict get $trackX $net]
    stub 0 $unitL -1 $y [expr {$tx - 0.2}]
    via via1 $tx $y
    stub $lastX $unitL 1 $y $vssBar 1.0

    # substrate tap above the row
    if {$r < 12} {
        set ty [expr {$y + $pitchY / 2.0}]
        tap hvpsd hvpsc $ringL [expr {$ty - 0.4}] $ringR [expr {$ty + 0.4}]
    }
}

# junction tracks (metal2) and drain tracks running up to their jogs
set firstY [expr {$row0 + $pitchY}]
set lastY  [expr {$row0 + 11 * $pitchY}]
for {set k 0} {$k < $stack - 1} {incr k} {
    foreach source $sources {
        set x [expr {$k * $pitchX + 6.2 + 0.8 * [lsearch $sources $source]}]
        rect metal2 [expr {$x - 0.2}] [expr {$firstY - 4.5}] [expr {$x + 0.2}] [expr {$lastY + 4.5}]
    }
}
set jogY {aap 256.0 abp 257.0 vns 258.0 abn 259.0 aan 260.0}
dict for {net x} $trackX {
    set top [dict get $jogY $net]
    rect metal2 [expr {$x - 0.2}] [expr {$firstY - 0.4}] [expr {$x + 0.2}] [expr {$top + 0.2}]
    via via2 $x $top
}

# source bar and guard ring; the bar runs onto the ring taps' metal, so no
# slot lies beside it (M1.e)
rect metal1 $vssBar [expr {$ringB + 0.5}] $ringR [expr {$ringT - 0.5}]
tap hvpsd hvpsc $ringL $ringB $ringR [expr {$ringB + 0.8}]
tap hvpsd hvpsc $ringL [expr {$ringT - 0.8}] $ringR $ringT
tap hvpsd hvpsc $ringL $ringB [expr {$ringL + 0.8}] $ringT
tap hvpsd hvpsc [expr {$ringR - 0.8}] $ringB $ringR $ringT
pin VSS metal1 [expr {$ringL + 0.2}] [expr {$ringB + 0.2}] [expr {$ringL + 0.6}] [expr {$ringB + 1.2}]
pin vns metal2 -8.0 [expr {$row0 + 6 * $pitchY - 1.0}] -7.6 [expr {$row0 + 6 * $pitchY + 1.0}]

# ---------------------------------------------------------------------------
# Cascodes, switches and dump replica, mirrored about the array axis
# ---------------------------------------------------------------------------
# One slice per switched source. P-side slices have the array side of the
# cascode on the right; N-side slices are their mirror images.

set axis   [expr {$lastX / 2.0}]
set yCasc  270.0
set ySum   290.0
set yDump  300.0
set yMdr   305.5
set lineY  {U 293.0 UB 294.0 V 295.0 VB 296.0}

# name x mirror array-net dump-gate sum-gate
set slices [list \
    ap [expr {$axis - 27}]  1 aap VB V  \
    bp [expr {$axis - 18}]  1 abp U  UB \
    bn [expr {$axis + 18}] -1 abn V  VB \
    an [expr {$axis + 27}] -1 aan UB U]

foreach {name x m net dumpGate sumGate} $slices {
    # cascode, its source down to the array jog
    place sg13_hv_nmos 10 1 $x $yCasc
    stub $x 1 $m [expr {$yCasc - 3.7}] [expr {$x + $m * 2.05}]
    via via1 [expr {$x + $m * 1.8}] [expr {$yCasc - 3.7}]
    set jog [dict get $jogY $net]
    rect metal2 [expr {$x + $m * 1.8 - 0.2}] [expr {$jog - 0.2}] [expr {$x + $m * 1.8 + 0.2}] [expr {$yCasc - 3.5}]
    via via2 [expr {$x + $m * 1.8}] $jog
    rect metal3 [dict get $trackX $net] [expr {$jog - 0.2}] [expr {$x + $m * 1.8}] [expr {$jog + 0.2}]
    lassign [gate $x $yCasc 10 1 1] x1 y1 x2 y2
    rect metal1 $x1 $y1 $x2 [expr {$yCasc + 8.7}]

    # drain line up to both switches
    set capX [expr {$x - $m * 1.8}]
    stub $x 1 [expr {-$m}] [expr {$yCasc + 3.7}] [expr {$x - $m * 2.05}]
    via via1 $capX [expr {$yCasc + 3.7}]
    rect metal2 [expr {$capX - 0.2}] [expr {$yCasc + 3.5}] [expr {$capX + 0.2}] [expr {$yDump + 0.2}]

    # summing-node switch
    place sg13_hv_pmos 1 0.45 $x $ySum
    stub $x 0.45 [expr {-$m}] $ySum [expr {$x - $m * 2.05}] 0.2
    via via1 $capX $ySum
    stub $x 0.45 $m $ySum [expr {$x + $m * 1.3}] 0.2
    rect metal1 [expr {$x + $m * 1.0}] [expr {$ySum + 0.2}] [expr {$x + $m * 1.3}] 287.6
    lassign [gate $x $ySum 1 0.45 1] x1 y1 x2 y2
    rect metal1 [expr {$x - $m * 0.95}] $y1 [expr {$x + $m * 0.205}] [expr {$ySum + 1.55}]
    rect metal1 [expr {$x - 0.205}] [expr {$ySum - 1.05}] [expr {$x + 0.205}] [expr {$ySum - 0.64}]
    set gx [expr {$x - $m * 0.6}]
    via via1 $gx [expr {$ySum + 1.25}]
    set ly [dict get $lineY $sumGate]
    rect metal2 [expr {$gx - 0.2}] [expr {$ySum + 1.05}] [expr {$gx + 0.2}] [expr {$ly + 0.2}]
    via via2 $gx $ly

    # dump switch
    place sg13_hv_pmos 1 0.45 $x $yDump
    stub $x 0.45 [expr {-$m}] $yDump [expr {$x - $m * 2.05}] 0.2
    via via1 $capX $yDump
    stub $x 0.45 $m $yDump [expr {$x + $m * 1.3}] 0.2
    rect metal1 [expr {$x + $m * 1.0}] [expr {$yDump - 0.2}] [expr {$x + $m * 1.3}] 302.4
    lassign [gate $x $yDump 1 0.45 -1] x1 y1 x2 y2
    rect metal1 [expr {$x - $m * 0.205}] [expr {$yDump - 1.55}] [expr {$x + $m * 0.95}] $y2
    rect metal1 [expr {$x - 0.205}] [expr {$yDump + 0.64}] [expr {$x + 0.205}] [expr {$yDump + 1.05}]
    set gx [expr {$x + $m * 0.6}]
    via via1 $gx [expr {$yDump - 1.25}]
    set ly [dict get $lineY $dumpGate]
    rect metal2 [expr {$gx - 0.2}] [expr {$ly - 0.2}] [expr {$gx + 0.2}] [expr {$yDump - 1.05}]
    via via2 $gx $ly
}

# IREF line over the cascode gates
pin IREF metal1 [expr {$axis - 28}] [expr {$yCasc + 8.2}] [expr {$axis + 28}] [expr {$yCasc + 8.7}]

# MRC: diode on IREF, source on vns
set x [expr {$axis - 9}]
place sg13_hv_nmos 15 1 $x $yCasc
rect metal1 [expr {$x - 0.82}] [expr {$yCasc + 7.64}] [expr {$x + 0.48}] [expr {$yCasc + 8.7}]
rect metal1 [expr {$x - 0.82}] [expr {$yCasc + 7.0}] [expr {$x - 0.56}] [expr {$yCasc + 7.8}]
stub $x 1 1 [expr {$yCasc - 3.7}] [expr {$x + 2.05}]
via via1 [expr {$x + 1.8}] [expr {$yCasc - 3.7}]
rect metal2 [expr {$x + 1.6}] [expr {[dict get $jogY vns] - 0.2}] [expr {$x + 2.0}] [expr {$yCasc - 3.5}]
via via2 [expr {$x + 1.8}] [dict get $jogY vns]

# MK copies the array current for VPD; MKC is its cascode
set x $axis
place sg13_hv_nmos 7.7 10 $x $yCasc
rect metal1 [expr {$x - 1.0}] [expr {$yCasc + 3.99}] [expr {$x + 1.0}] [expr {$yCasc + 4.7}]
via via1 $x [expr {$yCasc + 4.35}]
rect metal2 [expr {$x - 0.2}] [expr {[dict get $jogY vns] - 0.2}] [expr {$x + 0.2}] [expr {$yCasc + 4.55}]
via via2 $x [dict get $jogY vns]
rect metal3 -7.8 [expr {[dict get $jogY vns] - 0.2}] $x [expr {[dict get $jogY vns] + 0.2}]
rect metal1 [expr {$x + 5.06}] [expr {$yCasc - 0.3}] [expr {$x + 8.44}] [expr {$yCasc + 0.3}]
rect metal1 [expr {$x - 5.9}] [expr {$yCasc - 3.0}] [expr {$x - 5.06}] [expr {$yCasc - 2.0}]
rect metal1 [expr {$x - 5.9}] [expr {$ringT - 0.8}] [expr {$x - 5.32}] [expr {$yCasc - 2.0}]
via via1 [expr {$x - 5.6}] [expr {$yCasc - 2.5}]

set x [expr {$axis + 9}]
place sg13_hv_nmos 10 1 $x $yCasc
lassign [gate $x $yCasc 10 1 1] x1 y1 x2 y2
rect metal1 $x1 $y1 $x2 [expr {$yCasc + 8.7}]
stub $x 1 1 [expr {$yCasc + 3.7}] [expr {$x + 2.05}]
via via1 [expr {$x + 1.8}] [expr {$yCasc + 3.7}]
set vpdX [expr {$x + 1.8}]
rect metal2 [expr {$vpdX - 0.2}] [expr {$yCasc + 3.5}] [expr {$vpdX + 0.2}] 319.2
via via2 $vpdX 319.0

# summing-node and dump wells with their taps
rect nwell [expr {$axis - 29.9}] 286.7 [expr {$axis - 15.1}] 291.8
rect nwell [expr {$axis + 15.1}] 286.7 [expr {$axis + 29.9}] 291.8
rect nwell [expr {$axis - 30.7}] 298.0 [expr {$axis + 30.7}] 307.4
tap hvnsd hvnsc [expr {$axis - 28.5}] 287.5 [expr {$axis - 16.3}] 288.3
tap hvnsd hvnsc [expr {$axis + 16.3}] 287.5 [expr {$axis + 28.5}] 288.3
tap hvnsd hvnsc [expr {$axis - 30.0}] 301.7 [expr {$axis + 30.0}] 302.5
pin SP   metal1 [expr {$axis - 28.3}] 287.7 [expr {$axis - 27.3}] 288.1
pin SN   metal1 [expr {$axis + 27.3}] 287.7 [expr {$axis + 28.3}] 288.1
pin DUMP metal1 [expr {$axis - 29.8}] 301.9 [expr {$axis - 28.8}] 302.3

# substrate tie above the cascodes
tap hvpsd hvpsc [expr {$axis - 30.0}] 281.0 [expr {$axis + 30.0}] 281.8
via via1 [expr {$axis - 5.6}] 281.4

# switch drive lines
dict for {name y} $lineY {
    rect metal3 [expr {$axis - 31}] [expr {$y - 0.2}] [expr {$axis + 31}] [expr {$y + 0.2}]
    pin $name metal3 [expr {$axis - 31}] [expr {$y - 0.2}] [expr {$axis - 30}] [expr {$y + 0.2}]
}

# MDR, the dump replica, lies across the dump well
place sg13_hv_pmos 53 0.5 $axis $yMdr 90
foreach dx {-10 10} {
    rect metal1 [expr {$axis + $dx - 0.25}] 302.0 [expr {$axis + $dx + 0.25}] [expr {$yMdr - 0.3}]
}
rect metal1 [expr {$axis - 5.85}] [expr {$yMdr + 0.31}] [expr {$axis - 5.35}] [expr {$yMdr + 1.1}]
via via1 [expr {$axis - 5.6}] [expr {$yMdr + 0.8}]
rect metal2 [expr {$axis - 5.8}] [expr {$yCasc - 2.7}] [expr {$axis - 5.4}] [expr {$yMdr + 1.0}]
rect metal1 [expr {$axis - 27.2}] [expr {$yMdr - 0.23}] [expr {$axis - 26.64}] [expr {$yMdr + 0.23}]
pin VCG metal1 [expr {$axis + 26.64}] [expr {$yMdr - 0.23}] [expr {$axis + 27.6}] [expr {$yMdr + 0.23}]

# ---------------------------------------------------------------------------
# PMOS sources and the VPD diode
# ---------------------------------------------------------------------------
# Segments of MPP (P) and MPN (N) read P N N P R P N N P along x, so both
# sides have their centroid on the diode MPR and the row is symmetric about it.

set yRow 338.0
set yMdt 373.0
set row {
    -4 24 SP    mpp_1
    -3 24 VDDA  mpn_3
    -2 24 mpn_3 mpn_2
    -1 24 mpp_1 mpp_2
     0  6 VPD   VDDA
     1 24 mpp_2 mpp_3
     2 24 mpn_2 mpn_1
     3 24 mpn_1 SN
     4 24 mpp_3 VDDA
}
set tailY {SP 324.8 SN 324.8 mpp_1 323.8 mpp_2 323.0 mpp_3 322.2 mpn_2 321.4 VDDA 320.0}
foreach {k w left right} $row {
    set x [expr {$axis + $k * $pitchX}]
    place sg13_hv_pmos $w 10 $x $yRow
    foreach side {-1 1} net [list $left $right] {
        if {[dict exists $tailY $net]} {
            set tx [tail $x $yRow $w 10 $side -1 [dict get $tailY $net]]
            set ends($net,$k) $tx
        }
    }
}
lassign [gate [expr {$axis - 4 * $pitchX}] $yRow 24 10 1] x1 y1 x2 y2
pin VPD metal1 $x1 $y1 [expr {$axis + 4 * $pitchX + 4.98}] $y2

# series joints beside each other
foreach k {-3 2} {
    set x [expr {$axis + $k * $pitchX}]
    rect metal1 [expr {$x + 5.06}] [expr {$yRow - 3}] [expr {$x + $pitchX - 5.06}] [expr {$yRow + 3}]
}

# far joints on metal2 below the row
foreach {net a b y} [list mpp_1 -4 -1 323.8 mpp_2 -1 1 323.0 mpp_3 1 4 322.2 mpn_2 -2 2 321.4] {
    via via1 $ends($net,$a) $y
    via via1 $ends($net,$b) $y
    rect metal2 $ends($net,$a) [expr {$y - 0.2}] $ends($net,$b) [expr {$y + 0.2}]
}

# summing nodes down to the switch wells
# on metal3 where they pass over the metal2 joints
foreach {net k toX} [list SP -4 [expr {$axis - 22.5}] SN 3 [expr {$axis + 22.5}]] {
    set x $ends($net,$k)
    via via1 $x 324.8
    via via2 $x 324.8
    rect metal3 [expr {$x - 0.2}] 317.8 [expr {$x + 0.2}] 325.0
    via via2 $x 318.0
    rect metal2 $x 317.8 $toX 318.2
    rect metal2 [expr {$toX - 0.2}] 287.7 [expr {$toX + 0.2}] 318.2
    via via1 $toX 287.9
}

# MPR diode and the gate block up to MDT
rect metal1 [expr {$axis - 4.98}] [expr {$yRow + 3.14}] [expr {$axis + 4.98}] [expr {$yMdt - 18.14}]
rect metal1 [expr {$axis - 5.32}] [expr {$yRow + 2.5}] [expr {$axis - 5.06}] [expr {$yRow + 3.30}]
rect metal1 [expr {$axis - 5.32}] [expr {$yRow + 3.14}] [expr {$axis - 4.98}] [expr {$yRow + 3.30}]

# VPD from MKC
rect metal3 [expr {$vpdX - 0.2}] 318.8 [expr {$vpdX + 0.2}] [expr {$yRow + 13.4}]
via via2 $vpdX [expr {$yRow + 13.2}]
rect metal2 [expr {$vpdX - 0.2}] [expr {$yRow + 12.1}] [expr {$vpdX + 0.2}] [expr {$yRow + 13.4}]
rect metal1 [expr {$vpdX - 0.25}] [expr {$yRow + 12.0}] [expr {$vpdX + 0.25}] [expr {$yRow + 12.55}]
via via1 $vpdX [expr {$yRow + 12.3}]

# MDT feeds the dump node
place sg13_hv_pmos 36 10 $axis $yMdt
set dumpX [expr {$axis - 7.0}]
stub $axis 10 -1 $yMdt [expr {$dumpX - 0.25}]
via via1 $dumpX $yMdt
rect metal2 [expr {$dumpX - 0.2}] [expr {$yMdt - 0.2}] [expr {$dumpX + 0.2}] [expr {$yMdt + 1.0}]
via via2 $dumpX [expr {$yMdt + 0.8}]
rect metal3 [expr {$dumpX - 0.2}] 318.8 [expr {$dumpX + 0.2}] [expr {$yMdt + 1.0}]
via via2 $dumpX 319.0
rect metal2 [expr {$dumpX - 0.2}] 301.9 [expr {$dumpX + 0.2}] 319.2
via via1 $dumpX 302.1
set top [expr {$yMdt + 20.5}]
tail $axis $yMdt 36 10 1 1 [expr {$top + 0.3}]

# VDDA well and its tap ring
set left  [expr {$axis - 69.2}]
set right [expr {$axis + 69.2}]
rect nwell [expr {$left - 0.7}] 318.9 [expr {$right + 0.7}] [expr {$top + 1.5}]
tap hvnsd hvnsc $left 319.6 $right 320.4
tap hvnsd hvnsc $left $top $right [expr {$top + 0.8}]
tap hvnsd hvnsc $left 319.6 [expr {$left + 0.8}] [expr {$top + 0.8}]
tap hvnsd hvnsc [expr {$right - 0.8}] 319.6 $right [expr {$top + 0.8}]
pin VDDA metal1 [expr {$left + 0.2}] 319.8 [expr {$left + 0.6}] 321.0

# ties between the rows and beside MDT, each within 20 um of every source
set tieY [expr {$yRow + 13.2}]
tap hvnsd hvnsc $left $tieY [expr {$axis - 6.0}] [expr {$tieY + 0.8}]
tap hvnsd hvnsc [expr {$axis + 6.0}] $tieY $right [expr {$tieY + 0.8}]
foreach dx {-9.4 8.6} {
    tap hvnsd hvnsc [expr {$axis + $dx}] $tieY [expr {$axis + $dx + 0.8}] [expr {$top + 0.8}]
}

# ---------------------------------------------------------------------------
# Flat cell and GDS
# ---------------------------------------------------------------------------

flatten rz_dac1
load rz_dac1
gds write $output
quit -noprompt
