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
integrator.sch   fully balanced current-mode integrator
------------------------------------------------------------} -40 -520 0 0 0.3 0.3 {}
T {Input currents enter at the sources of MCP and MCN and integrate on XP and XN.} -40 -400 0 0 0.25 0.25 {}
T {Common-mode feedback holds each sink at half of three times the sense current, so the pair runs at four times the bias unit.} -40 -370 0 0 0.25 0.25 {}
T {CMS and CMC are joined outside the cell, the only place where the loop can be opened for a stability bench.} -40 -340 0 0 0.25 0.25 {}
T {VBO at VDDA turns the output sources off where the next stage needs the full pair current.} -40 -310 0 0 0.25 0.25 {}
C {iopin.sym} -40 -260 0 0 {name=p1 lab=SP}
C {iopin.sym} -40 -230 0 0 {name=p2 lab=SN}
C {iopin.sym} -40 -200 0 0 {name=p3 lab=OP}
C {iopin.sym} -40 -170 0 0 {name=p4 lab=ON}
C {iopin.sym} -40 -140 0 0 {name=p5 lab=VBO}
C {iopin.sym} -40 -110 0 0 {name=p6 lab=VBT}
C {iopin.sym} -40 -80 0 0 {name=p7 lab=VCG}
C {iopin.sym} -40 -50 0 0 {name=p8 lab=CMS}
C {iopin.sym} -40 -20 0 0 {name=p9 lab=CMC}
C {iopin.sym} -40 10 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -40 40 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 190 0 0 {name=MTP1 w=48u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 160 0 1 {name=l1 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 80 190 0 0 {name=l2 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 120 220 0 1 {name=l3 sig_type=std_logic lab=SP}
C {lab_pin.sym} 120 190 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {30 uA, 4 x 10 um stack for low flicker} 210 170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 190 0 0 {name=MTP2 w=48u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 160 0 1 {name=l5 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 600 190 0 0 {name=l6 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 640 220 0 1 {name=l7 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 640 190 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {stack} 730 170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 190 0 0 {name=MTP3 w=48u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 160 0 1 {name=l9 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 1120 190 0 0 {name=l10 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1160 220 0 1 {name=l11 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 1160 190 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {stack} 1250 170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 190 0 0 {name=MTP4 w=48u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 160 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1640 190 0 0 {name=l14 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1680 220 0 1 {name=l15 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 1680 190 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {stack} 1770 170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 190 0 0 {name=MCP w=60u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 160 0 1 {name=l17 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2160 190 0 0 {name=l18 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 2200 220 0 1 {name=l19 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2200 190 0 1 {name=l20 sig_type=std_logic lab=SP}
T {weak inversion, input pole over 20 MHz with 2 pF} 2290 170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 450 0 0 {name=MNP1 w=31.5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 420 0 1 {name=l21 sig_type=std_logic lab=XP}
C {lab_pin.sym} 80 450 0 0 {name=l22 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 120 480 0 1 {name=l23 sig_type=std_logic lab=np1}
C {lab_pin.sym} 120 450 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {30 uA at 0.7 V overdrive, 3 x 10 um for flicker} 210 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 450 0 0 {name=MNP2 w=31.5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 420 0 1 {name=l25 sig_type=std_logic lab=np1}
C {lab_pin.sym} 600 450 0 0 {name=l26 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 640 480 0 1 {name=l27 sig_type=std_logic lab=np2}
C {lab_pin.sym} 640 450 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {stack} 730 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 450 0 0 {name=MNP3 w=31.5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 420 0 1 {name=l29 sig_type=std_logic lab=np2}
C {lab_pin.sym} 1120 450 0 0 {name=l30 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1160 480 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 450 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {stack} 1250 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1660 450 0 0 {name=CP w=91.5u l=91.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1660 420 0 1 {name=l33 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1660 480 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {12.6 pF, centres the UGF at 1.98 MHz} 1770 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 450 0 0 {name=MOP w=6u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=1.59p ad=1.14p ps=11.12u pd=7.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2200 420 0 1 {name=l35 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2160 450 0 0 {name=l36 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2200 480 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 450 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {four units of M1 in bias_gm, 40 uA, 155 uS} 2290 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 710 0 0 {name=MDP w=53.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 680 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 710 0 0 {name=l40 sig_type=std_logic lab=VBO}
C {lab_pin.sym} 120 740 0 1 {name=l41 sig_type=std_logic lab=OP}
C {lab_pin.sym} 120 710 0 1 {name=l42 sig_type=std_logic lab=VDDA}
T {40 uA, takes the pair DC off the next node} 210 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 710 0 0 {name=MTN1 w=48u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 680 0 1 {name=l43 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 600 710 0 0 {name=l44 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 640 740 0 1 {name=l45 sig_type=std_logic lab=SN}
C {lab_pin.sym} 640 710 0 1 {name=l46 sig_type=std_logic lab=VDDA}
T {stack} 730 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 710 0 0 {name=MTN2 w=48u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 680 0 1 {name=l47 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 1120 710 0 0 {name=l48 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1160 740 0 1 {name=l49 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 1160 710 0 1 {name=l50 sig_type=std_logic lab=VDDA}
T {stack} 1250 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 710 0 0 {name=MTN3 w=48u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 680 0 1 {name=l51 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 1640 710 0 0 {name=l52 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1680 740 0 1 {name=l53 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 1680 710 0 1 {name=l54 sig_type=std_logic lab=VDDA}
T {stack} 1770 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 710 0 0 {name=MTN4 w=48u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 680 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2160 710 0 0 {name=l56 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 2200 740 0 1 {name=l57 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 2200 710 0 1 {name=l58 sig_type=std_logic lab=VDDA}
T {stack} 2290 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 970 0 0 {name=MCN w=60u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 940 0 1 {name=l59 sig_type=std_logic lab=SN}
C {lab_pin.sym} 80 970 0 0 {name=l60 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 120 1000 0 1 {name=l61 sig_type=std_logic lab=XN}
C {lab_pin.sym} 120 970 0 1 {name=l62 sig_type=std_logic lab=SN}
T {as MCP} 210 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 970 0 0 {name=MNN1 w=31.5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 940 0 1 {name=l63 sig_type=std_logic lab=XN}
C {lab_pin.sym} 600 970 0 0 {name=l64 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 640 1000 0 1 {name=l65 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 640 970 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {as MNP1} 730 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 970 0 0 {name=MNN2 w=31.5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 940 0 1 {name=l67 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 1120 970 0 0 {name=l68 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1160 1000 0 1 {name=l69 sig_type=std_logic lab=nn2}
C {lab_pin.sym} 1160 970 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {stack} 1250 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 970 0 0 {name=MNN3 w=31.5u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 940 0 1 {name=l71 sig_type=std_logic lab=nn2}
C {lab_pin.sym} 1640 970 0 0 {name=l72 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1680 1000 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 970 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {stack} 1770 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2180 970 0 0 {name=CN w=91.5u l=91.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2180 940 0 1 {name=l75 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2180 1000 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {as CP} 2290 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1230 0 0 {name=MON w=6u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=1.59p ad=1.14p ps=11.12u pd=7.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1200 0 1 {name=l77 sig_type=std_logic lab=OP}
C {lab_pin.sym} 80 1230 0 0 {name=l78 sig_type=std_logic lab=XN}
C {lab_pin.sym} 120 1260 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1230 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {as MOP} 210 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1230 0 0 {name=MDN w=53.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 1200 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 1230 0 0 {name=l82 sig_type=std_logic lab=VBO}
C {lab_pin.sym} 640 1260 0 1 {name=l83 sig_type=std_logic lab=ON}
C {lab_pin.sym} 640 1230 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {as MDP} 730 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1230 0 0 {name=MSP w=1.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 1200 0 1 {name=l85 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1120 1230 0 0 {name=l86 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1160 1260 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 1230 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {one unit, 10 uA senses the pair} 1250 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1230 0 0 {name=MSN w=1.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 1200 0 1 {name=l89 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1640 1230 0 0 {name=l90 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1680 1260 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1230 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {as MSP} 1770 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 1230 0 0 {name=MPD w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 1200 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2160 1230 0 0 {name=l94 sig_type=std_logic lab=cs}
C {lab_pin.sym} 2200 1260 0 1 {name=l95 sig_type=std_logic lab=cs}
C {lab_pin.sym} 2200 1230 0 1 {name=l96 sig_type=std_logic lab=VDDA}
T {short L keeps cs near the output drains} 2290 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1490 0 0 {name=MPM w=30u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1460 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 1490 0 0 {name=l98 sig_type=std_logic lab=cs}
C {lab_pin.sym} 120 1520 0 1 {name=l99 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 120 1490 0 1 {name=l100 sig_type=std_logic lab=VDDA}
T {three times MPD, 60 uA} 210 1470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1490 0 0 {name=MND1 w=63u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 1460 0 1 {name=l101 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 600 1490 0 0 {name=l102 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 640 1520 0 1 {name=l103 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 640 1490 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {twice a sink: its pole sits above the CM crossover} 730 1470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1490 0 0 {name=MND2 w=63u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 1460 0 1 {name=l105 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 1120 1490 0 0 {name=l106 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1160 1520 0 1 {name=l107 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1160 1490 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {stack} 1250 1470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1490 0 0 {name=MND3 w=63u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 1460 0 1 {name=l109 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1640 1490 0 0 {name=l110 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1680 1520 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1490 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {stack} 1770 1470 0 0 0.2 0.2 {layer=8}
