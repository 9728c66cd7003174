v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -520 0 0 {name=p1 lab=AI[3:0]}
C {ipin.sym} -300 -480 0 0 {name=p2 lab=RI[3:0]}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=CKEN}
C {opin.sym} -300 -400 0 0 {name=p4 lab=ALLOC[3:0]}
C {opin.sym} -300 -360 0 0 {name=p5 lab=RESTORE[3:0]}
C {opin.sym} -300 -320 0 0 {name=p6 lab=RESTORING}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p8 lab=VSS}
T {RESTORING = OR of RI, static, sized for the timing block inputs and wire} -40 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MPOR01_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 2 0 {name=l1 sig_type=std_logic lab=NR01}
C {lab_pin.sym} -20 180 0 0 {name=l2 sig_type=std_logic lab=RI[0]}
C {lab_pin.sym} 20 150 2 0 {name=l3 sig_type=std_logic lab=or01_p0}
C {lab_pin.sym} 20 180 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 180 0 0 {name=MPOR01_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 210 2 0 {name=l5 sig_type=std_logic lab=or01_p0}
C {lab_pin.sym} 240 180 0 0 {name=l6 sig_type=std_logic lab=RI[1]}
C {lab_pin.sym} 280 150 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 180 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 180 0 0 {name=MNOR01_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 150 2 0 {name=l9 sig_type=std_logic lab=NR01}
C {lab_pin.sym} 500 180 0 0 {name=l10 sig_type=std_logic lab=RI[0]}
C {lab_pin.sym} 540 210 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 180 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 180 0 0 {name=MNOR01_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 150 2 0 {name=l13 sig_type=std_logic lab=NR01}
C {lab_pin.sym} 760 180 0 0 {name=l14 sig_type=std_logic lab=RI[1]}
C {lab_pin.sym} 800 210 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 180 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 180 0 0 {name=MPOR23_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 210 2 0 {name=l17 sig_type=std_logic lab=NR23}
C {lab_pin.sym} 1020 180 0 0 {name=l18 sig_type=std_logic lab=RI[2]}
C {lab_pin.sym} 1060 150 2 0 {name=l19 sig_type=std_logic lab=or23_p0}
C {lab_pin.sym} 1060 180 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 180 0 0 {name=MPOR23_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 210 2 0 {name=l21 sig_type=std_logic lab=or23_p0}
C {lab_pin.sym} 1280 180 0 0 {name=l22 sig_type=std_logic lab=RI[3]}
C {lab_pin.sym} 1320 150 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 180 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 180 0 0 {name=MNOR23_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 150 2 0 {name=l25 sig_type=std_logic lab=NR23}
C {lab_pin.sym} 1540 180 0 0 {name=l26 sig_type=std_logic lab=RI[2]}
C {lab_pin.sym} 1580 210 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 180 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 180 0 0 {name=MNOR23_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 150 2 0 {name=l29 sig_type=std_logic lab=NR23}
C {lab_pin.sym} 1800 180 0 0 {name=l30 sig_type=std_logic lab=RI[3]}
C {lab_pin.sym} 1840 210 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 180 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPORR_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 2 0 {name=l33 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} -20 360 0 0 {name=l34 sig_type=std_logic lab=NR01}
C {lab_pin.sym} 20 330 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 360 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 360 0 0 {name=MPORR_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 390 2 0 {name=l37 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 240 360 0 0 {name=l38 sig_type=std_logic lab=NR23}
C {lab_pin.sym} 280 330 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 360 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=MNORR_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 330 2 0 {name=l41 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 500 360 0 0 {name=l42 sig_type=std_logic lab=NR01}
C {lab_pin.sym} 540 390 2 0 {name=l43 sig_type=std_logic lab=orr_n0}
C {lab_pin.sym} 540 360 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 360 0 0 {name=MNORR_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 330 2 0 {name=l45 sig_type=std_logic lab=orr_n0}
C {lab_pin.sym} 760 360 0 0 {name=l46 sig_type=std_logic lab=NR23}
C {lab_pin.sym} 800 390 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 360 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 360 0 0 {name=MPRSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 390 2 0 {name=l49 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 1020 360 0 0 {name=l50 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 1060 330 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 360 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MNRSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 2 0 {name=l53 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 1280 360 0 0 {name=l54 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 1320 390 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 360 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {line drivers: gate then three inverters at fanout 3 to 5 for 220 fF wire plus 192 gates, 90% in 0.25 ns at ss} -40 520 0 0 0.25 0.25 {}
T {ALLOC[0], CKEN next to the output since it arrives last} -40 700 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPAG0_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 2 0 {name=l57 sig_type=std_logic lab=ALB0}
C {lab_pin.sym} -20 900 0 0 {name=l58 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 20 870 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 900 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 900 0 0 {name=MPAG0_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 930 2 0 {name=l61 sig_type=std_logic lab=ALB0}
C {lab_pin.sym} 240 900 0 0 {name=l62 sig_type=std_logic lab=AI[0]}
C {lab_pin.sym} 280 870 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 900 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=MPAG0_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 2 0 {name=l65 sig_type=std_logic lab=ALB0}
C {lab_pin.sym} 500 900 0 0 {name=l66 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 540 870 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 900 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 900 0 0 {name=MNAG0_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 870 2 0 {name=l69 sig_type=std_logic lab=ALB0}
C {lab_pin.sym} 760 900 0 0 {name=l70 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 800 930 2 0 {name=l71 sig_type=std_logic lab=ag0_n0}
C {lab_pin.sym} 800 900 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MNAG0_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 2 0 {name=l73 sig_type=std_logic lab=ag0_n0}
C {lab_pin.sym} 1020 900 0 0 {name=l74 sig_type=std_logic lab=AI[0]}
C {lab_pin.sym} 1060 930 2 0 {name=l75 sig_type=std_logic lab=ag0_n1}
C {lab_pin.sym} 1060 900 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=MNAG0_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 2 0 {name=l77 sig_type=std_logic lab=ag0_n1}
C {lab_pin.sym} 1280 900 0 0 {name=l78 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 1320 930 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 900 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 900 0 0 {name=MPAX0 l=0.13u w=5.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 930 2 0 {name=l81 sig_type=std_logic lab=AL1_0}
C {lab_pin.sym} 1540 900 0 0 {name=l82 sig_type=std_logic lab=ALB0}
C {lab_pin.sym} 1580 870 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 900 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 900 0 0 {name=MNAX0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 870 2 0 {name=l85 sig_type=std_logic lab=AL1_0}
C {lab_pin.sym} 1800 900 0 0 {name=l86 sig_type=std_logic lab=ALB0}
C {lab_pin.sym} 1840 930 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 900 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MPAY0 l=0.13u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 2 0 {name=l89 sig_type=std_logic lab=ALB2_0}
C {lab_pin.sym} -20 1080 0 0 {name=l90 sig_type=std_logic lab=AL1_0}
C {lab_pin.sym} 20 1050 2 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1080 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1080 0 0 {name=MNAY0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1050 2 0 {name=l93 sig_type=std_logic lab=ALB2_0}
C {lab_pin.sym} 240 1080 0 0 {name=l94 sig_type=std_logic lab=AL1_0}
C {lab_pin.sym} 280 1110 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1080 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1080 0 0 {name=MPAZ0 l=0.13u w=60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1110 2 0 {name=l97 sig_type=std_logic lab=ALLOC[0]}
C {lab_pin.sym} 500 1080 0 0 {name=l98 sig_type=std_logic lab=ALB2_0}
C {lab_pin.sym} 540 1050 2 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1080 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1080 0 0 {name=MNAZ0 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1050 2 0 {name=l101 sig_type=std_logic lab=ALLOC[0]}
C {lab_pin.sym} 760 1080 0 0 {name=l102 sig_type=std_logic lab=ALB2_0}
C {lab_pin.sym} 800 1110 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1080 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {ALLOC[1], CKEN next to the output since it arrives last} -40 1240 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MPAG1_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 2 0 {name=l105 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} -20 1440 0 0 {name=l106 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 20 1410 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1440 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1440 0 0 {name=MPAG1_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1470 2 0 {name=l109 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 240 1440 0 0 {name=l110 sig_type=std_logic lab=AI[1]}
C {lab_pin.sym} 280 1410 2 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1440 2 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=MPAG1_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1470 2 0 {name=l113 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 500 1440 0 0 {name=l114 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 540 1410 2 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1440 2 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1440 0 0 {name=MNAG1_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1410 2 0 {name=l117 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 760 1440 0 0 {name=l118 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 800 1470 2 0 {name=l119 sig_type=std_logic lab=ag1_n0}
C {lab_pin.sym} 800 1440 2 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1440 0 0 {name=MNAG1_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 2 0 {name=l121 sig_type=std_logic lab=ag1_n0}
C {lab_pin.sym} 1020 1440 0 0 {name=l122 sig_type=std_logic lab=AI[1]}
C {lab_pin.sym} 1060 1470 2 0 {name=l123 sig_type=std_logic lab=ag1_n1}
C {lab_pin.sym} 1060 1440 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1440 0 0 {name=MNAG1_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1410 2 0 {name=l125 sig_type=std_logic lab=ag1_n1}
C {lab_pin.sym} 1280 1440 0 0 {name=l126 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 1320 1470 2 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1440 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1440 0 0 {name=MPAX1 l=0.13u w=5.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1470 2 0 {name=l129 sig_type=std_logic lab=AL1_1}
C {lab_pin.sym} 1540 1440 0 0 {name=l130 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 1580 1410 2 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1440 2 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1440 0 0 {name=MNAX1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1410 2 0 {name=l133 sig_type=std_logic lab=AL1_1}
C {lab_pin.sym} 1800 1440 0 0 {name=l134 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 1840 1470 2 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1440 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=MPAY1 l=0.13u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 2 0 {name=l137 sig_type=std_logic lab=ALB2_1}
C {lab_pin.sym} -20 1620 0 0 {name=l138 sig_type=std_logic lab=AL1_1}
C {lab_pin.sym} 20 1590 2 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1620 2 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1620 0 0 {name=MNAY1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1590 2 0 {name=l141 sig_type=std_logic lab=ALB2_1}
C {lab_pin.sym} 240 1620 0 0 {name=l142 sig_type=std_logic lab=AL1_1}
C {lab_pin.sym} 280 1650 2 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1620 2 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1620 0 0 {name=MPAZ1 l=0.13u w=60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1650 2 0 {name=l145 sig_type=std_logic lab=ALLOC[1]}
C {lab_pin.sym} 500 1620 0 0 {name=l146 sig_type=std_logic lab=ALB2_1}
C {lab_pin.sym} 540 1590 2 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1620 2 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1620 0 0 {name=MNAZ1 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1590 2 0 {name=l149 sig_type=std_logic lab=ALLOC[1]}
C {lab_pin.sym} 760 1620 0 0 {name=l150 sig_type=std_logic lab=ALB2_1}
C {lab_pin.sym} 800 1650 2 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1620 2 0 {name=l152 sig_type=std_logic lab=VSS}
T {ALLOC[2], CKEN next to the output since it arrives last} -40 1780 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=MPAG2_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 2 0 {name=l153 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} -20 1980 0 0 {name=l154 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 20 1950 2 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1980 2 0 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1980 0 0 {name=MPAG2_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2010 2 0 {name=l157 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 240 1980 0 0 {name=l158 sig_type=std_logic lab=AI[2]}
C {lab_pin.sym} 280 1950 2 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1980 2 0 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1980 0 0 {name=MPAG2_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2010 2 0 {name=l161 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 500 1980 0 0 {name=l162 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 540 1950 2 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1980 2 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1980 0 0 {name=MNAG2_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1950 2 0 {name=l165 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 760 1980 0 0 {name=l166 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 800 2010 2 0 {name=l167 sig_type=std_logic lab=ag2_n0}
C {lab_pin.sym} 800 1980 2 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1980 0 0 {name=MNAG2_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1950 2 0 {name=l169 sig_type=std_logic lab=ag2_n0}
C {lab_pin.sym} 1020 1980 0 0 {name=l170 sig_type=std_logic lab=AI[2]}
C {lab_pin.sym} 1060 2010 2 0 {name=l171 sig_type=std_logic lab=ag2_n1}
C {lab_pin.sym} 1060 1980 2 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1980 0 0 {name=MNAG2_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1950 2 0 {name=l173 sig_type=std_logic lab=ag2_n1}
C {lab_pin.sym} 1280 1980 0 0 {name=l174 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 1320 2010 2 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1980 2 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1980 0 0 {name=MPAX2 l=0.13u w=5.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2010 2 0 {name=l177 sig_type=std_logic lab=AL1_2}
C {lab_pin.sym} 1540 1980 0 0 {name=l178 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 1580 1950 2 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1980 2 0 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1980 0 0 {name=MNAX2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1950 2 0 {name=l181 sig_type=std_logic lab=AL1_2}
C {lab_pin.sym} 1800 1980 0 0 {name=l182 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 1840 2010 2 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1980 2 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MPAY2 l=0.13u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2190 2 0 {name=l185 sig_type=std_logic lab=ALB2_2}
C {lab_pin.sym} -20 2160 0 0 {name=l186 sig_type=std_logic lab=AL1_2}
C {lab_pin.sym} 20 2130 2 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2160 2 0 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2160 0 0 {name=MNAY2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2130 2 0 {name=l189 sig_type=std_logic lab=ALB2_2}
C {lab_pin.sym} 240 2160 0 0 {name=l190 sig_type=std_logic lab=AL1_2}
C {lab_pin.sym} 280 2190 2 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2160 2 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2160 0 0 {name=MPAZ2 l=0.13u w=60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2190 2 0 {name=l193 sig_type=std_logic lab=ALLOC[2]}
C {lab_pin.sym} 500 2160 0 0 {name=l194 sig_type=std_logic lab=ALB2_2}
C {lab_pin.sym} 540 2130 2 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2160 2 0 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2160 0 0 {name=MNAZ2 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2130 2 0 {name=l197 sig_type=std_logic lab=ALLOC[2]}
C {lab_pin.sym} 760 2160 0 0 {name=l198 sig_type=std_logic lab=ALB2_2}
C {lab_pin.sym} 800 2190 2 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2160 2 0 {name=l200 sig_type=std_logic lab=VSS}
T {ALLOC[3], CKEN next to the output since it arrives last} -40 2320 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2520 0 0 {name=MPAG3_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2550 2 0 {name=l201 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} -20 2520 0 0 {name=l202 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 20 2490 2 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2520 2 0 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2520 0 0 {name=MPAG3_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2550 2 0 {name=l205 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 240 2520 0 0 {name=l206 sig_type=std_logic lab=AI[3]}
C {lab_pin.sym} 280 2490 2 0 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2520 2 0 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2520 0 0 {name=MPAG3_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2550 2 0 {name=l209 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 500 2520 0 0 {name=l210 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 540 2490 2 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2520 2 0 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2520 0 0 {name=MNAG3_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2490 2 0 {name=l213 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 760 2520 0 0 {name=l214 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 800 2550 2 0 {name=l215 sig_type=std_logic lab=ag3_n0}
C {lab_pin.sym} 800 2520 2 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2520 0 0 {name=MNAG3_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2490 2 0 {name=l217 sig_type=std_logic lab=ag3_n0}
C {lab_pin.sym} 1020 2520 0 0 {name=l218 sig_type=std_logic lab=AI[3]}
C {lab_pin.sym} 1060 2550 2 0 {name=l219 sig_type=std_logic lab=ag3_n1}
C {lab_pin.sym} 1060 2520 2 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2520 0 0 {name=MNAG3_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2490 2 0 {name=l221 sig_type=std_logic lab=ag3_n1}
C {lab_pin.sym} 1280 2520 0 0 {name=l222 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 1320 2550 2 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2520 2 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2520 0 0 {name=MPAX3 l=0.13u w=5.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2550 2 0 {name=l225 sig_type=std_logic lab=AL1_3}
C {lab_pin.sym} 1540 2520 0 0 {name=l226 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 1580 2490 2 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 2520 2 0 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2520 0 0 {name=MNAX3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2490 2 0 {name=l229 sig_type=std_logic lab=AL1_3}
C {lab_pin.sym} 1800 2520 0 0 {name=l230 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 1840 2550 2 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 2520 2 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MPAY3 l=0.13u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 2 0 {name=l233 sig_type=std_logic lab=ALB2_3}
C {lab_pin.sym} -20 2700 0 0 {name=l234 sig_type=std_logic lab=AL1_3}
C {lab_pin.sym} 20 2670 2 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2700 2 0 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2700 0 0 {name=MNAY3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2670 2 0 {name=l237 sig_type=std_logic lab=ALB2_3}
C {lab_pin.sym} 240 2700 0 0 {name=l238 sig_type=std_logic lab=AL1_3}
C {lab_pin.sym} 280 2730 2 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2700 2 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2700 0 0 {name=MPAZ3 l=0.13u w=60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2730 2 0 {name=l241 sig_type=std_logic lab=ALLOC[3]}
C {lab_pin.sym} 500 2700 0 0 {name=l242 sig_type=std_logic lab=ALB2_3}
C {lab_pin.sym} 540 2670 2 0 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2700 2 0 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2700 0 0 {name=MNAZ3 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2670 2 0 {name=l245 sig_type=std_logic lab=ALLOC[3]}
C {lab_pin.sym} 760 2700 0 0 {name=l246 sig_type=std_logic lab=ALB2_3}
C {lab_pin.sym} 800 2730 2 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2700 2 0 {name=l248 sig_type=std_logic lab=VSS}
T {RESTORE[0]} -40 2860 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3060 0 0 {name=MPRG0_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 2 0 {name=l249 sig_type=std_logic lab=REB0}
C {lab_pin.sym} -20 3060 0 0 {name=l250 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 20 3030 2 0 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3060 2 0 {name=l252 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3060 0 0 {name=MPRG0_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3090 2 0 {name=l253 sig_type=std_logic lab=REB0}
C {lab_pin.sym} 240 3060 0 0 {name=l254 sig_type=std_logic lab=RI[0]}
C {lab_pin.sym} 280 3030 2 0 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 3060 2 0 {name=l256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3060 0 0 {name=MNRG0_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3030 2 0 {name=l257 sig_type=std_logic lab=REB0}
C {lab_pin.sym} 500 3060 0 0 {name=l258 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 540 3090 2 0 {name=l259 sig_type=std_logic lab=rg0_n0}
C {lab_pin.sym} 540 3060 2 0 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3060 0 0 {name=MNRG0_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3030 2 0 {name=l261 sig_type=std_logic lab=rg0_n0}
C {lab_pin.sym} 760 3060 0 0 {name=l262 sig_type=std_logic lab=RI[0]}
C {lab_pin.sym} 800 3090 2 0 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 3060 2 0 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3060 0 0 {name=MPRX0 l=0.13u w=5.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3090 2 0 {name=l265 sig_type=std_logic lab=RE1_0}
C {lab_pin.sym} 1020 3060 0 0 {name=l266 sig_type=std_logic lab=REB0}
C {lab_pin.sym} 1060 3030 2 0 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 3060 2 0 {name=l268 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3060 0 0 {name=MNRX0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3030 2 0 {name=l269 sig_type=std_logic lab=RE1_0}
C {lab_pin.sym} 1280 3060 0 0 {name=l270 sig_type=std_logic lab=REB0}
C {lab_pin.sym} 1320 3090 2 0 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 3060 2 0 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3060 0 0 {name=MPRY0 l=0.13u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3090 2 0 {name=l273 sig_type=std_logic lab=REB2_0}
C {lab_pin.sym} 1540 3060 0 0 {name=l274 sig_type=std_logic lab=RE1_0}
C {lab_pin.sym} 1580 3030 2 0 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 3060 2 0 {name=l276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3060 0 0 {name=MNRY0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3030 2 0 {name=l277 sig_type=std_logic lab=REB2_0}
C {lab_pin.sym} 1800 3060 0 0 {name=l278 sig_type=std_logic lab=RE1_0}
C {lab_pin.sym} 1840 3090 2 0 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 3060 2 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3240 0 0 {name=MPRZ0 l=0.13u w=60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 2 0 {name=l281 sig_type=std_logic lab=RESTORE[0]}
C {lab_pin.sym} -20 3240 0 0 {name=l282 sig_type=std_logic lab=REB2_0}
C {lab_pin.sym} 20 3210 2 0 {name=l283 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3240 2 0 {name=l284 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3240 0 0 {name=MNRZ0 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3210 2 0 {name=l285 sig_type=std_logic lab=RESTORE[0]}
C {lab_pin.sym} 240 3240 0 0 {name=l286 sig_type=std_logic lab=REB2_0}
C {lab_pin.sym} 280 3270 2 0 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 3240 2 0 {name=l288 sig_type=std_logic lab=VSS}
T {RESTORE[1]} -40 3400 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MPRG1_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 2 0 {name=l289 sig_type=std_logic lab=REB1}
C {lab_pin.sym} -20 3600 0 0 {name=l290 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 20 3570 2 0 {name=l291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3600 2 0 {name=l292 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3600 0 0 {name=MPRG1_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3630 2 0 {name=l293 sig_type=std_logic lab=REB1}
C {lab_pin.sym} 240 3600 0 0 {name=l294 sig_type=std_logic lab=RI[1]}
C {lab_pin.sym} 280 3570 2 0 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 3600 2 0 {name=l296 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3600 0 0 {name=MNRG1_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3570 2 0 {name=l297 sig_type=std_logic lab=REB1}
C {lab_pin.sym} 500 3600 0 0 {name=l298 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 540 3630 2 0 {name=l299 sig_type=std_logic lab=rg1_n0}
C {lab_pin.sym} 540 3600 2 0 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3600 0 0 {name=MNRG1_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3570 2 0 {name=l301 sig_type=std_logic lab=rg1_n0}
C {lab_pin.sym} 760 3600 0 0 {name=l302 sig_type=std_logic lab=RI[1]}
C {lab_pin.sym} 800 3630 2 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 3600 2 0 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3600 0 0 {name=MPRX1 l=0.13u w=5.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3630 2 0 {name=l305 sig_type=std_logic lab=RE1_1}
C {lab_pin.sym} 1020 3600 0 0 {name=l306 sig_type=std_logic lab=REB1}
C {lab_pin.sym} 1060 3570 2 0 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 3600 2 0 {name=l308 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3600 0 0 {name=MNRX1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3570 2 0 {name=l309 sig_type=std_logic lab=RE1_1}
C {lab_pin.sym} 1280 3600 0 0 {name=l310 sig_type=std_logic lab=REB1}
C {lab_pin.sym} 1320 3630 2 0 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 3600 2 0 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3600 0 0 {name=MPRY1 l=0.13u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3630 2 0 {name=l313 sig_type=std_logic lab=REB2_1}
C {lab_pin.sym} 1540 3600 0 0 {name=l314 sig_type=std_logic lab=RE1_1}
C {lab_pin.sym} 1580 3570 2 0 {name=l315 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 3600 2 0 {name=l316 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3600 0 0 {name=MNRY1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3570 2 0 {name=l317 sig_type=std_logic lab=REB2_1}
C {lab_pin.sym} 1800 3600 0 0 {name=l318 sig_type=std_logic lab=RE1_1}
C {lab_pin.sym} 1840 3630 2 0 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 3600 2 0 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3780 0 0 {name=MPRZ1 l=0.13u w=60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3810 2 0 {name=l321 sig_type=std_logic lab=RESTORE[1]}
C {lab_pin.sym} -20 3780 0 0 {name=l322 sig_type=std_logic lab=REB2_1}
C {lab_pin.sym} 20 3750 2 0 {name=l323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3780 2 0 {name=l324 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3780 0 0 {name=MNRZ1 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3750 2 0 {name=l325 sig_type=std_logic lab=RESTORE[1]}
C {lab_pin.sym} 240 3780 0 0 {name=l326 sig_type=std_logic lab=REB2_1}
C {lab_pin.sym} 280 3810 2 0 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 3780 2 0 {name=l328 sig_type=std_logic lab=VSS}
T {RESTORE[2]} -40 3940 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4140 0 0 {name=MPRG2_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4170 2 0 {name=l329 sig_type=std_logic lab=REB2}
C {lab_pin.sym} -20 4140 0 0 {name=l330 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 20 4110 2 0 {name=l331 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 4140 2 0 {name=l332 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4140 0 0 {name=MPRG2_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4170 2 0 {name=l333 sig_type=std_logic lab=REB2}
C {lab_pin.sym} 240 4140 0 0 {name=l334 sig_type=std_logic lab=RI[2]}
C {lab_pin.sym} 280 4110 2 0 {name=l335 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 4140 2 0 {name=l336 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4140 0 0 {name=MNRG2_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4110 2 0 {name=l337 sig_type=std_logic lab=REB2}
C {lab_pin.sym} 500 4140 0 0 {name=l338 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 540 4170 2 0 {name=l339 sig_type=std_logic lab=rg2_n0}
C {lab_pin.sym} 540 4140 2 0 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4140 0 0 {name=MNRG2_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4110 2 0 {name=l341 sig_type=std_logic lab=rg2_n0}
C {lab_pin.sym} 760 4140 0 0 {name=l342 sig_type=std_logic lab=RI[2]}
C {lab_pin.sym} 800 4170 2 0 {name=l343 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 4140 2 0 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4140 0 0 {name=MPRX2 l=0.13u w=5.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4170 2 0 {name=l345 sig_type=std_logic lab=RE1_2}
C {lab_pin.sym} 1020 4140 0 0 {name=l346 sig_type=std_logic lab=REB2}
C {lab_pin.sym} 1060 4110 2 0 {name=l347 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 4140 2 0 {name=l348 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4140 0 0 {name=MNRX2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 4110 2 0 {name=l349 sig_type=std_logic lab=RE1_2}
C {lab_pin.sym} 1280 4140 0 0 {name=l350 sig_type=std_logic lab=REB2}
C {lab_pin.sym} 1320 4170 2 0 {name=l351 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 4140 2 0 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4140 0 0 {name=MPRY2 l=0.13u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4170 2 0 {name=l353 sig_type=std_logic lab=REB2_2}
C {lab_pin.sym} 1540 4140 0 0 {name=l354 sig_type=std_logic lab=RE1_2}
C {lab_pin.sym} 1580 4110 2 0 {name=l355 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 4140 2 0 {name=l356 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 4140 0 0 {name=MNRY2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 4110 2 0 {name=l357 sig_type=std_logic lab=REB2_2}
C {lab_pin.sym} 1800 4140 0 0 {name=l358 sig_type=std_logic lab=RE1_2}
C {lab_pin.sym} 1840 4170 2 0 {name=l359 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 4140 2 0 {name=l360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4320 0 0 {name=MPRZ2 l=0.13u w=60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4350 2 0 {name=l361 sig_type=std_logic lab=RESTORE[2]}
C {lab_pin.sym} -20 4320 0 0 {name=l362 sig_type=std_logic lab=REB2_2}
C {lab_pin.sym} 20 4290 2 0 {name=l363 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 4320 2 0 {name=l364 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4320 0 0 {name=MNRZ2 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4290 2 0 {name=l365 sig_type=std_logic lab=RESTORE[2]}
C {lab_pin.sym} 240 4320 0 0 {name=l366 sig_type=std_logic lab=REB2_2}
C {lab_pin.sym} 280 4350 2 0 {name=l367 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 4320 2 0 {name=l368 sig_type=std_logic lab=VSS}
T {RESTORE[3]} -40 4480 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4680 0 0 {name=MPRG3_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4710 2 0 {name=l369 sig_type=std_logic lab=REB3}
C {lab_pin.sym} -20 4680 0 0 {name=l370 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 20 4650 2 0 {name=l371 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 4680 2 0 {name=l372 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4680 0 0 {name=MPRG3_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4710 2 0 {name=l373 sig_type=std_logic lab=REB3}
C {lab_pin.sym} 240 4680 0 0 {name=l374 sig_type=std_logic lab=RI[3]}
C {lab_pin.sym} 280 4650 2 0 {name=l375 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 4680 2 0 {name=l376 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4680 0 0 {name=MNRG3_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4650 2 0 {name=l377 sig_type=std_logic lab=REB3}
C {lab_pin.sym} 500 4680 0 0 {name=l378 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 540 4710 2 0 {name=l379 sig_type=std_logic lab=rg3_n0}
C {lab_pin.sym} 540 4680 2 0 {name=l380 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4680 0 0 {name=MNRG3_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4650 2 0 {name=l381 sig_type=std_logic lab=rg3_n0}
C {lab_pin.sym} 760 4680 0 0 {name=l382 sig_type=std_logic lab=RI[3]}
C {lab_pin.sym} 800 4710 2 0 {name=l383 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 4680 2 0 {name=l384 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4680 0 0 {name=MPRX3 l=0.13u w=5.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4710 2 0 {name=l385 sig_type=std_logic lab=RE1_3}
C {lab_pin.sym} 1020 4680 0 0 {name=l386 sig_type=std_logic lab=REB3}
C {lab_pin.sym} 1060 4650 2 0 {name=l387 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 4680 2 0 {name=l388 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4680 0 0 {name=MNRX3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 4650 2 0 {name=l389 sig_type=std_logic lab=RE1_3}
C {lab_pin.sym} 1280 4680 0 0 {name=l390 sig_type=std_logic lab=REB3}
C {lab_pin.sym} 1320 4710 2 0 {name=l391 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 4680 2 0 {name=l392 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4680 0 0 {name=MPRY3 l=0.13u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4710 2 0 {name=l393 sig_type=std_logic lab=REB2_3}
C {lab_pin.sym} 1540 4680 0 0 {name=l394 sig_type=std_logic lab=RE1_3}
C {lab_pin.sym} 1580 4650 2 0 {name=l395 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 4680 2 0 {name=l396 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 4680 0 0 {name=MNRY3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 4650 2 0 {name=l397 sig_type=std_logic lab=REB2_3}
C {lab_pin.sym} 1800 4680 0 0 {name=l398 sig_type=std_logic lab=RE1_3}
C {lab_pin.sym} 1840 4710 2 0 {name=l399 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 4680 2 0 {name=l400 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4860 0 0 {name=MPRZ3 l=0.13u w=60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4890 2 0 {name=l401 sig_type=std_logic lab=RESTORE[3]}
C {lab_pin.sym} -20 4860 0 0 {name=l402 sig_type=std_logic lab=REB2_3}
C {lab_pin.sym} 20 4830 2 0 {name=l403 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 4860 2 0 {name=l404 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4860 0 0 {name=MNRZ3 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4830 2 0 {name=l405 sig_type=std_logic lab=RESTORE[3]}
C {lab_pin.sym} 240 4860 0 0 {name=l406 sig_type=std_logic lab=REB2_3}
C {lab_pin.sym} 280 4890 2 0 {name=l407 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 4860 2 0 {name=l408 sig_type=std_logic lab=VSS}
