v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=AI[3:0]}
C {ipin.sym} -400 -400 0 0 {name=p2 lab=RI[3:0]}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -320 0 0 {name=p4 lab=ALLOC[3:0]}
C {opin.sym} -400 -280 0 0 {name=p5 lab=RESTORE[3:0]}
C {opin.sym} -400 -240 0 0 {name=p6 lab=RESTORING}
C {opin.sym} -400 -200 0 0 {name=p7 lab=RESTORING_LOW}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p9 lab=VSS}
T {NOR pairs of RI. RI comes from a latch with a 1.8 um pull-up, so each RI sees 9.5 um a driver; series P 4u so RESTORING clears about as fast as it sets} -40 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPNR01_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=nr01_p}
C {lab_pin.sym} -20 120 0 0 {name=l2 sig_type=std_logic lab=RI[0]}
C {lab_pin.sym} 20 150 2 0 {name=l3 sig_type=std_logic lab=NR01}
C {lab_pin.sym} 20 120 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=MPNR01_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 90 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 120 0 0 {name=l6 sig_type=std_logic lab=RI[1]}
C {lab_pin.sym} 280 150 2 0 {name=l7 sig_type=std_logic lab=nr01_p}
C {lab_pin.sym} 280 120 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 120 0 0 {name=MNNR01_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 90 2 0 {name=l9 sig_type=std_logic lab=NR01}
C {lab_pin.sym} 500 120 0 0 {name=l10 sig_type=std_logic lab=RI[0]}
C {lab_pin.sym} 540 150 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 120 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 120 0 0 {name=MNNR01_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 90 2 0 {name=l13 sig_type=std_logic lab=NR01}
C {lab_pin.sym} 760 120 0 0 {name=l14 sig_type=std_logic lab=RI[1]}
C {lab_pin.sym} 800 150 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 120 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 120 0 0 {name=MPNR23_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 90 2 0 {name=l17 sig_type=std_logic lab=nr23_p}
C {lab_pin.sym} 1020 120 0 0 {name=l18 sig_type=std_logic lab=RI[2]}
C {lab_pin.sym} 1060 150 2 0 {name=l19 sig_type=std_logic lab=NR23}
C {lab_pin.sym} 1060 120 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 0 {name=MPNR23_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 90 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 120 0 0 {name=l22 sig_type=std_logic lab=RI[3]}
C {lab_pin.sym} 1320 150 2 0 {name=l23 sig_type=std_logic lab=nr23_p}
C {lab_pin.sym} 1320 120 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 120 0 0 {name=MNNR23_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 90 2 0 {name=l25 sig_type=std_logic lab=NR23}
C {lab_pin.sym} 1540 120 0 0 {name=l26 sig_type=std_logic lab=RI[2]}
C {lab_pin.sym} 1580 150 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 120 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 120 0 0 {name=MNNR23_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 90 2 0 {name=l29 sig_type=std_logic lab=NR23}
C {lab_pin.sym} 1800 120 0 0 {name=l30 sig_type=std_logic lab=RI[3]}
C {lab_pin.sym} 1840 150 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 120 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {RESTORING, shorted with the other driver onto the timing block inputs and both latches (about 60 fF); P 5u sets it 0.05 ns before CLK at ss when RI settles 0.05 ns ahead; N 8u clears it soon after RI falls, because the wordline enable waits for it in every cycle whose RESTORE inputs were high outside their window} -40 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MPRS_0 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l34 sig_type=std_logic lab=NR01}
C {lab_pin.sym} 20 570 2 0 {name=l35 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 20 540 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 540 0 0 {name=MPRS_1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 510 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 540 0 0 {name=l38 sig_type=std_logic lab=NR23}
C {lab_pin.sym} 280 570 2 0 {name=l39 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 280 540 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 540 0 0 {name=MNRS_0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 510 2 0 {name=l41 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 500 540 0 0 {name=l42 sig_type=std_logic lab=NR01}
C {lab_pin.sym} 540 570 2 0 {name=l43 sig_type=std_logic lab=rs_n}
C {lab_pin.sym} 540 540 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 540 0 0 {name=MNRS_1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 510 2 0 {name=l45 sig_type=std_logic lab=rs_n}
C {lab_pin.sym} 760 540 0 0 {name=l46 sig_type=std_logic lab=NR23}
C {lab_pin.sym} 800 570 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 540 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {RESTORING_LOW latch, open while CLK is high; clocked keeper so it never fights the input, 0.3u holds the node through the low phase} -40 800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPCKB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l50 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 990 2 0 {name=l51 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 960 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=MNCKB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 930 2 0 {name=l53 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 240 960 0 0 {name=l54 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 990 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 960 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MPLI_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 960 0 0 {name=l58 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 540 990 2 0 {name=l59 sig_type=std_logic lab=li_p}
C {lab_pin.sym} 540 960 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 960 0 0 {name=MPLI_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 930 2 0 {name=l61 sig_type=std_logic lab=li_p}
C {lab_pin.sym} 760 960 0 0 {name=l62 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 800 990 2 0 {name=l63 sig_type=std_logic lab=RLB}
C {lab_pin.sym} 800 960 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 960 0 0 {name=MNLI_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 930 2 0 {name=l65 sig_type=std_logic lab=RLB}
C {lab_pin.sym} 1020 960 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1060 990 2 0 {name=l67 sig_type=std_logic lab=li_n}
C {lab_pin.sym} 1060 960 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 960 0 0 {name=MNLI_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 930 2 0 {name=l69 sig_type=std_logic lab=li_n}
C {lab_pin.sym} 1280 960 0 0 {name=l70 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 1320 990 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 960 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 960 0 0 {name=MPLK_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 930 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 960 0 0 {name=l74 sig_type=std_logic lab=RESTORING_LOW}
C {lab_pin.sym} 1580 990 2 0 {name=l75 sig_type=std_logic lab=lk_p}
C {lab_pin.sym} 1580 960 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 960 0 0 {name=MPLK_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 930 2 0 {name=l77 sig_type=std_logic lab=lk_p}
C {lab_pin.sym} 1800 960 0 0 {name=l78 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1840 990 2 0 {name=l79 sig_type=std_logic lab=RLB}
C {lab_pin.sym} 1840 960 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=MNLK_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1110 2 0 {name=l81 sig_type=std_logic lab=RLB}
C {lab_pin.sym} -20 1140 0 0 {name=l82 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 1170 2 0 {name=l83 sig_type=std_logic lab=lk_n}
C {lab_pin.sym} 20 1140 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1140 0 0 {name=MNLK_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1110 2 0 {name=l85 sig_type=std_logic lab=lk_n}
C {lab_pin.sym} 240 1140 0 0 {name=l86 sig_type=std_logic lab=RESTORING_LOW}
C {lab_pin.sym} 280 1170 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1140 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1140 0 0 {name=MPRL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1110 2 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1140 0 0 {name=l90 sig_type=std_logic lab=RLB}
C {lab_pin.sym} 540 1170 2 0 {name=l91 sig_type=std_logic lab=RESTORING_LOW}
C {lab_pin.sym} 540 1140 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1140 0 0 {name=MNRL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1110 2 0 {name=l93 sig_type=std_logic lab=RESTORING_LOW}
C {lab_pin.sym} 760 1140 0 0 {name=l94 sig_type=std_logic lab=RLB}
C {lab_pin.sym} 800 1170 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1140 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {RESTORING inverted once for the four allocate gates} -40 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPRSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 2 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l98 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 20 1590 2 0 {name=l99 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 20 1560 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1560 0 0 {name=MNRSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1530 2 0 {name=l101 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 240 1560 0 0 {name=l102 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 280 1590 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1560 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {ALLOC lines: CLK next to the output, it arrives last. 195 fF a line, so P 10u (90 % 0.51 ns after CLK at ss); N 6u holds an idle line against a switching neighbour (1.1 fF a cell)} -40 1820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=MPAG0_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1980 0 0 {name=l106 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 2010 2 0 {name=l107 sig_type=std_logic lab=ALB0}
C {lab_pin.sym} 20 1980 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1980 0 0 {name=MPAG0_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1950 2 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 1980 0 0 {name=l110 sig_type=std_logic lab=AI[0]}
C {lab_pin.sym} 280 2010 2 0 {name=l111 sig_type=std_logic lab=ALB0}
C {lab_pin.sym} 280 1980 2 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1980 0 0 {name=MPAG0_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1950 2 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1980 0 0 {name=l114 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 540 2010 2 0 {name=l115 sig_type=std_logic lab=ALB0}
C {lab_pin.sym} 540 1980 2 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1980 0 0 {name=MNAG0_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1950 2 0 {name=l117 sig_type=std_logic lab=ALB0}
C {lab_pin.sym} 760 1980 0 0 {name=l118 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 800 2010 2 0 {name=l119 sig_type=std_logic lab=ag0_n0}
C {lab_pin.sym} 800 1980 2 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1980 0 0 {name=MNAG0_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1950 2 0 {name=l121 sig_type=std_logic lab=ag0_n0}
C {lab_pin.sym} 1020 1980 0 0 {name=l122 sig_type=std_logic lab=AI[0]}
C {lab_pin.sym} 1060 2010 2 0 {name=l123 sig_type=std_logic lab=ag0_n1}
C {lab_pin.sym} 1060 1980 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1980 0 0 {name=MNAG0_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1950 2 0 {name=l125 sig_type=std_logic lab=ag0_n1}
C {lab_pin.sym} 1280 1980 0 0 {name=l126 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 1320 2010 2 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1980 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1980 0 0 {name=MPAZ0 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1950 2 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 1980 0 0 {name=l130 sig_type=std_logic lab=ALB0}
C {lab_pin.sym} 1580 2010 2 0 {name=l131 sig_type=std_logic lab=ALLOC[0]}
C {lab_pin.sym} 1580 1980 2 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1980 0 0 {name=MNAZ0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1950 2 0 {name=l133 sig_type=std_logic lab=ALLOC[0]}
C {lab_pin.sym} 1800 1980 0 0 {name=l134 sig_type=std_logic lab=ALB0}
C {lab_pin.sym} 1840 2010 2 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1980 2 0 {name=l136 sig_type=std_logic lab=VSS}
T {ALLOC[1]} -40 2240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPAG1_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 2 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l138 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 2430 2 0 {name=l139 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 20 2400 2 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2400 0 0 {name=MPAG1_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2370 2 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 2400 0 0 {name=l142 sig_type=std_logic lab=AI[1]}
C {lab_pin.sym} 280 2430 2 0 {name=l143 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 280 2400 2 0 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=MPAG1_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2370 2 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 2400 0 0 {name=l146 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 540 2430 2 0 {name=l147 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 540 2400 2 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2400 0 0 {name=MNAG1_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2370 2 0 {name=l149 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 760 2400 0 0 {name=l150 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 800 2430 2 0 {name=l151 sig_type=std_logic lab=ag1_n0}
C {lab_pin.sym} 800 2400 2 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=MNAG1_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 2 0 {name=l153 sig_type=std_logic lab=ag1_n0}
C {lab_pin.sym} 1020 2400 0 0 {name=l154 sig_type=std_logic lab=AI[1]}
C {lab_pin.sym} 1060 2430 2 0 {name=l155 sig_type=std_logic lab=ag1_n1}
C {lab_pin.sym} 1060 2400 2 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2400 0 0 {name=MNAG1_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2370 2 0 {name=l157 sig_type=std_logic lab=ag1_n1}
C {lab_pin.sym} 1280 2400 0 0 {name=l158 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 1320 2430 2 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2400 2 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2400 0 0 {name=MPAZ1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2370 2 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2400 0 0 {name=l162 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 1580 2430 2 0 {name=l163 sig_type=std_logic lab=ALLOC[1]}
C {lab_pin.sym} 1580 2400 2 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2400 0 0 {name=MNAZ1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2370 2 0 {name=l165 sig_type=std_logic lab=ALLOC[1]}
C {lab_pin.sym} 1800 2400 0 0 {name=l166 sig_type=std_logic lab=ALB1}
C {lab_pin.sym} 1840 2430 2 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 2400 2 0 {name=l168 sig_type=std_logic lab=VSS}
T {ALLOC[2]} -40 2660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2820 0 0 {name=MPAG2_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2790 2 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2820 0 0 {name=l170 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 2850 2 0 {name=l171 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 20 2820 2 0 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2820 0 0 {name=MPAG2_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2790 2 0 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 2820 0 0 {name=l174 sig_type=std_logic lab=AI[2]}
C {lab_pin.sym} 280 2850 2 0 {name=l175 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 280 2820 2 0 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2820 0 0 {name=MPAG2_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2790 2 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 2820 0 0 {name=l178 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 540 2850 2 0 {name=l179 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 540 2820 2 0 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2820 0 0 {name=MNAG2_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2790 2 0 {name=l181 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 760 2820 0 0 {name=l182 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 800 2850 2 0 {name=l183 sig_type=std_logic lab=ag2_n0}
C {lab_pin.sym} 800 2820 2 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2820 0 0 {name=MNAG2_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2790 2 0 {name=l185 sig_type=std_logic lab=ag2_n0}
C {lab_pin.sym} 1020 2820 0 0 {name=l186 sig_type=std_logic lab=AI[2]}
C {lab_pin.sym} 1060 2850 2 0 {name=l187 sig_type=std_logic lab=ag2_n1}
C {lab_pin.sym} 1060 2820 2 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2820 0 0 {name=MNAG2_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2790 2 0 {name=l189 sig_type=std_logic lab=ag2_n1}
C {lab_pin.sym} 1280 2820 0 0 {name=l190 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 1320 2850 2 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2820 2 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2820 0 0 {name=MPAZ2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2790 2 0 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2820 0 0 {name=l194 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 1580 2850 2 0 {name=l195 sig_type=std_logic lab=ALLOC[2]}
C {lab_pin.sym} 1580 2820 2 0 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2820 0 0 {name=MNAZ2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2790 2 0 {name=l197 sig_type=std_logic lab=ALLOC[2]}
C {lab_pin.sym} 1800 2820 0 0 {name=l198 sig_type=std_logic lab=ALB2}
C {lab_pin.sym} 1840 2850 2 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 2820 2 0 {name=l200 sig_type=std_logic lab=VSS}
T {ALLOC[3]} -40 3080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3240 0 0 {name=MPAG3_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3210 2 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3240 0 0 {name=l202 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 3270 2 0 {name=l203 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 20 3240 2 0 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3240 0 0 {name=MPAG3_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3210 2 0 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 3240 0 0 {name=l206 sig_type=std_logic lab=AI[3]}
C {lab_pin.sym} 280 3270 2 0 {name=l207 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 280 3240 2 0 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3240 0 0 {name=MPAG3_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3210 2 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 3240 0 0 {name=l210 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 540 3270 2 0 {name=l211 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 540 3240 2 0 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3240 0 0 {name=MNAG3_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3210 2 0 {name=l213 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 760 3240 0 0 {name=l214 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 800 3270 2 0 {name=l215 sig_type=std_logic lab=ag3_n0}
C {lab_pin.sym} 800 3240 2 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3240 0 0 {name=MNAG3_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3210 2 0 {name=l217 sig_type=std_logic lab=ag3_n0}
C {lab_pin.sym} 1020 3240 0 0 {name=l218 sig_type=std_logic lab=AI[3]}
C {lab_pin.sym} 1060 3270 2 0 {name=l219 sig_type=std_logic lab=ag3_n1}
C {lab_pin.sym} 1060 3240 2 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3240 0 0 {name=MNAG3_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3210 2 0 {name=l221 sig_type=std_logic lab=ag3_n1}
C {lab_pin.sym} 1280 3240 0 0 {name=l222 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 1320 3270 2 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 3240 2 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3240 0 0 {name=MPAZ3 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3210 2 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 3240 0 0 {name=l226 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 1580 3270 2 0 {name=l227 sig_type=std_logic lab=ALLOC[3]}
C {lab_pin.sym} 1580 3240 2 0 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3240 0 0 {name=MNAZ3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3210 2 0 {name=l229 sig_type=std_logic lab=ALLOC[3]}
C {lab_pin.sym} 1800 3240 0 0 {name=l230 sig_type=std_logic lab=ALB3}
C {lab_pin.sym} 1840 3270 2 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 3240 2 0 {name=l232 sig_type=std_logic lab=VSS}
T {RESTORE lines: 380 fF a line (96 gates of 1.6 um), so P 24u (90 % 0.53 ns after CLK at ss, restore 1.29 ns); CLK next to the output, RI at the foot settles before CLK so 3u; RI pull-up 0.5u keeps the RI load low, CLK pull-up 2u ends the line soon after CLK falls} -40 3500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3660 0 0 {name=MPRG0_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 2 0 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 3660 0 0 {name=l234 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 3690 2 0 {name=l235 sig_type=std_logic lab=REB0}
C {lab_pin.sym} 20 3660 2 0 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3660 0 0 {name=MPRG0_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3630 2 0 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 3660 0 0 {name=l238 sig_type=std_logic lab=RI[0]}
C {lab_pin.sym} 280 3690 2 0 {name=l239 sig_type=std_logic lab=REB0}
C {lab_pin.sym} 280 3660 2 0 {name=l240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3660 0 0 {name=MNRG0_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3630 2 0 {name=l241 sig_type=std_logic lab=REB0}
C {lab_pin.sym} 500 3660 0 0 {name=l242 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 3690 2 0 {name=l243 sig_type=std_logic lab=rg0_n}
C {lab_pin.sym} 540 3660 2 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3660 0 0 {name=MNRG0_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3630 2 0 {name=l245 sig_type=std_logic lab=rg0_n}
C {lab_pin.sym} 760 3660 0 0 {name=l246 sig_type=std_logic lab=RI[0]}
C {lab_pin.sym} 800 3690 2 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 3660 2 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3660 0 0 {name=MPRZ0 l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3630 2 0 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3660 0 0 {name=l250 sig_type=std_logic lab=REB0}
C {lab_pin.sym} 1060 3690 2 0 {name=l251 sig_type=std_logic lab=RESTORE[0]}
C {lab_pin.sym} 1060 3660 2 0 {name=l252 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3660 0 0 {name=MNRZ0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3630 2 0 {name=l253 sig_type=std_logic lab=RESTORE[0]}
C {lab_pin.sym} 1280 3660 0 0 {name=l254 sig_type=std_logic lab=REB0}
C {lab_pin.sym} 1320 3690 2 0 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 3660 2 0 {name=l256 sig_type=std_logic lab=VSS}
T {RESTORE[1]} -40 3920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4080 0 0 {name=MPRG1_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4050 2 0 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 4080 0 0 {name=l258 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 4110 2 0 {name=l259 sig_type=std_logic lab=REB1}
C {lab_pin.sym} 20 4080 2 0 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4080 0 0 {name=MPRG1_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4050 2 0 {name=l261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 4080 0 0 {name=l262 sig_type=std_logic lab=RI[1]}
C {lab_pin.sym} 280 4110 2 0 {name=l263 sig_type=std_logic lab=REB1}
C {lab_pin.sym} 280 4080 2 0 {name=l264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4080 0 0 {name=MNRG1_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4050 2 0 {name=l265 sig_type=std_logic lab=REB1}
C {lab_pin.sym} 500 4080 0 0 {name=l266 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 4110 2 0 {name=l267 sig_type=std_logic lab=rg1_n}
C {lab_pin.sym} 540 4080 2 0 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4080 0 0 {name=MNRG1_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4050 2 0 {name=l269 sig_type=std_logic lab=rg1_n}
C {lab_pin.sym} 760 4080 0 0 {name=l270 sig_type=std_logic lab=RI[1]}
C {lab_pin.sym} 800 4110 2 0 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 4080 2 0 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4080 0 0 {name=MPRZ1 l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4050 2 0 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 4080 0 0 {name=l274 sig_type=std_logic lab=REB1}
C {lab_pin.sym} 1060 4110 2 0 {name=l275 sig_type=std_logic lab=RESTORE[1]}
C {lab_pin.sym} 1060 4080 2 0 {name=l276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4080 0 0 {name=MNRZ1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 4050 2 0 {name=l277 sig_type=std_logic lab=RESTORE[1]}
C {lab_pin.sym} 1280 4080 0 0 {name=l278 sig_type=std_logic lab=REB1}
C {lab_pin.sym} 1320 4110 2 0 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 4080 2 0 {name=l280 sig_type=std_logic lab=VSS}
T {RESTORE[2]} -40 4340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=MPRG2_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4470 2 0 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 4500 0 0 {name=l282 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 4530 2 0 {name=l283 sig_type=std_logic lab=REB2}
C {lab_pin.sym} 20 4500 2 0 {name=l284 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4500 0 0 {name=MPRG2_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4470 2 0 {name=l285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 4500 0 0 {name=l286 sig_type=std_logic lab=RI[2]}
C {lab_pin.sym} 280 4530 2 0 {name=l287 sig_type=std_logic lab=REB2}
C {lab_pin.sym} 280 4500 2 0 {name=l288 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4500 0 0 {name=MNRG2_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4470 2 0 {name=l289 sig_type=std_logic lab=REB2}
C {lab_pin.sym} 500 4500 0 0 {name=l290 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 4530 2 0 {name=l291 sig_type=std_logic lab=rg2_n}
C {lab_pin.sym} 540 4500 2 0 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4500 0 0 {name=MNRG2_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4470 2 0 {name=l293 sig_type=std_logic lab=rg2_n}
C {lab_pin.sym} 760 4500 0 0 {name=l294 sig_type=std_logic lab=RI[2]}
C {lab_pin.sym} 800 4530 2 0 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 4500 2 0 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4500 0 0 {name=MPRZ2 l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4470 2 0 {name=l297 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 4500 0 0 {name=l298 sig_type=std_logic lab=REB2}
C {lab_pin.sym} 1060 4530 2 0 {name=l299 sig_type=std_logic lab=RESTORE[2]}
C {lab_pin.sym} 1060 4500 2 0 {name=l300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4500 0 0 {name=MNRZ2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 4470 2 0 {name=l301 sig_type=std_logic lab=RESTORE[2]}
C {lab_pin.sym} 1280 4500 0 0 {name=l302 sig_type=std_logic lab=REB2}
C {lab_pin.sym} 1320 4530 2 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 4500 2 0 {name=l304 sig_type=std_logic lab=VSS}
T {RESTORE[3]} -40 4760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4920 0 0 {name=MPRG3_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4890 2 0 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 4920 0 0 {name=l306 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 4950 2 0 {name=l307 sig_type=std_logic lab=REB3}
C {lab_pin.sym} 20 4920 2 0 {name=l308 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4920 0 0 {name=MPRG3_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4890 2 0 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 4920 0 0 {name=l310 sig_type=std_logic lab=RI[3]}
C {lab_pin.sym} 280 4950 2 0 {name=l311 sig_type=std_logic lab=REB3}
C {lab_pin.sym} 280 4920 2 0 {name=l312 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4920 0 0 {name=MNRG3_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4890 2 0 {name=l313 sig_type=std_logic lab=REB3}
C {lab_pin.sym} 500 4920 0 0 {name=l314 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 4950 2 0 {name=l315 sig_type=std_logic lab=rg3_n}
C {lab_pin.sym} 540 4920 2 0 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4920 0 0 {name=MNRG3_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4890 2 0 {name=l317 sig_type=std_logic lab=rg3_n}
C {lab_pin.sym} 760 4920 0 0 {name=l318 sig_type=std_logic lab=RI[3]}
C {lab_pin.sym} 800 4950 2 0 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 4920 2 0 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4920 0 0 {name=MPRZ3 l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4890 2 0 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 4920 0 0 {name=l322 sig_type=std_logic lab=REB3}
C {lab_pin.sym} 1060 4950 2 0 {name=l323 sig_type=std_logic lab=RESTORE[3]}
C {lab_pin.sym} 1060 4920 2 0 {name=l324 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4920 0 0 {name=MNRZ3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 4890 2 0 {name=l325 sig_type=std_logic lab=RESTORE[3]}
C {lab_pin.sym} 1280 4920 0 0 {name=l326 sig_type=std_logic lab=REB3}
C {lab_pin.sym} 1320 4950 2 0 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 4920 2 0 {name=l328 sig_type=std_logic lab=VSS}
