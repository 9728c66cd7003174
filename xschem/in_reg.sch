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
T {hold delay on D: four inverters, three at L=0.27u for the delay and a strong last one for sharp edges into the master; PMOS sizes balance rising and falling D} -40 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MPD1 l=0.27u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 2 0 {name=ld1 sig_type=std_logic lab=DX}
C {lab_pin.sym} -20 180 0 0 {name=ld2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 150 2 0 {name=ld3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 180 2 0 {name=ld4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 180 0 0 {name=MND1 l=0.27u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 150 2 0 {name=ld5 sig_type=std_logic lab=DX}
C {lab_pin.sym} 240 180 0 0 {name=ld6 sig_type=std_logic lab=D}
C {lab_pin.sym} 280 210 2 0 {name=ld7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 180 2 0 {name=ld8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 180 0 0 {name=MPD2 l=0.27u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 210 2 0 {name=ld9 sig_type=std_logic lab=DY}
C {lab_pin.sym} 1020 180 0 0 {name=ld10 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1060 150 2 0 {name=ld11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 180 2 0 {name=ld12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 180 0 0 {name=MND2 l=0.27u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 150 2 0 {name=ld13 sig_type=std_logic lab=DY}
C {lab_pin.sym} 1280 180 0 0 {name=ld14 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1320 210 2 0 {name=ld15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 180 2 0 {name=ld16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPD3 l=0.27u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 2 0 {name=ld17 sig_type=std_logic lab=DZ}
C {lab_pin.sym} -20 360 0 0 {name=ld18 sig_type=std_logic lab=DY}
C {lab_pin.sym} 20 330 2 0 {name=ld19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 360 2 0 {name=ld20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 360 0 0 {name=MND3 l=0.27u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 330 2 0 {name=ld21 sig_type=std_logic lab=DZ}
C {lab_pin.sym} 240 360 0 0 {name=ld22 sig_type=std_logic lab=DY}
C {lab_pin.sym} 280 390 2 0 {name=ld23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 360 2 0 {name=ld24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 360 0 0 {name=MPD4 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 390 2 0 {name=ld25 sig_type=std_logic lab=DD}
C {lab_pin.sym} 1020 360 0 0 {name=ld26 sig_type=std_logic lab=DZ}
C {lab_pin.sym} 1060 330 2 0 {name=ld27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 360 2 0 {name=ld28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MND4 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 2 0 {name=ld29 sig_type=std_logic lab=DD}
C {lab_pin.sym} 1280 360 0 0 {name=ld30 sig_type=std_logic lab=DZ}
C {lab_pin.sym} 1320 390 2 0 {name=ld31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 360 2 0 {name=ld32 sig_type=std_logic lab=VSS}
T {local clocks} -40 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MPC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l17 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -20 540 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 510 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 540 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 540 0 0 {name=MNC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 510 2 0 {name=l21 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 240 540 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 570 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 540 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 540 0 0 {name=MPC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 2 0 {name=l25 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 500 540 0 0 {name=l26 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 540 510 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 540 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 540 0 0 {name=MNC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 510 2 0 {name=l29 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 760 540 0 0 {name=l30 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 800 570 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 540 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {master, open while CLK low; wide gate and a light inverter so M1 settles inside a 0.3 ns window} -40 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 2 0 {name=l33 sig_type=std_logic lab=M1}
C {lab_pin.sym} -20 900 0 0 {name=l34 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 930 2 0 {name=l35 sig_type=std_logic lab=DD}
C {lab_pin.sym} 20 900 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 900 0 0 {name=MPT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 930 2 0 {name=l37 sig_type=std_logic lab=M1}
C {lab_pin.sym} 240 900 0 0 {name=l38 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 280 870 2 0 {name=l39 sig_type=std_logic lab=DD}
C {lab_pin.sym} 280 900 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=MPM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 2 0 {name=l41 sig_type=std_logic lab=MB}
C {lab_pin.sym} 500 900 0 0 {name=l42 sig_type=std_logic lab=M1}
C {lab_pin.sym} 540 870 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 900 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 900 0 0 {name=MNM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 870 2 0 {name=l45 sig_type=std_logic lab=MB}
C {lab_pin.sym} 760 900 0 0 {name=l46 sig_type=std_logic lab=M1}
C {lab_pin.sym} 800 930 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 900 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {clocked keepers, off while the TG drives} -40 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1260 0 0 {name=MPK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 2 0 {name=l49 sig_type=std_logic lab=mk_p}
C {lab_pin.sym} -20 1260 0 0 {name=l50 sig_type=std_logic lab=MB}
C {lab_pin.sym} 20 1230 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1260 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1260 0 0 {name=MPK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1290 2 0 {name=l53 sig_type=std_logic lab=M1}
C {lab_pin.sym} 240 1260 0 0 {name=l54 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 280 1230 2 0 {name=l55 sig_type=std_logic lab=mk_p}
C {lab_pin.sym} 280 1260 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1260 0 0 {name=MNK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1230 2 0 {name=l57 sig_type=std_logic lab=M1}
C {lab_pin.sym} 500 1260 0 0 {name=l58 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 540 1290 2 0 {name=l59 sig_type=std_logic lab=mk_n}
C {lab_pin.sym} 540 1260 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1260 0 0 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1230 2 0 {name=l61 sig_type=std_logic lab=mk_n}
C {lab_pin.sym} 760 1260 0 0 {name=l62 sig_type=std_logic lab=MB}
C {lab_pin.sym} 800 1290 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1260 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {slave, open while CLK high} -40 1420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MNT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 2 0 {name=l65 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 1620 0 0 {name=l66 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 20 1650 2 0 {name=l67 sig_type=std_logic lab=MB}
C {lab_pin.sym} 20 1620 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1620 0 0 {name=MPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1650 2 0 {name=l69 sig_type=std_logic lab=S1}
C {lab_pin.sym} 240 1620 0 0 {name=l70 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 280 1590 2 0 {name=l71 sig_type=std_logic lab=MB}
C {lab_pin.sym} 280 1620 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1620 0 0 {name=MPS l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1650 2 0 {name=l73 sig_type=std_logic lab=SB}
C {lab_pin.sym} 500 1620 0 0 {name=l74 sig_type=std_logic lab=S1}
C {lab_pin.sym} 540 1590 2 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 1620 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1620 0 0 {name=MNS l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1590 2 0 {name=l77 sig_type=std_logic lab=SB}
C {lab_pin.sym} 760 1620 0 0 {name=l78 sig_type=std_logic lab=S1}
C {lab_pin.sym} 800 1650 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1620 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1620 0 0 {name=MPK3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1650 2 0 {name=l81 sig_type=std_logic lab=sk_p}
C {lab_pin.sym} 1020 1620 0 0 {name=l82 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1060 1590 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1620 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1620 0 0 {name=MPK4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1650 2 0 {name=l85 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1280 1620 0 0 {name=l86 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1320 1590 2 0 {name=l87 sig_type=std_logic lab=sk_p}
C {lab_pin.sym} 1320 1620 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNK4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 2 0 {name=l89 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 1800 0 0 {name=l90 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 20 1830 2 0 {name=l91 sig_type=std_logic lab=sk_n}
C {lab_pin.sym} 20 1800 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MNK3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 2 0 {name=l93 sig_type=std_logic lab=sk_n}
C {lab_pin.sym} 240 1800 0 0 {name=l94 sig_type=std_logic lab=SB}
C {lab_pin.sym} 280 1830 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1800 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {output buffers for 20 fF each} -40 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MPQ l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2190 2 0 {name=l97 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 2160 0 0 {name=l98 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 2130 2 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2160 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2160 0 0 {name=MNQ l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2130 2 0 {name=l101 sig_type=std_logic lab=Q}
C {lab_pin.sym} 240 2160 0 0 {name=l102 sig_type=std_logic lab=S1}
C {lab_pin.sym} 280 2190 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2160 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2160 0 0 {name=MPQB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2190 2 0 {name=l105 sig_type=std_logic lab=QB}
C {lab_pin.sym} 500 2160 0 0 {name=l106 sig_type=std_logic lab=SB}
C {lab_pin.sym} 540 2130 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 2160 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2160 0 0 {name=MNQB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2130 2 0 {name=l109 sig_type=std_logic lab=QB}
C {lab_pin.sym} 760 2160 0 0 {name=l110 sig_type=std_logic lab=SB}
C {lab_pin.sym} 800 2190 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 2160 2 0 {name=l112 sig_type=std_logic lab=VSS}
