v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -40 -500 0 0 0.3 0.3 {}
T {constant-gm core: mb1 one 4.5u x 6u unit against mn2 four, rs 45 um (23 kOhm), 4.2 uA at tt, 2.6 at ss_cold, 5.1 at ff, 85 C, 1.08 V} -40 -470 0 0 0.15 0.15 {}
T {the current rises with temperature and not with vdd, so the pair's gm and the crossover hold over the corners} -40 -450 0 0 0.15 0.15 {}
T {pmos unit and cascode bias: rc lowers the cascode gate so the folding sources keep about 0.1 V} 600 -470 0 0 0.15 0.15 {}
T {mb2, mb4 2.67u x 2u, a third of m12's halves; rc 60 um drops 86 to 175 mV over the corners at the core current} 600 -450 0 0 0.15 0.15 {}
T {input pair, folded} -40 -100 0 0 0.3 0.3 {}
T {split tails with rd (about 9.7 kOhm) between the sources: gm set mostly by rd, with no dc drop, so the pair works from 0.64 V} -40 -70 0 0 0.15 0.15 {}
T {folded drains sit about 0.1 V under vdd, so the pair also works at 1.01 V in with 1.08 V supply} -40 -50 0 0 0.15 0.15 {}
T {offset about 3 mV one sigma, set by gate area; the terms below are one device's share at tt} -40 -30 0 0 0.15 0.15 {}
T {m1, m2 two 6u x 1u halves each: 1.1 mV, narrow enough to keep the drain load on f1 and f2 small} -40 -10 0 0 0.15 0.15 {}
T {m3, m4 two 4.5u x 6u halves and m5, m6 two 9u x 3u halves: long gates, so each current source adds 0.2 to 0.4 mV} -40 10 0 0 0.15 0.15 {}
T {m9, m10 two 0.5u x 1u halves: the largest term; with 2.5u the o1 pole cost 3 to 5 degrees at the crossover (schematic)} -40 30 0 0 0.15 0.15 {}
T {matched devices are drawn as two halves (ABBA) and kept as halves here, because the model gives a 4.5u finger 18 % less current per um than a 9u one} -40 50 0 0 0.15 0.15 {}
T {second stage and compensation} 800 -100 0 0 0.3 0.3 {}
T {cc four 20.6 um units (2.6 pF) and rz 13 kOhm from the broken-loop ac, extracted: zero near 5 MHz, on the vwl pole, crossover 4 to 50 MHz} 800 -70 0 0 0.15 0.15 {}
T {the zero must sit on the vwl pole (gds of pass and rl over cl): either way a 40 ns tail spoils the 2 mV settling} 800 -50 0 0 0.15 0.15 {}
T {m11 2.5u x 0.5u keeps o2 light, so rz can be large without a pole near the crossover} 800 -30 0 0 0.15 0.15 {}
T {a wider m11 sits o2 near its floor at fs_hot, and the start-up there passes 500 ns} 800 -10 0 0 0.15 0.15 {}
T {pass device, bleed and decoupling} 1200 -100 0 0 0.3 0.3 {}
T {pass 24u in 8 fingers: still regulates at code 15 and ss_cold with 70 mV across it; 40u gave the saturated corners} 1200 -70 0 0 0.15 0.15 {}
T {(1.32 V, cold, code 15) a crossover near 58 MHz and 56 degrees extracted} 1200 -55 0 0 0.15 0.15 {}
T {rl 20 kOhm rppd bleed, 32 to 50 uA over the codes: with the pass gds it sets the vwl pole near 5 MHz and follows rz over the resistor corner} 1200 -50 0 0 0.15 0.15 {}
T {cl four 18.25 um units of cmim (2 pF): the selected and the replica word line droop vwl by 30 to 35 mV} 1200 -30 0 0 0.15 0.15 {}
T {downward-step sink} 1600 -100 0 0 0.3 0.3 {}
T {m14 copies 1/8 of the pass current against 3.2 uA from m17 at tt; when the loop shuts the pass} 1600 -70 0 0 0.15 0.15 {}
T {(below about 10 uA) sinkg rises and m18 pulls vwl down, so an 8-code step slews in a few ns} 1600 -50 0 0 0.15 0.15 {}
T {off in steady state, where the pass carries at least the bleed} 1600 -30 0 0 0.15 0.15 {}
T {m15, m16 1u x 1u: long mirror, so the copy current reaches sinkg without offset} 1600 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -380 0 0 {name=MB1A l=6u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -380 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 420 -410 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 420 -350 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 -380 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MB2 l=2u w=2.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 620 -430 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 -370 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 620 -400 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/rppd.sym} 620 -320 0 0 {name=RC w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -350 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 620 -290 0 0 {name=l18 lab=pcasc}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1A l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l23 lab=vdac}
C {lab_pin.sym} 20 70 0 0 {name=l24 lab=f1}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=s1}
C {lab_pin.sym} 20 100 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2A l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l27 lab=vfb}
C {lab_pin.sym} 220 70 0 0 {name=l28 lab=f2}
C {lab_pin.sym} 220 130 0 0 {name=l29 lab=s2}
C {lab_pin.sym} 220 100 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=RD w=0.5e-6 l=18.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 0 {name=l31 lab=s1}
C {lab_pin.sym} 100 330 0 0 {name=l32 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3A l=6u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 20 170 0 0 {name=l34 lab=s1}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M4A l=6u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 220 170 0 0 {name=l38 lab=s2}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5A l=3u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l41 lab=pbias}
C {lab_pin.sym} 420 -30 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l43 lab=f1}
C {lab_pin.sym} 420 0 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6A l=3u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l45 lab=pbias}
C {lab_pin.sym} 620 -30 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l47 lab=f2}
C {lab_pin.sym} 620 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M7A l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l49 lab=pcasc}
C {lab_pin.sym} 420 70 0 0 {name=l50 lab=f1}
C {lab_pin.sym} 420 130 0 0 {name=l51 lab=o1}
C {lab_pin.sym} 420 100 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M8A l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l53 lab=pcasc}
C {lab_pin.sym} 620 70 0 0 {name=l54 lab=f2}
C {lab_pin.sym} 620 130 0 0 {name=l55 lab=o2}
C {lab_pin.sym} 620 100 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M9A l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l57 lab=o1}
C {lab_pin.sym} 420 170 0 0 {name=l58 lab=o1}
C {lab_pin.sym} 420 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M10A l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l61 lab=o1}
C {lab_pin.sym} 620 170 0 0 {name=l62 lab=o2}
C {lab_pin.sym} 620 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M11 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l65 lab=o2}
C {lab_pin.sym} 820 70 0 0 {name=l66 lab=gate}
C {lab_pin.sym} 820 130 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M12A l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l69 lab=pbias}
C {lab_pin.sym} 820 -30 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l71 lab=gate}
C {lab_pin.sym} 820 0 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CC1 model=cap_cmim w=20.6u l=20.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=lcc1 lab=gate}
C {lab_pin.sym} 1000 30 0 0 {name=lcc2 lab=nz}
C {sg13g2_pr/cap_cmim.sym} 1060 0 0 0 {name=CC2 model=cap_cmim w=20.6u l=20.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=lcc3 lab=gate}
C {lab_pin.sym} 1060 30 0 0 {name=lcc4 lab=nz}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=CC3 model=cap_cmim w=20.6u l=20.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=lcc5 lab=gate}
C {lab_pin.sym} 1120 30 0 0 {name=lcc6 lab=nz}
C {sg13g2_pr/cap_cmim.sym} 1180 0 0 0 {name=CC4 model=cap_cmim w=20.6u l=20.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 0 {name=lcc7 lab=gate}
C {lab_pin.sym} 1180 30 0 0 {name=lcc8 lab=nz}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RZ w=0.5e-6 l=25.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l75 lab=nz}
C {lab_pin.sym} 1000 130 0 0 {name=l76 lab=o2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l77 lab=gate}
C {lab_pin.sym} 1220 -30 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l79 lab=vwl}
C {lab_pin.sym} 1220 0 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=RL w=0.5e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 70 0 0 {name=l81 lab=vwl}
C {lab_pin.sym} 1200 130 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CL1 model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=lcl1 lab=vwl}
C {lab_pin.sym} 1400 30 0 0 {name=lcl2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1460 0 0 0 {name=CL2 model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=lcl3 lab=vwl}
C {lab_pin.sym} 1460 30 0 0 {name=lcl4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1520 0 0 0 {name=CL3 model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=lcl5 lab=vwl}
C {lab_pin.sym} 1520 30 0 0 {name=lcl6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1580 0 0 0 {name=CL4 model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=lcl7 lab=vwl}
C {lab_pin.sym} 1580 30 0 0 {name=lcl8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M1B l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=lu23 lab=vdac}
C {lab_pin.sym} 20 770 0 0 {name=lu24 lab=f1}
C {lab_pin.sym} 20 830 0 0 {name=lu25 lab=s1}
C {lab_pin.sym} 20 800 0 0 {name=lu26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M2B l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=lu27 lab=vfb}
C {lab_pin.sym} 220 770 0 0 {name=lu28 lab=f2}
C {lab_pin.sym} 220 830 0 0 {name=lu29 lab=s2}
C {lab_pin.sym} 220 800 0 0 {name=lu30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M3B l=6u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=lu33 lab=nbias}
C {lab_pin.sym} 20 870 0 0 {name=lu34 lab=s1}
C {lab_pin.sym} 20 930 0 0 {name=lu35 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=lu36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M4B l=6u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=lu37 lab=nbias}
C {lab_pin.sym} 220 870 0 0 {name=lu38 lab=s2}
C {lab_pin.sym} 220 930 0 0 {name=lu39 lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=lu40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=M5B l=3u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=lu41 lab=pbias}
C {lab_pin.sym} 420 670 0 0 {name=lu42 lab=vdd}
C {lab_pin.sym} 420 730 0 0 {name=lu43 lab=f1}
C {lab_pin.sym} 420 700 0 0 {name=lu44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=M6B l=3u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=lu45 lab=pbias}
C {lab_pin.sym} 620 670 0 0 {name=lu46 lab=vdd}
C {lab_pin.sym} 620 730 0 0 {name=lu47 lab=f2}
C {lab_pin.sym} 620 700 0 0 {name=lu48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M7B l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=lu49 lab=pcasc}
C {lab_pin.sym} 420 770 0 0 {name=lu50 lab=f1}
C {lab_pin.sym} 420 830 0 0 {name=lu51 lab=o1}
C {lab_pin.sym} 420 800 0 0 {name=lu52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M8B l=0.35u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=lu53 lab=pcasc}
C {lab_pin.sym} 620 770 0 0 {name=lu54 lab=f2}
C {lab_pin.sym} 620 830 0 0 {name=lu55 lab=o2}
C {lab_pin.sym} 620 800 0 0 {name=lu56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M9B l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=lu57 lab=o1}
C {lab_pin.sym} 420 870 0 0 {name=lu58 lab=o1}
C {lab_pin.sym} 420 930 0 0 {name=lu59 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=lu60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M10B l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=lu61 lab=o1}
C {lab_pin.sym} 620 870 0 0 {name=lu62 lab=o2}
C {lab_pin.sym} 620 930 0 0 {name=lu63 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=lu64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=M12B l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=lu69 lab=pbias}
C {lab_pin.sym} 820 670 0 0 {name=lu70 lab=vdd}
C {lab_pin.sym} 820 730 0 0 {name=lu71 lab=gate}
C {lab_pin.sym} 820 700 0 0 {name=lu72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MB4 l=2u w=2.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=lb1 lab=pbias}
C {lab_pin.sym} 220 -430 0 0 {name=lb2 lab=vdd}
C {lab_pin.sym} 220 -370 0 0 {name=lb3 lab=nbias}
C {lab_pin.sym} 220 -400 0 0 {name=lb4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -380 0 0 {name=MN2A l=6u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -380 0 0 {name=lb5 lab=nbias}
C {lab_pin.sym} 820 -410 0 0 {name=lb6 lab=pcasc}
C {lab_pin.sym} 820 -350 0 0 {name=lb7 lab=nrs}
C {lab_pin.sym} 820 -380 0 0 {name=lb8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -380 0 0 {name=MN2B l=6u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -380 0 0 {name=lb9 lab=nbias}
C {lab_pin.sym} 1020 -410 0 0 {name=lb10 lab=pcasc}
C {lab_pin.sym} 1020 -350 0 0 {name=lb11 lab=nrs}
C {lab_pin.sym} 1020 -380 0 0 {name=lb12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -380 0 0 {name=MN2C l=6u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -380 0 0 {name=lb13 lab=nbias}
C {lab_pin.sym} 1220 -410 0 0 {name=lb14 lab=pcasc}
C {lab_pin.sym} 1220 -350 0 0 {name=lb15 lab=nrs}
C {lab_pin.sym} 1220 -380 0 0 {name=lb16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -380 0 0 {name=MN2D l=6u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -380 0 0 {name=lb17 lab=nbias}
C {lab_pin.sym} 1420 -410 0 0 {name=lb18 lab=pcasc}
C {lab_pin.sym} 1420 -350 0 0 {name=lb19 lab=nrs}
C {lab_pin.sym} 1420 -380 0 0 {name=lb20 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 -380 0 0 {name=RS w=0.5e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -410 0 0 {name=lb21 lab=nrs}
C {lab_pin.sym} 1800 -350 0 0 {name=lb22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=lb23 lab=vss}
C {lab_pin.sym} 20 -270 0 0 {name=lb24 lab=vdd}
C {lab_pin.sym} 20 -210 0 0 {name=lb25 lab=st}
C {lab_pin.sym} 20 -240 0 0 {name=lb26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=MS2 l=6u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -240 0 0 {name=lb27 lab=nbias}
C {lab_pin.sym} 220 -270 0 0 {name=lb28 lab=st}
C {lab_pin.sym} 220 -210 0 0 {name=lb29 lab=vss}
C {lab_pin.sym} 220 -240 0 0 {name=lb30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=MS3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -240 0 0 {name=lb31 lab=st}
C {lab_pin.sym} 420 -270 0 0 {name=lb32 lab=pbias}
C {lab_pin.sym} 420 -210 0 0 {name=lb33 lab=vss}
C {lab_pin.sym} 420 -240 0 0 {name=lb34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -240 0 0 {name=MS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -240 0 0 {name=lb35 lab=st}
C {lab_pin.sym} 1420 -270 0 0 {name=lb36 lab=vdd}
C {lab_pin.sym} 1420 -210 0 0 {name=lb37 lab=stb}
C {lab_pin.sym} 1420 -240 0 0 {name=lb38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -240 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -240 0 0 {name=lb39 lab=st}
C {lab_pin.sym} 1620 -270 0 0 {name=lb40 lab=stb}
C {lab_pin.sym} 1620 -210 0 0 {name=lb41 lab=vss}
C {lab_pin.sym} 1620 -240 0 0 {name=lb42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -240 0 0 {name=lb43 lab=stb}
C {lab_pin.sym} 1020 -270 0 0 {name=lb44 lab=vdd}
C {lab_pin.sym} 1020 -210 0 0 {name=lb45 lab=gate}
C {lab_pin.sym} 1020 -240 0 0 {name=lb46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -240 0 0 {name=MS7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -240 0 0 {name=lb47 lab=st}
C {lab_pin.sym} 1220 -270 0 0 {name=lb48 lab=o2}
C {lab_pin.sym} 1220 -210 0 0 {name=lb49 lab=vss}
C {lab_pin.sym} 1220 -240 0 0 {name=lb50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=MS8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -240 0 0 {name=lb51 lab=st}
C {lab_pin.sym} 620 -270 0 0 {name=lb52 lab=vdd}
C {lab_pin.sym} 620 -210 0 0 {name=lb53 lab=vdd}
C {lab_pin.sym} 620 -240 0 0 {name=lb54 lab=vdd}
T {start-up} -40 -300 0 0 0.3 0.3 {}
T {st follows vdd through ms8 (a 2u x 2u gate) and ms1 while the core is dead, and ms3 pulls pbias down until ms2 sees nbias} 400 -300 0 0 0.15 0.15 {}
T {while st is high ms4 holds the pass gate at vdd and ms7 holds o2 low, so vwl stays low and the gate slews down under the loop once the core runs} 400 -285 0 0 0.15 0.15 {}
T {without the hold the gate sat near 0.2 V after the supply ramp and crawled up at 1 mV/ns, 574 ns at ff, 85 C, 1.08 V} 400 -270 0 0 0.15 0.15 {}
T {ms1 0.15u x 10u, about 0.5 uA, the start-up's only current once the core runs; ms3 0.3u x 1u, so the core does not overshoot far} 400 -255 0 0 0.15 0.15 {}
