v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=WEN}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=WBL}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WEN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=WENB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {input inverters} 60 -20 0 0 0.2 0.2 {}
T {WENB rising only ends the write} 60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MIN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=WENB}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=WEN}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=VSS}
T {WENB falling starts the write by opening both NOR stacks, 4 um of PMOS gate} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=D}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=DB}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=VDD}
T {D settles long before WEN, so DB is not timed} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=DB}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=D}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MAP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=WENB}
C {lab_pin.sym} 20 670 0 0 {name=l19 lab=AX1}
C {lab_pin.sym} 20 640 0 0 {name=l20 lab=VDD}
T {ONE = WEN and D, series PMOS 2x} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MAP2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=AX1}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=DB}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=ONE}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MAN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=ONE}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=WENB}
C {lab_pin.sym} 520 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MAN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l29 lab=ONE}
C {lab_pin.sym} 480 160 0 0 {name=l30 lab=DB}
C {lab_pin.sym} 520 190 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 160 0 0 {name=l32 lab=VSS}
T {pull ONE low at the end of the write, not timed} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=MBP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 480 320 0 0 {name=l34 lab=WENB}
C {lab_pin.sym} 520 350 0 0 {name=l35 lab=AX2}
C {lab_pin.sym} 520 320 0 0 {name=l36 lab=VDD}
T {ZERO = WEN and not D} 560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 480 0 0 {name=MBP2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l37 lab=AX2}
C {lab_pin.sym} 480 480 0 0 {name=l38 lab=D}
C {lab_pin.sym} 520 510 0 0 {name=l39 lab=ZERO}
C {lab_pin.sym} 520 480 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=MBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 0 {name=l41 lab=ZERO}
C {lab_pin.sym} 480 640 0 0 {name=l42 lab=WENB}
C {lab_pin.sym} 520 670 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 520 640 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l45 lab=ZERO}
C {lab_pin.sym} 480 800 0 0 {name=l46 lab=D}
C {lab_pin.sym} 520 830 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 520 800 0 0 {name=l48 lab=VSS}
T {pull ZERO low at the end of the write, not timed} 560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MDN1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l49 lab=WBLB}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=ONE}
C {lab_pin.sym} 1020 30 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l52 lab=VSS}
T {pulls the far cell through 160 um within 0.8 ns at ss} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=MDP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 980 160 0 0 {name=l54 lab=ONE}
C {lab_pin.sym} 1020 190 0 0 {name=l55 lab=WBLB}
C {lab_pin.sym} 1020 160 0 0 {name=l56 lab=VDD}
T {holds the line high and recharges it after a write} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MDN2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l57 lab=WBL}
C {lab_pin.sym} 980 320 0 0 {name=l58 lab=ZERO}
C {lab_pin.sym} 1020 350 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 320 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=MDP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 980 480 0 0 {name=l62 lab=ZERO}
C {lab_pin.sym} 1020 510 0 0 {name=l63 lab=WBL}
C {lab_pin.sym} 1020 480 0 0 {name=l64 lab=VDD}
