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
bias_ref.sch   summing-node bias currents from the reference
------------------------------------------------------------} -40 -520 0 0 0.3 0.3 {}
T {Copies the reference line VPD (6.67 uA per 6 um of L = 10 um PMOS) into the two integrator source lines.} -40 -400 0 0 0.25 0.25 {}
T {Each integrator has its own line and diode, so the large source stacks of one never load the DAC reference.} -40 -370 0 0 0.25 0.25 {}
C {iopin.sym} -40 -320 0 0 {name=p1 lab=VPD}
C {iopin.sym} -40 -290 0 0 {name=p2 lab=IB1}
C {iopin.sym} -40 -260 0 0 {name=p3 lab=IB2}
C {iopin.sym} -40 -230 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -40 -200 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -20 0 0 {name=MP w=6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 -50 0 1 {name=l1 sig_type=std_logic lab=vn}
C {lab_pin.sym} 80 -20 0 0 {name=l2 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 120 10 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 -20 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {copy of MPR in rz_dac1, 6.67 uA} 210 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -20 0 0 {name=MN w=4u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 -50 0 1 {name=l5 sig_type=std_logic lab=vn}
C {lab_pin.sym} 600 -20 0 0 {name=l6 sig_type=std_logic lab=vn}
C {lab_pin.sym} 640 10 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -20 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {diode of the legs} 730 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -20 0 0 {name=M1 w=9u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 -50 0 1 {name=l9 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 1120 -20 0 0 {name=l10 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1160 10 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -20 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {15 uA into the first integrator} 1250 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -20 0 0 {name=M2 w=12u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 -50 0 1 {name=l13 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 1640 -20 0 0 {name=l14 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1680 10 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -20 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {20 uA into the second integrator} 1770 -40 0 0 0.2 0.2 {layer=8}
