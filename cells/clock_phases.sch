v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------
clock_phases.sch   quarter phases, decision register and switch drives
------------------------------------------------------------} -40 -670 0 0 0.3 0.3 {}
T {Static CMOS throughout. Every stored node is written through a full transmission gate and held by clocked feedback that is off while the gate writes.} -40 -600 0 0 0.25 0.25 {}
T {A Johnson counter of two master-slave stages on CKH counts from any state.} -40 -570 0 0 0.25 0.25 {}
C {iopin.sym} -40 -530 0 0 {name=p1 lab=CKH}
C {iopin.sym} -40 -500 0 0 {name=p2 lab=COMP}
C {iopin.sym} -40 -470 0 0 {name=p3 lab=STROBE}
C {iopin.sym} -40 -440 0 0 {name=p4 lab=U}
C {iopin.sym} -40 -410 0 0 {name=p5 lab=UB}
C {iopin.sym} -40 -380 0 0 {name=p6 lab=V}
C {iopin.sym} -40 -350 0 0 {name=p7 lab=VB}
C {iopin.sym} -40 -320 0 0 {name=p8 lab=QH}
C {iopin.sym} -40 -290 0 0 {name=p9 lab=QHB}
C {iopin.sym} -40 -260 0 0 {name=p10 lab=CKSH}
C {iopin.sym} -40 -230 0 0 {name=p11 lab=CKSHB}
C {iopin.sym} -40 -200 0 0 {name=p12 lab=VDDA}
C {iopin.sym} -40 -170 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=M1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 130 0 1 {name=l1 lab=CKHB}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=CKH}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDDA}
T {inverse clock; fanout two, so its lag behind CKH stays under the latch delays} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=CKHB}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=CKH}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=VSS}
T {half the PMOS width} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=M3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 70 0 1 {name=l9 lab=M1X}
C {lab_pin.sym} 1080 100 0 0 {name=l10 lab=CKHB}
C {lab_pin.sym} 1120 130 0 1 {name=l11 lab=STROBE}
C {lab_pin.sym} 1120 100 0 1 {name=l12 lab=VSS}
T {first master, open while CKH is low; transmission gate, full levels both ways} 1160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 100 0 0 {name=M4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 130 0 1 {name=l13 lab=M1X}
C {lab_pin.sym} 1580 100 0 0 {name=l14 lab=CKH}
C {lab_pin.sym} 1620 70 0 1 {name=l15 lab=STROBE}
C {lab_pin.sym} 1620 100 0 1 {name=l16 lab=VDDA}
T {as the NMOS beside it} 1660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 100 0 0 {name=M5 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 130 0 1 {name=l17 lab=M1Y}
C {lab_pin.sym} 2080 100 0 0 {name=l18 lab=M1X}
C {lab_pin.sym} 2120 70 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 2120 100 0 1 {name=l20 lab=VDDA}
T {drives the slave gate only} 2160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 320 0 0 {name=M6 w=0.75u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 290 0 1 {name=l21 lab=M1Y}
C {lab_pin.sym} 80 320 0 0 {name=l22 lab=M1X}
C {lab_pin.sym} 120 350 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 320 0 1 {name=l24 lab=VSS}
T {half the PMOS width} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 320 0 0 {name=M7 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 350 0 1 {name=l25 lab=M1XP}
C {lab_pin.sym} 580 320 0 0 {name=l26 lab=M1Y}
C {lab_pin.sym} 620 290 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 620 320 0 1 {name=l28 lab=VDDA}
T {clocked feedback, off while the gate writes, so nothing fights} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 320 0 0 {name=M8 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 350 0 1 {name=l29 lab=M1X}
C {lab_pin.sym} 1080 320 0 0 {name=l30 lab=CKHB}
C {lab_pin.sym} 1120 290 0 1 {name=l31 lab=M1XP}
C {lab_pin.sym} 1120 320 0 1 {name=l32 lab=VDDA}
T {feedback enable} 1160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 320 0 0 {name=M9 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 290 0 1 {name=l33 lab=M1X}
C {lab_pin.sym} 1580 320 0 0 {name=l34 lab=CKH}
C {lab_pin.sym} 1620 350 0 1 {name=l35 lab=M1XN}
C {lab_pin.sym} 1620 320 0 1 {name=l36 lab=VSS}
T {feedback enable} 1660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 320 0 0 {name=M10 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 290 0 1 {name=l37 lab=M1XN}
C {lab_pin.sym} 2080 320 0 0 {name=l38 lab=M1Y}
C {lab_pin.sym} 2120 350 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2120 320 0 1 {name=l40 lab=VSS}
T {feedback} 2160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 540 0 0 {name=M11 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 510 0 1 {name=l41 lab=S1X}
C {lab_pin.sym} 80 540 0 0 {name=l42 lab=CKH}
C {lab_pin.sym} 120 570 0 1 {name=l43 lab=M1Y}
C {lab_pin.sym} 120 540 0 1 {name=l44 lab=VSS}
T {first slave, open while CKH is high; transmission gate, full levels both ways} 160 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 540 0 0 {name=M12 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 570 0 1 {name=l45 lab=S1X}
C {lab_pin.sym} 580 540 0 0 {name=l46 lab=CKHB}
C {lab_pin.sym} 620 510 0 1 {name=l47 lab=M1Y}
C {lab_pin.sym} 620 540 0 1 {name=l48 lab=VDDA}
T {as the NMOS beside it} 660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 540 0 0 {name=M13 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 570 0 1 {name=l49 lab=A}
C {lab_pin.sym} 1080 540 0 0 {name=l50 lab=S1X}
C {lab_pin.sym} 1120 510 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1120 540 0 1 {name=l52 lab=VDDA}
T {A opens the window; drives the window NOR and the second master} 1160 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 540 0 0 {name=M14 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 510 0 1 {name=l53 lab=A}
C {lab_pin.sym} 1580 540 0 0 {name=l54 lab=S1X}
C {lab_pin.sym} 1620 570 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1620 540 0 1 {name=l56 lab=VSS}
T {half the PMOS width} 1660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 540 0 0 {name=M15 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 570 0 1 {name=l57 lab=S1XP}
C {lab_pin.sym} 2080 540 0 0 {name=l58 lab=A}
C {lab_pin.sym} 2120 510 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 2120 540 0 1 {name=l60 lab=VDDA}
T {clocked feedback, off while the gate writes, so nothing fights} 2160 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 760 0 0 {name=M16 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 790 0 1 {name=l61 lab=S1X}
C {lab_pin.sym} 80 760 0 0 {name=l62 lab=CKH}
C {lab_pin.sym} 120 730 0 1 {name=l63 lab=S1XP}
C {lab_pin.sym} 120 760 0 1 {name=l64 lab=VDDA}
T {feedback enable} 160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 760 0 0 {name=M17 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 730 0 1 {name=l65 lab=S1X}
C {lab_pin.sym} 580 760 0 0 {name=l66 lab=CKHB}
C {lab_pin.sym} 620 790 0 1 {name=l67 lab=S1XN}
C {lab_pin.sym} 620 760 0 1 {name=l68 lab=VSS}
T {feedback enable} 660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 760 0 0 {name=M18 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 730 0 1 {name=l69 lab=S1XN}
C {lab_pin.sym} 1080 760 0 0 {name=l70 lab=A}
C {lab_pin.sym} 1120 790 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1120 760 0 1 {name=l72 lab=VSS}
T {feedback} 1160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 760 0 0 {name=M19 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 730 0 1 {name=l73 lab=M2X}
C {lab_pin.sym} 1580 760 0 0 {name=l74 lab=CKHB}
C {lab_pin.sym} 1620 790 0 1 {name=l75 lab=A}
C {lab_pin.sym} 1620 760 0 1 {name=l76 lab=VSS}
T {second master; transmission gate, full levels both ways} 1660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 760 0 0 {name=M20 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 790 0 1 {name=l77 lab=M2X}
C {lab_pin.sym} 2080 760 0 0 {name=l78 lab=CKH}
C {lab_pin.sym} 2120 730 0 1 {name=l79 lab=A}
C {lab_pin.sym} 2120 760 0 1 {name=l80 lab=VDDA}
T {as the NMOS beside it} 2160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 980 0 0 {name=M21 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1010 0 1 {name=l81 lab=M2Y}
C {lab_pin.sym} 80 980 0 0 {name=l82 lab=M2X}
C {lab_pin.sym} 120 950 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 120 980 0 1 {name=l84 lab=VDDA}
T {drives the slave gate only} 160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 980 0 0 {name=M22 w=0.75u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 950 0 1 {name=l85 lab=M2Y}
C {lab_pin.sym} 580 980 0 0 {name=l86 lab=M2X}
C {lab_pin.sym} 620 1010 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 620 980 0 1 {name=l88 lab=VSS}
T {half the PMOS width} 660 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 980 0 0 {name=M23 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 1010 0 1 {name=l89 lab=M2XP}
C {lab_pin.sym} 1080 980 0 0 {name=l90 lab=M2Y}
C {lab_pin.sym} 1120 950 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 1120 980 0 1 {name=l92 lab=VDDA}
T {clocked feedback, off while the gate writes, so nothing fights} 1160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 980 0 0 {name=M24 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 1010 0 1 {name=l93 lab=M2X}
C {lab_pin.sym} 1580 980 0 0 {name=l94 lab=CKHB}
C {lab_pin.sym} 1620 950 0 1 {name=l95 lab=M2XP}
C {lab_pin.sym} 1620 980 0 1 {name=l96 lab=VDDA}
T {feedback enable} 1660 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 980 0 0 {name=M25 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 950 0 1 {name=l97 lab=M2X}
C {lab_pin.sym} 2080 980 0 0 {name=l98 lab=CKH}
C {lab_pin.sym} 2120 1010 0 1 {name=l99 lab=M2XN}
C {lab_pin.sym} 2120 980 0 1 {name=l100 lab=VSS}
T {feedback enable} 2160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1200 0 0 {name=M26 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1170 0 1 {name=l101 lab=M2XN}
C {lab_pin.sym} 80 1200 0 0 {name=l102 lab=M2Y}
C {lab_pin.sym} 120 1230 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 120 1200 0 1 {name=l104 lab=VSS}
T {feedback} 160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=M27 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 1170 0 1 {name=l105 lab=CKSHB}
C {lab_pin.sym} 580 1200 0 0 {name=l106 lab=CKH}
C {lab_pin.sym} 620 1230 0 1 {name=l107 lab=M2Y}
C {lab_pin.sym} 620 1200 0 1 {name=l108 lab=VSS}
T {second slave; transmission gate, full levels both ways} 660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1200 0 0 {name=M28 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 1230 0 1 {name=l109 lab=CKSHB}
C {lab_pin.sym} 1080 1200 0 0 {name=l110 lab=CKHB}
C {lab_pin.sym} 1120 1170 0 1 {name=l111 lab=M2Y}
C {lab_pin.sym} 1120 1200 0 1 {name=l112 lab=VDDA}
T {as the NMOS beside it} 1160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=M29 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 1230 0 1 {name=l113 lab=CKSH}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=CKSHB}
C {lab_pin.sym} 1620 1170 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 1620 1200 0 1 {name=l116 lab=VDDA}
T {CKSH closes the window, resets the comparator and feeds level_down} 1660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=M30 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 1170 0 1 {name=l117 lab=CKSH}
C {lab_pin.sym} 2080 1200 0 0 {name=l118 lab=CKSHB}
C {lab_pin.sym} 2120 1230 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2120 1200 0 1 {name=l120 lab=VSS}
T {half the PMOS width} 2160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1420 0 0 {name=M31 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1450 0 1 {name=l121 lab=CKSHBP}
C {lab_pin.sym} 80 1420 0 0 {name=l122 lab=CKSH}
C {lab_pin.sym} 120 1390 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 120 1420 0 1 {name=l124 lab=VDDA}
T {clocked feedback, off while the gate writes, so nothing fights} 160 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1420 0 0 {name=M32 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 1450 0 1 {name=l125 lab=CKSHB}
C {lab_pin.sym} 580 1420 0 0 {name=l126 lab=CKH}
C {lab_pin.sym} 620 1390 0 1 {name=l127 lab=CKSHBP}
C {lab_pin.sym} 620 1420 0 1 {name=l128 lab=VDDA}
T {feedback enable} 660 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1420 0 0 {name=M33 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 1390 0 1 {name=l129 lab=CKSHB}
C {lab_pin.sym} 1080 1420 0 0 {name=l130 lab=CKHB}
C {lab_pin.sym} 1120 1450 0 1 {name=l131 lab=CKSHBN}
C {lab_pin.sym} 1120 1420 0 1 {name=l132 lab=VSS}
T {feedback enable} 1160 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1420 0 0 {name=M34 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 1390 0 1 {name=l133 lab=CKSHBN}
C {lab_pin.sym} 1580 1420 0 0 {name=l134 lab=CKSH}
C {lab_pin.sym} 1620 1450 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1620 1420 0 1 {name=l136 lab=VSS}
T {feedback} 1660 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1420 0 0 {name=M35 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 1450 0 1 {name=l137 lab=STROBE}
C {lab_pin.sym} 2080 1420 0 0 {name=l138 lab=CKSH}
C {lab_pin.sym} 2120 1390 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 2120 1420 0 1 {name=l140 lab=VDDA}
T {closes the Johnson loop; its delay keeps the first master clear of the clock skew} 2160 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1640 0 0 {name=M36 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1610 0 1 {name=l141 lab=STROBE}
C {lab_pin.sym} 80 1640 0 0 {name=l142 lab=CKSH}
C {lab_pin.sym} 120 1670 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 120 1640 0 1 {name=l144 lab=VSS}
T {as the PMOS} 160 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1640 0 0 {name=M37 w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 1670 0 1 {name=l145 lab=WN1}
C {lab_pin.sym} 580 1640 0 0 {name=l146 lab=A}
C {lab_pin.sym} 620 1610 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 620 1640 0 1 {name=l148 lab=VDDA}
T {window NOR series pair, 5 um to centre the window on 3T/4 over the corners} 660 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1640 0 0 {name=M38 w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 1670 0 1 {name=l149 lab=WB}
C {lab_pin.sym} 1080 1640 0 0 {name=l150 lab=CKSH}
C {lab_pin.sym} 1120 1610 0 1 {name=l151 lab=WN1}
C {lab_pin.sym} 1120 1640 0 1 {name=l152 lab=VDDA}
T {as the PMOS above} 1160 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1640 0 0 {name=M39 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 1610 0 1 {name=l153 lab=WB}
C {lab_pin.sym} 1580 1640 0 0 {name=l154 lab=A}
C {lab_pin.sym} 1620 1670 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1620 1640 0 1 {name=l156 lab=VSS}
T {WB drives the steering NORs, the W inverter and the register gate} 1660 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1640 0 0 {name=M40 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 1610 0 1 {name=l157 lab=WB}
C {lab_pin.sym} 2080 1640 0 0 {name=l158 lab=CKSH}
C {lab_pin.sym} 2120 1670 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2120 1640 0 1 {name=l160 lab=VSS}
T {as the NMOS beside it} 2160 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1860 0 0 {name=M41 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1890 0 1 {name=l161 lab=W}
C {lab_pin.sym} 80 1860 0 0 {name=l162 lab=WB}
C {lab_pin.sym} 120 1830 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 120 1860 0 1 {name=l164 lab=VDDA}
T {W drives the steering complements and the register gate} 160 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1860 0 0 {name=M42 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 1830 0 1 {name=l165 lab=W}
C {lab_pin.sym} 580 1860 0 0 {name=l166 lab=WB}
C {lab_pin.sym} 620 1890 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 620 1860 0 1 {name=l168 lab=VSS}
T {half the PMOS width} 660 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1860 0 0 {name=M43 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 1830 0 1 {name=l169 lab=QH}
C {lab_pin.sym} 1080 1860 0 0 {name=l170 lab=WB}
C {lab_pin.sym} 1120 1890 0 1 {name=l171 lab=COMP}
C {lab_pin.sym} 1120 1860 0 1 {name=l172 lab=VSS}
T {decision register, open while the window is closed} 1160 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1860 0 0 {name=M44 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 1890 0 1 {name=l173 lab=QH}
C {lab_pin.sym} 1580 1860 0 0 {name=l174 lab=W}
C {lab_pin.sym} 1620 1830 0 1 {name=l175 lab=COMP}
C {lab_pin.sym} 1620 1860 0 1 {name=l176 lab=VDDA}
T {as the NMOS beside it} 1660 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1860 0 0 {name=M45 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 1890 0 1 {name=l177 lab=QHB}
C {lab_pin.sym} 2080 1860 0 0 {name=l178 lab=QH}
C {lab_pin.sym} 2120 1830 0 1 {name=l179 lab=VDDA}
C {lab_pin.sym} 2120 1860 0 1 {name=l180 lab=VDDA}
T {QHB drives the U NOR, the VB gate and level_down} 2160 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2080 0 0 {name=M46 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 2050 0 1 {name=l181 lab=QHB}
C {lab_pin.sym} 80 2080 0 0 {name=l182 lab=QH}
C {lab_pin.sym} 120 2110 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 120 2080 0 1 {name=l184 lab=VSS}
T {half the PMOS width} 160 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2080 0 0 {name=M47 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 2110 0 1 {name=l185 lab=QHP}
C {lab_pin.sym} 580 2080 0 0 {name=l186 lab=QHB}
C {lab_pin.sym} 620 2050 0 1 {name=l187 lab=VDDA}
C {lab_pin.sym} 620 2080 0 1 {name=l188 lab=VDDA}
T {clocked feedback holds q while the window is open} 660 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2080 0 0 {name=M48 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 2110 0 1 {name=l189 lab=QH}
C {lab_pin.sym} 1080 2080 0 0 {name=l190 lab=WB}
C {lab_pin.sym} 1120 2050 0 1 {name=l191 lab=QHP}
C {lab_pin.sym} 1120 2080 0 1 {name=l192 lab=VDDA}
T {feedback enable} 1160 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2080 0 0 {name=M49 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 2050 0 1 {name=l193 lab=QH}
C {lab_pin.sym} 1580 2080 0 0 {name=l194 lab=W}
C {lab_pin.sym} 1620 2110 0 1 {name=l195 lab=QHN}
C {lab_pin.sym} 1620 2080 0 1 {name=l196 lab=VSS}
T {feedback enable} 1660 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2080 0 0 {name=M50 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 2050 0 1 {name=l197 lab=QHN}
C {lab_pin.sym} 2080 2080 0 0 {name=l198 lab=QHB}
C {lab_pin.sym} 2120 2110 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 2120 2080 0 1 {name=l200 lab=VSS}
T {feedback} 2160 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2300 0 0 {name=M51 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 2330 0 1 {name=l201 lab=UP1}
C {lab_pin.sym} 80 2300 0 0 {name=l202 lab=QHB}
C {lab_pin.sym} 120 2270 0 1 {name=l203 lab=VDDA}
C {lab_pin.sym} 120 2300 0 1 {name=l204 lab=VDDA}
T {U = NOR(QHB, WB, UB); three series PMOS, U rises only after UB has fallen} 160 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2300 0 0 {name=M52 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 2330 0 1 {name=l205 lab=UP2}
C {lab_pin.sym} 580 2300 0 0 {name=l206 lab=WB}
C {lab_pin.sym} 620 2270 0 1 {name=l207 lab=UP1}
C {lab_pin.sym} 620 2300 0 1 {name=l208 lab=VDDA}
T {as the PMOS above} 660 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2300 0 0 {name=M53 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 2330 0 1 {name=l209 lab=U}
C {lab_pin.sym} 1080 2300 0 0 {name=l210 lab=UB}
C {lab_pin.sym} 1120 2270 0 1 {name=l211 lab=UP2}
C {lab_pin.sym} 1120 2300 0 1 {name=l212 lab=VDDA}
T {as the PMOS above} 1160 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2300 0 0 {name=M54 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 2270 0 1 {name=l213 lab=U}
C {lab_pin.sym} 1580 2300 0 0 {name=l214 lab=QHB}
C {lab_pin.sym} 1620 2330 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1620 2300 0 1 {name=l216 lab=VSS}
T {small, q changes only while U is held low by WB} 1660 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2300 0 0 {name=M55 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 2270 0 1 {name=l217 lab=U}
C {lab_pin.sym} 2080 2300 0 0 {name=l218 lab=WB}
C {lab_pin.sym} 2120 2330 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2120 2300 0 1 {name=l220 lab=VSS}
T {pulls U down at the window close, ahead of UB rising} 2160 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2520 0 0 {name=M56 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 2490 0 1 {name=l221 lab=U}
C {lab_pin.sym} 80 2520 0 0 {name=l222 lab=UB}
C {lab_pin.sym} 120 2550 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 120 2520 0 1 {name=l224 lab=VSS}
T {holds U low until UB falls} 160 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2520 0 0 {name=M57 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 2490 0 1 {name=l225 lab=UB}
C {lab_pin.sym} 580 2520 0 0 {name=l226 lab=QH}
C {lab_pin.sym} 620 2550 0 1 {name=l227 lab=UBN1}
C {lab_pin.sym} 620 2520 0 1 {name=l228 lab=VSS}
T {UB = not(QH.W + U); the series pair falls UB at the window open} 660 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2520 0 0 {name=M58 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 2490 0 1 {name=l229 lab=UBN1}
C {lab_pin.sym} 1080 2520 0 0 {name=l230 lab=W}
C {lab_pin.sym} 1120 2550 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1120 2520 0 1 {name=l232 lab=VSS}
T {as the NMOS above} 1160 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2520 0 0 {name=M59 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 2550 0 1 {name=l233 lab=UBP1}
C {lab_pin.sym} 1580 2520 0 0 {name=l234 lab=QH}
C {lab_pin.sym} 1620 2490 0 1 {name=l235 lab=VDDA}
C {lab_pin.sym} 1620 2520 0 1 {name=l236 lab=VDDA}
T {QH and W in parallel, then U in series, so UB rises only after U has fallen} 1660 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2520 0 0 {name=M60 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 2550 0 1 {name=l237 lab=UBP1}
C {lab_pin.sym} 2080 2520 0 0 {name=l238 lab=W}
C {lab_pin.sym} 2120 2490 0 1 {name=l239 lab=VDDA}
C {lab_pin.sym} 2120 2520 0 1 {name=l240 lab=VDDA}
T {as the PMOS beside it} 2160 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2740 0 0 {name=M61 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 2770 0 1 {name=l241 lab=UB}
C {lab_pin.sym} 80 2740 0 0 {name=l242 lab=U}
C {lab_pin.sym} 120 2710 0 1 {name=l243 lab=UBP1}
C {lab_pin.sym} 120 2740 0 1 {name=l244 lab=VDDA}
T {series PMOS on U} 160 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2740 0 0 {name=M62 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 2770 0 1 {name=l245 lab=VP1}
C {lab_pin.sym} 580 2740 0 0 {name=l246 lab=QH}
C {lab_pin.sym} 620 2710 0 1 {name=l247 lab=VDDA}
C {lab_pin.sym} 620 2740 0 1 {name=l248 lab=VDDA}
T {V = NOR(QH, WB, VB), as U} 660 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2740 0 0 {name=M63 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 2770 0 1 {name=l249 lab=VP2}
C {lab_pin.sym} 1080 2740 0 0 {name=l250 lab=WB}
C {lab_pin.sym} 1120 2710 0 1 {name=l251 lab=VP1}
C {lab_pin.sym} 1120 2740 0 1 {name=l252 lab=VDDA}
T {as U} 1160 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2740 0 0 {name=M64 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 2770 0 1 {name=l253 lab=V}
C {lab_pin.sym} 1580 2740 0 0 {name=l254 lab=VB}
C {lab_pin.sym} 1620 2710 0 1 {name=l255 lab=VP2}
C {lab_pin.sym} 1620 2740 0 1 {name=l256 lab=VDDA}
T {as U} 1660 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2740 0 0 {name=M65 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 2710 0 1 {name=l257 lab=V}
C {lab_pin.sym} 2080 2740 0 0 {name=l258 lab=QH}
C {lab_pin.sym} 2120 2770 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 2120 2740 0 1 {name=l260 lab=VSS}
T {as U} 2160 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2960 0 0 {name=M66 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 2930 0 1 {name=l261 lab=V}
C {lab_pin.sym} 80 2960 0 0 {name=l262 lab=WB}
C {lab_pin.sym} 120 2990 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 120 2960 0 1 {name=l264 lab=VSS}
T {as U} 160 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2960 0 0 {name=M67 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 2930 0 1 {name=l265 lab=V}
C {lab_pin.sym} 580 2960 0 0 {name=l266 lab=VB}
C {lab_pin.sym} 620 2990 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 620 2960 0 1 {name=l268 lab=VSS}
T {as U} 660 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2960 0 0 {name=M68 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 2930 0 1 {name=l269 lab=VB}
C {lab_pin.sym} 1080 2960 0 0 {name=l270 lab=QHB}
C {lab_pin.sym} 1120 2990 0 1 {name=l271 lab=VBN1}
C {lab_pin.sym} 1120 2960 0 1 {name=l272 lab=VSS}
T {VB = not(QHB.W + V), as UB} 1160 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2960 0 0 {name=M69 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 2930 0 1 {name=l273 lab=VBN1}
C {lab_pin.sym} 1580 2960 0 0 {name=l274 lab=W}
C {lab_pin.sym} 1620 2990 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 1620 2960 0 1 {name=l276 lab=VSS}
T {as UB} 1660 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2960 0 0 {name=M70 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 2990 0 1 {name=l277 lab=VBP1}
C {lab_pin.sym} 2080 2960 0 0 {name=l278 lab=QHB}
C {lab_pin.sym} 2120 2930 0 1 {name=l279 lab=VDDA}
C {lab_pin.sym} 2120 2960 0 1 {name=l280 lab=VDDA}
T {as UB} 2160 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3180 0 0 {name=M71 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 3210 0 1 {name=l281 lab=VBP1}
C {lab_pin.sym} 80 3180 0 0 {name=l282 lab=W}
C {lab_pin.sym} 120 3150 0 1 {name=l283 lab=VDDA}
C {lab_pin.sym} 120 3180 0 1 {name=l284 lab=VDDA}
T {as UB} 160 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3180 0 0 {name=M72 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 3210 0 1 {name=l285 lab=VB}
C {lab_pin.sym} 580 3180 0 0 {name=l286 lab=V}
C {lab_pin.sym} 620 3150 0 1 {name=l287 lab=VBP1}
C {lab_pin.sym} 620 3180 0 1 {name=l288 lab=VDDA}
T {as UB} 660 3160 0 0 0.2 0.2 {}
