v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row gate} -40 -300 0 0 0.3 0.3 {}
T {word-line driver on vwl} 560 -300 0 0 0.3 0.3 {}
T {0.6u: three in parallel pull wlb up fast enough} 60 -260 0 0 0.15 0.15 {}
T {wl_en last, nearest wlb} 60 -20 0 0 0.15 0.15 {}
T {1.8u: three in series pull wlb low before the driver pmos conducts} 60 110 0 0 0.15 0.15 {}
T {6u: Vgs is only vwl, 32 access gates and 92 um of wire, 0.4 ns at ss_cold and code 7} 660 -240 0 0 0.15 0.15 {}
T {well on vwl, so no body effect} 660 -220 0 0 0.15 0.15 {}
T {1u: holds wl low against bit-line coupling} 660 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M4 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M5 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M6 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M7 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=pa}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=wlb}
C {lab_pin.sym} 180 -200 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 220 -230 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=l8 lab=wlb}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=wl_en}
C {lab_pin.sym} 420 -230 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l12 lab=wlb}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=wl_en}
C {lab_pin.sym} 20 -30 0 0 {name=l14 lab=wlb}
C {lab_pin.sym} 20 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=n1}
C {lab_pin.sym} -20 100 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 20 70 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 20 100 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l20 lab=n2}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=pa}
C {lab_pin.sym} 20 170 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 20 200 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 580 -200 0 0 {name=l25 lab=wlb}
C {lab_pin.sym} 620 -230 0 0 {name=l26 lab=vwl}
C {lab_pin.sym} 620 -200 0 0 {name=l27 lab=vwl}
C {lab_pin.sym} 620 -170 0 0 {name=l28 lab=wl}
C {lab_pin.sym} 580 0 0 0 {name=l29 lab=wlb}
C {lab_pin.sym} 620 -30 0 0 {name=l30 lab=wl}
C {lab_pin.sym} 620 0 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 30 0 0 {name=l32 lab=vss}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=pa}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=pb}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=wl_en}
C {opin.sym} -100 -400 0 0 {name=p4 lab=wl}
C {iopin.sym} -100 -380 0 0 {name=p5 lab=vwl}
C {iopin.sym} -100 -360 0 0 {name=p6 lab=vdd}
C {iopin.sym} -100 -340 0 0 {name=p7 lab=vss}
