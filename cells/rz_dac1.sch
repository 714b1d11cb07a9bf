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
rz_dac1.sch   first feedback DAC, delayed return to zero
------------------------------------------------------------} -40 -520 0 0 0.3 0.3 {}
T {Per side one continuous PMOS source and two switched NMOS sources of 6.67 uA (a2 = -4/3, ratio 12 : 8 with IREF).} -40 -400 0 0 0.25 0.25 {}
T {A side gives zero with its A source on, -Iref with both, +Iref with none. Sources not on the summing node go to DUMP,} -40 -370 0 0 0.25 0.25 {}
T {which a replica of the integrator input holds at the summing-node voltage, so no source leaves saturation when it switches.} -40 -340 0 0 0.25 0.25 {}
T {Switch gates (low = on): APS V, APD VB, BPS UB, BPD U, ANS U, AND UB, BNS VB, BND V.} -40 -310 0 0 0.25 0.25 {}
C {iopin.sym} -40 -260 0 0 {name=p1 lab=IREF}
C {iopin.sym} -40 -230 0 0 {name=p2 lab=SP}
C {iopin.sym} -40 -200 0 0 {name=p3 lab=SN}
C {iopin.sym} -40 -170 0 0 {name=p4 lab=U}
C {iopin.sym} -40 -140 0 0 {name=p5 lab=UB}
C {iopin.sym} -40 -110 0 0 {name=p6 lab=V}
C {iopin.sym} -40 -80 0 0 {name=p7 lab=VB}
C {iopin.sym} -40 -50 0 0 {name=p8 lab=VCG}
C {iopin.sym} -40 -20 0 0 {name=p9 lab=VPD}
C {iopin.sym} -40 10 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -40 40 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 190 0 0 {name=MRC w=15u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 160 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 80 190 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 120 220 0 1 {name=l3 sig_type=std_logic lab=vns}
C {lab_pin.sym} 120 190 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {cascode diode, 12 units of MxC} 210 170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 190 0 0 {name=MR1 w=86.4u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 160 0 1 {name=l5 sig_type=std_logic lab=vns}
C {lab_pin.sym} 600 190 0 0 {name=l6 sig_type=std_logic lab=vns}
C {lab_pin.sym} 640 220 0 1 {name=l7 sig_type=std_logic lab=mr_1}
C {lab_pin.sym} 640 190 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {12 units: IREF sets 10 uA} 730 170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 190 0 0 {name=MR2 w=86.4u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 160 0 1 {name=l9 sig_type=std_logic lab=mr_1}
C {lab_pin.sym} 1120 190 0 0 {name=l10 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1160 220 0 1 {name=l11 sig_type=std_logic lab=mr_2}
C {lab_pin.sym} 1160 190 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {stack} 1250 170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 190 0 0 {name=MR3 w=86.4u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 160 0 1 {name=l13 sig_type=std_logic lab=mr_2}
C {lab_pin.sym} 1640 190 0 0 {name=l14 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1680 220 0 1 {name=l15 sig_type=std_logic lab=mr_3}
C {lab_pin.sym} 1680 190 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {stack} 1770 170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 190 0 0 {name=MR4 w=86.4u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 160 0 1 {name=l17 sig_type=std_logic lab=mr_3}
C {lab_pin.sym} 2160 190 0 0 {name=l18 sig_type=std_logic lab=vns}
C {lab_pin.sym} 2200 220 0 1 {name=l19 sig_type=std_logic lab=mr_4}
C {lab_pin.sym} 2200 190 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {stack} 2290 170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 190 0 0 {name=MR5 w=86.4u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2720 160 0 1 {name=l21 sig_type=std_logic lab=mr_4}
C {lab_pin.sym} 2680 190 0 0 {name=l22 sig_type=std_logic lab=vns}
C {lab_pin.sym} 2720 220 0 1 {name=l23 sig_type=std_logic lab=mr_5}
C {lab_pin.sym} 2720 190 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {stack} 2810 170 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 450 0 0 {name=MAP1 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 420 0 1 {name=l25 sig_type=std_logic lab=aap}
C {lab_pin.sym} 80 450 0 0 {name=l26 sig_type=std_logic lab=vns}
C {lab_pin.sym} 120 480 0 1 {name=l27 sig_type=std_logic lab=map_1}
C {lab_pin.sym} 120 450 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {8 units, 6.67 uA, 8 x 10 um stack for the residual} 210 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 450 0 0 {name=MAP2 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 420 0 1 {name=l29 sig_type=std_logic lab=map_1}
C {lab_pin.sym} 600 450 0 0 {name=l30 sig_type=std_logic lab=vns}
C {lab_pin.sym} 640 480 0 1 {name=l31 sig_type=std_logic lab=map_2}
C {lab_pin.sym} 640 450 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {stack} 730 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 450 0 0 {name=MAP3 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 420 0 1 {name=l33 sig_type=std_logic lab=map_2}
C {lab_pin.sym} 1120 450 0 0 {name=l34 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1160 480 0 1 {name=l35 sig_type=std_logic lab=map_3}
C {lab_pin.sym} 1160 450 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {stack} 1250 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 450 0 0 {name=MAP4 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 420 0 1 {name=l37 sig_type=std_logic lab=map_3}
C {lab_pin.sym} 1640 450 0 0 {name=l38 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1680 480 0 1 {name=l39 sig_type=std_logic lab=map_4}
C {lab_pin.sym} 1680 450 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {stack} 1770 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 450 0 0 {name=MAP5 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 420 0 1 {name=l41 sig_type=std_logic lab=map_4}
C {lab_pin.sym} 2160 450 0 0 {name=l42 sig_type=std_logic lab=vns}
C {lab_pin.sym} 2200 480 0 1 {name=l43 sig_type=std_logic lab=map_5}
C {lab_pin.sym} 2200 450 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {stack} 2290 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 450 0 0 {name=MAPC w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2720 420 0 1 {name=l45 sig_type=std_logic lab=cap}
C {lab_pin.sym} 2680 450 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2720 480 0 1 {name=l47 sig_type=std_logic lab=aap}
C {lab_pin.sym} 2720 450 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {cascode, holds the stack drain} 2810 430 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 710 0 0 {name=MAPS w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 680 0 1 {name=l49 sig_type=std_logic lab=SP}
C {lab_pin.sym} 80 710 0 0 {name=l50 sig_type=std_logic lab=V}
C {lab_pin.sym} 120 740 0 1 {name=l51 sig_type=std_logic lab=cap}
C {lab_pin.sym} 120 710 0 1 {name=l52 sig_type=std_logic lab=SP}
T {minimum switch, little charge} 210 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 710 0 0 {name=MAPD w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 680 0 1 {name=l53 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 600 710 0 0 {name=l54 sig_type=std_logic lab=VB}
C {lab_pin.sym} 640 740 0 1 {name=l55 sig_type=std_logic lab=cap}
C {lab_pin.sym} 640 710 0 1 {name=l56 sig_type=std_logic lab=DUMP}
T {as the summing switch} 730 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 710 0 0 {name=MBP1 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 680 0 1 {name=l57 sig_type=std_logic lab=abp}
C {lab_pin.sym} 1120 710 0 0 {name=l58 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1160 740 0 1 {name=l59 sig_type=std_logic lab=mbp_1}
C {lab_pin.sym} 1160 710 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {as MAP1} 1250 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 710 0 0 {name=MBP2 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 680 0 1 {name=l61 sig_type=std_logic lab=mbp_1}
C {lab_pin.sym} 1640 710 0 0 {name=l62 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1680 740 0 1 {name=l63 sig_type=std_logic lab=mbp_2}
C {lab_pin.sym} 1680 710 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {stack} 1770 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 710 0 0 {name=MBP3 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 680 0 1 {name=l65 sig_type=std_logic lab=mbp_2}
C {lab_pin.sym} 2160 710 0 0 {name=l66 sig_type=std_logic lab=vns}
C {lab_pin.sym} 2200 740 0 1 {name=l67 sig_type=std_logic lab=mbp_3}
C {lab_pin.sym} 2200 710 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {stack} 2290 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 710 0 0 {name=MBP4 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2720 680 0 1 {name=l69 sig_type=std_logic lab=mbp_3}
C {lab_pin.sym} 2680 710 0 0 {name=l70 sig_type=std_logic lab=vns}
C {lab_pin.sym} 2720 740 0 1 {name=l71 sig_type=std_logic lab=mbp_4}
C {lab_pin.sym} 2720 710 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {stack} 2810 690 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 970 0 0 {name=MBP5 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 940 0 1 {name=l73 sig_type=std_logic lab=mbp_4}
C {lab_pin.sym} 80 970 0 0 {name=l74 sig_type=std_logic lab=vns}
C {lab_pin.sym} 120 1000 0 1 {name=l75 sig_type=std_logic lab=mbp_5}
C {lab_pin.sym} 120 970 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {stack} 210 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 970 0 0 {name=MBPC w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 940 0 1 {name=l77 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 600 970 0 0 {name=l78 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 640 1000 0 1 {name=l79 sig_type=std_logic lab=abp}
C {lab_pin.sym} 640 970 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {as MAPC} 730 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 970 0 0 {name=MBPS w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 940 0 1 {name=l81 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1120 970 0 0 {name=l82 sig_type=std_logic lab=UB}
C {lab_pin.sym} 1160 1000 0 1 {name=l83 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1160 970 0 1 {name=l84 sig_type=std_logic lab=SP}
T {as MAPS} 1250 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 970 0 0 {name=MBPD w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 940 0 1 {name=l85 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1640 970 0 0 {name=l86 sig_type=std_logic lab=U}
C {lab_pin.sym} 1680 1000 0 1 {name=l87 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 1680 970 0 1 {name=l88 sig_type=std_logic lab=DUMP}
T {as MAPD} 1770 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 970 0 0 {name=MAN1 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 940 0 1 {name=l89 sig_type=std_logic lab=aan}
C {lab_pin.sym} 2160 970 0 0 {name=l90 sig_type=std_logic lab=vns}
C {lab_pin.sym} 2200 1000 0 1 {name=l91 sig_type=std_logic lab=man_1}
C {lab_pin.sym} 2200 970 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {as MAP1} 2290 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 970 0 0 {name=MAN2 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2720 940 0 1 {name=l93 sig_type=std_logic lab=man_1}
C {lab_pin.sym} 2680 970 0 0 {name=l94 sig_type=std_logic lab=vns}
C {lab_pin.sym} 2720 1000 0 1 {name=l95 sig_type=std_logic lab=man_2}
C {lab_pin.sym} 2720 970 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {stack} 2810 950 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1230 0 0 {name=MAN3 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1200 0 1 {name=l97 sig_type=std_logic lab=man_2}
C {lab_pin.sym} 80 1230 0 0 {name=l98 sig_type=std_logic lab=vns}
C {lab_pin.sym} 120 1260 0 1 {name=l99 sig_type=std_logic lab=man_3}
C {lab_pin.sym} 120 1230 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {stack} 210 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1230 0 0 {name=MAN4 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 1200 0 1 {name=l101 sig_type=std_logic lab=man_3}
C {lab_pin.sym} 600 1230 0 0 {name=l102 sig_type=std_logic lab=vns}
C {lab_pin.sym} 640 1260 0 1 {name=l103 sig_type=std_logic lab=man_4}
C {lab_pin.sym} 640 1230 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {stack} 730 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1230 0 0 {name=MAN5 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 1200 0 1 {name=l105 sig_type=std_logic lab=man_4}
C {lab_pin.sym} 1120 1230 0 0 {name=l106 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1160 1260 0 1 {name=l107 sig_type=std_logic lab=man_5}
C {lab_pin.sym} 1160 1230 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {stack} 1250 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1230 0 0 {name=MANC w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 1200 0 1 {name=l109 sig_type=std_logic lab=can}
C {lab_pin.sym} 1640 1230 0 0 {name=l110 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1680 1260 0 1 {name=l111 sig_type=std_logic lab=aan}
C {lab_pin.sym} 1680 1230 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {as MAPC} 1770 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 1230 0 0 {name=MANS w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 1200 0 1 {name=l113 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2160 1230 0 0 {name=l114 sig_type=std_logic lab=U}
C {lab_pin.sym} 2200 1260 0 1 {name=l115 sig_type=std_logic lab=can}
C {lab_pin.sym} 2200 1230 0 1 {name=l116 sig_type=std_logic lab=SN}
T {as MAPS} 2290 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1230 0 0 {name=MAND w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2720 1200 0 1 {name=l117 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2680 1230 0 0 {name=l118 sig_type=std_logic lab=UB}
C {lab_pin.sym} 2720 1260 0 1 {name=l119 sig_type=std_logic lab=can}
C {lab_pin.sym} 2720 1230 0 1 {name=l120 sig_type=std_logic lab=DUMP}
T {as MAPD} 2810 1210 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1490 0 0 {name=MBN1 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1460 0 1 {name=l121 sig_type=std_logic lab=abn}
C {lab_pin.sym} 80 1490 0 0 {name=l122 sig_type=std_logic lab=vns}
C {lab_pin.sym} 120 1520 0 1 {name=l123 sig_type=std_logic lab=mbn_1}
C {lab_pin.sym} 120 1490 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {as MAP1} 210 1470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1490 0 0 {name=MBN2 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 1460 0 1 {name=l125 sig_type=std_logic lab=mbn_1}
C {lab_pin.sym} 600 1490 0 0 {name=l126 sig_type=std_logic lab=vns}
C {lab_pin.sym} 640 1520 0 1 {name=l127 sig_type=std_logic lab=mbn_2}
C {lab_pin.sym} 640 1490 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {stack} 730 1470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1490 0 0 {name=MBN3 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 1460 0 1 {name=l129 sig_type=std_logic lab=mbn_2}
C {lab_pin.sym} 1120 1490 0 0 {name=l130 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1160 1520 0 1 {name=l131 sig_type=std_logic lab=mbn_3}
C {lab_pin.sym} 1160 1490 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {stack} 1250 1470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1490 0 0 {name=MBN4 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 1460 0 1 {name=l133 sig_type=std_logic lab=mbn_3}
C {lab_pin.sym} 1640 1490 0 0 {name=l134 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1680 1520 0 1 {name=l135 sig_type=std_logic lab=mbn_4}
C {lab_pin.sym} 1680 1490 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {stack} 1770 1470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 1490 0 0 {name=MBN5 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 1460 0 1 {name=l137 sig_type=std_logic lab=mbn_4}
C {lab_pin.sym} 2160 1490 0 0 {name=l138 sig_type=std_logic lab=vns}
C {lab_pin.sym} 2200 1520 0 1 {name=l139 sig_type=std_logic lab=mbn_5}
C {lab_pin.sym} 2200 1490 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {stack} 2290 1470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1490 0 0 {name=MBNC w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2720 1460 0 1 {name=l141 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 2680 1490 0 0 {name=l142 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2720 1520 0 1 {name=l143 sig_type=std_logic lab=abn}
C {lab_pin.sym} 2720 1490 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {as MAPC} 2810 1470 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1750 0 0 {name=MBNS w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1720 0 1 {name=l145 sig_type=std_logic lab=SN}
C {lab_pin.sym} 80 1750 0 0 {name=l146 sig_type=std_logic lab=VB}
C {lab_pin.sym} 120 1780 0 1 {name=l147 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 120 1750 0 1 {name=l148 sig_type=std_logic lab=SN}
T {as MAPS} 210 1730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1750 0 0 {name=MBND w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 1720 0 1 {name=l149 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 600 1750 0 0 {name=l150 sig_type=std_logic lab=V}
C {lab_pin.sym} 640 1780 0 1 {name=l151 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 640 1750 0 1 {name=l152 sig_type=std_logic lab=DUMP}
T {as MAPD} 730 1730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1750 0 0 {name=MK w=7.7u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 1720 0 1 {name=l153 sig_type=std_logic lab=kc}
C {lab_pin.sym} 1120 1750 0 0 {name=l154 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1160 1780 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 1750 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {copy for the PMOS line, trimmed to 6.67 uA} 1250 1730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 1750 0 0 {name=MKC w=10u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 1720 0 1 {name=l157 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1640 1750 0 0 {name=l158 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1680 1780 0 1 {name=l159 sig_type=std_logic lab=kc}
C {lab_pin.sym} 1680 1750 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {as MAPC} 1770 1730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 1750 0 0 {name=MPR w=6u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 1720 0 1 {name=l161 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2160 1750 0 0 {name=l162 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 2200 1780 0 1 {name=l163 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 2200 1750 0 1 {name=l164 sig_type=std_logic lab=VDDA}
T {VPD diode, 6.67 uA} 2290 1730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1750 0 0 {name=MPP1 w=24u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2720 1720 0 1 {name=l165 sig_type=std_logic lab=mpp_1}
C {lab_pin.sym} 2680 1750 0 0 {name=l166 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 2720 1780 0 1 {name=l167 sig_type=std_logic lab=SP}
C {lab_pin.sym} 2720 1750 0 1 {name=l168 sig_type=std_logic lab=VDDA}
T {6.67 uA, 4 x 10 um, 960 um2 for the residual} 2810 1730 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2010 0 0 {name=MPP2 w=24u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 1980 0 1 {name=l169 sig_type=std_logic lab=mpp_2}
C {lab_pin.sym} 80 2010 0 0 {name=l170 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 120 2040 0 1 {name=l171 sig_type=std_logic lab=mpp_1}
C {lab_pin.sym} 120 2010 0 1 {name=l172 sig_type=std_logic lab=VDDA}
T {stack} 210 1990 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2010 0 0 {name=MPP3 w=24u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 1980 0 1 {name=l173 sig_type=std_logic lab=mpp_3}
C {lab_pin.sym} 600 2010 0 0 {name=l174 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 640 2040 0 1 {name=l175 sig_type=std_logic lab=mpp_2}
C {lab_pin.sym} 640 2010 0 1 {name=l176 sig_type=std_logic lab=VDDA}
T {stack} 730 1990 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2010 0 0 {name=MPN1 w=24u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 1980 0 1 {name=l177 sig_type=std_logic lab=mpn_1}
C {lab_pin.sym} 1120 2010 0 0 {name=l178 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1160 2040 0 1 {name=l179 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1160 2010 0 1 {name=l180 sig_type=std_logic lab=VDDA}
T {as MPP1} 1250 1990 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 2010 0 0 {name=MPN2 w=24u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 1980 0 1 {name=l181 sig_type=std_logic lab=mpn_2}
C {lab_pin.sym} 1640 2010 0 0 {name=l182 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1680 2040 0 1 {name=l183 sig_type=std_logic lab=mpn_1}
C {lab_pin.sym} 1680 2010 0 1 {name=l184 sig_type=std_logic lab=VDDA}
T {stack} 1770 1990 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 2010 0 0 {name=MPN3 w=24u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 1980 0 1 {name=l185 sig_type=std_logic lab=mpn_3}
C {lab_pin.sym} 2160 2010 0 0 {name=l186 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 2200 2040 0 1 {name=l187 sig_type=std_logic lab=mpn_2}
C {lab_pin.sym} 2200 2010 0 1 {name=l188 sig_type=std_logic lab=VDDA}
T {stack} 2290 1990 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2010 0 0 {name=MDT w=36u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2720 1980 0 1 {name=l189 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2680 2010 0 0 {name=l190 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 2720 2040 0 1 {name=l191 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 2720 2010 0 1 {name=l192 sig_type=std_logic lab=VDDA}
T {40 uA, more than the 13.3 uA dumped} 2810 1990 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2270 0 0 {name=MDR w=53u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 2240 0 1 {name=l193 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 80 2270 0 0 {name=l194 sig_type=std_logic lab=VCG}
C {lab_pin.sym} 120 2300 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 2270 0 1 {name=l196 sig_type=std_logic lab=DUMP}
T {replica of MCP at its current density} 210 2250 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2530 0 0 {name=MPP4 w=24u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 2500 0 1 {name=l401 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 2530 0 0 {name=l402 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 640 2560 0 1 {name=l403 sig_type=std_logic lab=mpp_3}
C {lab_pin.sym} 640 2530 0 1 {name=l404 sig_type=std_logic lab=VDDA}
T {stack} 730 2510 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2530 0 0 {name=MPN4 w=24u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 2500 0 1 {name=l405 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 2530 0 0 {name=l406 sig_type=std_logic lab=VPD}
C {lab_pin.sym} 1160 2560 0 1 {name=l407 sig_type=std_logic lab=mpn_3}
C {lab_pin.sym} 1160 2530 0 1 {name=l408 sig_type=std_logic lab=VDDA}
T {stack} 1250 2510 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2790 0 0 {name=MR6 w=86.4u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 2760 0 1 {name=l501 sig_type=std_logic lab=mr_5}
C {lab_pin.sym} 80 2790 0 0 {name=l502 sig_type=std_logic lab=vns}
C {lab_pin.sym} 120 2820 0 1 {name=l503 sig_type=std_logic lab=mr_6}
C {lab_pin.sym} 120 2790 0 1 {name=l504 sig_type=std_logic lab=VSS}
T {stack} 210 2770 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2790 0 0 {name=MR7 w=86.4u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 2760 0 1 {name=l505 sig_type=std_logic lab=mr_6}
C {lab_pin.sym} 600 2790 0 0 {name=l506 sig_type=std_logic lab=vns}
C {lab_pin.sym} 640 2820 0 1 {name=l507 sig_type=std_logic lab=mr_7}
C {lab_pin.sym} 640 2790 0 1 {name=l508 sig_type=std_logic lab=VSS}
T {stack} 730 2770 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2790 0 0 {name=MR8 w=86.4u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 2760 0 1 {name=l509 sig_type=std_logic lab=mr_7}
C {lab_pin.sym} 1120 2790 0 0 {name=l510 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1160 2820 0 1 {name=l511 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 2790 0 1 {name=l512 sig_type=std_logic lab=VSS}
T {stack} 1250 2770 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 2790 0 0 {name=MAP6 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 2760 0 1 {name=l513 sig_type=std_logic lab=map_5}
C {lab_pin.sym} 1640 2790 0 0 {name=l514 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1680 2820 0 1 {name=l515 sig_type=std_logic lab=map_6}
C {lab_pin.sym} 1680 2790 0 1 {name=l516 sig_type=std_logic lab=VSS}
T {stack} 1770 2770 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 2790 0 0 {name=MAP7 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 2760 0 1 {name=l517 sig_type=std_logic lab=map_6}
C {lab_pin.sym} 2160 2790 0 0 {name=l518 sig_type=std_logic lab=vns}
C {lab_pin.sym} 2200 2820 0 1 {name=l519 sig_type=std_logic lab=map_7}
C {lab_pin.sym} 2200 2790 0 1 {name=l520 sig_type=std_logic lab=VSS}
T {stack} 2290 2770 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2790 0 0 {name=MAP8 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2720 2760 0 1 {name=l521 sig_type=std_logic lab=map_7}
C {lab_pin.sym} 2680 2790 0 0 {name=l522 sig_type=std_logic lab=vns}
C {lab_pin.sym} 2720 2820 0 1 {name=l523 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 2790 0 1 {name=l524 sig_type=std_logic lab=VSS}
T {stack} 2810 2770 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3050 0 0 {name=MBP6 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 3020 0 1 {name=l525 sig_type=std_logic lab=mbp_5}
C {lab_pin.sym} 80 3050 0 0 {name=l526 sig_type=std_logic lab=vns}
C {lab_pin.sym} 120 3080 0 1 {name=l527 sig_type=std_logic lab=mbp_6}
C {lab_pin.sym} 120 3050 0 1 {name=l528 sig_type=std_logic lab=VSS}
T {stack} 210 3030 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 3050 0 0 {name=MBP7 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 3020 0 1 {name=l529 sig_type=std_logic lab=mbp_6}
C {lab_pin.sym} 600 3050 0 0 {name=l530 sig_type=std_logic lab=vns}
C {lab_pin.sym} 640 3080 0 1 {name=l531 sig_type=std_logic lab=mbp_7}
C {lab_pin.sym} 640 3050 0 1 {name=l532 sig_type=std_logic lab=VSS}
T {stack} 730 3030 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 3050 0 0 {name=MBP8 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 3020 0 1 {name=l533 sig_type=std_logic lab=mbp_7}
C {lab_pin.sym} 1120 3050 0 0 {name=l534 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1160 3080 0 1 {name=l535 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 3050 0 1 {name=l536 sig_type=std_logic lab=VSS}
T {stack} 1250 3030 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 3050 0 0 {name=MAN6 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1680 3020 0 1 {name=l537 sig_type=std_logic lab=man_5}
C {lab_pin.sym} 1640 3050 0 0 {name=l538 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1680 3080 0 1 {name=l539 sig_type=std_logic lab=man_6}
C {lab_pin.sym} 1680 3050 0 1 {name=l540 sig_type=std_logic lab=VSS}
T {stack} 1770 3030 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 3050 0 0 {name=MAN7 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2200 3020 0 1 {name=l541 sig_type=std_logic lab=man_6}
C {lab_pin.sym} 2160 3050 0 0 {name=l542 sig_type=std_logic lab=vns}
C {lab_pin.sym} 2200 3080 0 1 {name=l543 sig_type=std_logic lab=man_7}
C {lab_pin.sym} 2200 3050 0 1 {name=l544 sig_type=std_logic lab=VSS}
T {stack} 2290 3030 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 3050 0 0 {name=MAN8 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 2720 3020 0 1 {name=l545 sig_type=std_logic lab=man_7}
C {lab_pin.sym} 2680 3050 0 0 {name=l546 sig_type=std_logic lab=vns}
C {lab_pin.sym} 2720 3080 0 1 {name=l547 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 3050 0 1 {name=l548 sig_type=std_logic lab=VSS}
T {stack} 2810 3030 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3310 0 0 {name=MBN6 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 120 3280 0 1 {name=l549 sig_type=std_logic lab=mbn_5}
C {lab_pin.sym} 80 3310 0 0 {name=l550 sig_type=std_logic lab=vns}
C {lab_pin.sym} 120 3340 0 1 {name=l551 sig_type=std_logic lab=mbn_6}
C {lab_pin.sym} 120 3310 0 1 {name=l552 sig_type=std_logic lab=VSS}
T {stack} 210 3290 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 3310 0 0 {name=MBN7 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 640 3280 0 1 {name=l553 sig_type=std_logic lab=mbn_6}
C {lab_pin.sym} 600 3310 0 0 {name=l554 sig_type=std_logic lab=vns}
C {lab_pin.sym} 640 3340 0 1 {name=l555 sig_type=std_logic lab=mbn_7}
C {lab_pin.sym} 640 3310 0 1 {name=l556 sig_type=std_logic lab=VSS}
T {stack} 730 3290 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 3310 0 0 {name=MBN8 w=57.6u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as='@w * 0.34u' ad='@w * 0.34u' ps='2 * (@w + 0.34u)' pd='2 * (@w + 0.34u)'"}
C {lab_pin.sym} 1160 3280 0 1 {name=l557 sig_type=std_logic lab=mbn_7}
C {lab_pin.sym} 1120 3310 0 0 {name=l558 sig_type=std_logic lab=vns}
C {lab_pin.sym} 1160 3340 0 1 {name=l559 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 3310 0 1 {name=l560 sig_type=std_logic lab=VSS}
T {stack} 1250 3290 0 0 0.2 0.2 {layer=8}
