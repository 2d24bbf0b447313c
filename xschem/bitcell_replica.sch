v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {access} -380 -300 0 0 0.3 0.3 {}
T {bit cell with q tied to vss, so it always reads 0 and pulls bl down} -40 -300 0 0 0.3 0.3 {}
T {sizes as the bit cell, so the replica current tracks a read} -380 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M3 l=3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=M5 l=0.18u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M6 l=0.18u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=qb}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=qb}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 280 -200 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 320 -230 0 0 {name=l10 lab=vdda}
C {lab_pin.sym} 320 -200 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 320 -170 0 0 {name=l12 lab=qb}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=qb}
C {lab_pin.sym} 320 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=vss}
C {lab_pin.sym} -320 -100 0 0 {name=l17 lab=wl}
C {lab_pin.sym} -280 -130 0 0 {name=l18 lab=bl}
C {lab_pin.sym} -280 -100 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -280 -70 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 580 -100 0 0 {name=l21 lab=wl}
C {lab_pin.sym} 620 -130 0 0 {name=l22 lab=blb}
C {lab_pin.sym} 620 -100 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -70 0 0 {name=l24 lab=qb}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=bl}
C {iopin.sym} -500 -380 0 0 {name=p2 lab=blb}
C {ipin.sym} -500 -360 0 0 {name=p3 lab=wl}
C {iopin.sym} -500 -340 0 0 {name=p4 lab=vdda}
C {iopin.sym} -500 -320 0 0 {name=p5 lab=vss}
