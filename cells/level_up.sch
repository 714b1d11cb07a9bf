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
level_up.sch   1.2 V to 3.3 V clock shifter
------------------------------------------------------------} -40 -430 0 0 0.3 0.3 {}
T {Thin-oxide devices see VDDD only. CKH rises one stage after CK4 rises.} -40 -360 0 0 0.25 0.25 {}
C {iopin.sym} -40 -290 0 0 {name=p1 lab=CK4}
C {iopin.sym} -40 -260 0 0 {name=p2 lab=CKH}
C {iopin.sym} -40 -230 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -40 -200 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -40 -170 0 0 {name=p5 lab=VSS}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 100 320 0 0 {name=M3 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 290 0 1 {name=l9 lab=LATB}
C {lab_pin.sym} 80 320 0 0 {name=l10 lab=CK4}
C {lab_pin.sym} 120 350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 320 0 1 {name=l12 lab=VSS}
T {beats M5 at ss, -40 C and 3.6 V, with margin below 1.08 V of gate drive} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 320 0 0 {name=M4 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 290 0 1 {name=l13 lab=LAT}
C {lab_pin.sym} 580 320 0 0 {name=l14 lab=CK4B}
C {lab_pin.sym} 620 350 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 320 0 1 {name=l16 lab=VSS}
T {as M3} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 540 0 0 {name=M5 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 570 0 1 {name=l17 lab=LATB}
C {lab_pin.sym} 80 540 0 0 {name=l18 lab=LAT}
C {lab_pin.sym} 120 510 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 120 540 0 1 {name=l20 lab=VDDA}
T {narrow and long, so the pull-downs win} 160 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 540 0 0 {name=M6 w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 570 0 1 {name=l21 lab=LAT}
C {lab_pin.sym} 580 540 0 0 {name=l22 lab=LATB}
C {lab_pin.sym} 620 510 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 620 540 0 1 {name=l24 lab=VDDA}
T {as M5} 660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 760 0 0 {name=M7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 790 0 1 {name=l25 lab=CKH}
C {lab_pin.sym} 80 760 0 0 {name=l26 lab=LATB}
C {lab_pin.sym} 120 730 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 120 760 0 1 {name=l28 lab=VDDA}
T {drives CKH, about 25 fF of gates and wire} 160 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 760 0 0 {name=M8 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 620 730 0 1 {name=l29 lab=CKH}
C {lab_pin.sym} 580 760 0 0 {name=l30 lab=LATB}
C {lab_pin.sym} 620 790 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 760 0 1 {name=l32 lab=VSS}
T {as M7, half width for equal edges} 660 740 0 0 0.2 0.2 {}
