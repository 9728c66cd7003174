v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=PCHB}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPBL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PCHB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {restores 45 fF from 0 V to 90% in 0.3 ns at ss} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPBLB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=PCHB}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=BLB}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPEQ l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=BLB}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=PCHB}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=BL}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=VDD}
T {equaliser, half a pull-up} 60 300 0 0 0.2 0.2 {}
