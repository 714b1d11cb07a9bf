# ---------------------------------------------------------------------------
# integrator.tcl   first integrator drawn in Magic
# ---------------------------------------------------------------------------
# Run from the project root by make layout; writes build/layout/integrator.gds.

drc off
set output build/layout/integrator.gds
file mkdir [file dirname $output]
cellname create integrator_parts
load integrator_parts

# ---------------------------------------------------------------------------
# Drawing helpers (um)
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hline {layer x1 x2 y {half 0.2}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.2}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# square contact centred on a point, with its metals
proc via {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contacts from metal<from> up to metal<to> on one point
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

# tap diffusion with its contact set in by 0.2 um, as Magic places cuts
# at the contact's own edge
proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc ntap {x1 x2 y} { tap hvnsd hvnsc $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}] }
proc ptap {x1 x2 y} { tap hvpsd hvpsc $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}] }

proc pin {name layer x y {half 0.2}} {
    via $layer $x $y $half
    label $name c $layer
}

# One generated cell per size and finger count.
proc device {type w l {nf 1}} {
    global devices
    if {![info exists devices($type,$w,$l,$nf)]} {
        set devices($type,$w,$l,$nf) [magic::gencell_makecell sg13g2::$type \
            w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    return $devices($type,$w,$l,$nf)
}

# The generator clamps a MIM to 30 um a side unless told otherwise, while
# the deck allows 5625 um2 (MIM.g).
proc capacitor {side} {
    global devices
    if {![info exists devices(cap,$side)]} {
        set devices(cap,$side) [magic::gencell_makecell sg13g2::cap_cmim \
            w $side l $side wmax 50 lmax 50 doports 0]
    }
    return $devices(cap,$side)
}

# Generating a cell moves the edit cell, so every size is made before any is placed.
set unitCap 45.75
foreach {type w l nf} {
    sg13_hv_pmos 54 10 1   sg13_hv_pmos 27 10 1    sg13_hv_pmos 13.5 10 1
    sg13_hv_pmos 10 2 1    sg13_hv_pmos 7.5 2 1    sg13_hv_pmos 60 0.5 1
    sg13_hv_nmos 21 10 1   sg13_hv_nmos 42 10 1    sg13_hv_nmos 3 2 4
    sg13_hv_nmos 3 2 1     sg13_hv_nmos 1.5 2 3
} {
    device $type $w $l $nf
}
capacitor $unitCap
load integrator_parts

proc place {cell x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

# A device turned 90 degrees lies along x: its gate runs along x, one
# source/drain strip above it (+1) and one below (-1), gate contacts at
# both ends (-1 left, +1 right).
proc lying {type w l x y} {
    place [device $type $w $l] $x $y 90
}

proc strip {y l side} {
    return [expr {$y + $side * ($l / 2.0 + 0.19)}]
}

proc gatepad {x w side} {
    return [expr {$x + $side * ($w / 2.0 + 0.22)}]
}

# strip of a lying device joined to a tap beside it; its ends stay 0.24 um
# from the gate lines drawn beside the gate contacts (M1.e)
proc totap {x w ystrip ytap} {
    set half [expr {$w / 2.0 - 0.10}]
    rect metal1 [expr {$x - $half}] $ystrip [expr {$x + $half}] $ytap
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# The cell is mirrored about x = 0, with the P side (MTP, MNP, MCP, MDP,
# CP) on the left, the N side on the right and shared devices on the axis.
# From the top down it holds the PMOS stacks, the common-gate pair with the
# output pair and CMFB sense between its halves, the NMOS stacks and the
# MIM array.

set pitch   14.0
set stackX  45.0
set sinkX   35.0
set yP      {197 183 169 155 141}
set yM      127.0
set yN      {108.5 94.5 80.5 66.5}
set lStack  10.0
set yQ      128.0
set ySense  122.0
set yRef    119.0
set refX    8.5
set yVcg    120.6
set nTop    116.0
set csX     -8.0
set cmsX    9.5

proc row {list r} { return [lindex $list [expr {$r - 1}]] }

# ---------------------------------------------------------------------------
# PMOS stacks
# ---------------------------------------------------------------------------
# Rows 1 to 4 of each column hold the source stacks, read A B B A on the
# left and B A A B on the right (A = MTP, B = MTN), so both stacks share
# one centroid on the axis. Row 5 holds the output sources MDP and MDN,
# short devices near the axis that mirror the sense diode.
# N-taps lie between all rows.

foreach r {1 2 3 4} {
    foreach side {-1 1} {
        lying sg13_hv_pmos 54 $lStack [expr {$side * $stackX}] [row $yP $r]
    }
}
set outX 24.0
foreach side {-1 1} {
    lying sg13_hv_pmos 10 2 [expr {$side * $outX}] [row $yP 5]
}

set pTop    [expr {[row $yP 1] + $pitch / 2.0}]
set pBottom [expr {[row $yP 5] - $pitch / 2.0}]
set wellL   -74.0
set wellR    74.0
set tapL    -73.2
set tapR     73.2

# well and taps, split by the IB gate lines beside rows 1 to 4
rect nwell $wellL [expr {$pBottom - 1.02}] $wellR [expr {$pTop + 1.02}]
ntap $tapL $tapR $pTop
pin VDDA metal1 -40.0 $pTop
ntap $tapL $tapR $pBottom
ntap $tapL $tapR [expr {[row $yP 5] + $pitch / 2.0}]
foreach r {1 2 3} {
    set yb [expr {[row $yP $r] - $pitch / 2.0}]
    ntap $tapL -18.6 $yb
    ntap 18.6 $tapR $yb
}
foreach r {1 2} {
    ntap -16.6 16.6 [expr {[row $yP $r] - $pitch / 2.0}]
}

# outer VDDA lines join the split taps
foreach x [list [expr {$tapL + 0.2}] [expr {$tapR - 0.2}]] {
    rect metal1 [expr {$x - 0.35}] [expr {$pBottom - 0.2}] [expr {$x + 0.35}] [expr {$pTop + 0.2}]
}

# IB gate lines on the inner ends of rows 1 to 4
set gateTop    [expr {[row $yP 1] + 4.98}]
set gateBottom [expr {[row $yP 4] - 4.98}]
foreach side {-1 1} {
    set inner [expr {$side * ($stackX - 27.14)}]
    rect metal1 $inner $gateBottom [expr {$side * ($stackX - 27.70)}] $gateTop
}

# strip nets, top and bottom, per row and side
set pNets {
    1 -1 tp1  tp2     1 1 tn1  tn2
    2 -1 tn2  tn3     2 1 tp2  tp3
    3 -1 tn3  VDDA    3 1 tp3  VDDA
    4 -1 tp1  SP      4 1 tn1  SN
    5 -1 VDDA OP      5 1 VDDA ON
}
foreach {r side top bottom} $pNets {
    set y [row $yP $r]
    lassign [expr {$r == 5 ? [list $outX 10 2] : [list $stackX 54 $lStack]}] xc w l
    set x [expr {$side * $xc}]
    foreach s {1 -1} net [list $top $bottom] {
        if {$net eq "VDDA"} {
            totap $x $w [strip $y $l $s] [expr {$y + $s * $pitch / 2.0}]
        }
    }
}

# tp1 and tn1 from row 1 to row 4 along the outer edge
foreach side {-1 1} {
    set x [expr {$side * 67.0}]
    set y1 [strip [row $yP 1] $lStack 1]
    set y4 [strip [row $yP 4] $lStack 1]
    via via1 $x $y1
    via via1 $x $y4
    vline metal2 $x $y4 $y1
}

# tp2 (metal3) and tn2 (metal2) cross between rows 1 and 2
set yb [expr {[row $yP 1] - $pitch / 2.0}]
set top [strip [row $yP 1] $lStack -1]
set low [strip [row $yP 2] $lStack 1]
stack -30 $top 1 3
stack 30 $low 1 3
vline metal3 -30 [expr {$yb + 0.3}] $top
vline metal3 30 $low [expr {$yb + 0.7}]
hline metal3 -30 30 [expr {$yb + 0.5}]
via via1 35 $top
via via1 -35 $low
vline metal2 35 [expr {$yb - 0.7}] $top
vline metal2 -35 $low [expr {$yb - 0.3}]
hline metal2 -35 35 [expr {$yb - 0.5}]

# tp3 and tn3 joints across the tap between rows 2 and 3
foreach side {-1 1} {
    foreach dx {-15 15} {
        set x [expr {$side * $stackX + $dx}]
        set top [strip [row $yP 2] $lStack -1]
        set low [strip [row $yP 3] $lStack 1]
        via via1 $x $top
        via via1 $x $low
        vline metal2 $x $low $top
    }
}

# SP and SN down to the common-gate wells
foreach side {-1 1} name {SP SN} {
    set x [expr {$side * 65.0}]
    set y [strip [row $yP 4] $lStack -1]
    via via1 $x $y
    vline metal2 $x [expr {$yM + 2.0}] $y
    via via1 $x [expr {$yM + 2.2}]
    pin $name metal2 $x [expr {$yM + 8.0}]
}

# MDP and MDN gates from their inner ends across the row centre to the cs spine
set y [row $yP 5]
foreach side {-1 1} {
    set pad [gatepad [expr {$side * $outX}] 10 [expr {-$side}]]
    rect metal1 $pad [expr {$y - 0.3}] [expr {$pad - $side * 0.6}] [expr {$y + 0.3}]
    via via1 [expr {$pad - $side * 0.3}] $y
}
hline metal2 [expr {-[gatepad $outX 10 -1] + 0.3}] [expr {[gatepad $outX 10 -1] - 0.3}] $y
stack $csX $y 2 4

# ---------------------------------------------------------------------------
# Bias devices on the axis
# ---------------------------------------------------------------------------
# MBD over MOF in rows 1 and 2, MPD and MPM side by side in row 3.

set y1 [row $yP 1]
set y2 [row $yP 2]
set y3 [row $yP 3]
lying sg13_hv_pmos 13.5 $lStack 0 $y1
lying sg13_hv_pmos 27 $lStack 0 $y2
lying sg13_hv_pmos 10 2 -7.5 $y3
lying sg13_hv_pmos 7.5 2 7.0 $y3

# IB to the gate lines, MBD as a diode
foreach side {-1 1} {
    rect metal1 [gatepad 0 13.5 $side] [expr {$y1 - 1.0}] [expr {$side * 17.5}] [expr {$y1 + 1.0}]
    rect metal1 [gatepad 0 27 $side] [expr {$y2 - 1.0}] [expr {$side * 17.5}] [expr {$y2 + 1.0}]
}
rect metal1 6.4 [expr {$y1 + 4.5}] 7.05 [strip $y1 $lStack 1]
pin IB metal1 -17.58 175

# MBD and MOF share their VDDA tap. The tp2 and tn2 lines close it off,
# so a metal4 spine joins it to the top tap and to MPD and MPM.
rect metal1 -6.5 [strip $y2 $lStack 1] 6.5 [strip $y1 $lStack -1]
stack 0 [strip $y1 $lStack -1] 1 4
set yb [expr {$y3 + $pitch / 2.0}]
totap -7.5 10 [strip $y3 2 1] $yb
totap 7.0 7.5 [strip $y3 2 1] $yb
stack 0 $yb 1 4
stack 0 $pTop 1 4
vline metal4 0 $yb $pTop

# MPD diode and the cs gate pair
rect metal1 [gatepad -7.5 10 1] [expr {$y3 - 0.5}] [gatepad 7.0 7.5 -1] [expr {$y3 + 0.5}]
rect metal1 [expr {[gatepad -7.5 10 -1] - 0.08}] [expr {[strip $y3 2 -1] - 0.13}] \
    -12.2 [expr {$y3 - 0.5}]

# cs and CMS spines (metal4)
stack $csX [strip $y3 2 -1] 1 4
vline metal4 $csX $ySense [strip $y3 2 -1]
stack $cmsX [strip $y2 $lStack -1] 1 4
stack $cmsX [strip $y3 2 -1] 1 4
pin cs metal4 $csX 150
pin CMS metal4 $cmsX 150

# ---------------------------------------------------------------------------
# Common-gate pair
# ---------------------------------------------------------------------------
# MCP and MCN lie along x, each in its own well on its summing node,
# source strip up to the well tap, XP or XN strip down.

foreach side {-1 1} name {SP SN} {
    set x [expr {$side * $stackX}]
    lying sg13_hv_pmos 60 0.5 $x $yM
    rect nwell [expr {$x - 31.3}] [expr {$yM - 1.5}] [expr {$x + 31.3}] [expr {$yM + 3.22}]
    ntap [expr {$x - 29.5}] [expr {$x + 29.5}] [expr {$yM + 2.2}]
    totap $x 60 [strip $yM 0.5 1] [expr {$yM + 2.2}]

    # VCG on the inner gate contact, the outer one padded for area (M1.d)
    set inner [gatepad $x 60 [expr {-$side}]]
    set outer [gatepad $x 60 $side]
    rect metal1 [expr {$inner + $side * 0.08}] [expr {$yM - 0.23}] [expr {$inner - $side * 0.7}] [expr {$yM + 0.23}]
    rect metal1 [expr {$outer - $side * 0.08}] [expr {$yM - 0.23}] [expr {$outer + $side * 0.7}] [expr {$yM + 0.23}]
    via via1 [expr {$side * 14.45}] $yM
    vline metal2 [expr {$side * 14.45}] [expr {$yVcg - 0.2}] [expr {$yM + 0.2}]
}

# ---------------------------------------------------------------------------
# Output pair, sense pair and reference on the axis
# ---------------------------------------------------------------------------
# The output pair is one four-finger row read MOP MON MON MOP, its
# strips ON, VSS, OP, VSS, ON. MSP and MSN sit either side of the axis
# with their VSS strips joined on it. MRF, three fingers of the sense
# unit, sits below them, its strips VSS, CMS, VSS, CMS.

place [device sg13_hv_nmos 3 2 4] 0 $yQ
place [device sg13_hv_nmos 3 2] -1.7 $ySense
place [device sg13_hv_nmos 3 2] 1.7 $ySense
place [device sg13_hv_nmos 1.5 2 3] $refX $yRef

# poly-only dummies beside the fingers, each tied to the VSS line between
# the rows so that no net floats
set yVss [expr {$yQ - 3.2}]
foreach x {-5.6 5.6} {
    rect poly [expr {$x - 0.25}] [expr {$yQ - 1.87}] [expr {$x + 0.25}] [expr {$yQ + 1.87}]
    rect poly [expr {$x - 0.45}] [expr {$yVss + 0.3}] [expr {$x + 0.45}] [expr {$yQ - 1.87}]
    rect pc [expr {$x - 0.2}] [expr {$yVss + 0.5}] [expr {$x + 0.2}] [expr {$yVss + 0.9}]
    rect metal1 [expr {$x - 0.35}] [expr {$yVss - 0.2}] [expr {$x + 0.35}] [expr {$yVss + 1.05}]
}
foreach x {-3.9 3.9} {
    rect poly [expr {$x - 0.25}] [expr {$ySense - 1.87}] [expr {$x + 0.25}] [expr {$ySense + 1.87}]
    rect poly [expr {$x - 0.45}] [expr {$ySense + 1.87}] [expr {$x + 0.45}] [expr {$yVss - 0.2}]
    rect pc [expr {$x - 0.2}] [expr {$yVss - 0.9}] [expr {$x + 0.2}] [expr {$yVss - 0.5}]
    rect metal1 [expr {$x - 0.35}] [expr {$yVss - 1.05}] [expr {$x + 0.35}] [expr {$yVss + 0.2}]
}

# MOP gates (XP) bridged on metal2 above, MON gates (XN) joined below
foreach x {-3.57 3.57} {
    rect metal1 [expr {$x - 0.98}] [expr {$yQ + 1.64}] [expr {$x + 0.98}] [expr {$yQ + 2.1}]
    via via1 $x [expr {$yQ + 1.9}]
}
hline metal2 -3.77 3.77 [expr {$yQ + 1.9}]
rect metal1 -2.17 [expr {$yQ - 2.1}] 2.17 [expr {$yQ - 1.64}]

# VSS strips down to a metal1 line shared with the sense pair and dummies
hline metal1 -5.95 5.95 $yVss
foreach x {-2.38 2.38} {
    via via1 $x [expr {$yQ - 0.8}]
    vline metal2 $x $yVss [expr {$yQ - 0.6}]
    via via1 $x $yVss
}

# ON strips up and across to MDN
set yOn [expr {$yQ + 3.2}]
foreach x {-4.76 4.76} {
    via via1 $x [expr {$yQ + 0.6}]
    vline metal2 $x [expr {$yQ + 0.4}] [expr {$yOn + 0.2}]
}
hline metal2 -4.96 20.2 $yOn
set yMd [strip [row $yP 5] 2 -1]
vline metal2 20.0 [expr {$yOn - 0.2}] $yMd
via via1 20.0 $yMd
pin ON metal2 10.0 $yOn

# OP strip up on metal3 and across to MDP
set yOp [expr {$yQ + 4.5}]
stack 0 $yQ 1 3
vline metal3 0 $yQ [expr {$yOp + 0.2}]
hline metal3 -20.2 0.2 $yOp
vline metal3 -20.0 [expr {$yOp - 0.2}] $yMd
stack -20.0 $yMd 1 3
pin OP metal3 -10.0 $yOp

# sense pair VSS strips, led out through the gaps between gate contacts
rect metal1 -0.64 [expr {$ySense - 1.43}] 0.64 [expr {$ySense + 1.43}]
rect metal1 -0.3 [expr {$nTop - 0.2}] 0.3 [expr {$yVss + 0.2}]

# cs strips from the cs spine
stack $csX $ySense 2 4
hline metal2 $csX 2.89 $ySense
via via1 -2.89 $ySense
via via1 2.89 $ySense

# sense gates on their top contacts
foreach x {-1.7 1.7} {
    stack $x [expr {$ySense + 1.72}] 1 3
}

# MRF gates joined over the top to the VCG line, drains to the CMS spine
# on metal3, sources down to the tap on metal2
rect metal1 [expr {$refX - 3.36}] [expr {$yRef + 0.89}] [expr {$refX + 3.36}] [expr {$yVcg + 0.2}]
foreach dx {-2.38 2.38} {
    via via1 [expr {$refX + $dx}] $yVcg
}
hline metal2 -14.65 14.65 $yVcg
pin VCG metal2 0 $yVcg
foreach dx {-1.19 3.57} {
    stack [expr {$refX + $dx}] $yRef 1 3
}
hline metal3 [expr {$refX - 1.39}] [expr {$refX + 3.77}] $yRef
stack $cmsX $yRef 3 4
foreach dx {-3.57 1.19} {
    set x [expr {$refX + $dx}]
    via via1 $x $yRef
    vline metal2 $x $nTop $yRef
    via via1 $x $nTop
}

# ---------------------------------------------------------------------------
# NMOS stacks
# ---------------------------------------------------------------------------
# Sinks A B B A on the left and B A A B on the right (A = MNP, B = MNN),
# the CMS diode stack MND in the centre column. P-taps lie between all
# rows; the centre ones reach VSS through a metal2 line up to the top tap,
# so no N+ diffusion lies more than 20 um from a tie (LU.b).

foreach r {1 2 3 4} {
    set y [row $yN $r]
    foreach side {-1 1} {
        lying sg13_hv_nmos 21 $lStack [expr {$side * $sinkX}] $y
    }
    lying sg13_hv_nmos 42 $lStack 0 $y
}

set nBottom [expr {[row $yN 4] - 10.0}]
set vssL -47.2
set vssR  47.2
ptap $vssL $vssR $nTop
ptap $vssL $vssR $nBottom
# taps between the rows, split by the CMC and MND gate lines
foreach r {1 2 3} {
    set yb [expr {[row $yN $r] - $pitch / 2.0}]
    ptap $vssL -24.5 $yb
    ptap -20.5 20.5 $yb
    ptap 24.5 $vssR $yb
    via via1 0 $yb
}
foreach x [list [expr {$vssL + 0.2}] [expr {$vssR - 0.2}]] {
    rect metal1 [expr {$x - 0.35}] [expr {$nBottom - 0.2}] [expr {$x + 0.35}] [expr {$nTop + 0.2}]
}
via via1 0 $nTop
vline metal2 0 [expr {[row $yN 3] - $pitch / 2.0 - 0.2}] [expr {$nTop + 0.2}]
pin VSS metal1 -30.0 $nBottom

set nNets {
    1 -1 XP   np1     1 1 XN   nn1
    2 -1 VSS  nn3     2 1 VSS  np3
    3 -1 nn3  nn2     3 1 np3  np2
    4 -1 np1  np2     4 1 nn1  nn2
}
foreach {r side top bottom} $nNets {
    set x [expr {$side * $sinkX}]
    set y [row $yN $r]
    if {$top eq "VSS"} {
        totap $x 21 [strip $y $lStack 1] [expr {$y + $pitch / 2.0}]
    }
}

# CMC gate lines on the inner ends, joined on metal3
set gateTop    [expr {[row $yN 1] + 4.98}]
set gateBottom [expr {[row $yN 4] - 4.98}]
foreach side {-1 1} {
    set inner [expr {$side * ($sinkX - 10.64)}]
    rect metal1 $inner $gateBottom [expr {$side * ($sinkX - 11.2)}] $gateTop
    stack [expr {$side * 24.08}] [row $yN 4] 1 3
}
hline metal3 -24.08 24.08 [row $yN 4]
pin CMC metal3 0 [row $yN 4]

# MND gate lines, MND1 as a diode
foreach side {-1 1} {
    rect metal1 [expr {$side * 21.14}] $gateBottom [expr {$side * 21.7}] $gateTop
}
rect metal1 20.6 [expr {[strip [row $yN 1] $lStack 1] - 0.6}] 21.7 [expr {[strip [row $yN 1] $lStack 1] + 0.13}]
stack $cmsX [strip [row $yN 1] $lStack 1] 1 4
vline metal4 $cmsX [strip [row $yN 1] $lStack 1] [strip $y2 $lStack -1]

# MND joints and its VSS end
foreach r {1 2 3} {
    set top [strip [row $yN $r] $lStack -1]
    set low [strip [row $yN [expr {$r + 1}]] $lStack 1]
    foreach x {-15 15} {
        via via1 $x $top
        via via1 $x $low
        vline metal2 $x $low $top
    }
}
totap 0 42 [strip [row $yN 4] $lStack -1] $nBottom

# np1 and nn1 from row 1 to row 4 along the outer edge
foreach side {-1 1} {
    set x [expr {$side * 43.0}]
    set y1 [strip [row $yN 1] $lStack -1]
    set y4 [strip [row $yN 4] $lStack 1]
    via via1 $x $y1
    via via1 $x $y4
    vline metal2 $x $y4 $y1
}

# np3 and nn3 joints across the tap between rows 2 and 3
foreach side {-1 1} {
    foreach dx {-8 5} {
        set x [expr {$side * ($sinkX + $dx)}]
        set top [strip [row $yN 2] $lStack -1]
        set low [strip [row $yN 3] $lStack 1]
        via via1 $x $top
        via via1 $x $low
        vline metal2 $x $low $top
    }
}

# np2 (metal2) and nn2 (metal3) cross below row 4
set low  [strip [row $yN 4] $lStack -1]
set rise [strip [row $yN 3] $lStack -1]
set yNp [expr {$low - 1.8}]
set yNn [expr {$low - 2.8}]
via via1 -30 $low
vline metal2 -30 [expr {$yNp - 0.2}] $low
hline metal2 -30.2 44.2 $yNp
vline metal2 44 [expr {$yNp - 0.2}] $rise
via via1 44 $rise
stack 30 $low 1 3
vline metal3 30 [expr {$yNn - 0.2}] $low
hline metal3 -44.2 30.2 $yNn
vline metal3 -44 [expr {$yNn - 0.2}] $rise
stack -44 $rise 1 3

# ---------------------------------------------------------------------------
# XP and XN
# ---------------------------------------------------------------------------
# A metal3 spine on each side meets the sink stack, the common-gate
# drain, the output and sense gates, and the capacitor trunk on metal4.

set yTrunk 113.0
foreach side {-1 1} name {XP XN} {
    set x [expr {$side * 26.0}]
    stack $x [strip [row $yN 1] $lStack 1] 1 3
    stack $x [strip $yM 0.5 -1] 1 3
    stack $x $yTrunk 3 4
    set spineTop [expr {$side < 0 ? $yQ + 1.9 : [strip $yM 0.5 -1]}]
    vline metal3 $x [expr {$yTrunk - 0.2}] [expr {$spineTop + 0.2}]
    hline metal3 $x [expr {$side * 1.7}] [expr {$ySense + 1.72}]
    pin $name metal3 $x 120.0
}
hline metal3 -26.0 -3.0 [expr {$yQ + 1.9}]
via via2 -3.0 [expr {$yQ + 1.9}]
hline metal3 1.5 26.0 [expr {$yQ - 1.9}]
stack 1.5 [expr {$yQ - 1.9}] 1 3

# ---------------------------------------------------------------------------
# MIM array
# ---------------------------------------------------------------------------
# Four units a side in two rows, A B A B over B A B A (A = CP on XP), so
# each side's centroid lies on the array centre. Both plate lines run on
# TopMetal2 in the channel, XP above XN. A unit beside its own line
# reaches it through TopVia2 on its plate. A unit across the other line
# passes under it on TopMetal1 and climbs to its own, so XP and XN carry
# the same wiring. Every bottom plate lies on one Metal5 sheet on VSS.

set capPitch [expr {$unitCap + 3.0}]
set capHalf  [expr {$unitCap / 2.0}]
set rowY     [expr {$capHalf + 7.0}]
set columns  [list [expr {-1.5 * $capPitch}] [expr {-0.5 * $capPitch}] \
                   [expr {0.5 * $capPitch}] [expr {1.5 * $capPitch}]]
set arrayL   [expr {-1.5 * $capPitch - $capHalf - 0.6}]
set arrayR   [expr {-$arrayL}]
set arrayT   [expr {$rowY + $capHalf + 0.6}]
set trunkX   [expr {$arrayR + 2.8}]
set yXp       4.0
set yXn      -4.0

rect metal5 $arrayL [expr {-$arrayT}] $arrayR $arrayT
hline metal7 [expr {-$trunkX - 1.25}] [expr {[lindex $columns 3] + 9.25}] $yXp 1.0
hline metal7 [expr {[lindex $columns 0] - 1.25}] [expr {$trunkX + 1.25}] $yXn 1.0

foreach c {0 1 2 3} x $columns {
    foreach r {1 -1} {
        set y [expr {$r * $rowY}]
        place [capacitor $unitCap] $x $y
        set unitA [expr {($c + ($r < 0)) % 2 == 0}]
        set edge [expr {$y - $r * ($capHalf - 0.2)}]
        if {$unitA == ($r > 0)} {
            set line [expr {$r > 0 ? $yXp : $yXn}]
            set yv [expr {$edge + $r * 1.8}]
            via via6 $x $yv 0.95
            rect metal7 [expr {$x - 1.25}] [expr {$yv + $r * 0.95}] [expr {$x + 1.25}] $line
        } else {
            set line [expr {$r > 0 ? $yXn : $yXp}]
            set xb [expr {$x - $r * 8.0}]
            rect metal6 [expr {$xb - 1.25}] [expr {$edge + $r * 0.4}] [expr {$xb + 1.25}] [expr {$line - $r * 0.95}]
            via via6 $xb $line 0.95
        }
    }
}

# trunks up the sides to the XP and XN spines
foreach side {-1 1} y [list $yXp $yXn] {
    set x [expr {$side * $trunkX}]
    via via6 $x $y 0.95
    rect metal6 [expr {$x - 1.25}] [expr {$y - 1.25}] [expr {$x + 1.25}] [expr {$y + 1.25}]
    via via5 $x $y 0.45
    via via4 $x $y
    vline metal4 $x $y [expr {$yTrunk + 0.2}]
    hline metal4 [expr {$side * 26.0}] $x $yTrunk
}

# bottom plates to the VSS tap below the NMOS stacks
foreach x {-38 0 38} {
    rect metal5 [expr {$x - 1.0}] $arrayT [expr {$x + 1.0}] [expr {$nBottom + 0.3}]
    stack $x $nBottom 1 5
}

# ---------------------------------------------------------------------------
# Flat cell and GDS
# ---------------------------------------------------------------------------

flatten integrator
load integrator
gds write $output
quit -noprompt
