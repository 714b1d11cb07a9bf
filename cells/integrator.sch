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
integrator.sch   first integrator, current mode, low noise
------------------------------------------------------------} -40 -520 0 0 0.3 0.3 {}
T {Input currents enter at the sources of MCP and MCN and integrate on XP and XN.} -40 -400 0 0 0.25 0.25 {}
T {Summing-node sources and sinks carry 15 uA set by the IB current from bias_ref, so their noise does not follow the constant-gm bias.} -40 -370 0 0 0.25 0.25 {}
T {The CMFB holds the sense pair at four bias units (three at MRF on VCG through 0.75 of MPD), so the output pair runs at four units and g_m/C follows 1/(R C).} -40 -340 0 0 0.25 0.25 {}
T {MOF puts twice the sink current into the CMS diode; the loop trims the sinks around it.} -40 -310 0 0 0.25 0.25 {}
T {The output sources mirror the sense diode, so a common-mode shift of the pair never reaches the next summing node.} -40 -280 0 0 0.25 0.25 {}
T {CMS and CMC are joined outside the cell, the only place where the loop can be opened for a stability bench.} -40 -250 0 0 0.25 0.25 {}
C {iopin.sym} -40 -200 0 0 {name=p1 lab=SP}
C {iopin.sym} -40 -170 0 0 {name=p2 lab=SN}
C {iopin.sym} -40 -140 0 0 {name=p3 lab=OP}
C {iopin.sym} -40 -110 0 0 {name=p4 lab=ON}
C {iopin.sym} -40 -80 0 0 {name=p5 lab=IB}
C {iopin.sym} -40 -50 0 0 {name=p6 lab=VCG}
C {iopin.sym} -40 -20 0 0 {name=p7 lab=CMS}
C {iopin.sym} -40 10 0 0 {name=p8 lab=CMC}
C {iopin.sym} -40 40 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -40 70 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 250 0 0 {name=MBD w=13.5u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 220 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 250 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 280 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 250 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {diode of the source line, 15 uA from bias_ref} 210 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 250 0 0 {name=MTP1 w=54u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 220 0 1 {name=l5 sig_type=std_logic lab=SP}
C {lab_pin.sym} 600 250 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 640 280 0 1 {name=l7 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 640 250 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {15 uA, 4 x 10 um stack for flicker} 730 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 250 0 0 {name=MTP2 w=54u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 220 0 1 {name=l9 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 1120 250 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1160 280 0 1 {name=l11 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 1160 250 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {stack} 1250 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 250 0 0 {name=MTP3 w=54u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 220 0 1 {name=l13 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 1640 250 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1680 280 0 1 {name=l15 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 1680 250 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {stack} 1770 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 250 0 0 {name=MTP4 w=54u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 220 0 1 {name=l17 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 2160 250 0 0 {name=l18 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2200 280 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2200 250 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {stack} 2290 230 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 510 0 0 {name=MCP w=60u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 480 0 1 {name=l21 sig_type=std_logic lab=XP}
C {lab_pin.sym} 80 510 0 0 {name=l22 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 120 540 0 1 {name=l23 sig_type=std_logic lab=SP}
C {lab_pin.sym} 120 510 0 1 {name=l24 sig_type=std_logic lab=SP}
T {weak inversion, input pole over 20 MHz with 2 pF} 210 490 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 510 0 0 {name=MNP1 w=21u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 480 0 1 {name=l25 sig_type=std_logic lab=XP}
C {lab_pin.sym} 600 510 0 0 {name=l26 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 640 540 0 1 {name=l27 sig_type=std_logic lab=np1}
C {lab_pin.sym} 640 510 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {15 uA, 4 x 10 um stack for flicker} 730 490 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 510 0 0 {name=MNP2 w=21u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 480 0 1 {name=l29 sig_type=std_logic lab=np1}
C {lab_pin.sym} 1120 510 0 0 {name=l30 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1160 540 0 1 {name=l31 sig_type=std_logic lab=np2}
C {lab_pin.sym} 1160 510 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {stack} 1250 490 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 510 0 0 {name=MNP3 w=21u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 480 0 1 {name=l33 sig_type=std_logic lab=np2}
C {lab_pin.sym} 1640 510 0 0 {name=l34 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1680 540 0 1 {name=l35 sig_type=std_logic lab=np3}
C {lab_pin.sym} 1680 510 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {stack} 1770 490 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 510 0 0 {name=MNP4 w=21u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 480 0 1 {name=l37 sig_type=std_logic lab=np3}
C {lab_pin.sym} 2160 510 0 0 {name=l38 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2200 540 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 510 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {stack} 2290 490 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 100 770 0 0 {name=CP w=45.75u l=45.75u model=cap_cmim spiceprefix=X m=4}
C {lab_pin.sym} 100 740 0 1 {name=l41 sig_type=std_logic lab=XP}
C {lab_pin.sym} 100 800 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {12.6 pF in four MIM units, centres the UGF at 1.98 MHz} 210 750 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 770 0 0 {name=MOP w=6u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.14p ad=2.04p ps=6.76u pd=13.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 740 0 1 {name=l43 sig_type=std_logic lab=ON}
C {lab_pin.sym} 600 770 0 0 {name=l44 sig_type=std_logic lab=XP}
C {lab_pin.sym} 640 800 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 770 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {two 3 um fingers, four units of M1 in bias_gm, 40 uA, 155 uS} 730 750 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 770 0 0 {name=MDP w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 740 0 1 {name=l47 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1120 770 0 0 {name=l48 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1160 800 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1160 770 0 1 {name=l50 sig_type=std_logic lab=VDDA}
T {equal to MPD, so it carries the pair current} 1250 750 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 770 0 0 {name=MTN1 w=54u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 740 0 1 {name=l51 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1640 770 0 0 {name=l52 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1680 800 0 1 {name=l53 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 1680 770 0 1 {name=l54 sig_type=std_logic lab=VDDA}
T {as MTP1} 1770 750 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 770 0 0 {name=MTN2 w=54u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 740 0 1 {name=l55 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 2160 770 0 0 {name=l56 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2200 800 0 1 {name=l57 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 2200 770 0 1 {name=l58 sig_type=std_logic lab=VDDA}
T {stack} 2290 750 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1030 0 0 {name=MTN3 w=54u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1000 0 1 {name=l59 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 80 1030 0 0 {name=l60 sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 1060 0 1 {name=l61 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 120 1030 0 1 {name=l62 sig_type=std_logic lab=VDDA}
T {stack} 210 1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1030 0 0 {name=MTN4 w=54u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 1000 0 1 {name=l63 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 600 1030 0 0 {name=l64 sig_type=std_logic lab=IB}
C {lab_pin.sym} 640 1060 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 640 1030 0 1 {name=l66 sig_type=std_logic lab=VDDA}
T {stack} 730 1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1030 0 0 {name=MCN w=60u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 1000 0 1 {name=l67 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1120 1030 0 0 {name=l68 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 1160 1060 0 1 {name=l69 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1160 1030 0 1 {name=l70 sig_type=std_logic lab=SN}
T {as MCP} 1250 1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1030 0 0 {name=MNN1 w=21u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 1000 0 1 {name=l71 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1640 1030 0 0 {name=l72 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1680 1060 0 1 {name=l73 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 1680 1030 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {as MNP1} 1770 1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1030 0 0 {name=MNN2 w=21u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 1000 0 1 {name=l75 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 2160 1030 0 0 {name=l76 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2200 1060 0 1 {name=l77 sig_type=std_logic lab=nn2}
C {lab_pin.sym} 2200 1030 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {stack} 2290 1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1290 0 0 {name=MNN3 w=21u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1260 0 1 {name=l79 sig_type=std_logic lab=nn2}
C {lab_pin.sym} 80 1290 0 0 {name=l80 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 120 1320 0 1 {name=l81 sig_type=std_logic lab=nn3}
C {lab_pin.sym} 120 1290 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {stack} 210 1270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1290 0 0 {name=MNN4 w=21u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 1260 0 1 {name=l83 sig_type=std_logic lab=nn3}
C {lab_pin.sym} 600 1290 0 0 {name=l84 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 640 1320 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1290 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {stack} 730 1270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1140 1290 0 0 {name=CN w=45.75u l=45.75u model=cap_cmim spiceprefix=X m=4}
C {lab_pin.sym} 1140 1260 0 1 {name=l87 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1140 1320 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {as CP} 1250 1270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1290 0 0 {name=MON w=6u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.14p ad=1.14p ps=6.76u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 1260 0 1 {name=l89 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1640 1290 0 0 {name=l90 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1680 1320 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1290 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {as MOP, drain on the shared centre strip} 1770 1270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 1290 0 0 {name=MDN w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 1260 0 1 {name=l93 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2160 1290 0 0 {name=l94 sig_type=std_logic lab=cs}
C {lab_pin.sym} 2200 1320 0 1 {name=l95 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2200 1290 0 1 {name=l96 sig_type=std_logic lab=VDDA}
T {as MDP} 2290 1270 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1550 0 0 {name=MSP w=3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1520 0 1 {name=l97 sig_type=std_logic lab=cs}
C {lab_pin.sym} 80 1550 0 0 {name=l98 sig_type=std_logic lab=XP}
C {lab_pin.sym} 120 1580 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1550 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {one output finger senses the pair} 210 1530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1550 0 0 {name=MSN w=3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 1520 0 1 {name=l101 sig_type=std_logic lab=cs}
C {lab_pin.sym} 600 1550 0 0 {name=l102 sig_type=std_logic lab=XN}
C {lab_pin.sym} 640 1580 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1550 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {as MSP} 730 1530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1550 0 0 {name=MPD w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 1520 0 1 {name=l105 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1120 1550 0 0 {name=l106 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1160 1580 0 1 {name=l107 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1160 1550 0 1 {name=l108 sig_type=std_logic lab=VDDA}
T {short L keeps cs near the output drains} 1250 1530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1550 0 0 {name=MPM w=7.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 1520 0 1 {name=l109 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1640 1550 0 0 {name=l110 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1680 1580 0 1 {name=l111 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1680 1550 0 1 {name=l112 sig_type=std_logic lab=VDDA}
T {0.75 times MPD, sets the CM crossover} 1770 1530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1550 0 0 {name=MRF w=4.5u l=2u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 1520 0 1 {name=l113 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 2160 1550 0 0 {name=l114 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 2200 1580 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 1550 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {three units on VCG, the sense reference} 2290 1530 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1810 0 0 {name=MOF w=27u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1780 0 1 {name=l117 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 80 1810 0 0 {name=l118 sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 1840 0 1 {name=l119 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 1810 0 1 {name=l120 sig_type=std_logic lab=VDDA}
T {30 uA, twice a sink} 210 1790 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1810 0 0 {name=MND1 w=42u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 1780 0 1 {name=l121 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 600 1810 0 0 {name=l122 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 640 1840 0 1 {name=l123 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 640 1810 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {twice a sink: CMS pole above the crossover} 730 1790 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1810 0 0 {name=MND2 w=42u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 1780 0 1 {name=l125 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 1120 1810 0 0 {name=l126 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1160 1840 0 1 {name=l127 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1160 1810 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {stack} 1250 1790 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1810 0 0 {name=MND3 w=42u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 1780 0 1 {name=l129 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 1640 1810 0 0 {name=l130 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1680 1840 0 1 {name=l131 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 1680 1810 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {stack} 1770 1790 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1810 0 0 {name=MND4 w=42u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 1780 0 1 {name=l133 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 2160 1810 0 0 {name=l134 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 2200 1840 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 1810 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {stack} 2290 1790 0 0 0.2 0.2 {layer=8}
