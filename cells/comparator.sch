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
comparator.sch   regenerative latched current comparator
------------------------------------------------------------} -40 -520 0 0 0.3 0.3 {}
T {M7 shorts the latch while RESET is high, so it starts from its balance point
and the mirrored difference alone tips it. M12 and M13 load LATCH_N exactly as
M10 and M11 load LATCH_P, because unequal latch loads read as input offset.} -40 -420 0 0 0.25 0.25 {}
C {iopin.sym} -40 -300 0 0 {name=p1 lab=IP}
C {iopin.sym} -40 -270 0 0 {name=p2 lab=IN}
C {iopin.sym} -40 -240 0 0 {name=p3 lab=RESET}
C {iopin.sym} -40 -210 0 0 {name=p4 lab=COMP}
C {iopin.sym} -40 -180 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -40 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=M1 w=8u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=IP}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=IP}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDDA}
T {input diode, holds IP at 1.7 V with 75 uA at ss, -40 C, 3.0 V} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M2 w=8u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 30 0 1 {name=l5 lab=IN}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VDDA}
T {as M1} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=M3 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 30 0 1 {name=l9 lab=LATCH_P}
C {lab_pin.sym} 1080 0 0 0 {name=l10 lab=IP}
C {lab_pin.sym} 1120 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 1120 0 0 1 {name=l12 lab=VDDA}
T {half copy of I_P, keeps the average draw near 35 uA} 1160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M4 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 30 0 1 {name=l13 lab=LATCH_N}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 1620 0 0 1 {name=l16 lab=VDDA}
T {as M3} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=M5 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 230 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1080 200 0 0 {name=l18 lab=LATCH_N}
C {lab_pin.sym} 1120 170 0 1 {name=l19 lab=LATCH_P}
C {lab_pin.sym} 1120 200 0 1 {name=l20 lab=VSS}
T {latch pair, balance point stays near 1 V up to 35 uA} 1160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M6 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 230 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l22 lab=LATCH_P}
C {lab_pin.sym} 1620 170 0 1 {name=l23 lab=LATCH_N}
C {lab_pin.sym} 1620 200 0 1 {name=l24 lab=VSS}
T {as M5} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=M7 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 430 0 1 {name=l25 lab=LATCH_N}
C {lab_pin.sym} 1080 400 0 0 {name=l26 lab=RESET}
C {lab_pin.sym} 1120 370 0 1 {name=l27 lab=LATCH_P}
C {lab_pin.sym} 1120 400 0 1 {name=l28 lab=VSS}
T {small to limit the charge dumped at release, yet holds a 35 uA difference} 1160 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 600 0 0 {name=M10 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 630 0 1 {name=l37 lab=SENSE_P}
C {lab_pin.sym} 80 600 0 0 {name=l38 lab=LATCH_P}
C {lab_pin.sym} 120 570 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 120 600 0 1 {name=l40 lab=VDDA}
T {minimum width, little of the next load reaches LATCH_P} 160 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 800 0 0 {name=M11 w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 830 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 80 800 0 0 {name=l42 lab=LATCH_P}
C {lab_pin.sym} 120 770 0 1 {name=l43 lab=SENSE_P}
C {lab_pin.sym} 120 800 0 1 {name=l44 lab=VSS}
T {long, keeps the trip point well above the 1 V balance point} 160 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M12 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 630 0 1 {name=l45 lab=SENSE_N}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=LATCH_N}
C {lab_pin.sym} 620 570 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 620 600 0 1 {name=l48 lab=VDDA}
T {as M10} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=M13 w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 830 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 580 800 0 0 {name=l50 lab=LATCH_N}
C {lab_pin.sym} 620 770 0 1 {name=l51 lab=SENSE_N}
C {lab_pin.sym} 620 800 0 1 {name=l52 lab=VSS}
T {as M11} 660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 600 0 0 {name=M14 w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 630 0 1 {name=l53 lab=COMP}
C {lab_pin.sym} 1080 600 0 0 {name=l54 lab=SENSE_P}
C {lab_pin.sym} 1120 570 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1120 600 0 1 {name=l56 lab=VDDA}
T {small, as its gate on SENSE_P is the one unbalanced load} 1160 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 800 0 0 {name=M15 w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 830 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1080 800 0 0 {name=l58 lab=SENSE_P}
C {lab_pin.sym} 1120 770 0 1 {name=l59 lab=COMP}
C {lab_pin.sym} 1120 800 0 1 {name=l60 lab=VSS}
T {as M14} 1160 780 0 0 0.2 0.2 {}
