v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverters} -40 -300 0 0 0.3 0.3 {}
T {2-to-4 decode, nand2 and inverter, active high} 360 -300 0 0 0.3 0.3 {}
T {small: each drives four nand2 inputs} 60 -240 0 0 0.15 0.15 {}
T {0.6u nmos in series, 0.4u pmos in parallel} 460 -240 0 0 0.15 0.15 {}
T {each line drives four row gates and 30 um of wire} 1260 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=a0}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=a0b}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=a0}
C {lab_pin.sym} 20 -130 0 0 {name=l6 lab=a0b}
C {lab_pin.sym} 20 -100 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -70 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 220 -230 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=l12 lab=a1b}
C {lab_pin.sym} 180 -100 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 220 -130 0 0 {name=l14 lab=a1b}
C {lab_pin.sym} 220 -100 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 -70 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l17 lab=a0b}
C {lab_pin.sym} 420 -230 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l20 lab=n0b}
C {lab_pin.sym} 500 -200 0 0 {name=l21 lab=a1b}
C {lab_pin.sym} 540 -230 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 540 -200 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 540 -170 0 0 {name=l24 lab=n0b}
C {lab_pin.sym} 380 -100 0 0 {name=l25 lab=a0b}
C {lab_pin.sym} 420 -130 0 0 {name=l26 lab=n0b}
C {lab_pin.sym} 420 -100 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 -70 0 0 {name=l28 lab=s0}
C {lab_pin.sym} 380 0 0 0 {name=l29 lab=a1b}
C {lab_pin.sym} 420 -30 0 0 {name=l30 lab=s0}
C {lab_pin.sym} 420 0 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 30 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1180 -200 0 0 {name=l33 lab=n0b}
C {lab_pin.sym} 1220 -230 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 -170 0 0 {name=l36 lab=p0}
C {lab_pin.sym} 1180 -100 0 0 {name=l37 lab=n0b}
C {lab_pin.sym} 1220 -130 0 0 {name=l38 lab=p0}
C {lab_pin.sym} 1220 -100 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 -70 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l41 lab=a0}
C {lab_pin.sym} 420 170 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l44 lab=n1b}
C {lab_pin.sym} 500 200 0 0 {name=l45 lab=a1b}
C {lab_pin.sym} 540 170 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 540 230 0 0 {name=l48 lab=n1b}
C {lab_pin.sym} 380 300 0 0 {name=l49 lab=a0}
C {lab_pin.sym} 420 270 0 0 {name=l50 lab=n1b}
C {lab_pin.sym} 420 300 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 420 330 0 0 {name=l52 lab=s1}
C {lab_pin.sym} 380 400 0 0 {name=l53 lab=a1b}
C {lab_pin.sym} 420 370 0 0 {name=l54 lab=s1}
C {lab_pin.sym} 420 400 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 430 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l57 lab=n1b}
C {lab_pin.sym} 1220 170 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l60 lab=p1}
C {lab_pin.sym} 1180 300 0 0 {name=l61 lab=n1b}
C {lab_pin.sym} 1220 270 0 0 {name=l62 lab=p1}
C {lab_pin.sym} 1220 300 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 330 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M17 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l65 lab=a0b}
C {lab_pin.sym} 420 570 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 420 630 0 0 {name=l68 lab=n2b}
C {lab_pin.sym} 500 600 0 0 {name=l69 lab=a1}
C {lab_pin.sym} 540 570 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 540 630 0 0 {name=l72 lab=n2b}
C {lab_pin.sym} 380 700 0 0 {name=l73 lab=a0b}
C {lab_pin.sym} 420 670 0 0 {name=l74 lab=n2b}
C {lab_pin.sym} 420 700 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 420 730 0 0 {name=l76 lab=s2}
C {lab_pin.sym} 380 800 0 0 {name=l77 lab=a1}
C {lab_pin.sym} 420 770 0 0 {name=l78 lab=s2}
C {lab_pin.sym} 420 800 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 830 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l81 lab=n2b}
C {lab_pin.sym} 1220 570 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 630 0 0 {name=l84 lab=p2}
C {lab_pin.sym} 1180 700 0 0 {name=l85 lab=n2b}
C {lab_pin.sym} 1220 670 0 0 {name=l86 lab=p2}
C {lab_pin.sym} 1220 700 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 730 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=M24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l89 lab=a0}
C {lab_pin.sym} 420 970 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 420 1030 0 0 {name=l92 lab=n3b}
C {lab_pin.sym} 500 1000 0 0 {name=l93 lab=a1}
C {lab_pin.sym} 540 970 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 540 1000 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 540 1030 0 0 {name=l96 lab=n3b}
C {lab_pin.sym} 380 1100 0 0 {name=l97 lab=a0}
C {lab_pin.sym} 420 1070 0 0 {name=l98 lab=n3b}
C {lab_pin.sym} 420 1100 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 420 1130 0 0 {name=l100 lab=s3}
C {lab_pin.sym} 380 1200 0 0 {name=l101 lab=a1}
C {lab_pin.sym} 420 1170 0 0 {name=l102 lab=s3}
C {lab_pin.sym} 420 1200 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 1230 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l105 lab=n3b}
C {lab_pin.sym} 1220 970 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l108 lab=p3}
C {lab_pin.sym} 1180 1100 0 0 {name=l109 lab=n3b}
C {lab_pin.sym} 1220 1070 0 0 {name=l110 lab=p3}
C {lab_pin.sym} 1220 1100 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1130 0 0 {name=l112 lab=vss}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=a0}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=a1}
C {opin.sym} -100 -400 0 0 {name=p3 lab=p0}
C {opin.sym} -100 -380 0 0 {name=p4 lab=p1}
C {opin.sym} -100 -360 0 0 {name=p5 lab=p2}
C {opin.sym} -100 -340 0 0 {name=p6 lab=p3}
C {iopin.sym} -100 -320 0 0 {name=p7 lab=vdd}
C {iopin.sym} -100 -300 0 0 {name=p8 lab=vss}
