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
bias_gm.sch   constant-gm bias with start-up
------------------------------------------------------------} -40 -520 0 0 0.3 0.3 {}
T {Beta multiplier on the unit of the integrator output pair, so gm/C follows 1/(R C).} -40 -400 0 0 0.25 0.25 {}
T {VBP feeds 10 uA per 13.3 um of L = 10 um PMOS. VCG is one unit V_gs at the unit current.} -40 -370 0 0 0.25 0.25 {}
C {iopin.sym} -40 -320 0 0 {name=p1 lab=VBP}
C {iopin.sym} -40 -260 0 0 {name=p3 lab=VCG}
C {iopin.sym} -40 -230 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -40 -200 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -50 0 0 {name=M1 w=1.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 -80 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 -50 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 120 -20 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -50 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit of the output pair, same density} 210 -70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -50 0 0 {name=M2 w=6u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 -80 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 600 -50 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 640 -20 0 1 {name=l7 sig_type=std_logic lab=nr}
C {lab_pin.sym} 640 -50 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {K = 4 in one 6 um finger: the narrow-width shift puts its threshold about 11 mV over M1 at -40 C and 4 mV under at 85 C, which offsets the fall of gm(M1) R with temperature} 730 -70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1140 -50 0 0 {name=R1 w=1u l=80u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -80 0 1 {name=l9 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1140 -20 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {sets gm(M1) = 39 uS, 9.9 uA at tt} 1250 -70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -50 0 0 {name=M3 w=13.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 -80 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1640 -50 0 0 {name=l12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1680 -20 0 1 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1680 -50 0 1 {name=l14 sig_type=std_logic lab=VDDA}
T {long L for a stiff VBP line} 1770 -70 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 210 0 0 {name=M4 w=13.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 180 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 210 0 0 {name=l16 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 240 0 1 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 120 210 0 1 {name=l18 sig_type=std_logic lab=VDDA}
T {1:1 with M3} 210 190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 210 0 0 {name=M6 w=13.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 180 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 210 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 640 240 0 1 {name=l21 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 640 210 0 1 {name=l22 sig_type=std_logic lab=VDDA}
T {10 uA into the VCG diode} 730 190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 210 0 0 {name=M5 w=1.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 180 0 1 {name=l23 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 1120 210 0 0 {name=l24 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 1160 240 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 210 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {as M1, so VCG is the pair Vgs} 1250 190 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 730 0 0 {name=MS1 w=0.5u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 700 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 730 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 760 0 1 {name=l49 sig_type=std_logic lab=su}
C {lab_pin.sym} 120 730 0 1 {name=l50 sig_type=std_logic lab=VDDA}
T {weak pull-up, below 1 uA} 210 710 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 730 0 0 {name=MS2 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 700 0 1 {name=l51 sig_type=std_logic lab=su}
C {lab_pin.sym} 600 730 0 0 {name=l52 sig_type=std_logic lab=n1}
C {lab_pin.sym} 640 760 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 730 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {clears su once M1 conducts} 730 710 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 730 0 0 {name=MS3 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 700 0 1 {name=l55 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 730 0 0 {name=l56 sig_type=std_logic lab=su}
C {lab_pin.sym} 1160 760 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 730 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {pulls VBP down until the core conducts} 1250 710 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1660 730 0 0 {name=CBP w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1660 700 0 1 {name=l90 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1660 760 0 1 {name=l91 sig_type=std_logic lab=VBP}
T {1 pF slows the VBP side of the core loop, which no longer drives other cells} 1770 710 0 0 0.2 0.2 {layer=8}
