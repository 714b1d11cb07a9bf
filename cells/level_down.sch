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
T {Two thick-oxide NMOS push and pull: the 3.3 V inputs meet only thick gates, and no
cross-coupled pair is left, so the output follows IN without a regenerative
node (doc/failures.rst 4.2).} -40 -340 0 0 0.25 0.25 {}
C {iopin.sym} -40 -260 0 0 {name=p1 lab=IN}
C {iopin.sym} -40 -230 0 0 {name=p2 lab=INB}
C {iopin.sym} -40 -200 0 0 {name=p3 lab=OUT}
C {iopin.sym} -40 -170 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -40 -140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=M1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 170 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} 80 200 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 230 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 120 200 0 1 {name=l4 lab=VSS}
T {pull-up from VDDD: with IN at VDDA its gate stands 1.9 V over VDDD at ss and -40 C, so OUT reaches the full VDDD} 160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=M2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 520 170 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 480 200 0 0 {name=l6 lab=INB}
C {lab_pin.sym} 520 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l8 lab=VSS}
T {pull-down, as M1, so both edges of the standard-cell load take about the same time} 560 180 0 0 0.2 0.2 {}
