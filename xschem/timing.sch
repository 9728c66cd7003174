v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -560 0 0 {name=p2 lab=MODE}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=RESTORING}
C {opin.sym} -300 -480 0 0 {name=p4 lab=WLEN}
C {opin.sym} -300 -440 0 0 {name=p5 lab=SAE}
C {opin.sym} -300 -400 0 0 {name=p6 lab=PCHB}
C {opin.sym} -300 -360 0 0 {name=p7 lab=CKEN}
C {opin.sym} -300 -320 0 0 {name=p8 lab=WWEN}
C {iopin.sym} -300 -280 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p10 lab=VSS}
T {clock buffer} -40 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MPCK0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 2 0 {name=l1 sig_type=std_logic lab=CKB0}
C {lab_pin.sym} -20 180 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 150 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 180 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 180 0 0 {name=MNCK0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 150 2 0 {name=l5 sig_type=std_logic lab=CKB0}
C {lab_pin.sym} 240 180 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 210 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 180 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 180 0 0 {name=MPCK1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 210 2 0 {name=l9 sig_type=std_logic lab=CK}
C {lab_pin.sym} 500 180 0 0 {name=l10 sig_type=std_logic lab=CKB0}
C {lab_pin.sym} 540 150 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 180 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 180 0 0 {name=MNCK1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 150 2 0 {name=l13 sig_type=std_logic lab=CK}
C {lab_pin.sym} 760 180 0 0 {name=l14 sig_type=std_logic lab=CKB0}
C {lab_pin.sym} 800 210 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 180 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 180 0 0 {name=MPCR_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 210 2 0 {name=l17 sig_type=std_logic lab=CKRS}
C {lab_pin.sym} 1020 180 0 0 {name=l18 sig_type=std_logic lab=CKB0}
C {lab_pin.sym} 1060 150 2 0 {name=l19 sig_type=std_logic lab=cr_p0}
C {lab_pin.sym} 1060 180 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 180 0 0 {name=MPCR_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 210 2 0 {name=l21 sig_type=std_logic lab=cr_p0}
C {lab_pin.sym} 1280 180 0 0 {name=l22 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 1320 150 2 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 180 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 180 0 0 {name=MNCR_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 150 2 0 {name=l25 sig_type=std_logic lab=CKRS}
C {lab_pin.sym} 1540 180 0 0 {name=l26 sig_type=std_logic lab=CKB0}
C {lab_pin.sym} 1580 210 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 180 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 180 0 0 {name=MNCR_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 150 2 0 {name=l29 sig_type=std_logic lab=CKRS}
C {lab_pin.sym} 1800 180 0 0 {name=l30 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 1840 210 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 180 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 2 0 {name=l33 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} -20 360 0 0 {name=l34 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 20 330 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 360 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 360 0 0 {name=MNRS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 330 2 0 {name=l37 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 240 360 0 0 {name=l38 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 280 390 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 360 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=MPMD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 390 2 0 {name=l41 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 500 360 0 0 {name=l42 sig_type=std_logic lab=MODE}
C {lab_pin.sym} 540 330 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 360 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 360 0 0 {name=MNMD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 330 2 0 {name=l45 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 760 360 0 0 {name=l46 sig_type=std_logic lab=MODE}
C {lab_pin.sym} 800 390 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 360 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {D1: CLK plus two stages for the WLEN and CKEN start; D1B is kept small (a stronger one fired the previous row at ss, 1.01 V), and WLEN waits further through D1W} -40 520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPD1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 2 0 {name=l49 sig_type=std_logic lab=D1B}
C {lab_pin.sym} -20 720 0 0 {name=l50 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 690 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 720 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 720 0 0 {name=MND1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 690 2 0 {name=l53 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 240 720 0 0 {name=l54 sig_type=std_logic lab=CK}
C {lab_pin.sym} 280 750 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 720 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=MPD1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 750 2 0 {name=l57 sig_type=std_logic lab=D1}
C {lab_pin.sym} 500 720 0 0 {name=l58 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 540 690 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 720 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 720 0 0 {name=MND1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 690 2 0 {name=l61 sig_type=std_logic lab=D1}
C {lab_pin.sym} 760 720 0 0 {name=l62 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 800 750 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 720 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {D2: D1 plus about 1.2 ns, sets the CKEN and WWEN width} -40 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MPD2A l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 2 0 {name=l65 sig_type=std_logic lab=D2X1}
C {lab_pin.sym} -20 1080 0 0 {name=l66 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 1050 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1080 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1080 0 0 {name=MND2A l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1050 2 0 {name=l69 sig_type=std_logic lab=D2X1}
C {lab_pin.sym} 240 1080 0 0 {name=l70 sig_type=std_logic lab=D1}
C {lab_pin.sym} 280 1110 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1080 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1080 0 0 {name=MPD2B l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1110 2 0 {name=l73 sig_type=std_logic lab=D2X2}
C {lab_pin.sym} 500 1080 0 0 {name=l74 sig_type=std_logic lab=D2X1}
C {lab_pin.sym} 540 1050 2 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1080 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1080 0 0 {name=MND2B l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1050 2 0 {name=l77 sig_type=std_logic lab=D2X2}
C {lab_pin.sym} 760 1080 0 0 {name=l78 sig_type=std_logic lab=D2X1}
C {lab_pin.sym} 800 1110 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1080 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1080 0 0 {name=MPD2C l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1110 2 0 {name=l81 sig_type=std_logic lab=D2X3}
C {lab_pin.sym} 1020 1080 0 0 {name=l82 sig_type=std_logic lab=D2X2}
C {lab_pin.sym} 1060 1050 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1080 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1080 0 0 {name=MND2C l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1050 2 0 {name=l85 sig_type=std_logic lab=D2X3}
C {lab_pin.sym} 1280 1080 0 0 {name=l86 sig_type=std_logic lab=D2X2}
C {lab_pin.sym} 1320 1110 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1080 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1080 0 0 {name=MPD2D l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1110 2 0 {name=l89 sig_type=std_logic lab=D2X4}
C {lab_pin.sym} 1540 1080 0 0 {name=l90 sig_type=std_logic lab=D2X3}
C {lab_pin.sym} 1580 1050 2 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1080 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1080 0 0 {name=MND2D l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1050 2 0 {name=l93 sig_type=std_logic lab=D2X4}
C {lab_pin.sym} 1800 1080 0 0 {name=l94 sig_type=std_logic lab=D2X3}
C {lab_pin.sym} 1840 1110 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1080 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1260 0 0 {name=MPD2E l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 2 0 {name=l97 sig_type=std_logic lab=D2B}
C {lab_pin.sym} -20 1260 0 0 {name=l98 sig_type=std_logic lab=D2X4}
C {lab_pin.sym} 20 1230 2 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1260 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1260 0 0 {name=MND2E l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1230 2 0 {name=l101 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 240 1260 0 0 {name=l102 sig_type=std_logic lab=D2X4}
C {lab_pin.sym} 280 1290 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1260 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1260 0 0 {name=MPD2F l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1290 2 0 {name=l105 sig_type=std_logic lab=D2}
C {lab_pin.sym} 500 1260 0 0 {name=l106 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 540 1230 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1260 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1260 0 0 {name=MND2F l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1230 2 0 {name=l109 sig_type=std_logic lab=D2}
C {lab_pin.sym} 760 1260 0 0 {name=l110 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 800 1290 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1260 2 0 {name=l112 sig_type=std_logic lab=VSS}
T {CKEN = D1 and not D2, buffered for the sixteen ALLOC gates of both ckpt_driver halves and 32 fF} -40 1420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=MPCE_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 2 0 {name=l113 sig_type=std_logic lab=CKENP}
C {lab_pin.sym} -20 1620 0 0 {name=l114 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 20 1590 2 0 {name=l115 sig_type=std_logic lab=ce_p0}
C {lab_pin.sym} 20 1620 2 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1620 0 0 {name=MPCE_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1650 2 0 {name=l117 sig_type=std_logic lab=ce_p0}
C {lab_pin.sym} 240 1620 0 0 {name=l118 sig_type=std_logic lab=D2}
C {lab_pin.sym} 280 1590 2 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1620 2 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1620 0 0 {name=MNCE_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1590 2 0 {name=l121 sig_type=std_logic lab=CKENP}
C {lab_pin.sym} 500 1620 0 0 {name=l122 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 540 1650 2 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1620 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1620 0 0 {name=MNCE_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1590 2 0 {name=l125 sig_type=std_logic lab=CKENP}
C {lab_pin.sym} 760 1620 0 0 {name=l126 sig_type=std_logic lab=D2}
C {lab_pin.sym} 800 1650 2 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1620 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1620 0 0 {name=MPCE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1650 2 0 {name=l129 sig_type=std_logic lab=CKENB}
C {lab_pin.sym} 1020 1620 0 0 {name=l130 sig_type=std_logic lab=CKENP}
C {lab_pin.sym} 1060 1590 2 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1620 2 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1620 0 0 {name=MNCE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1590 2 0 {name=l133 sig_type=std_logic lab=CKENB}
C {lab_pin.sym} 1280 1620 0 0 {name=l134 sig_type=std_logic lab=CKENP}
C {lab_pin.sym} 1320 1650 2 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1620 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1620 0 0 {name=MPCE2 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1650 2 0 {name=l137 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 1540 1620 0 0 {name=l138 sig_type=std_logic lab=CKENB}
C {lab_pin.sym} 1580 1590 2 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1620 2 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1620 0 0 {name=MNCE2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1590 2 0 {name=l141 sig_type=std_logic lab=CKEN}
C {lab_pin.sym} 1800 1620 0 0 {name=l142 sig_type=std_logic lab=CKENB}
C {lab_pin.sym} 1840 1650 2 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1620 2 0 {name=l144 sig_type=std_logic lab=VSS}
T {WWEN = D2 and not D1 (after CLK falls), off while RESTORING; 6u in the PMOS stack and a 2u D1 inverter for a sharp start} -40 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=MPWW_0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 2 0 {name=l145 sig_type=std_logic lab=WWENP}
C {lab_pin.sym} -20 1980 0 0 {name=l146 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 1950 2 0 {name=l147 sig_type=std_logic lab=ww_p0}
C {lab_pin.sym} 20 1980 2 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1980 0 0 {name=MPWW_1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2010 2 0 {name=l149 sig_type=std_logic lab=ww_p0}
C {lab_pin.sym} 240 1980 0 0 {name=l150 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 280 1950 2 0 {name=l151 sig_type=std_logic lab=ww_p1}
C {lab_pin.sym} 280 1980 2 0 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1980 0 0 {name=MPWW_2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2010 2 0 {name=l153 sig_type=std_logic lab=ww_p1}
C {lab_pin.sym} 500 1980 0 0 {name=l154 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 540 1950 2 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1980 2 0 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1980 0 0 {name=MNWW_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1950 2 0 {name=l157 sig_type=std_logic lab=WWENP}
C {lab_pin.sym} 760 1980 0 0 {name=l158 sig_type=std_logic lab=D1}
C {lab_pin.sym} 800 2010 2 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1980 2 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1980 0 0 {name=MNWW_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1950 2 0 {name=l161 sig_type=std_logic lab=WWENP}
C {lab_pin.sym} 1020 1980 0 0 {name=l162 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 1060 2010 2 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1980 2 0 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1980 0 0 {name=MNWW_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1950 2 0 {name=l165 sig_type=std_logic lab=WWENP}
C {lab_pin.sym} 1280 1980 0 0 {name=l166 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 1320 2010 2 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1980 2 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1980 0 0 {name=MPWW1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2010 2 0 {name=l169 sig_type=std_logic lab=WWENB}
C {lab_pin.sym} 1540 1980 0 0 {name=l170 sig_type=std_logic lab=WWENP}
C {lab_pin.sym} 1580 1950 2 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1980 2 0 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1980 0 0 {name=MNWW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1950 2 0 {name=l173 sig_type=std_logic lab=WWENB}
C {lab_pin.sym} 1800 1980 0 0 {name=l174 sig_type=std_logic lab=WWENP}
C {lab_pin.sym} 1840 2010 2 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 1980 2 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MPWW2 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2190 2 0 {name=l177 sig_type=std_logic lab=WWEN}
C {lab_pin.sym} -20 2160 0 0 {name=l178 sig_type=std_logic lab=WWENB}
C {lab_pin.sym} 20 2130 2 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2160 2 0 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2160 0 0 {name=MNWW2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2130 2 0 {name=l181 sig_type=std_logic lab=WWEN}
C {lab_pin.sym} 240 2160 0 0 {name=l182 sig_type=std_logic lab=WWENB}
C {lab_pin.sym} 280 2190 2 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2160 2 0 {name=l184 sig_type=std_logic lab=VSS}
T {WLEN = D1 delayed by D1W until the replica trips, off while RESTORING; 9u in the PMOS stack for a sharp WLENP edge, then a driver for six decoders (about 0.4 pF)} -40 2320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2520 0 0 {name=MPWL_0 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2550 2 0 {name=l185 sig_type=std_logic lab=WLENP}
C {lab_pin.sym} -20 2520 0 0 {name=l186 sig_type=std_logic lab=D1WB}
C {lab_pin.sym} 20 2490 2 0 {name=l187 sig_type=std_logic lab=wl_p0}
C {lab_pin.sym} 20 2520 2 0 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2520 0 0 {name=MPWL_1 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2550 2 0 {name=l189 sig_type=std_logic lab=wl_p0}
C {lab_pin.sym} 240 2520 0 0 {name=l190 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 280 2490 2 0 {name=l191 sig_type=std_logic lab=wl_p1}
C {lab_pin.sym} 280 2520 2 0 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2520 0 0 {name=MPWL_2 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2550 2 0 {name=l193 sig_type=std_logic lab=wl_p1}
C {lab_pin.sym} 500 2520 0 0 {name=l194 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 540 2490 2 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2520 2 0 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2520 0 0 {name=MNWL_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2490 2 0 {name=l197 sig_type=std_logic lab=WLENP}
C {lab_pin.sym} 760 2520 0 0 {name=l198 sig_type=std_logic lab=D1WB}
C {lab_pin.sym} 800 2550 2 0 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2520 2 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2520 0 0 {name=MNWL_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2490 2 0 {name=l201 sig_type=std_logic lab=WLENP}
C {lab_pin.sym} 1020 2520 0 0 {name=l202 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1060 2550 2 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2520 2 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2520 0 0 {name=MNWL_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2490 2 0 {name=l205 sig_type=std_logic lab=WLENP}
C {lab_pin.sym} 1280 2520 0 0 {name=l206 sig_type=std_logic lab=RESTORING}
C {lab_pin.sym} 1320 2550 2 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2520 2 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2520 0 0 {name=MPWL1 l=0.13u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2550 2 0 {name=l209 sig_type=std_logic lab=WLENB}
C {lab_pin.sym} 1540 2520 0 0 {name=l210 sig_type=std_logic lab=WLENP}
C {lab_pin.sym} 1580 2490 2 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 2520 2 0 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2520 0 0 {name=MNWL1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2490 2 0 {name=l213 sig_type=std_logic lab=WLENB}
C {lab_pin.sym} 1800 2520 0 0 {name=l214 sig_type=std_logic lab=WLENP}
C {lab_pin.sym} 1840 2550 2 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 2520 2 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MPWL2 l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 2 0 {name=l217 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} -20 2700 0 0 {name=l218 sig_type=std_logic lab=WLENB}
C {lab_pin.sym} 20 2670 2 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2700 2 0 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2700 0 0 {name=MNWL2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2670 2 0 {name=l221 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 240 2700 0 0 {name=l222 sig_type=std_logic lab=WLENB}
C {lab_pin.sym} 280 2730 2 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2700 2 0 {name=l224 sig_type=std_logic lab=VSS}
T {D1W: WLEN waits about 0.3 ns more than CKEN, for the address register's late output at its setup limit and the predecode (without it the previous row fired in full at ss, 1.01 V); 0.3 um gates set the delay} 520 2640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2760 0 0 {name=MPDW1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2790 2 0 {name=l443 sig_type=std_logic lab=D1W}
C {lab_pin.sym} 500 2760 0 0 {name=l444 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 540 2730 2 0 {name=l445 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2760 2 0 {name=l446 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2760 0 0 {name=MNDW1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2730 2 0 {name=l447 sig_type=std_logic lab=D1W}
C {lab_pin.sym} 760 2760 0 0 {name=l448 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 800 2790 2 0 {name=l449 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2760 2 0 {name=l450 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2760 0 0 {name=MPDW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2790 2 0 {name=l451 sig_type=std_logic lab=D1WB}
C {lab_pin.sym} 1020 2760 0 0 {name=l452 sig_type=std_logic lab=D1W}
C {lab_pin.sym} 1060 2730 2 0 {name=l453 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 2760 2 0 {name=l454 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2760 0 0 {name=MNDW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2730 2 0 {name=l455 sig_type=std_logic lab=D1WB}
C {lab_pin.sym} 1280 2760 0 0 {name=l456 sig_type=std_logic lab=D1W}
C {lab_pin.sym} 1320 2790 2 0 {name=l457 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2760 2 0 {name=l458 sig_type=std_logic lab=VSS}
T {replica wordline, loaded like a real one (20 fF is the wire of six drawn cells); taken from WLENP so it leads the real WL by the decoder delay} -40 2860 0 0 0.25 0.25 {}
T {which cancels most of the trip to SAE delay} -40 3040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3240 0 0 {name=MPRW1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 2 0 {name=l225 sig_type=std_logic lab=RWLB}
C {lab_pin.sym} -20 3240 0 0 {name=l226 sig_type=std_logic lab=WLENP}
C {lab_pin.sym} 20 3210 2 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3240 2 0 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3240 0 0 {name=MNRW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3210 2 0 {name=l229 sig_type=std_logic lab=RWLB}
C {lab_pin.sym} 240 3240 0 0 {name=l230 sig_type=std_logic lab=WLENP}
C {lab_pin.sym} 280 3270 2 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 3240 2 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3240 0 0 {name=MPRW2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3270 2 0 {name=l233 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 500 3240 0 0 {name=l234 sig_type=std_logic lab=RWLB}
C {lab_pin.sym} 540 3210 2 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 3240 2 0 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3240 0 0 {name=MNRW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3210 2 0 {name=l237 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 760 3240 0 0 {name=l238 sig_type=std_logic lab=RWLB}
C {lab_pin.sym} 800 3270 2 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 3240 2 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 3240 0 0 {name=CRWL model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 3210 2 0 {name=l241 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 1040 3270 2 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3240 0 0 {name=MNRWLD l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3210 2 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 3240 0 0 {name=l244 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 1320 3270 2 0 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 3240 2 0 {name=l246 sig_type=std_logic lab=VSS}
T {replica bitline: four stacks in fast mode, two in robust (MODEB), twelve idle drains, real bitline load (56 fF is the wire of sixteen drawn cells)} -40 3400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MNRA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 2 0 {name=l247 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -20 3600 0 0 {name=l248 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 20 3630 2 0 {name=l249 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 20 3600 2 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3600 0 0 {name=MNRD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3570 2 0 {name=l251 sig_type=std_logic lab=rs0}
C {lab_pin.sym} 240 3600 0 0 {name=l252 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 3630 2 0 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 3600 2 0 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3600 0 0 {name=MNRA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3570 2 0 {name=l255 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 500 3600 0 0 {name=l256 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 540 3630 2 0 {name=l257 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 540 3600 2 0 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3600 0 0 {name=MNRD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3570 2 0 {name=l259 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 760 3600 0 0 {name=l260 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 3630 2 0 {name=l261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 3600 2 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3600 0 0 {name=MNRA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3570 2 0 {name=l263 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1020 3600 0 0 {name=l264 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 1060 3630 2 0 {name=l265 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 1060 3600 2 0 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3600 0 0 {name=MNRD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3570 2 0 {name=l267 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 1280 3600 0 0 {name=l268 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 1320 3630 2 0 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 3600 2 0 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3600 0 0 {name=MNRA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3570 2 0 {name=l271 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1540 3600 0 0 {name=l272 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 1580 3630 2 0 {name=l273 sig_type=std_logic lab=rs3}
C {lab_pin.sym} 1580 3600 2 0 {name=l274 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3600 0 0 {name=MNRD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3570 2 0 {name=l275 sig_type=std_logic lab=rs3}
C {lab_pin.sym} 1800 3600 0 0 {name=l276 sig_type=std_logic lab=MODEB}
C {lab_pin.sym} 1840 3630 2 0 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 3600 2 0 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3780 0 0 {name=MNRIA l=0.13u w=0.5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3750 2 0 {name=l279 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -20 3780 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3810 2 0 {name=l281 sig_type=std_logic lab=rsi}
C {lab_pin.sym} 20 3780 2 0 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3780 0 0 {name=MNRID l=0.13u w=0.5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3750 2 0 {name=l283 sig_type=std_logic lab=rsi}
C {lab_pin.sym} 240 3780 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 3810 2 0 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 3780 2 0 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 3780 0 0 {name=CRBL model=cparasitic C=56f spiceprefix=X}
C {lab_pin.sym} 520 3750 2 0 {name=l287 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 520 3810 2 0 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3780 0 0 {name=MPRPRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3810 2 0 {name=l289 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 760 3780 0 0 {name=l290 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 800 3750 2 0 {name=l291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 3780 2 0 {name=l292 sig_type=std_logic lab=VDD}
T {sense-amp input: isolation PMOS (on while developing) and 2 fF latch node} -40 3940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4140 0 0 {name=MPRSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4170 2 0 {name=l293 sig_type=std_logic lab=RSA}
C {lab_pin.sym} -20 4140 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4110 2 0 {name=l295 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 20 4140 2 0 {name=l296 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 260 4140 0 0 {name=CRSA model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 4110 2 0 {name=l297 sig_type=std_logic lab=RSA}
C {lab_pin.sym} 260 4170 2 0 {name=l298 sig_type=std_logic lab=VSS}
T {trip inverter, trip near VDD/2} -40 4300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=MPTR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4530 2 0 {name=l299 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} -20 4500 0 0 {name=l300 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 20 4470 2 0 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 4500 2 0 {name=l302 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4500 0 0 {name=MNTR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4470 2 0 {name=l303 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 240 4500 0 0 {name=l304 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 280 4530 2 0 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 4500 2 0 {name=l306 sig_type=std_logic lab=VSS}
T {DONE latch: set by TRIP while CLK high, cleared by CLK low, so no state outlives the cycle} -40 4660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4860 0 0 {name=MNDN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4830 2 0 {name=l307 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} -20 4860 0 0 {name=l308 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 4890 2 0 {name=l309 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 20 4860 2 0 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4860 0 0 {name=MNDN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4830 2 0 {name=l311 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 240 4860 0 0 {name=l312 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 280 4890 2 0 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 4860 2 0 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4860 0 0 {name=MNDN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4830 2 0 {name=l315 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 500 4860 0 0 {name=l316 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 540 4890 2 0 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 4860 2 0 {name=l318 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 4860 0 0 {name=MPDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 4890 2 0 {name=l319 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 760 4860 0 0 {name=l320 sig_type=std_logic lab=CK}
C {lab_pin.sym} 800 4830 2 0 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 4860 2 0 {name=l322 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4860 0 0 {name=MPDN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 4890 2 0 {name=l323 sig_type=std_logic lab=dn_p}
C {lab_pin.sym} 1020 4860 0 0 {name=l324 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1060 4830 2 0 {name=l325 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 4860 2 0 {name=l326 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 4860 0 0 {name=MPDN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 4890 2 0 {name=l327 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1280 4860 0 0 {name=l328 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1320 4830 2 0 {name=l329 sig_type=std_logic lab=dn_p}
C {lab_pin.sym} 1320 4860 2 0 {name=l330 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4860 0 0 {name=MPDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4890 2 0 {name=l331 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1540 4860 0 0 {name=l332 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1580 4830 2 0 {name=l333 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 4860 2 0 {name=l334 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 4860 0 0 {name=MNDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 4830 2 0 {name=l335 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1800 4860 0 0 {name=l336 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1840 4890 2 0 {name=l337 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 4860 2 0 {name=l338 sig_type=std_logic lab=VSS}
T {SAE width, about 0.3 ns} -40 5020 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5220 0 0 {name=MPSW1 l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5250 2 0 {name=l339 sig_type=std_logic lab=SWX1}
C {lab_pin.sym} -20 5220 0 0 {name=l340 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 20 5190 2 0 {name=l341 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 5220 2 0 {name=l342 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 5220 0 0 {name=MNSW1 l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5190 2 0 {name=l343 sig_type=std_logic lab=SWX1}
C {lab_pin.sym} 240 5220 0 0 {name=l344 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 280 5250 2 0 {name=l345 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 5220 2 0 {name=l346 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 5220 0 0 {name=MPSW2 l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 5250 2 0 {name=l347 sig_type=std_logic lab=SWX2}
C {lab_pin.sym} 500 5220 0 0 {name=l348 sig_type=std_logic lab=SWX1}
C {lab_pin.sym} 540 5190 2 0 {name=l349 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 5220 2 0 {name=l350 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 5220 0 0 {name=MNSW2 l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 5190 2 0 {name=l351 sig_type=std_logic lab=SWX2}
C {lab_pin.sym} 760 5220 0 0 {name=l352 sig_type=std_logic lab=SWX1}
C {lab_pin.sym} 800 5250 2 0 {name=l353 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 5220 2 0 {name=l354 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 5220 0 0 {name=MPSW3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 5250 2 0 {name=l355 sig_type=std_logic lab=DONEDB}
C {lab_pin.sym} 1020 5220 0 0 {name=l356 sig_type=std_logic lab=SWX2}
C {lab_pin.sym} 1060 5190 2 0 {name=l357 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 5220 2 0 {name=l358 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 5220 0 0 {name=MNSW3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 5190 2 0 {name=l359 sig_type=std_logic lab=DONEDB}
C {lab_pin.sym} 1280 5220 0 0 {name=l360 sig_type=std_logic lab=SWX2}
C {lab_pin.sym} 1320 5250 2 0 {name=l361 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 5220 2 0 {name=l362 sig_type=std_logic lab=VSS}
T {SAE = TRIP and not DONED in the high phase; two stages from TRIP to keep the split small} -40 5380 0 0 0.25 0.25 {}
T {driver for 80 fF wire plus 36 sense amplifiers} -40 5560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5760 0 0 {name=MPSA_0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5790 2 0 {name=l363 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} -20 5760 0 0 {name=l364 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 20 5730 2 0 {name=l365 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 5760 2 0 {name=l366 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 5760 0 0 {name=MPSA_1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 5790 2 0 {name=l367 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 240 5760 0 0 {name=l368 sig_type=std_logic lab=DONEDB}
C {lab_pin.sym} 280 5730 2 0 {name=l369 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 5760 2 0 {name=l370 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 5760 0 0 {name=MPSA_2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 5790 2 0 {name=l371 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 500 5760 0 0 {name=l372 sig_type=std_logic lab=CKRS}
C {lab_pin.sym} 540 5730 2 0 {name=l373 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 5760 2 0 {name=l374 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 5760 0 0 {name=MNSA_0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 5730 2 0 {name=l375 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 760 5760 0 0 {name=l376 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 800 5790 2 0 {name=l377 sig_type=std_logic lab=sa_n0}
C {lab_pin.sym} 800 5760 2 0 {name=l378 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 5760 0 0 {name=MNSA_1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 5730 2 0 {name=l379 sig_type=std_logic lab=sa_n0}
C {lab_pin.sym} 1020 5760 0 0 {name=l380 sig_type=std_logic lab=DONEDB}
C {lab_pin.sym} 1060 5790 2 0 {name=l381 sig_type=std_logic lab=sa_n1}
C {lab_pin.sym} 1060 5760 2 0 {name=l382 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 5760 0 0 {name=MNSA_2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 5730 2 0 {name=l383 sig_type=std_logic lab=sa_n1}
C {lab_pin.sym} 1280 5760 0 0 {name=l384 sig_type=std_logic lab=CKRS}
C {lab_pin.sym} 1320 5790 2 0 {name=l385 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 5760 2 0 {name=l386 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 5760 0 0 {name=MPSA1 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 5790 2 0 {name=l387 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1540 5760 0 0 {name=l388 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1580 5730 2 0 {name=l389 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 5760 2 0 {name=l390 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 5760 0 0 {name=MNSA1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 5730 2 0 {name=l391 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1800 5760 0 0 {name=l392 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1840 5790 2 0 {name=l393 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 5760 2 0 {name=l394 sig_type=std_logic lab=VSS}
T {PCHB high from CLK until just after SAE ends, low while RESTORING} -40 5920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6120 0 0 {name=MPPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6150 2 0 {name=l395 sig_type=std_logic lab=PDX1}
C {lab_pin.sym} -20 6120 0 0 {name=l396 sig_type=std_logic lab=DONEDB}
C {lab_pin.sym} 20 6090 2 0 {name=l397 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 6120 2 0 {name=l398 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 6120 0 0 {name=MNPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 6090 2 0 {name=l399 sig_type=std_logic lab=PDX1}
C {lab_pin.sym} 240 6120 0 0 {name=l400 sig_type=std_logic lab=DONEDB}
C {lab_pin.sym} 280 6150 2 0 {name=l401 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 6120 2 0 {name=l402 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 6120 0 0 {name=MPPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 6150 2 0 {name=l403 sig_type=std_logic lab=PDX2}
C {lab_pin.sym} 500 6120 0 0 {name=l404 sig_type=std_logic lab=PDX1}
C {lab_pin.sym} 540 6090 2 0 {name=l405 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 6120 2 0 {name=l406 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 6120 0 0 {name=MNPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 6090 2 0 {name=l407 sig_type=std_logic lab=PDX2}
C {lab_pin.sym} 760 6120 0 0 {name=l408 sig_type=std_logic lab=PDX1}
C {lab_pin.sym} 800 6150 2 0 {name=l409 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 6120 2 0 {name=l410 sig_type=std_logic lab=VSS}
T {driver for 80 fF wire plus 108 precharge gates} -40 6280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6480 0 0 {name=MPPC_0 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6510 2 0 {name=l411 sig_type=std_logic lab=PCHBX}
C {lab_pin.sym} -20 6480 0 0 {name=l412 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 6450 2 0 {name=l413 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 6480 2 0 {name=l414 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 6480 0 0 {name=MPPC_1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 6510 2 0 {name=l415 sig_type=std_logic lab=PCHBX}
C {lab_pin.sym} 240 6480 0 0 {name=l416 sig_type=std_logic lab=PDX2}
C {lab_pin.sym} 280 6450 2 0 {name=l417 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 6480 2 0 {name=l418 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 6480 0 0 {name=MPPC_2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 6510 2 0 {name=l419 sig_type=std_logic lab=PCHBX}
C {lab_pin.sym} 500 6480 0 0 {name=l420 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 540 6450 2 0 {name=l421 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 6480 2 0 {name=l422 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 6480 0 0 {name=MNPC_0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 6450 2 0 {name=l423 sig_type=std_logic lab=PCHBX}
C {lab_pin.sym} 760 6480 0 0 {name=l424 sig_type=std_logic lab=CK}
C {lab_pin.sym} 800 6510 2 0 {name=l425 sig_type=std_logic lab=pc_n0}
C {lab_pin.sym} 800 6480 2 0 {name=l426 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 6480 0 0 {name=MNPC_1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 6450 2 0 {name=l427 sig_type=std_logic lab=pc_n0}
C {lab_pin.sym} 1020 6480 0 0 {name=l428 sig_type=std_logic lab=PDX2}
C {lab_pin.sym} 1060 6510 2 0 {name=l429 sig_type=std_logic lab=pc_n1}
C {lab_pin.sym} 1060 6480 2 0 {name=l430 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 6480 0 0 {name=MNPC_2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 6450 2 0 {name=l431 sig_type=std_logic lab=pc_n1}
C {lab_pin.sym} 1280 6480 0 0 {name=l432 sig_type=std_logic lab=RESTORINGB}
C {lab_pin.sym} 1320 6510 2 0 {name=l433 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 6480 2 0 {name=l434 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 6480 0 0 {name=MPPC1 l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 6510 2 0 {name=l435 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 1540 6480 0 0 {name=l436 sig_type=std_logic lab=PCHBX}
C {lab_pin.sym} 1580 6450 2 0 {name=l437 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 6480 2 0 {name=l438 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 6480 0 0 {name=MNPC1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 6450 2 0 {name=l439 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 1800 6480 0 0 {name=l440 sig_type=std_logic lab=PCHBX}
C {lab_pin.sym} 1840 6510 2 0 {name=l441 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 6480 2 0 {name=l442 sig_type=std_logic lab=VSS}
