v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=PCHB}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=VDD}
T {pull-ups: the fast-mode swing is under 0.5 V and the precharge has most of the cycle, so 0.8u restores it at ss and keeps PCHB light} -40 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPBL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l2 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 20 150 2 0 {name=l3 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 120 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=MPBLB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 90 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 120 0 0 {name=l6 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 280 150 2 0 {name=l7 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 280 120 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {equaliser, half a pull-up} -40 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MPEQ l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 2 0 {name=l9 sig_type=std_logic lab=BLB}
C {lab_pin.sym} -20 540 0 0 {name=l10 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 20 570 2 0 {name=l11 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 540 2 0 {name=l12 sig_type=std_logic lab=VDD}
