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
rz_dac2.sch   second feedback DAC, delayed return to zero
------------------------------------------------------------} -40 -520 0 0 0.3 0.3 {}
T {As rz_dac1 with 10.83 uA sources (a1 = -13/6, ratio 13 : 8 with the first DAC), without cascodes.} -40 -400 0 0 0.25 0.25 {}
T {Switch gates (low = on): APS V, APD VB, BPS UB, BPD U, ANS U, AND UB, BNS VB, BND V.} -40 -370 0 0 0.25 0.25 {}
C {iopin.sym} -40 -320 0 0 {name=p1 lab=SP}
C {iopin.sym} -40 -290 0 0 {name=p2 lab=SN}
C {iopin.sym} -40 -260 0 0 {name=p3 lab=U}
C {iopin.sym} -40 -230 0 0 {name=p4 lab=UB}
C {iopin.sym} -40 -200 0 0 {name=p5 lab=V}
C {iopin.sym} -40 -170 0 0 {name=p6 lab=VB}
C {iopin.sym} -40 -140 0 0 {name=p7 lab=VCG}
C {iopin.sym} -40 -110 0 0 {name=p8 lab=VPD}
C {iopin.sym} -40 -80 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -40 -50 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MK w=9.75u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {13/8 of MPR in rz_dac1, 10.83 uA} 210 80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 100 0 0 {name=MR w=3.7u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 70 0 1 {name=l5 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 600 100 0 0 {name=l6 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 640 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {diode of the DAC2 sources} 730 80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 100 0 0 {name=MAP w=3.7u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 70 0 1 {name=l9 sig_type=std_logic lab=aap}
C {lab_pin.sym} 1120 100 0 0 {name=l10 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 1160 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {10.83 uA; matching is shaped by the first integrator} 1250 80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 100 0 0 {name=MAPS w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 70 0 1 {name=l13 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1640 100 0 0 {name=l14 sig_type=std_logic lab=V}
C {lab_pin.sym} 1680 130 0 1 {name=l15 sig_type=std_logic lab=aap}
C {lab_pin.sym} 1680 100 0 1 {name=l16 sig_type=std_logic lab=SP}
T {minimum switch} 1770 80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 100 0 0 {name=MAPD w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 70 0 1 {name=l17 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2160 100 0 0 {name=l18 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2200 130 0 1 {name=l19 sig_type=std_logic lab=aap}
C {lab_pin.sym} 2200 100 0 1 {name=l20 sig_type=std_logic lab=DUMP}
T {as the summing switch} 2290 80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 100 0 0 {name=MBP w=3.7u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2720 70 0 1 {name=l21 sig_type=std_logic lab=abp}
C {lab_pin.sym} 2680 100 0 0 {name=l22 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 2720 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {as MAP} 2810 80 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 360 0 0 {name=MBPS w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 330 0 1 {name=l25 sig_type=std_logic lab=SP}
C {lab_pin.sym} 80 360 0 0 {name=l26 sig_type=std_logic lab=UB}
C {lab_pin.sym} 120 390 0 1 {name=l27 sig_type=std_logic lab=abp}
C {lab_pin.sym} 120 360 0 1 {name=l28 sig_type=std_logic lab=SP}
T {as MAPS} 210 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 360 0 0 {name=MBPD w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 330 0 1 {name=l29 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 600 360 0 0 {name=l30 sig_type=std_logic lab=U}
C {lab_pin.sym} 640 390 0 1 {name=l31 sig_type=std_logic lab=abp}
C {lab_pin.sym} 640 360 0 1 {name=l32 sig_type=std_logic lab=DUMP}
T {as MAPD} 730 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 360 0 0 {name=MAN w=3.7u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 330 0 1 {name=l33 sig_type=std_logic lab=aan}
C {lab_pin.sym} 1120 360 0 0 {name=l34 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 1160 390 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 360 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {as MAP} 1250 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 360 0 0 {name=MANS w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 330 0 1 {name=l37 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1640 360 0 0 {name=l38 sig_type=std_logic lab=U}
C {lab_pin.sym} 1680 390 0 1 {name=l39 sig_type=std_logic lab=aan}
C {lab_pin.sym} 1680 360 0 1 {name=l40 sig_type=std_logic lab=SN}
T {as MAPS} 1770 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 360 0 0 {name=MAND w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 330 0 1 {name=l41 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2160 360 0 0 {name=l42 sig_type=std_logic lab=UB}
C {lab_pin.sym} 2200 390 0 1 {name=l43 sig_type=std_logic lab=aan}
C {lab_pin.sym} 2200 360 0 1 {name=l44 sig_type=std_logic lab=DUMP}
T {as MAPD} 2290 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 360 0 0 {name=MBN w=3.7u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2720 330 0 1 {name=l45 sig_type=std_logic lab=abn}
C {lab_pin.sym} 2680 360 0 0 {name=l46 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 2720 390 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 360 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {as MAP} 2810 340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 620 0 0 {name=MBNS w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 590 0 1 {name=l49 sig_type=std_logic lab=SN}
C {lab_pin.sym} 80 620 0 0 {name=l50 sig_type=std_logic lab=VB}
C {lab_pin.sym} 120 650 0 1 {name=l51 sig_type=std_logic lab=abn}
C {lab_pin.sym} 120 620 0 1 {name=l52 sig_type=std_logic lab=SN}
T {as MAPS} 210 600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 620 0 0 {name=MBND w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 590 0 1 {name=l53 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 600 620 0 0 {name=l54 sig_type=std_logic lab=V}
C {lab_pin.sym} 640 650 0 1 {name=l55 sig_type=std_logic lab=abn}
C {lab_pin.sym} 640 620 0 1 {name=l56 sig_type=std_logic lab=DUMP}
T {as MAPD} 730 600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 620 0 0 {name=MPP w=9.75u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 590 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 620 0 0 {name=l58 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1160 650 0 1 {name=l59 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1160 620 0 1 {name=l60 sig_type=std_logic lab=VDDA}
T {continuous +Iref2} 1250 600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 620 0 0 {name=MPN w=9.75u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 590 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1640 620 0 0 {name=l62 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1680 650 0 1 {name=l63 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1680 620 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {as MPP} 1770 600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 620 0 0 {name=MDT w=36u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 590 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2160 620 0 0 {name=l66 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 2200 650 0 1 {name=l67 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2200 620 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {40 uA, more than the 21.7 uA dumped} 2290 600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 620 0 0 {name=MDR w=37u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2720 590 0 1 {name=l69 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2680 620 0 0 {name=l70 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 2720 650 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 620 0 1 {name=l72 sig_type=std_logic lab=DUMP}
T {replica of MCP at its current density} 2810 600 0 0 0.2 0.2 {layer=8}
