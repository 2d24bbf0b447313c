v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm latch, reset high while sae is low} -440 -200 0 0 0.3 0.3 {}
T {sr output latch and dout buffer} 760 -200 0 0 0.3 0.3 {}
T {1.5u/0.25u: offset, input gates sit on the bit lines} -180 240 0 0 0.15 0.15 {}
T {1u: tail, resolves in 0.3 ns at ss_cold} 40 340 0 0 0.15 0.15 {}
T {0.4u: resets the four inner nodes in 1 ns} -560 -60 0 0 0.15 0.15 {}
T {0.8u n, 0.3u p on outa and outb alike: equal load,} 760 -160 0 0 0.15 0.15 {}
T {low threshold so the common dip of outa and outb never sets the latch} 760 -140 0 0 0.15 0.15 {}
T {rst_n clears dout while sae is low} 1220 380 0 0 0.15 0.15 {}
T {1.2u/0.6u: drives a logic input and 20 fF of wire} 1860 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M2 l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M3 l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=sae}
C {lab_pin.sym} 20 270 0 0 {name=l2 lab=tail}
C {lab_pin.sym} 20 300 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 330 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -220 200 0 0 {name=l5 lab=bl}
C {lab_pin.sym} -180 170 0 0 {name=l6 lab=da}
C {lab_pin.sym} -180 200 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 230 0 0 {name=l8 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l9 lab=blb}
C {lab_pin.sym} 220 170 0 0 {name=l10 lab=db}
C {lab_pin.sym} 220 200 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 230 0 0 {name=l12 lab=tail}
C {lab_pin.sym} -220 100 0 0 {name=l13 lab=outb}
C {lab_pin.sym} -180 70 0 0 {name=l14 lab=outa}
C {lab_pin.sym} -180 100 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -180 130 0 0 {name=l16 lab=da}
C {lab_pin.sym} 180 100 0 0 {name=l17 lab=outa}
C {lab_pin.sym} 220 70 0 0 {name=l18 lab=outb}
C {lab_pin.sym} 220 100 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 130 0 0 {name=l20 lab=db}
C {lab_pin.sym} -220 0 0 0 {name=l21 lab=outb}
C {lab_pin.sym} -180 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -180 0 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -180 30 0 0 {name=l24 lab=outa}
C {lab_pin.sym} 180 0 0 0 {name=l25 lab=outa}
C {lab_pin.sym} 220 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l28 lab=outb}
C {lab_pin.sym} -420 0 0 0 {name=l29 lab=sae}
C {lab_pin.sym} -380 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -380 0 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -380 30 0 0 {name=l32 lab=outa}
C {lab_pin.sym} 380 0 0 0 {name=l33 lab=sae}
C {lab_pin.sym} 420 -30 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l36 lab=outb}
C {lab_pin.sym} -420 200 0 0 {name=l37 lab=sae}
C {lab_pin.sym} -380 170 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -380 200 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -380 230 0 0 {name=l40 lab=da}
C {lab_pin.sym} 380 200 0 0 {name=l41 lab=sae}
C {lab_pin.sym} 420 170 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l44 lab=db}
C {lab_pin.sym} 780 -100 0 0 {name=l45 lab=outa}
C {lab_pin.sym} 820 -130 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 -70 0 0 {name=l48 lab=y}
C {lab_pin.sym} 980 -100 0 0 {name=l49 lab=yb}
C {lab_pin.sym} 1020 -130 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1020 -100 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 -70 0 0 {name=l52 lab=y}
C {lab_pin.sym} 780 100 0 0 {name=l53 lab=outa}
C {lab_pin.sym} 820 70 0 0 {name=l54 lab=y}
C {lab_pin.sym} 820 100 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 820 130 0 0 {name=l56 lab=n3}
C {lab_pin.sym} 780 200 0 0 {name=l57 lab=yb}
C {lab_pin.sym} 820 170 0 0 {name=l58 lab=n3}
C {lab_pin.sym} 820 200 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 230 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1180 -100 0 0 {name=l61 lab=outb}
C {lab_pin.sym} 1220 -130 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 -70 0 0 {name=l64 lab=yb}
C {lab_pin.sym} 1380 -100 0 0 {name=l65 lab=y}
C {lab_pin.sym} 1420 -130 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1420 -100 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1420 -70 0 0 {name=l68 lab=yb}
C {lab_pin.sym} 1580 -100 0 0 {name=l69 lab=rst_n}
C {lab_pin.sym} 1620 -130 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1620 -100 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1620 -70 0 0 {name=l72 lab=yb}
C {lab_pin.sym} 1180 100 0 0 {name=l73 lab=outb}
C {lab_pin.sym} 1220 70 0 0 {name=l74 lab=yb}
C {lab_pin.sym} 1220 100 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 130 0 0 {name=l76 lab=n4}
C {lab_pin.sym} 1180 200 0 0 {name=l77 lab=y}
C {lab_pin.sym} 1220 170 0 0 {name=l78 lab=n4}
C {lab_pin.sym} 1220 200 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 230 0 0 {name=l80 lab=n5}
C {lab_pin.sym} 1180 300 0 0 {name=l81 lab=rst_n}
C {lab_pin.sym} 1220 270 0 0 {name=l82 lab=n5}
C {lab_pin.sym} 1220 300 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 330 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1780 -100 0 0 {name=l85 lab=yb}
C {lab_pin.sym} 1820 -130 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1820 -100 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1820 -70 0 0 {name=l88 lab=dout}
C {lab_pin.sym} 1780 100 0 0 {name=l89 lab=yb}
C {lab_pin.sym} 1820 70 0 0 {name=l90 lab=dout}
C {lab_pin.sym} 1820 100 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1820 130 0 0 {name=l92 lab=vss}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=sae}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=bl}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=blb}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=rst_n}
C {opin.sym} -500 -400 0 0 {name=p5 lab=dout}
C {iopin.sym} -500 -380 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 -360 0 0 {name=p7 lab=vss}
