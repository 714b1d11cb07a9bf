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
integrator2.sch   second integrator, current mode, wide input range
------------------------------------------------------------} -40 -520 0 0 0.3 0.3 {}
T {Input currents enter at the sources of MCP and MCN and integrate on XP and XN. The comparator takes the output pair current.} -40 -400 0 0 0.25 0.25 {}
T {Summing-node sources and sinks carry 40 uA set by IB, above the 30 uA per side that DAC2 and the first state bring at -3 dBFS with 20% added.} -40 -370 0 0 0.25 0.25 {}
T {The CMFB holds the sense pair at two bias units (MRF on VCG), so the output pair runs at four units and g_m/C follows 1/(R C).} -40 -340 0 0 0.25 0.25 {}
T {MOF puts the sink current into the CMS diode; the loop trims the sinks around it.} -40 -310 0 0 0.25 0.25 {}
T {CMS and CMC are joined outside the cell, the only place where the loop can be opened for a stability bench.} -40 -280 0 0 0.25 0.25 {}
C {iopin.sym} -40 -230 0 0 {name=p1 lab=SP}
C {iopin.sym} -40 -200 0 0 {name=p2 lab=SN}
C {iopin.sym} -40 -170 0 0 {name=p3 lab=OP}
C {iopin.sym} -40 -140 0 0 {name=p4 lab=ON}
C {iopin.sym} -40 -110 0 0 {name=p5 lab=IB}
C {iopin.sym} -40 -80 0 0 {name=p6 lab=VCG}
C {iopin.sym} -40 -50 0 0 {name=p7 lab=CMS}
C {iopin.sym} -40 -20 0 0 {name=p8 lab=CMC}
C {iopin.sym} -40 10 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -40 40 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 220 0 0 {name=MBD w=18u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 190 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 220 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 250 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 220 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {diode of the source line, 20 uA from bias_ref} 210 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 220 0 0 {name=MTP1 w=72u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 190 0 1 {name=l5 sig_type=std_logic lab=SP}
C {lab_pin.sym} 600 220 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 640 250 0 1 {name=l7 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 640 220 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {40 uA, wide for headroom at 3.0 V} 730 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 220 0 0 {name=MTP2 w=72u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 190 0 1 {name=l9 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 1120 220 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1160 250 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1160 220 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {stack} 1250 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 220 0 0 {name=MCP w=60u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 190 0 1 {name=l13 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1640 220 0 0 {name=l14 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 1680 250 0 1 {name=l15 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1680 220 0 1 {name=l16 sig_type=std_logic lab=SP}
T {input pole over 20 MHz with 2 pF} 1770 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 220 0 0 {name=MNP1 w=28u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 190 0 1 {name=l17 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2160 220 0 0 {name=l18 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 2200 250 0 1 {name=l19 sig_type=std_logic lab=np1}
C {lab_pin.sym} 2200 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {40 uA, 2 x 10 um stack} 2290 200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 480 0 0 {name=MNP2 w=28u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 450 0 1 {name=l21 sig_type=std_logic lab=np1}
C {lab_pin.sym} 80 480 0 0 {name=l22 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 120 510 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 480 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {stack} 210 460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 620 480 0 0 {name=CP w=91.5u l=91.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 620 450 0 1 {name=l25 sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 510 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {12.6 pF, as the first integrator} 730 460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 480 0 0 {name=MOP w=6u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=1.59p ad=1.14p ps=11.12u pd=7.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1160 450 0 1 {name=l27 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1120 480 0 0 {name=l28 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1160 510 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 480 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {four units of M1 in bias_gm, 40 uA into the comparator} 1250 460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 480 0 0 {name=MTN1 w=72u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 450 0 1 {name=l31 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1640 480 0 0 {name=l32 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1680 510 0 1 {name=l33 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 1680 480 0 1 {name=l34 sig_type=std_logic lab=VDDA}
T {as MTP1} 1770 460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 480 0 0 {name=MTN2 w=72u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 450 0 1 {name=l35 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 2160 480 0 0 {name=l36 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2200 510 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2200 480 0 1 {name=l38 sig_type=std_logic lab=VDDA}
T {stack} 2290 460 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 740 0 0 {name=MCN w=60u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 710 0 1 {name=l39 sig_type=std_logic lab=XN}
C {lab_pin.sym} 80 740 0 0 {name=l40 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 120 770 0 1 {name=l41 sig_type=std_logic lab=SN}
C {lab_pin.sym} 120 740 0 1 {name=l42 sig_type=std_logic lab=SN}
T {as MCP} 210 720 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 740 0 0 {name=MNN1 w=28u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 710 0 1 {name=l43 sig_type=std_logic lab=XN}
C {lab_pin.sym} 600 740 0 0 {name=l44 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 640 770 0 1 {name=l45 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 640 740 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {as MNP1} 730 720 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 740 0 0 {name=MNN2 w=28u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 710 0 1 {name=l47 sig_type=std_logic lab=nn1}
C {lab_pin.sym} 1120 740 0 0 {name=l48 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1160 770 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 740 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {stack} 1250 720 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1660 740 0 0 {name=CN w=91.5u l=91.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1660 710 0 1 {name=l51 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1660 770 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {as CP} 1770 720 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 740 0 0 {name=MON w=6u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=1.59p ad=1.14p ps=11.12u pd=7.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2200 710 0 1 {name=l53 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2160 740 0 0 {name=l54 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2200 770 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 740 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {as MOP} 2290 720 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1000 0 0 {name=MSP w=1.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 970 0 1 {name=l57 sig_type=std_logic lab=cs}
C {lab_pin.sym} 80 1000 0 0 {name=l58 sig_type=std_logic lab=XP}
C {lab_pin.sym} 120 1030 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1000 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {one unit senses the pair} 210 980 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1000 0 0 {name=MSN w=1.5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 970 0 1 {name=l61 sig_type=std_logic lab=cs}
C {lab_pin.sym} 600 1000 0 0 {name=l62 sig_type=std_logic lab=XN}
C {lab_pin.sym} 640 1030 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1000 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {as MSP} 730 980 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1000 0 0 {name=MPD w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 970 0 1 {name=l65 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1120 1000 0 0 {name=l66 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1160 1030 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1160 1000 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {short L keeps cs near the output drains} 1250 980 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1000 0 0 {name=MPM w=10u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 970 0 1 {name=l69 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1640 1000 0 0 {name=l70 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1680 1030 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1680 1000 0 1 {name=l72 sig_type=std_logic lab=VDDA}
T {equal to MPD} 1770 980 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1000 0 0 {name=MRF w=3u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 970 0 1 {name=l73 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 2160 1000 0 0 {name=l74 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 2200 1030 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 1000 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {two units on VCG, the sense reference} 2290 980 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1260 0 0 {name=MOF w=36u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1230 0 1 {name=l77 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 80 1260 0 0 {name=l78 sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 1290 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 1260 0 1 {name=l80 sig_type=std_logic lab=VDDA}
T {40 uA, equal to a sink} 210 1240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1260 0 0 {name=MND1 w=28u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 1230 0 1 {name=l81 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 600 1260 0 0 {name=l82 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 640 1290 0 1 {name=l83 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 640 1260 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {equal to a sink} 730 1240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1260 0 0 {name=MND2 w=28u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 1230 0 1 {name=l85 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 1120 1260 0 0 {name=l86 sig_type=std_logic lab=CMS}
C {lab_pin.sym} 1160 1290 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 1260 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {stack} 1250 1240 0 0 0.2 0.2 {layer=8}
