v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -440 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -400 0 0 {name=p2 lab=CLK}
C {opin.sym} -300 -360 0 0 {name=p3 lab=Q}
C {opin.sym} -300 -320 0 0 {name=p4 lab=QB}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p6 lab=VSS}
T {hold delay on D: four inverters at L=0.2u, so a 0.3 ns window still reaches the master with sharp edges; the last one is strong} -40 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MPD1 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 2 0 {name=l1 sig_type=std_logic lab=DX}
C {lab_pin.sym} -20 180 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 150 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 180 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 180 0 0 {name=MND1 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 150 2 0 {name=l5 sig_type=std_logic lab=DX}
C {lab_pin.sym} 240 180 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 210 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 180 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 180 0 0 {name=MPD2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 210 2 0 {name=l9 sig_type=std_logic lab=DY}
C {lab_pin.sym} 760 180 0 0 {name=l10 sig_type=std_logic lab=DX}
C {lab_pin.sym} 800 150 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 180 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 180 0 0 {name=MND2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 150 2 0 {name=l13 sig_type=std_logic lab=DY}
C {lab_pin.sym} 1020 180 0 0 {name=l14 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1060 210 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 180 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPD3 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 2 0 {name=l17 sig_type=std_logic lab=DZ}
C {lab_pin.sym} -20 360 0 0 {name=l18 sig_type=std_logic lab=DY}
C {lab_pin.sym} 20 330 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 360 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 360 0 0 {name=MND3 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 330 2 0 {name=l21 sig_type=std_logic lab=DZ}
C {lab_pin.sym} 240 360 0 0 {name=l22 sig_type=std_logic lab=DY}
C {lab_pin.sym} 280 390 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 360 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 360 0 0 {name=MPD4 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 390 2 0 {name=l25 sig_type=std_logic lab=DD}
C {lab_pin.sym} 760 360 0 0 {name=l26 sig_type=std_logic lab=DZ}
C {lab_pin.sym} 800 330 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 360 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=MND4 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 330 2 0 {name=l29 sig_type=std_logic lab=DD}
C {lab_pin.sym} 1020 360 0 0 {name=l30 sig_type=std_logic lab=DZ}
C {lab_pin.sym} 1060 390 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 360 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {local clocks; CLK sees only the first inverter, so the slice clock load is as before} -40 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 2 0 {name=l33 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -20 780 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 750 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 780 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 780 0 0 {name=MNC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 750 2 0 {name=l37 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 240 780 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 810 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 780 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 780 0 0 {name=MPC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 810 2 0 {name=l41 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 760 780 0 0 {name=l42 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 800 750 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 780 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MNC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 2 0 {name=l45 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1020 780 0 0 {name=l46 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1060 810 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 780 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {master, open while CLK low; wide gate and a light inverter so M1 settles inside a 0.3 ns window} -40 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 2 0 {name=l49 sig_type=std_logic lab=M1}
C {lab_pin.sym} -20 1200 0 0 {name=l50 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 1230 2 0 {name=l51 sig_type=std_logic lab=DD}
C {lab_pin.sym} 20 1200 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=MPT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1230 2 0 {name=l53 sig_type=std_logic lab=M1}
C {lab_pin.sym} 240 1200 0 0 {name=l54 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 280 1170 2 0 {name=l55 sig_type=std_logic lab=DD}
C {lab_pin.sym} 280 1200 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=MPM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1230 2 0 {name=l57 sig_type=std_logic lab=MB}
C {lab_pin.sym} 760 1200 0 0 {name=l58 sig_type=std_logic lab=M1}
C {lab_pin.sym} 800 1170 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1200 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MNM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 2 0 {name=l61 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1020 1200 0 0 {name=l62 sig_type=std_logic lab=M1}
C {lab_pin.sym} 1060 1230 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1200 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {master keeper, static and 1 um long so the transmission gate overrides it at once} -40 1420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=MPK1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 2 0 {name=l65 sig_type=std_logic lab=M1}
C {lab_pin.sym} -20 1620 0 0 {name=l66 sig_type=std_logic lab=MB}
C {lab_pin.sym} 20 1590 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1620 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1620 0 0 {name=MNK1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1590 2 0 {name=l69 sig_type=std_logic lab=M1}
C {lab_pin.sym} 240 1620 0 0 {name=l70 sig_type=std_logic lab=MB}
C {lab_pin.sym} 280 1650 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1620 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {slave, open while CLK high; Q is its forward inverter and drives a decoder or line driver} -40 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2040 0 0 {name=MNT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2010 2 0 {name=l73 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 2040 0 0 {name=l74 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 20 2070 2 0 {name=l75 sig_type=std_logic lab=MB}
C {lab_pin.sym} 20 2040 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2040 0 0 {name=MPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2070 2 0 {name=l77 sig_type=std_logic lab=S1}
C {lab_pin.sym} 240 2040 0 0 {name=l78 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 280 2010 2 0 {name=l79 sig_type=std_logic lab=MB}
C {lab_pin.sym} 280 2040 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2040 0 0 {name=MPQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2070 2 0 {name=l81 sig_type=std_logic lab=Q}
C {lab_pin.sym} 760 2040 0 0 {name=l82 sig_type=std_logic lab=S1}
C {lab_pin.sym} 800 2010 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 2040 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2040 0 0 {name=MNQ l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2010 2 0 {name=l85 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 2040 0 0 {name=l86 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1060 2070 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2040 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {slave keeper fed from Q, clocked so it never fights the slave write and delays Q} -40 2260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2460 0 0 {name=MPK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2490 2 0 {name=l89 sig_type=std_logic lab=sk_p}
C {lab_pin.sym} -20 2460 0 0 {name=l90 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 2430 2 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2460 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2460 0 0 {name=MPK3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2490 2 0 {name=l93 sig_type=std_logic lab=S1}
C {lab_pin.sym} 240 2460 0 0 {name=l94 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 280 2430 2 0 {name=l95 sig_type=std_logic lab=sk_p}
C {lab_pin.sym} 280 2460 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2460 0 0 {name=MNK3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2430 2 0 {name=l97 sig_type=std_logic lab=S1}
C {lab_pin.sym} 760 2460 0 0 {name=l98 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 800 2490 2 0 {name=l99 sig_type=std_logic lab=sk_n}
C {lab_pin.sym} 800 2460 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2460 0 0 {name=MNK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2430 2 0 {name=l101 sig_type=std_logic lab=sk_n}
C {lab_pin.sym} 1020 2460 0 0 {name=l102 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1060 2490 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2460 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {QB from Q, unused in the slice, small} -40 2680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MPQB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2910 2 0 {name=l105 sig_type=std_logic lab=QB}
C {lab_pin.sym} -20 2880 0 0 {name=l106 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 2850 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2880 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2880 0 0 {name=MNQB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2850 2 0 {name=l109 sig_type=std_logic lab=QB}
C {lab_pin.sym} 240 2880 0 0 {name=l110 sig_type=std_logic lab=Q}
C {lab_pin.sym} 280 2910 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2880 2 0 {name=l112 sig_type=std_logic lab=VSS}
