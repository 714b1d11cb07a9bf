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
level_down.sch   3.3 V to 1.2 V logic shifter
------------------------------------------------------------} -40 -420 0 0 0.3 0.3 {}
T {Thick-oxide pull-downs take the 3.3 V inputs, so no thin gate ever sees VDDA.} -40 -320 0 0 0.25 0.25 {}
C {iopin.sym} -40 -260 0 0 {name=p1 lab=IN}
C {iopin.sym} -40 -230 0 0 {name=p2 lab=INB}
C {iopin.sym} -40 -200 0 0 {name=p3 lab=OUT}
C {iopin.sym} -40 -170 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -40 -140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 30 0 1 {name=l1 lab=OUTB}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=VDDD}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDDD}
T {minimum keeper, so the pull-down wins at 1.32 V} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=OUTB}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=VDDD}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDDD}
T {as M3} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=M1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 170 0 1 {name=l9 lab=OUTB}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 120 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 200 0 1 {name=l12 lab=VSS}
T {full 3.3 V gate drive, twice the keeper at ss and -40 C} 160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=M2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 520 170 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 520 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l16 lab=VSS}
T {as M1} 560 180 0 0 0.2 0.2 {}
