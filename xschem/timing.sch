v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer} -40 -300 0 0 0.3 0.3 {}
T {rising-edge delay, four slow inverters} 360 -300 0 0 0.3 0.3 {}
T {l=0.3u: about 60 ps a stage, covers precharge release} 360 -270 0 0 0.15 0.15 {}
T {wl_en = ck and ckd and en_l, falls at once with ck} 1160 -300 0 0 0.3 0.3 {}
T {2u/1u: 16 row gates, replica driver, 60 um of wire} 1560 -270 0 0 0.15 0.15 {}
T {latch gate and precharge = ck or wl_en} -40 300 0 0 0.3 0.3 {}
T {pch_b three stages after the nor, so precharge starts after the word line falls} -40 330 0 0 0.15 0.15 {}
T {3u/1.5u: 17 precharge cells} 760 330 0 0 0.15 0.15 {}
T {2u/1u: 22 input latch gates} 1160 330 0 0 0.15 0.15 {}
T {sense enable on the replica bit line, reads only} -40 900 0 0 0.3 0.3 {}
T {strong pmos lifts the trip point, so sae fires early in the fall of rbl} -40 930 0 0 0.15 0.15 {}
T {4u/2u: 16 sense amplifier tails and 60 um of wire} 1160 930 0 0 0.15 0.15 {}
T {write enable = wl_en and we_l} -40 1500 0 0 0.3 0.3 {}
T {3u/1.5u: 16 write drivers} 760 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 20 -130 0 0 {name=l6 lab=ckb}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 220 -170 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 220 -230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 220 -130 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 220 -70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M5 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 420 -170 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 420 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M6 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 420 -130 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 420 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M7 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 620 -170 0 0 {name=l26 lab=d2}
C {lab_pin.sym} 620 -230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M8 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 620 -130 0 0 {name=l30 lab=d2}
C {lab_pin.sym} 620 -70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M9 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 820 -170 0 0 {name=l34 lab=d3}
C {lab_pin.sym} 820 -230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M10 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l37 lab=d2}
C {lab_pin.sym} 820 -130 0 0 {name=l38 lab=d3}
C {lab_pin.sym} 820 -70 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M11 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l41 lab=d3}
C {lab_pin.sym} 1020 -170 0 0 {name=l42 lab=ckd}
C {lab_pin.sym} 1020 -230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 -200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M12 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l45 lab=d3}
C {lab_pin.sym} 1020 -130 0 0 {name=l46 lab=ckd}
C {lab_pin.sym} 1020 -70 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 1220 -170 0 0 {name=l50 lab=wlb}
C {lab_pin.sym} 1220 -230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -200 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -200 0 0 {name=l53 lab=ckd}
C {lab_pin.sym} 1340 -170 0 0 {name=l54 lab=wlb}
C {lab_pin.sym} 1340 -230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1340 -200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -200 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -200 0 0 {name=l57 lab=en_l}
C {lab_pin.sym} 1460 -170 0 0 {name=l58 lab=wlb}
C {lab_pin.sym} 1460 -230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1460 -200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M16 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l61 lab=ck}
C {lab_pin.sym} 1220 -130 0 0 {name=l62 lab=wlb}
C {lab_pin.sym} 1220 -70 0 0 {name=l63 lab=w1}
C {lab_pin.sym} 1220 -100 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M17 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l65 lab=ckd}
C {lab_pin.sym} 1220 -30 0 0 {name=l66 lab=w1}
C {lab_pin.sym} 1220 30 0 0 {name=l67 lab=w2}
C {lab_pin.sym} 1220 0 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M18 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l69 lab=en_l}
C {lab_pin.sym} 1220 70 0 0 {name=l70 lab=w2}
C {lab_pin.sym} 1220 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M19 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l73 lab=wlb}
C {lab_pin.sym} 1620 -170 0 0 {name=l74 lab=wl_en}
C {lab_pin.sym} 1620 -230 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1620 -200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l77 lab=wlb}
C {lab_pin.sym} 1620 -130 0 0 {name=l78 lab=wl_en}
C {lab_pin.sym} 1620 -70 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 -100 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l81 lab=ck}
C {lab_pin.sym} 20 430 0 0 {name=l82 lab=o1}
C {lab_pin.sym} 20 370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l85 lab=wl_en}
C {lab_pin.sym} 20 530 0 0 {name=l86 lab=orb}
C {lab_pin.sym} 20 470 0 0 {name=l87 lab=o1}
C {lab_pin.sym} 20 500 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l89 lab=ck}
C {lab_pin.sym} 220 370 0 0 {name=l90 lab=orb}
C {lab_pin.sym} 220 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l93 lab=wl_en}
C {lab_pin.sym} 220 470 0 0 {name=l94 lab=orb}
C {lab_pin.sym} 220 530 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l97 lab=orb}
C {lab_pin.sym} 420 430 0 0 {name=l98 lab=p1}
C {lab_pin.sym} 420 370 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l101 lab=orb}
C {lab_pin.sym} 420 470 0 0 {name=l102 lab=p1}
C {lab_pin.sym} 420 530 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l105 lab=p1}
C {lab_pin.sym} 620 430 0 0 {name=l106 lab=p2}
C {lab_pin.sym} 620 370 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l109 lab=p1}
C {lab_pin.sym} 620 470 0 0 {name=l110 lab=p2}
C {lab_pin.sym} 620 530 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M29 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l113 lab=p2}
C {lab_pin.sym} 820 430 0 0 {name=l114 lab=pch_b}
C {lab_pin.sym} 820 370 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l117 lab=p2}
C {lab_pin.sym} 820 470 0 0 {name=l118 lab=pch_b}
C {lab_pin.sym} 820 530 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M31 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l121 lab=orb}
C {lab_pin.sym} 1220 430 0 0 {name=l122 lab=lat_g}
C {lab_pin.sym} 1220 370 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l125 lab=orb}
C {lab_pin.sym} 1220 470 0 0 {name=l126 lab=lat_g}
C {lab_pin.sym} 1220 530 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l129 lab=rbl}
C {lab_pin.sym} 20 1030 0 0 {name=l130 lab=rblb}
C {lab_pin.sym} 20 970 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l133 lab=rbl}
C {lab_pin.sym} 20 1070 0 0 {name=l134 lab=rblb}
C {lab_pin.sym} 20 1130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=M35 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l137 lab=we_l}
C {lab_pin.sym} 220 1030 0 0 {name=l138 lab=web}
C {lab_pin.sym} 220 970 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=M36 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=l141 lab=we_l}
C {lab_pin.sym} 220 1070 0 0 {name=l142 lab=web}
C {lab_pin.sym} 220 1130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l145 lab=rblb}
C {lab_pin.sym} 420 1030 0 0 {name=l146 lab=saeb}
C {lab_pin.sym} 420 970 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1000 0 0 {name=l149 lab=web}
C {lab_pin.sym} 540 1030 0 0 {name=l150 lab=saeb}
C {lab_pin.sym} 540 970 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 540 1000 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1000 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1000 0 0 {name=l153 lab=wl_en}
C {lab_pin.sym} 660 1030 0 0 {name=l154 lab=saeb}
C {lab_pin.sym} 660 970 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 660 1000 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=M40 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=l157 lab=rblb}
C {lab_pin.sym} 420 1070 0 0 {name=l158 lab=saeb}
C {lab_pin.sym} 420 1130 0 0 {name=l159 lab=s1}
C {lab_pin.sym} 420 1100 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M41 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l161 lab=web}
C {lab_pin.sym} 420 1170 0 0 {name=l162 lab=s1}
C {lab_pin.sym} 420 1230 0 0 {name=l163 lab=s2}
C {lab_pin.sym} 420 1200 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=M42 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1300 0 0 {name=l165 lab=wl_en}
C {lab_pin.sym} 420 1270 0 0 {name=l166 lab=s2}
C {lab_pin.sym} 420 1330 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 420 1300 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M43 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l169 lab=saeb}
C {lab_pin.sym} 1220 1030 0 0 {name=l170 lab=sae}
C {lab_pin.sym} 1220 970 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=M44 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 0 {name=l173 lab=saeb}
C {lab_pin.sym} 1220 1070 0 0 {name=l174 lab=sae}
C {lab_pin.sym} 1220 1130 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1220 1100 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l177 lab=wl_en}
C {lab_pin.sym} 20 1630 0 0 {name=l178 lab=wenb}
C {lab_pin.sym} 20 1570 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1600 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1600 0 0 {name=l181 lab=we_l}
C {lab_pin.sym} 140 1630 0 0 {name=l182 lab=wenb}
C {lab_pin.sym} 140 1570 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 140 1600 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1700 0 0 {name=l185 lab=wl_en}
C {lab_pin.sym} 20 1670 0 0 {name=l186 lab=wenb}
C {lab_pin.sym} 20 1730 0 0 {name=l187 lab=e1}
C {lab_pin.sym} 20 1700 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l189 lab=we_l}
C {lab_pin.sym} 20 1770 0 0 {name=l190 lab=e1}
C {lab_pin.sym} 20 1830 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=M49 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1600 0 0 {name=l193 lab=wenb}
C {lab_pin.sym} 820 1630 0 0 {name=l194 lab=wen}
C {lab_pin.sym} 820 1570 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 820 1600 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=M50 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1700 0 0 {name=l197 lab=wenb}
C {lab_pin.sym} 820 1670 0 0 {name=l198 lab=wen}
C {lab_pin.sym} 820 1730 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 820 1700 0 0 {name=l200 lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=en_l}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=we_l}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=rbl}
C {opin.sym} -200 -400 0 0 {name=p5 lab=pch_b}
C {opin.sym} -200 -380 0 0 {name=p6 lab=lat_g}
C {opin.sym} -200 -360 0 0 {name=p7 lab=wl_en}
C {opin.sym} -200 -340 0 0 {name=p8 lab=sae}
C {opin.sym} -200 -320 0 0 {name=p9 lab=wen}
C {iopin.sym} -200 -300 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p11 lab=vss}
