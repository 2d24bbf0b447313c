v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data inverter} -40 -300 0 0 0.3 0.3 {}
T {bit-line pull-downs, wen next to the bit line} 260 -300 0 0 0.3 0.3 {}
T {0.5u/1u: drives two 1u gates} 60 -260 0 0 0.15 0.15 {}
T {1u: two in series hold the bit line under 30 mV} 360 -260 0 0 0.15 0.15 {}
T {against the cell, so w is set by the cell alone} 360 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=din}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=din_b}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=din}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=din_b}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=wen}
C {lab_pin.sym} 320 -130 0 0 {name=l10 lab=bl}
C {lab_pin.sym} 320 -100 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 -70 0 0 {name=l12 lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=din_b}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 320 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 580 -100 0 0 {name=l17 lab=wen}
C {lab_pin.sym} 620 -130 0 0 {name=l18 lab=blb}
C {lab_pin.sym} 620 -100 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 -70 0 0 {name=l20 lab=n2}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=din}
C {lab_pin.sym} 620 -30 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 620 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 30 0 0 {name=l24 lab=vss}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=wen}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=din}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=bl}
C {iopin.sym} -200 -340 0 0 {name=p4 lab=blb}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=vss}
