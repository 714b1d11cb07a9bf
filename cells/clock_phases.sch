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
clock_phases.sch   quarter phases, decision latch and switch drives
------------------------------------------------------------} -40 -670 0 0 0.3 0.3 {}
T {A Johnson counter of four latches on CKH alone. Every state is legal, so it counts from any start.} -40 -600 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=M1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 130 0 1 {name=l1 lab=M1X}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=CKH}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=STROBE}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDDA}
T {master open while CKH is low} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=M2 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 130 0 1 {name=l5 lab=M1Y}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=M1X}
C {lab_pin.sym} 620 70 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=VDDA}
T {trip point above the low that the PMOS passes} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=M3 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 70 0 1 {name=l9 lab=M1Y}
C {lab_pin.sym} 1080 100 0 0 {name=l10 lab=M1X}
C {lab_pin.sym} 1120 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l12 lab=VSS}
T {as M2} 1160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=M4 w=0.3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 70 0 1 {name=l13 lab=M1X}
C {lab_pin.sym} 1580 100 0 0 {name=l14 lab=M1Y}
C {lab_pin.sym} 1620 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l16 lab=VSS}
T {pulls the PMOS-passed low to ground} 1660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 320 0 0 {name=M5 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 290 0 1 {name=l17 lab=S1X}
C {lab_pin.sym} 80 320 0 0 {name=l18 lab=CKH}
C {lab_pin.sym} 120 350 0 1 {name=l19 lab=M1Y}
C {lab_pin.sym} 120 320 0 1 {name=l20 lab=VSS}
T {slave open while CKH is high, sets the window edges} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 320 0 0 {name=M6 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 350 0 1 {name=l21 lab=A}
C {lab_pin.sym} 580 320 0 0 {name=l22 lab=S1X}
C {lab_pin.sym} 620 290 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 620 320 0 1 {name=l24 lab=VDDA}
T {drives the window NOR} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 320 0 0 {name=M7 w=1.8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 290 0 1 {name=l25 lab=A}
C {lab_pin.sym} 1080 320 0 0 {name=l26 lab=S1X}
C {lab_pin.sym} 1120 350 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1120 320 0 1 {name=l28 lab=VSS}
T {sets the window length against the rising edge} 1160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 320 0 0 {name=M8 w=0.3u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 350 0 1 {name=l29 lab=S1X}
C {lab_pin.sym} 1580 320 0 0 {name=l30 lab=A}
C {lab_pin.sym} 1620 290 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1620 320 0 1 {name=l32 lab=VDDA}
T {weak keeper, overdriven by the pass device} 1660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 320 0 0 {name=M9 w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 290 0 1 {name=l33 lab=S1X}
C {lab_pin.sym} 2080 320 0 0 {name=l34 lab=A}
C {lab_pin.sym} 2120 350 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2120 320 0 1 {name=l36 lab=VSS}
T {as M8} 2160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 540 0 0 {name=M10 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 570 0 1 {name=l37 lab=M2X}
C {lab_pin.sym} 80 540 0 0 {name=l38 lab=CKH}
C {lab_pin.sym} 120 510 0 1 {name=l39 lab=A}
C {lab_pin.sym} 120 540 0 1 {name=l40 lab=VDDA}
T {as M1} 160 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 540 0 0 {name=M11 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 570 0 1 {name=l41 lab=M2Y}
C {lab_pin.sym} 580 540 0 0 {name=l42 lab=M2X}
C {lab_pin.sym} 620 510 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 620 540 0 1 {name=l44 lab=VDDA}
T {as M2} 660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 540 0 0 {name=M12 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 510 0 1 {name=l45 lab=M2Y}
C {lab_pin.sym} 1080 540 0 0 {name=l46 lab=M2X}
C {lab_pin.sym} 1120 570 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 540 0 1 {name=l48 lab=VSS}
T {as M2} 1160 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 540 0 0 {name=M13 w=0.3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 510 0 1 {name=l49 lab=M2X}
C {lab_pin.sym} 1580 540 0 0 {name=l50 lab=M2Y}
C {lab_pin.sym} 1620 570 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1620 540 0 1 {name=l52 lab=VSS}
T {as M4} 1660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 760 0 0 {name=M14 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 730 0 1 {name=l53 lab=CKSHB}
C {lab_pin.sym} 80 760 0 0 {name=l54 lab=CKH}
C {lab_pin.sym} 120 790 0 1 {name=l55 lab=M2Y}
C {lab_pin.sym} 120 760 0 1 {name=l56 lab=VSS}
T {as M5} 160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 760 0 0 {name=M15 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 790 0 1 {name=l57 lab=CKSH}
C {lab_pin.sym} 580 760 0 0 {name=l58 lab=CKSHB}
C {lab_pin.sym} 620 730 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 620 760 0 1 {name=l60 lab=VDDA}
T {as M6} 660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 760 0 0 {name=M16 w=1.8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 730 0 1 {name=l61 lab=CKSH}
C {lab_pin.sym} 1080 760 0 0 {name=l62 lab=CKSHB}
C {lab_pin.sym} 1120 790 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1120 760 0 1 {name=l64 lab=VSS}
T {as M7} 1160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 760 0 0 {name=M17 w=0.3u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 790 0 1 {name=l65 lab=CKSHB}
C {lab_pin.sym} 1580 760 0 0 {name=l66 lab=CKSH}
C {lab_pin.sym} 1620 730 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 1620 760 0 1 {name=l68 lab=VDDA}
T {as M8} 1660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 760 0 0 {name=M18 w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 730 0 1 {name=l69 lab=CKSHB}
C {lab_pin.sym} 2080 760 0 0 {name=l70 lab=CKSH}
C {lab_pin.sym} 2120 790 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 760 0 1 {name=l72 lab=VSS}
T {as M8} 2160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 980 0 0 {name=M19 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1010 0 1 {name=l73 lab=STROBE}
C {lab_pin.sym} 80 980 0 0 {name=l74 lab=CKSH}
C {lab_pin.sym} 120 950 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 120 980 0 1 {name=l76 lab=VDDA}
T {closes the Johnson loop and drives STROBE} 160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 980 0 0 {name=M20 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 950 0 1 {name=l77 lab=STROBE}
C {lab_pin.sym} 580 980 0 0 {name=l78 lab=CKSH}
C {lab_pin.sym} 620 1010 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 620 980 0 1 {name=l80 lab=VSS}
T {as M19} 660 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1200 0 0 {name=M21 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1230 0 1 {name=l81 lab=WN1}
C {lab_pin.sym} 80 1200 0 0 {name=l82 lab=A}
C {lab_pin.sym} 120 1170 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 120 1200 0 1 {name=l84 lab=VDDA}
T {series pair, narrow so that WB rises late enough to keep the window at 3T/4 with the drive below} 160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=M22 w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 1230 0 1 {name=l85 lab=WB}
C {lab_pin.sym} 580 1200 0 0 {name=l86 lab=CKSH}
C {lab_pin.sym} 620 1170 0 1 {name=l87 lab=WN1}
C {lab_pin.sym} 620 1200 0 1 {name=l88 lab=VDDA}
T {as M21} 660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1200 0 0 {name=M23 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 1170 0 1 {name=l89 lab=WB}
C {lab_pin.sym} 1080 1200 0 0 {name=l90 lab=A}
C {lab_pin.sym} 1120 1230 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1120 1200 0 1 {name=l92 lab=VSS}
T {WB drives the steering NORs and the W inverter} 1160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=M24 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 1170 0 1 {name=l93 lab=WB}
C {lab_pin.sym} 1580 1200 0 0 {name=l94 lab=CKSH}
C {lab_pin.sym} 1620 1230 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l96 lab=VSS}
T {as M23} 1660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1420 0 0 {name=M25 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1390 0 1 {name=l97 lab=QM}
C {lab_pin.sym} 80 1420 0 0 {name=l98 lab=M1X}
C {lab_pin.sym} 120 1450 0 1 {name=l99 lab=COMP}
C {lab_pin.sym} 120 1420 0 1 {name=l100 lab=VSS}
T {opens when CKH falls in Q0} 160 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1420 0 0 {name=M26 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 1390 0 1 {name=l101 lab=QH}
C {lab_pin.sym} 580 1420 0 0 {name=l102 lab=WB}
C {lab_pin.sym} 620 1450 0 1 {name=l103 lab=QM}
C {lab_pin.sym} 620 1420 0 1 {name=l104 lab=VSS}
T {closes when the window opens} 660 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1420 0 0 {name=M27 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 1450 0 1 {name=l105 lab=QHB}
C {lab_pin.sym} 1080 1420 0 0 {name=l106 lab=QH}
C {lab_pin.sym} 1120 1390 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 1120 1420 0 1 {name=l108 lab=VDDA}
T {decision latch inverter} 1160 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1420 0 0 {name=M28 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 1390 0 1 {name=l109 lab=QHB}
C {lab_pin.sym} 1580 1420 0 0 {name=l110 lab=QH}
C {lab_pin.sym} 1620 1450 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1620 1420 0 1 {name=l112 lab=VSS}
T {as M27} 1660 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1420 0 0 {name=M29 w=0.3u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 1450 0 1 {name=l113 lab=QH}
C {lab_pin.sym} 2080 1420 0 0 {name=l114 lab=QHB}
C {lab_pin.sym} 2120 1390 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 2120 1420 0 1 {name=l116 lab=VDDA}
T {weak keeper, overdriven by the pass devices} 2160 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1420 0 0 {name=M30 w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2620 1390 0 1 {name=l117 lab=QH}
C {lab_pin.sym} 2580 1420 0 0 {name=l118 lab=QHB}
C {lab_pin.sym} 2620 1450 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2620 1420 0 1 {name=l120 lab=VSS}
T {as M29} 2660 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3200 0 0 {name=M31 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 3230 0 1 {name=l900 lab=W}
C {lab_pin.sym} 1580 3200 0 0 {name=l901 lab=WB}
C {lab_pin.sym} 1620 3170 0 1 {name=l902 lab=VDDA}
C {lab_pin.sym} 1620 3200 0 1 {name=l903 lab=VDDA}
T {W = not WB for the steering gates; wide, so W trails WB by little} 1660 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3200 0 0 {name=M32 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 3230 0 1 {name=l904 lab=VSS}
C {lab_pin.sym} 2080 3200 0 0 {name=l905 lab=WB}
C {lab_pin.sym} 2120 3170 0 1 {name=l906 lab=W}
C {lab_pin.sym} 2120 3200 0 1 {name=l907 lab=VSS}
T {as M31} 2160 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3860 0 0 {name=M33 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 3890 0 1 {name=l908 lab=UP1}
C {lab_pin.sym} 80 3860 0 0 {name=l909 lab=QHB}
C {lab_pin.sym} 120 3830 0 1 {name=l910 lab=VDDA}
C {lab_pin.sym} 120 3860 0 1 {name=l911 lab=VDDA}
T {U = NOR(QHB, WB, UB): three in series, so U rises slowly and only after UB has fallen} 160 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3860 0 0 {name=M34 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 3890 0 1 {name=l912 lab=UP2}
C {lab_pin.sym} 580 3860 0 0 {name=l913 lab=WB}
C {lab_pin.sym} 620 3830 0 1 {name=l914 lab=UP1}
C {lab_pin.sym} 620 3860 0 1 {name=l915 lab=VDDA}
T {as M33} 660 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 3860 0 0 {name=M35 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 3890 0 1 {name=l916 lab=U}
C {lab_pin.sym} 1080 3860 0 0 {name=l917 lab=UB}
C {lab_pin.sym} 1120 3830 0 1 {name=l918 lab=UP2}
C {lab_pin.sym} 1120 3860 0 1 {name=l919 lab=VDDA}
T {as M33} 1160 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3860 0 0 {name=M36 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 3890 0 1 {name=l920 lab=VSS}
C {lab_pin.sym} 1580 3860 0 0 {name=l921 lab=QHB}
C {lab_pin.sym} 1620 3830 0 1 {name=l922 lab=U}
C {lab_pin.sym} 1620 3860 0 1 {name=l923 lab=VSS}
T {holds U low in the other state} 1660 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3860 0 0 {name=M37 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 3890 0 1 {name=l924 lab=VSS}
C {lab_pin.sym} 2080 3860 0 0 {name=l925 lab=WB}
C {lab_pin.sym} 2120 3830 0 1 {name=l926 lab=U}
C {lab_pin.sym} 2120 3860 0 1 {name=l927 lab=VSS}
T {U falls first at the close, one stage from WB} 2160 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 4080 0 0 {name=M38 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 4110 0 1 {name=l928 lab=VSS}
C {lab_pin.sym} 80 4080 0 0 {name=l929 lab=UB}
C {lab_pin.sym} 120 4050 0 1 {name=l930 lab=U}
C {lab_pin.sym} 120 4080 0 1 {name=l931 lab=VSS}
T {wide against the series stack: the UB input turns near 1 V, below the switch level} 160 4060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 4080 0 0 {name=M39 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 4110 0 1 {name=l932 lab=UBN1}
C {lab_pin.sym} 580 4080 0 0 {name=l933 lab=QH}
C {lab_pin.sym} 620 4050 0 1 {name=l934 lab=UB}
C {lab_pin.sym} 620 4080 0 1 {name=l935 lab=VSS}
T {UB = not(QH.W + U): series pair, UB falls first at the opening} 660 4060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 4080 0 0 {name=M40 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 4110 0 1 {name=l936 lab=VSS}
C {lab_pin.sym} 1080 4080 0 0 {name=l937 lab=W}
C {lab_pin.sym} 1120 4050 0 1 {name=l938 lab=UBN1}
C {lab_pin.sym} 1120 4080 0 1 {name=l939 lab=VSS}
T {as M39} 1160 4060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 4080 0 0 {name=M41 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 4110 0 1 {name=l940 lab=VSS}
C {lab_pin.sym} 1580 4080 0 0 {name=l941 lab=U}
C {lab_pin.sym} 1620 4050 0 1 {name=l942 lab=UB}
C {lab_pin.sym} 1620 4080 0 1 {name=l943 lab=VSS}
T {wide against the pull-up: UB rises only once U is below the switch level} 1660 4060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 4080 0 0 {name=M42 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 4110 0 1 {name=l944 lab=UBP1}
C {lab_pin.sym} 2080 4080 0 0 {name=l945 lab=QH}
C {lab_pin.sym} 2120 4050 0 1 {name=l946 lab=VDDA}
C {lab_pin.sym} 2120 4080 0 1 {name=l947 lab=VDDA}
T {pull-up in series with M44, so UB rises slowly} 2160 4060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 4300 0 0 {name=M43 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 4330 0 1 {name=l948 lab=UBP1}
C {lab_pin.sym} 80 4300 0 0 {name=l949 lab=W}
C {lab_pin.sym} 120 4270 0 1 {name=l950 lab=VDDA}
C {lab_pin.sym} 120 4300 0 1 {name=l951 lab=VDDA}
T {as M42} 160 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4300 0 0 {name=M44 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 4330 0 1 {name=l952 lab=UB}
C {lab_pin.sym} 580 4300 0 0 {name=l953 lab=U}
C {lab_pin.sym} 620 4270 0 1 {name=l954 lab=UBP1}
C {lab_pin.sym} 620 4300 0 1 {name=l955 lab=VDDA}
T {as M42} 660 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 4300 0 0 {name=M45 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 4330 0 1 {name=l956 lab=VP1}
C {lab_pin.sym} 1080 4300 0 0 {name=l957 lab=QH}
C {lab_pin.sym} 1120 4270 0 1 {name=l958 lab=VDDA}
C {lab_pin.sym} 1120 4300 0 1 {name=l959 lab=VDDA}
T {V = NOR(QH, WB, VB): three in series, so V rises slowly and only after VB has fallen} 1160 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 4300 0 0 {name=M46 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 4330 0 1 {name=l960 lab=VP2}
C {lab_pin.sym} 1580 4300 0 0 {name=l961 lab=WB}
C {lab_pin.sym} 1620 4270 0 1 {name=l962 lab=VP1}
C {lab_pin.sym} 1620 4300 0 1 {name=l963 lab=VDDA}
T {as M45} 1660 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 4300 0 0 {name=M47 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 4330 0 1 {name=l964 lab=V}
C {lab_pin.sym} 2080 4300 0 0 {name=l965 lab=VB}
C {lab_pin.sym} 2120 4270 0 1 {name=l966 lab=VP2}
C {lab_pin.sym} 2120 4300 0 1 {name=l967 lab=VDDA}
T {as M45} 2160 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 4520 0 0 {name=M48 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 4550 0 1 {name=l968 lab=VSS}
C {lab_pin.sym} 80 4520 0 0 {name=l969 lab=QH}
C {lab_pin.sym} 120 4490 0 1 {name=l970 lab=V}
C {lab_pin.sym} 120 4520 0 1 {name=l971 lab=VSS}
T {holds V low in the other state} 160 4500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 4520 0 0 {name=M49 w=5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 4550 0 1 {name=l972 lab=VSS}
C {lab_pin.sym} 580 4520 0 0 {name=l973 lab=WB}
C {lab_pin.sym} 620 4490 0 1 {name=l974 lab=V}
C {lab_pin.sym} 620 4520 0 1 {name=l975 lab=VSS}
T {V falls first at the close, one stage from WB} 660 4500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 4520 0 0 {name=M50 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 4550 0 1 {name=l976 lab=VSS}
C {lab_pin.sym} 1080 4520 0 0 {name=l977 lab=VB}
C {lab_pin.sym} 1120 4490 0 1 {name=l978 lab=V}
C {lab_pin.sym} 1120 4520 0 1 {name=l979 lab=VSS}
T {wide against the series stack: the VB input turns near 1 V, below the switch level} 1160 4500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 4520 0 0 {name=M51 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 4550 0 1 {name=l980 lab=VBN1}
C {lab_pin.sym} 1580 4520 0 0 {name=l981 lab=QHB}
C {lab_pin.sym} 1620 4490 0 1 {name=l982 lab=VB}
C {lab_pin.sym} 1620 4520 0 1 {name=l983 lab=VSS}
T {VB = not(QHB.W + V): series pair, VB falls first at the opening} 1660 4500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 4520 0 0 {name=M52 w=8u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 4550 0 1 {name=l984 lab=VSS}
C {lab_pin.sym} 2080 4520 0 0 {name=l985 lab=W}
C {lab_pin.sym} 2120 4490 0 1 {name=l986 lab=VBN1}
C {lab_pin.sym} 2120 4520 0 1 {name=l987 lab=VSS}
T {as M51} 2160 4500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 4740 0 0 {name=M53 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 4770 0 1 {name=l988 lab=VSS}
C {lab_pin.sym} 80 4740 0 0 {name=l989 lab=V}
C {lab_pin.sym} 120 4710 0 1 {name=l990 lab=VB}
C {lab_pin.sym} 120 4740 0 1 {name=l991 lab=VSS}
T {wide against the pull-up: VB rises only once V is below the switch level} 160 4720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4740 0 0 {name=M54 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 4770 0 1 {name=l992 lab=VBP1}
C {lab_pin.sym} 580 4740 0 0 {name=l993 lab=QHB}
C {lab_pin.sym} 620 4710 0 1 {name=l994 lab=VDDA}
C {lab_pin.sym} 620 4740 0 1 {name=l995 lab=VDDA}
T {pull-up in series with M56, so VB rises slowly} 660 4720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 4740 0 0 {name=M55 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 4770 0 1 {name=l996 lab=VBP1}
C {lab_pin.sym} 1080 4740 0 0 {name=l997 lab=W}
C {lab_pin.sym} 1120 4710 0 1 {name=l998 lab=VDDA}
C {lab_pin.sym} 1120 4740 0 1 {name=l999 lab=VDDA}
T {as M54} 1160 4720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 4740 0 0 {name=M56 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 4770 0 1 {name=l1000 lab=VB}
C {lab_pin.sym} 1580 4740 0 0 {name=l1001 lab=V}
C {lab_pin.sym} 1620 4710 0 1 {name=l1002 lab=VBP1}
C {lab_pin.sym} 1620 4740 0 1 {name=l1003 lab=VDDA}
T {as M54} 1660 4720 0 0 0.2 0.2 {}
T {Switch drives: U = NOR(QHB, WB, UB) and UB = not(QH.W + U), V and VB alike. Each line of a pair rises only
after its complement has fallen, so both switches of a source are on through every edge (doc/failures.rst 4.1).} -40 3080 0 0 0.25 0.25 {}
