v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=RWL[5:0]}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=WWL[1:0]}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=RBL[5:0]}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=RBLB[5:0]}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=WBL[1:0]}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=WBLB[1:0]}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=ALLOC[3:0]}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=RESTORE[3:0]}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MPD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {main pull-down, flips the checkpoint on allocate} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MPD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=QB}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPU1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=VDD}
T {main pull-up, wide enough for the flipped node to rise on the drawn cell's wire, narrow enough to lose to the write pass and restore pair} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPU2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MWQ[1:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=Q}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=WWL[1:0]}
C {lab_pin.sym} 520 30 0 0 {name=l19 lab=WBL[1:0]}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=VSS}
T {write pass, keeps 0.29 V of write margin over the main pull-up at sf 1.01 V} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MWQB[1:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 480 160 0 0 {name=l22 lab=WWL[1:0]}
C {lab_pin.sym} 520 190 0 0 {name=l23 lab=WBLB[1:0]}
C {lab_pin.sym} 520 160 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=MRA[5:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l25 lab=RBL[5:0]}
C {lab_pin.sym} 480 320 0 0 {name=l26 lab=RWL[5:0]}
C {lab_pin.sym} 520 350 0 0 {name=l27 lab=RA[5:0]}
C {lab_pin.sym} 520 320 0 0 {name=l28 lab=VSS}
T {read stacks, fixed by the column timing} 560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=MRB[5:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l29 lab=RA[5:0]}
C {lab_pin.sym} 480 480 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 520 510 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 480 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MRC[5:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 lab=RBLB[5:0]}
C {lab_pin.sym} 980 0 0 0 {name=l34 lab=RWL[5:0]}
C {lab_pin.sym} 1020 30 0 0 {name=l35 lab=RC[5:0]}
C {lab_pin.sym} 1020 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=MRD[5:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l37 lab=RC[5:0]}
C {lab_pin.sym} 980 160 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 1020 190 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 160 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MCN1[3:0] l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l41 lab=CQ[3:0]}
C {lab_pin.sym} 980 320 0 0 {name=l42 lab=CQB[3:0]}
C {lab_pin.sym} 1020 350 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 320 0 0 {name=l44 lab=VSS}
T {checkpoint pull-down, long L so it loses to the main pull-up through the pass} 1060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=MCN2[3:0] l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l45 lab=CQB[3:0]}
C {lab_pin.sym} 980 480 0 0 {name=l46 lab=CQ[3:0]}
C {lab_pin.sym} 1020 510 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 480 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MCP1[3:0] l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l50 lab=CQB[3:0]}
C {lab_pin.sym} 1520 30 0 0 {name=l51 lab=CQ[3:0]}
C {lab_pin.sym} 1520 0 0 0 {name=l52 lab=VDD}
T {checkpoint pull-up, far weaker than the main pull-down through the pass} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 160 0 0 {name=MCP2[3:0] l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1480 160 0 0 {name=l54 lab=CQ[3:0]}
C {lab_pin.sym} 1520 190 0 0 {name=l55 lab=CQB[3:0]}
C {lab_pin.sym} 1520 160 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=MAQ[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l57 lab=Q}
C {lab_pin.sym} 1480 320 0 0 {name=l58 lab=ALLOC[3:0]}
C {lab_pin.sym} 1520 350 0 0 {name=l59 lab=CQ[3:0]}
C {lab_pin.sym} 1520 320 0 0 {name=l60 lab=VSS}
T {allocate pass, minimum} 1560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=MAQB[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l61 lab=QB}
C {lab_pin.sym} 1480 480 0 0 {name=l62 lab=ALLOC[3:0]}
C {lab_pin.sym} 1520 510 0 0 {name=l63 lab=CQB[3:0]}
C {lab_pin.sym} 1520 480 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MSQ[3:0] l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l65 lab=Q}
C {lab_pin.sym} 1980 0 0 0 {name=l66 lab=CQB[3:0]}
C {lab_pin.sym} 2020 30 0 0 {name=l67 lab=SQ[3:0]}
C {lab_pin.sym} 2020 0 0 0 {name=l68 lab=VSS}
T {restore data device, gate-isolated, its gate loads the checkpoint node and its drain Q, so it stays narrower than the restore device} 2060 -20 0 0 0.2 0.2 {}
T {restore device, its gate loads only RESTORE, and the pair keeps 0.34 V of restore margin at sf and fs 1.01 V} 2060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=MSQR[3:0] l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=l69 lab=SQ[3:0]}
C {lab_pin.sym} 1980 160 0 0 {name=l70 lab=RESTORE[3:0]}
C {lab_pin.sym} 2020 190 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 160 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=MSQB[3:0] l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 1980 320 0 0 {name=l74 lab=CQ[3:0]}
C {lab_pin.sym} 2020 350 0 0 {name=l75 lab=SQB[3:0]}
C {lab_pin.sym} 2020 320 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=MSQBR[3:0] l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l77 lab=SQB[3:0]}
C {lab_pin.sym} 1980 480 0 0 {name=l78 lab=RESTORE[3:0]}
C {lab_pin.sym} 2020 510 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2020 480 0 0 {name=l80 lab=VSS}
