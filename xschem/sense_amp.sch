v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=SAE}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=RD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MGP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=GP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=FIREB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MGP3 makes this pull-up weak, so FIRE stays on about 0.7 ns after SAE falls at ss and a split near the offset still resolves. SAE sees a small gate.} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MGP3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=GP}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MGP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=FIREB}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MGN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=FIREB}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=SAE}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=GX}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=VSS}
T {SAE on the top device and a strong EN device, for SAE to FIRE in about 0.1 ns at ss} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MGN2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l17 lab=GX}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 20 670 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 640 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MFP l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=FIREB}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=FIRE}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=VDD}
T {drives the tail and the isolation gates} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MFN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=FIRE}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=FIREB}
C {lab_pin.sym} 520 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 160 0 0 {name=MISO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l29 lab=BL}
C {lab_pin.sym} 480 160 0 0 {name=l30 lab=FIRE}
C {lab_pin.sym} 520 190 0 0 {name=l31 lab=SA}
C {lab_pin.sym} 520 160 0 0 {name=l32 lab=VDD}
T {input isolation, on until the latch fires, and while the port idles the latch nodes follow the precharged bitlines through it} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 320 0 0 {name=MISO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l33 lab=BLB}
C {lab_pin.sym} 480 320 0 0 {name=l34 lab=FIRE}
C {lab_pin.sym} 520 350 0 0 {name=l35 lab=SAB}
C {lab_pin.sym} 520 320 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=MLN1 l=0.2u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l37 lab=SA}
C {lab_pin.sym} 480 480 0 0 {name=l38 lab=SAB}
C {lab_pin.sym} 520 510 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 520 480 0 0 {name=l40 lab=VSS}
T {latch NMOS, 0.48 um2 each for an offset sigma of 7 to 8 mV} 560 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=MLN2 l=0.2u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 0 {name=l41 lab=SAB}
C {lab_pin.sym} 480 640 0 0 {name=l42 lab=SA}
C {lab_pin.sym} 520 670 0 0 {name=l43 lab=TAIL}
C {lab_pin.sym} 520 640 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MLP1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 480 800 0 0 {name=l46 lab=SAB}
C {lab_pin.sym} 520 830 0 0 {name=l47 lab=SA}
C {lab_pin.sym} 520 800 0 0 {name=l48 lab=VDD}
T {latch PMOS at minimum length, which regenerates fastest at ss} 560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MLP2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=SA}
C {lab_pin.sym} 1020 30 0 0 {name=l51 lab=SAB}
C {lab_pin.sym} 1020 0 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MTAIL l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l53 lab=TAIL}
C {lab_pin.sym} 980 160 0 0 {name=l54 lab=FIRE}
C {lab_pin.sym} 1020 190 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 160 0 0 {name=l56 lab=VSS}
T {tail} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=MIP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 980 320 0 0 {name=l58 lab=SA}
C {lab_pin.sym} 1020 350 0 0 {name=l59 lab=ZERO}
C {lab_pin.sym} 1020 320 0 0 {name=l60 lab=VDD}
T {ZERO rises when SA falls (a 0 is read) and ONE when SAB falls. The latch nodes drive only these gates, so their load does not depend on RD.} 1060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MIN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l61 lab=ZERO}
C {lab_pin.sym} 980 480 0 0 {name=l62 lab=SA}
C {lab_pin.sym} 1020 510 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 480 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=MIP2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 610 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 980 640 0 0 {name=l66 lab=SAB}
C {lab_pin.sym} 1020 670 0 0 {name=l67 lab=ONE}
C {lab_pin.sym} 1020 640 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MIN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l69 lab=ONE}
C {lab_pin.sym} 980 800 0 0 {name=l70 lab=SAB}
C {lab_pin.sym} 1020 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MHN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l73 lab=HOLD}
C {lab_pin.sym} 1480 0 0 0 {name=l74 lab=ZERO}
C {lab_pin.sym} 1520 30 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l76 lab=VSS}
T {NOR latch, HOLD = NOR(ZERO, HOLDB) and HOLDB = NOR(ONE, HOLD)} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=MHN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l77 lab=HOLD}
C {lab_pin.sym} 1480 160 0 0 {name=l78 lab=HOLDB}
C {lab_pin.sym} 1520 190 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 160 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=MHP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1480 320 0 0 {name=l82 lab=ZERO}
C {lab_pin.sym} 1520 350 0 0 {name=l83 lab=HX1}
C {lab_pin.sym} 1520 320 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 480 0 0 {name=MHP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l85 lab=HX1}
C {lab_pin.sym} 1480 480 0 0 {name=l86 lab=HOLDB}
C {lab_pin.sym} 1520 510 0 0 {name=l87 lab=HOLD}
C {lab_pin.sym} 1520 480 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=MHN3 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 610 0 0 {name=l89 lab=HOLDB}
C {lab_pin.sym} 1480 640 0 0 {name=l90 lab=ONE}
C {lab_pin.sym} 1520 670 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1520 640 0 0 {name=l92 lab=VSS}
T {3.6 um matches the NMOS load on ZERO (MHN1 and MONZ), so both latch nodes see equal loads} 1560 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MHN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l93 lab=HOLDB}
C {lab_pin.sym} 1480 800 0 0 {name=l94 lab=HOLD}
C {lab_pin.sym} 1520 830 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 800 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MHP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l98 lab=ONE}
C {lab_pin.sym} 2020 30 0 0 {name=l99 lab=HX2}
C {lab_pin.sym} 2020 0 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 160 0 0 {name=MHP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=l101 lab=HX2}
C {lab_pin.sym} 1980 160 0 0 {name=l102 lab=HOLD}
C {lab_pin.sym} 2020 190 0 0 {name=l103 lab=HOLDB}
C {lab_pin.sym} 2020 160 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 320 0 0 {name=MOP l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l105 lab=OPX}
C {lab_pin.sym} 1980 320 0 0 {name=l106 lab=HOLDB}
C {lab_pin.sym} 2020 350 0 0 {name=l107 lab=RD}
C {lab_pin.sym} 2020 320 0 0 {name=l108 lab=VDD}
T {RD pull-up for a flip-flop D pin and 10 fF, in series with MOPZ} 2060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=MON l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l109 lab=RD}
C {lab_pin.sym} 1980 480 0 0 {name=l110 lab=HOLDB}
C {lab_pin.sym} 2020 510 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2020 480 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=MONZ l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 0 {name=l113 lab=RD}
C {lab_pin.sym} 1980 640 0 0 {name=l114 lab=ZERO}
C {lab_pin.sym} 2020 670 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2020 640 0 0 {name=l116 lab=VSS}
T {pulls RD low straight from ZERO, a stage ahead of HOLDB, while MOPZ cuts the pull-up} 2060 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 320 0 0 {name=MOPZ l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 290 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 2480 320 0 0 {name=l118 lab=ZERO}
C {lab_pin.sym} 2520 350 0 0 {name=l119 lab=OPX}
C {lab_pin.sym} 2520 320 0 0 {name=l120 lab=VDD}
T {ZERO opens the pull-up before MONZ pulls RD down, so RD falls without a fight} 2560 300 0 0 0.2 0.2 {}
