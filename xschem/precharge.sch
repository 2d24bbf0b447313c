v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit-line precharge and equaliser, on while pch_b is low} -40 -140 0 0 0.3 0.3 {}
T {0.6u: bit line back to vdda in 0.3 ns after a write at ss_cold} 60 -100 0 0 0.15 0.15 {}
T {0.4u: equalises bl and blb before the word line rises} 460 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pch_b}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=bl}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=pch_b}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=vdda}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=blb}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=pch_b}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=bl}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=blb}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=pch_b}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=bl}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=blb}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=vdda}
