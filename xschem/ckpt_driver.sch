v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -520 0 0 {name=p1 lab=AI[3:0]}
C {ipin.sym} -300 -480 0 0 {name=p2 lab=RI[3:0]}
C {ipin.sym} -300 -440 0 0 {name=p3 lab=CKEN}
C {ipin.sym} -300 -200 0 0 {name=p9 lab=CLK}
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
T {line drivers for half the comb (110 fF of wire, 48 cells), so two instances drive a line; ALLOC is a NAND3 and one 10u inverter for 110 fF and 96 small pass gates} -40 520 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1080 0 0 {name=MPAZ0 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1110 2 0 {name=l81 sig_type=std_logic lab=ALLOC[0]}
C {lab_pin.sym} 500 1080 0 0 {name=l82 sig_type=std_logic lab=ALB0}
C {lab_pin.sym} 540 1050 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1080 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1080 0 0 {name=MNAZ0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1050 2 0 {name=l85 sig_type=std_logic lab=ALLOC[0]}
C {lab_pin.sym} 760 1080 0 0 {name=l86 sig_type=std_logic lab=ALB0}
C {lab_pin.sym} 800 1110 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1080 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {ALLOC[1], CKEN next to the output since it arrives last} -40 1240 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MPAG1_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 2 0 {name=l89 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} -20 1440 0 0 {name=l90 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 20 1410 2 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1440 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1440 0 0 {name=MPAG1_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1470 2 0 {name=l93 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 240 1440 0 0 {name=l94 sig_type=std_logic lab=AI[1]}
C {lab_pin.sym} 280 1410 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1440 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=MPAG1_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1470 2 0 {name=l97 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 500 1440 0 0 {name=l98 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 540 1410 2 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1440 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1440 0 0 {name=MNAG1_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1410 2 0 {name=l101 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 760 1440 0 0 {name=l102 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 800 1470 2 0 {name=l103 sig_type=std_logic lab=ag1_n0}
C {lab_pin.sym} 800 1440 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1440 0 0 {name=MNAG1_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 2 0 {name=l105 sig_type=std_logic lab=ag1_n0}
C {lab_pin.sym} 1020 1440 0 0 {name=l106 sig_type=std_logic lab=AI[1]}
C {lab_pin.sym} 1060 1470 2 0 {name=l107 sig_type=std_logic lab=ag1_n1}
C {lab_pin.sym} 1060 1440 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1440 0 0 {name=MNAG1_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1410 2 0 {name=l109 sig_type=std_logic lab=ag1_n1}
C {lab_pin.sym} 1280 1440 0 0 {name=l110 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 1320 1470 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1440 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1620 0 0 {name=MPAZ1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1650 2 0 {name=l113 sig_type=std_logic lab=ALLOC[1]}
C {lab_pin.sym} 500 1620 0 0 {name=l114 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 540 1590 2 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1620 2 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1620 0 0 {name=MNAZ1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1590 2 0 {name=l117 sig_type=std_logic lab=ALLOC[1]}
C {lab_pin.sym} 760 1620 0 0 {name=l118 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 800 1650 2 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1620 2 0 {name=l120 sig_type=std_logic lab=VSS}
T {ALLOC[2], CKEN next to the output since it arrives last} -40 1780 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=MPAG2_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 2 0 {name=l121 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} -20 1980 0 0 {name=l122 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 20 1950 2 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1980 2 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1980 0 0 {name=MPAG2_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2010 2 0 {name=l125 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 240 1980 0 0 {name=l126 sig_type=std_logic lab=AI[2]}
C {lab_pin.sym} 280 1950 2 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1980 2 0 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1980 0 0 {name=MPAG2_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2010 2 0 {name=l129 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 500 1980 0 0 {name=l130 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 540 1950 2 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1980 2 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1980 0 0 {name=MNAG2_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1950 2 0 {name=l133 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 760 1980 0 0 {name=l134 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 800 2010 2 0 {name=l135 sig_type=std_logic lab=ag2_n0}
C {lab_pin.sym} 800 1980 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1980 0 0 {name=MNAG2_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1950 2 0 {name=l137 sig_type=std_logic lab=ag2_n0}
C {lab_pin.sym} 1020 1980 0 0 {name=l138 sig_type=std_logic lab=AI[2]}
C {lab_pin.sym} 1060 2010 2 0 {name=l139 sig_type=std_logic lab=ag2_n1}
C {lab_pin.sym} 1060 1980 2 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1980 0 0 {name=MNAG2_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1950 2 0 {name=l141 sig_type=std_logic lab=ag2_n1}
C {lab_pin.sym} 1280 1980 0 0 {name=l142 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 1320 2010 2 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1980 2 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2160 0 0 {name=MPAZ2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2190 2 0 {name=l145 sig_type=std_logic lab=ALLOC[2]}
C {lab_pin.sym} 500 2160 0 0 {name=l146 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 540 2130 2 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2160 2 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2160 0 0 {name=MNAZ2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2130 2 0 {name=l149 sig_type=std_logic lab=ALLOC[2]}
C {lab_pin.sym} 760 2160 0 0 {name=l150 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 800 2190 2 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2160 2 0 {name=l152 sig_type=std_logic lab=VSS}
T {ALLOC[3], CKEN next to the output since it arrives last} -40 2320 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2520 0 0 {name=MPAG3_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2550 2 0 {name=l153 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} -20 2520 0 0 {name=l154 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 20 2490 2 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2520 2 0 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2520 0 0 {name=MPAG3_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2550 2 0 {name=l157 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 240 2520 0 0 {name=l158 sig_type=std_logic lab=AI[3]}
C {lab_pin.sym} 280 2490 2 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2520 2 0 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2520 0 0 {name=MPAG3_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2550 2 0 {name=l161 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 500 2520 0 0 {name=l162 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 540 2490 2 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2520 2 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2520 0 0 {name=MNAG3_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2490 2 0 {name=l165 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 760 2520 0 0 {name=l166 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 800 2550 2 0 {name=l167 sig_type=std_logic lab=ag3_n0}
C {lab_pin.sym} 800 2520 2 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2520 0 0 {name=MNAG3_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2490 2 0 {name=l169 sig_type=std_logic lab=ag3_n0}
C {lab_pin.sym} 1020 2520 0 0 {name=l170 sig_type=std_logic lab=AI[3]}
C {lab_pin.sym} 1060 2550 2 0 {name=l171 sig_type=std_logic lab=ag3_n1}
C {lab_pin.sym} 1060 2520 2 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2520 0 0 {name=MNAG3_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2490 2 0 {name=l173 sig_type=std_logic lab=ag3_n1}
C {lab_pin.sym} 1280 2520 0 0 {name=l174 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 1320 2550 2 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2520 2 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2700 0 0 {name=MPAZ3 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2730 2 0 {name=l177 sig_type=std_logic lab=ALLOC[3]}
C {lab_pin.sym} 500 2700 0 0 {name=l178 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 540 2670 2 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2700 2 0 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2700 0 0 {name=MNAZ3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2670 2 0 {name=l181 sig_type=std_logic lab=ALLOC[3]}
C {lab_pin.sym} 760 2700 0 0 {name=l182 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 800 2730 2 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2700 2 0 {name=l184 sig_type=std_logic lab=VSS}
T {RESTORE = RI while CLK is high, so it needs no CKEN wait and stays off before the first clock; RI next to the output since it arrives last; a small NAND2 keeps the load on RI low (a larger one or a larger inverter was slower at ss)} -40 2780 0 0 0.25 0.25 {}
T {RESTORE[0]} -40 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3060 0 0 {name=MPRX0_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 2 0 {name=l185 sig_type=std_logic lab=REB0}
C {lab_pin.sym} -20 3060 0 0 {name=l186 sig_type=std_logic lab=RI[0]}
C {lab_pin.sym} 20 3030 2 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3060 2 0 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3060 0 0 {name=MPRX0_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3090 2 0 {name=l189 sig_type=std_logic lab=REB0}
C {lab_pin.sym} 240 3060 0 0 {name=l190 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 3030 2 0 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 3060 2 0 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3060 0 0 {name=MNRX0_0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3030 2 0 {name=l193 sig_type=std_logic lab=REB0}
C {lab_pin.sym} 500 3060 0 0 {name=l194 sig_type=std_logic lab=RI[0]}
C {lab_pin.sym} 540 3090 2 0 {name=l195 sig_type=std_logic lab=rx0_n0}
C {lab_pin.sym} 540 3060 2 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3060 0 0 {name=MNRX0_1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3030 2 0 {name=l197 sig_type=std_logic lab=rx0_n0}
C {lab_pin.sym} 760 3060 0 0 {name=l198 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 800 3090 2 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 3060 2 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3060 0 0 {name=MPRZ0 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3090 2 0 {name=l201 sig_type=std_logic lab=RESTORE[0]}
C {lab_pin.sym} 1020 3060 0 0 {name=l202 sig_type=std_logic lab=REB0}
C {lab_pin.sym} 1060 3030 2 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 3060 2 0 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3060 0 0 {name=MNRZ0 l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3030 2 0 {name=l205 sig_type=std_logic lab=RESTORE[0]}
C {lab_pin.sym} 1280 3060 0 0 {name=l206 sig_type=std_logic lab=REB0}
C {lab_pin.sym} 1320 3090 2 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 3060 2 0 {name=l208 sig_type=std_logic lab=VSS}
T {RESTORE[1]} -40 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3420 0 0 {name=MPRX1_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3450 2 0 {name=l209 sig_type=std_logic lab=REB1}
C {lab_pin.sym} -20 3420 0 0 {name=l210 sig_type=std_logic lab=RI[1]}
C {lab_pin.sym} 20 3390 2 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3420 2 0 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3420 0 0 {name=MPRX1_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3450 2 0 {name=l213 sig_type=std_logic lab=REB1}
C {lab_pin.sym} 240 3420 0 0 {name=l214 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 3390 2 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 3420 2 0 {name=l216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3420 0 0 {name=MNRX1_0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3390 2 0 {name=l217 sig_type=std_logic lab=REB1}
C {lab_pin.sym} 500 3420 0 0 {name=l218 sig_type=std_logic lab=RI[1]}
C {lab_pin.sym} 540 3450 2 0 {name=l219 sig_type=std_logic lab=rx1_n0}
C {lab_pin.sym} 540 3420 2 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3420 0 0 {name=MNRX1_1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3390 2 0 {name=l221 sig_type=std_logic lab=rx1_n0}
C {lab_pin.sym} 760 3420 0 0 {name=l222 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 800 3450 2 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 3420 2 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3420 0 0 {name=MPRZ1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3450 2 0 {name=l225 sig_type=std_logic lab=RESTORE[1]}
C {lab_pin.sym} 1020 3420 0 0 {name=l226 sig_type=std_logic lab=REB1}
C {lab_pin.sym} 1060 3390 2 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 3420 2 0 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3420 0 0 {name=MNRZ1 l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3390 2 0 {name=l229 sig_type=std_logic lab=RESTORE[1]}
C {lab_pin.sym} 1280 3420 0 0 {name=l230 sig_type=std_logic lab=REB1}
C {lab_pin.sym} 1320 3450 2 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 3420 2 0 {name=l232 sig_type=std_logic lab=VSS}
T {RESTORE[2]} -40 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3780 0 0 {name=MPRX2_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3810 2 0 {name=l233 sig_type=std_logic lab=REB2}
C {lab_pin.sym} -20 3780 0 0 {name=l234 sig_type=std_logic lab=RI[2]}
C {lab_pin.sym} 20 3750 2 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3780 2 0 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3780 0 0 {name=MPRX2_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3810 2 0 {name=l237 sig_type=std_logic lab=REB2}
C {lab_pin.sym} 240 3780 0 0 {name=l238 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 3750 2 0 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 3780 2 0 {name=l240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3780 0 0 {name=MNRX2_0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3750 2 0 {name=l241 sig_type=std_logic lab=REB2}
C {lab_pin.sym} 500 3780 0 0 {name=l242 sig_type=std_logic lab=RI[2]}
C {lab_pin.sym} 540 3810 2 0 {name=l243 sig_type=std_logic lab=rx2_n0}
C {lab_pin.sym} 540 3780 2 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3780 0 0 {name=MNRX2_1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3750 2 0 {name=l245 sig_type=std_logic lab=rx2_n0}
C {lab_pin.sym} 760 3780 0 0 {name=l246 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 800 3810 2 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 3780 2 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3780 0 0 {name=MPRZ2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3810 2 0 {name=l249 sig_type=std_logic lab=RESTORE[2]}
C {lab_pin.sym} 1020 3780 0 0 {name=l250 sig_type=std_logic lab=REB2}
C {lab_pin.sym} 1060 3750 2 0 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 3780 2 0 {name=l252 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3780 0 0 {name=MNRZ2 l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3750 2 0 {name=l253 sig_type=std_logic lab=RESTORE[2]}
C {lab_pin.sym} 1280 3780 0 0 {name=l254 sig_type=std_logic lab=REB2}
C {lab_pin.sym} 1320 3810 2 0 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 3780 2 0 {name=l256 sig_type=std_logic lab=VSS}
T {RESTORE[3]} -40 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4140 0 0 {name=MPRX3_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4170 2 0 {name=l257 sig_type=std_logic lab=REB3}
C {lab_pin.sym} -20 4140 0 0 {name=l258 sig_type=std_logic lab=RI[3]}
C {lab_pin.sym} 20 4110 2 0 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 4140 2 0 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4140 0 0 {name=MPRX3_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4170 2 0 {name=l261 sig_type=std_logic lab=REB3}
C {lab_pin.sym} 240 4140 0 0 {name=l262 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 4110 2 0 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 4140 2 0 {name=l264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4140 0 0 {name=MNRX3_0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4110 2 0 {name=l265 sig_type=std_logic lab=REB3}
C {lab_pin.sym} 500 4140 0 0 {name=l266 sig_type=std_logic lab=RI[3]}
C {lab_pin.sym} 540 4170 2 0 {name=l267 sig_type=std_logic lab=rx3_n0}
C {lab_pin.sym} 540 4140 2 0 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4140 0 0 {name=MNRX3_1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4110 2 0 {name=l269 sig_type=std_logic lab=rx3_n0}
C {lab_pin.sym} 760 4140 0 0 {name=l270 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 800 4170 2 0 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 4140 2 0 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4140 0 0 {name=MPRZ3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4170 2 0 {name=l273 sig_type=std_logic lab=RESTORE[3]}
C {lab_pin.sym} 1020 4140 0 0 {name=l274 sig_type=std_logic lab=REB3}
C {lab_pin.sym} 1060 4110 2 0 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 4140 2 0 {name=l276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4140 0 0 {name=MNRZ3 l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 4110 2 0 {name=l277 sig_type=std_logic lab=RESTORE[3]}
C {lab_pin.sym} 1280 4140 0 0 {name=l278 sig_type=std_logic lab=REB3}
C {lab_pin.sym} 1320 4170 2 0 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 4140 2 0 {name=l280 sig_type=std_logic lab=VSS}
