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
level_up.sch   1.2 V to 3.3 V shifter for CK4
------------------------------------------------------------} -40 -670 0 0 0.3 0.3 {}
T {Thin-oxide devices see VDDD only. A current mirror lifts LAT while CK4 is low, so CKH rises one stage after CK4 rises.} -40 -600 0 0 0.25 0.25 {}
C {iopin.sym} -40 -530 0 0 {name=p1 lab=CK4}
C {iopin.sym} -40 -500 0 0 {name=p2 lab=CKH}
C {iopin.sym} -40 -470 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -40 -440 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -40 -410 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 130 0 1 {name=l1 lab=CK4B}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=CK4}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDDD}
T {thin-oxide inverter for CK4B, PMOS twice the NMOS} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 70 0 1 {name=l5 lab=CK4B}
C {lab_pin.sym} 580 100 0 0 {name=l6 lab=CK4}
C {lab_pin.sym} 620 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l8 lab=VSS}
T {as M1} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=M3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 70 0 1 {name=l9 lab=MIR}
C {lab_pin.sym} 1080 100 0 0 {name=l10 lab=CK4B}
C {lab_pin.sym} 1120 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l12 lab=VSS}
T {mirror current while CK4 is low, about 55 uA at typical} 1160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=M4 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1620 70 0 1 {name=l13 lab=LAT}
C {lab_pin.sym} 1580 100 0 0 {name=l14 lab=CK4}
C {lab_pin.sym} 1620 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l16 lab=VSS}
T {pulls LAT down at the CK4 rise, over the mirror current as it dies away} 1660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 100 0 0 {name=M5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2120 130 0 1 {name=l17 lab=MIR}
C {lab_pin.sym} 2080 100 0 0 {name=l18 lab=MIR}
C {lab_pin.sym} 2120 70 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 2120 100 0 1 {name=l20 lab=VDDA}
T {mirror diode; nothing latches, so no writer ever fights a keeper} 2160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 320 0 0 {name=M6 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 350 0 1 {name=l21 lab=LAT}
C {lab_pin.sym} 80 320 0 0 {name=l22 lab=MIR}
C {lab_pin.sym} 120 290 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 120 320 0 1 {name=l24 lab=VDDA}
T {twice the diode, pulls LAT up while CK4 is low} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 320 0 0 {name=M7 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 350 0 1 {name=l25 lab=CKH}
C {lab_pin.sym} 580 320 0 0 {name=l26 lab=LAT}
C {lab_pin.sym} 620 290 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 620 320 0 1 {name=l28 lab=VDDA}
T {drives CKH, about 45 fF of gates and wire} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 320 0 0 {name=M8 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1120 290 0 1 {name=l29 lab=CKH}
C {lab_pin.sym} 1080 320 0 0 {name=l30 lab=LAT}
C {lab_pin.sym} 1120 350 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 320 0 1 {name=l32 lab=VSS}
T {half the PMOS width} 1160 300 0 0 0.2 0.2 {}
