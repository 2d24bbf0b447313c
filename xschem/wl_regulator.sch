v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -40 -500 0 0 0.3 0.3 {}
T {4 x 37 kOhm from vdd sets 6 uA at tt into the nmos unit, no start-up state} -40 -470 0 0 0.15 0.15 {}
T {pmos unit and cascode bias: rc lowers the cascode gate so the folding sources keep about 0.1 V} 600 -470 0 0 0.15 0.15 {}
T {input pair, weak inversion, folded} -40 -100 0 0 0.3 0.3 {}
T {split tails with rd between the sources: gm about 20 uS with no dc drop, so the pair works from 0.64 V} -40 -70 0 0 0.15 0.15 {}
T {folded drains sit about 0.1 V under vdd, so the pair also works at 1.01 V in with 1.08 V supply} -40 -50 0 0 0.15 0.15 {}
T {second stage and compensation} 800 -100 0 0 0.3 0.3 {}
T {cc 0.53 pF and rz 61 kOhm from the broken-loop ac: zero near 5 MHz, on the vwl pole, crossover 32 to 82 MHz} 800 -70 0 0 0.15 0.15 {}
T {the zero must sit on the vwl pole (gds of pass and rl over cl): either way a 40 ns tail spoils the 2 mV settling} 800 -50 0 0 0.15 0.15 {}
T {m11 2u x 0.5u keeps o2 light, so rz can be large without a pole near the crossover} 800 -30 0 0 0.15 0.15 {}
T {pass device, bleed and decoupling} 1200 -100 0 0 0.3 0.3 {}
T {pass 40u: keeps gain at code 15 and ss_cold, where only 70 mV is left across it} 1200 -70 0 0 0.15 0.15 {}
T {rl 20 kOhm rppd bleed, 32 to 50 uA over the codes: with the pass gds it sets the vwl pole near 5 MHz and follows rz over the resistor corner} 1200 -50 0 0 0.15 0.15 {}
T {cl 2 pF of cmim: word-line charge droops vwl by about 12 mV} 1200 -30 0 0 0.15 0.15 {}
T {downward-step sink} 1600 -100 0 0 0.3 0.3 {}
T {m14 copies about 1/6 of the pass current against 1.8 uA from m17; when the loop shuts the pass} 1600 -70 0 0 0.15 0.15 {}
T {(below about 10 uA) sinkg rises and m18 pulls vwl down, so an 8-code step slews in a few ns} 1600 -50 0 0 0.15 0.15 {}
T {off in steady state, where the pass carries at least the bleed} 1600 -30 0 0 0.15 0.15 {}
T {m15, m16 1u x 1u: long mirror, so the copy current reaches sinkg without offset} 1600 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -40 -380 0 0 {name=RB1 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -410 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -40 -350 0 0 {name=l2 lab=nr1}
C {sg13g2_pr/rppd.sym} 40 -380 0 0 {name=RB2 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -410 0 0 {name=l3 lab=nr1}
C {lab_pin.sym} 40 -350 0 0 {name=l4 lab=nr2}
C {sg13g2_pr/rppd.sym} 120 -380 0 0 {name=RB3 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -410 0 0 {name=l5 lab=nr2}
C {lab_pin.sym} 120 -350 0 0 {name=l6 lab=nr3}
C {sg13g2_pr/rppd.sym} 200 -380 0 0 {name=RB4 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -410 0 0 {name=l7 lab=nr3}
C {lab_pin.sym} 200 -350 0 0 {name=l8 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -380 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -380 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 420 -410 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 420 -350 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 -380 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 620 -430 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 -370 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 620 -400 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/rppd.sym} 620 -320 0 0 {name=RC w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -350 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 620 -290 0 0 {name=l18 lab=pcasc}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -240 0 0 {name=MB3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -240 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 620 -270 0 0 {name=l20 lab=pcasc}
C {lab_pin.sym} 620 -210 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 620 -240 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.35u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l23 lab=vdac}
C {lab_pin.sym} 20 70 0 0 {name=l24 lab=f1}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=s1}
C {lab_pin.sym} 20 100 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2 l=0.35u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l27 lab=vfb}
C {lab_pin.sym} 220 70 0 0 {name=l28 lab=f2}
C {lab_pin.sym} 220 130 0 0 {name=l29 lab=s2}
C {lab_pin.sym} 220 100 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=RD w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 0 {name=l31 lab=s1}
C {lab_pin.sym} 100 330 0 0 {name=l32 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 20 170 0 0 {name=l34 lab=s1}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 220 170 0 0 {name=l38 lab=s2}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l41 lab=pbias}
C {lab_pin.sym} 420 -30 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l43 lab=f1}
C {lab_pin.sym} 420 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l45 lab=pbias}
C {lab_pin.sym} 620 -30 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l47 lab=f2}
C {lab_pin.sym} 620 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M7 l=0.35u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l49 lab=pcasc}
C {lab_pin.sym} 420 70 0 0 {name=l50 lab=f1}
C {lab_pin.sym} 420 130 0 0 {name=l51 lab=o1}
C {lab_pin.sym} 420 100 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M8 l=0.35u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l53 lab=pcasc}
C {lab_pin.sym} 620 70 0 0 {name=l54 lab=f2}
C {lab_pin.sym} 620 130 0 0 {name=l55 lab=o2}
C {lab_pin.sym} 620 100 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l57 lab=o1}
C {lab_pin.sym} 420 170 0 0 {name=l58 lab=o1}
C {lab_pin.sym} 420 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l61 lab=o1}
C {lab_pin.sym} 620 170 0 0 {name=l62 lab=o2}
C {lab_pin.sym} 620 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l65 lab=o2}
C {lab_pin.sym} 820 70 0 0 {name=l66 lab=gate}
C {lab_pin.sym} 820 130 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M12 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l69 lab=pbias}
C {lab_pin.sym} 820 -30 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l71 lab=gate}
C {lab_pin.sym} 820 0 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CC model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l73 lab=gate}
C {lab_pin.sym} 1000 30 0 0 {name=l74 lab=nz}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RZ w=0.5e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l75 lab=nz}
C {lab_pin.sym} 1000 130 0 0 {name=l76 lab=o2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l77 lab=gate}
C {lab_pin.sym} 1220 -30 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l79 lab=vwl}
C {lab_pin.sym} 1220 0 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=RL w=0.5e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 70 0 0 {name=l81 lab=vwl}
C {lab_pin.sym} 1200 130 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CL model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l83 lab=vwl}
C {lab_pin.sym} 1400 30 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M14 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l85 lab=gate}
C {lab_pin.sym} 1620 -30 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l87 lab=rep}
C {lab_pin.sym} 1620 0 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M15 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l89 lab=rep}
C {lab_pin.sym} 1620 70 0 0 {name=l90 lab=rep}
C {lab_pin.sym} 1620 130 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M16 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l93 lab=rep}
C {lab_pin.sym} 1820 70 0 0 {name=l94 lab=sinkg}
C {lab_pin.sym} 1820 130 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M17 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l97 lab=pbias}
C {lab_pin.sym} 1820 -30 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l99 lab=sinkg}
C {lab_pin.sym} 1820 0 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=l101 lab=sinkg}
C {lab_pin.sym} 2020 70 0 0 {name=l102 lab=vwl}
C {lab_pin.sym} 2020 130 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l104 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vdac}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=vfb}
C {opin.sym} -300 -560 0 0 {name=p3 lab=vwl}
C {iopin.sym} -300 -540 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -520 0 0 {name=p5 lab=vss}
