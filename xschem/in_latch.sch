v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -400 0 0 {name=p2 lab=CLK}
C {opin.sym} -400 -360 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VSS}
T {hold delay on D: long channels give most of the delay, because their delay grows less from ff to ss than the clock buffer's; the NMOS is longer so both data directions hold alike at ff} -40 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPD1 l=0.32u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 150 2 0 {name=l3 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 120 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 120 0 0 {name=MND1 l=0.37u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 90 2 0 {name=l5 sig_type=std_logic lab=D1}
C {lab_pin.sym} 240 120 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 150 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 120 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {second delay stage at minimum length, so DD reaches the input gate with a sharp edge} -40 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MPD2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l10 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 570 2 0 {name=l11 sig_type=std_logic lab=DD}
C {lab_pin.sym} 20 540 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 540 0 0 {name=MND2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 510 2 0 {name=l13 sig_type=std_logic lab=DD}
C {lab_pin.sym} 240 540 0 0 {name=l14 sig_type=std_logic lab=D1}
C {lab_pin.sym} 280 570 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 540 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {local clocks at minimum 2:1, to keep the load on CLKR and the clock energy low; the gate opens only through CKB and CKI} -40 800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 990 2 0 {name=l19 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 960 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=MNC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 930 2 0 {name=l21 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 240 960 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 990 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 960 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MPC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 960 0 0 {name=l26 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 540 990 2 0 {name=l27 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 540 960 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=MNC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 930 2 0 {name=l29 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 760 960 0 0 {name=l30 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 800 990 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 960 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {input gate, open while CLK is low; 0.3 um settles X inside the window at ss, 1.01 V without passing the next data through before it closes} -40 1220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1380 0 0 {name=MNT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1350 2 0 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 1380 0 0 {name=l34 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 1410 2 0 {name=l35 sig_type=std_logic lab=DD}
C {lab_pin.sym} 20 1380 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1380 0 0 {name=MPT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1350 2 0 {name=l37 sig_type=std_logic lab=DD}
C {lab_pin.sym} 240 1380 0 0 {name=l38 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 280 1410 2 0 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 1380 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {XB inverter wide enough that XB settles before the keeper closes at ss, 1.01 V} -40 1640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l42 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 1830 2 0 {name=l43 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 1800 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MNA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 2 0 {name=l45 sig_type=std_logic lab=XB}
C {lab_pin.sym} 240 1800 0 0 {name=l46 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 1830 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1800 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {Q driver for about 20 fF, the smallest that settles Q within 0.22 ns of the edge at ss, 1.01 V} -40 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2220 0 0 {name=MPQ l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2190 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2220 0 0 {name=l50 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 2250 2 0 {name=l51 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 2220 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2220 0 0 {name=MNQ l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2190 2 0 {name=l53 sig_type=std_logic lab=Q}
C {lab_pin.sym} 240 2220 0 0 {name=l54 sig_type=std_logic lab=XB}
C {lab_pin.sym} 280 2250 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2220 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {clocked keeper, minimum size; the pull-down takes CLK itself so the loop closes at the start of the high phase, and the loop is open while CLK is low so it never fights D} -40 2480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=MPK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2610 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2640 0 0 {name=l58 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 2670 2 0 {name=l59 sig_type=std_logic lab=KP}
C {lab_pin.sym} 20 2640 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2640 0 0 {name=MPK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2610 2 0 {name=l61 sig_type=std_logic lab=KP}
C {lab_pin.sym} 240 2640 0 0 {name=l62 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 280 2670 2 0 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 2640 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2640 0 0 {name=MNK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2610 2 0 {name=l65 sig_type=std_logic lab=X}
C {lab_pin.sym} 500 2640 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 2670 2 0 {name=l67 sig_type=std_logic lab=KN}
C {lab_pin.sym} 540 2640 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2640 0 0 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2610 2 0 {name=l69 sig_type=std_logic lab=KN}
C {lab_pin.sym} 760 2640 0 0 {name=l70 sig_type=std_logic lab=XB}
C {lab_pin.sym} 800 2670 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2640 2 0 {name=l72 sig_type=std_logic lab=VSS}
