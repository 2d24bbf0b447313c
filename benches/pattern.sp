lunwl_selftrim pattern: power-up, reset, search, then checkerboard and inverse over all rows

.include ../spice/array.spice
.include ../spice/column.spice
.include ../spice/macro.spice
.include ../spice/top.spice
.include ../build/benches/powerup_top.ic

.include bringup.spice

* user port and check markers
.include ../build/benches/pattern_stimulus.spice

* user port through kit buffers
xben en l_en vbench 0 sg13g2_buf_1
xbwe we l_we vbench 0 sg13g2_buf_1
xba0 a0 l_a0 vbench 0 sg13g2_buf_1
xba1 a1 l_a1 vbench 0 sg13g2_buf_1
xba2 a2 l_a2 vbench 0 sg13g2_buf_1
xba3 a3 l_a3 vbench 0 sg13g2_buf_1
xbd0 d0 l_d0 vbench 0 sg13g2_buf_1
xbd1 d1 l_d1 vbench 0 sg13g2_buf_1
xbd2 d2 l_d2 vbench 0 sg13g2_buf_1
xbd3 d3 l_d3 vbench 0 sg13g2_buf_1
xbd4 d4 l_d4 vbench 0 sg13g2_buf_1
xbd5 d5 l_d5 vbench 0 sg13g2_buf_1
xbd6 d6 l_d6 vbench 0 sg13g2_buf_1
xbd7 d7 l_d7 vbench 0 sg13g2_buf_1
xbd8 d8 l_d8 vbench 0 sg13g2_buf_1
xbd9 d9 l_d9 vbench 0 sg13g2_buf_1
xbd10 d10 l_d10 vbench 0 sg13g2_buf_1
xbd11 d11 l_d11 vbench 0 sg13g2_buf_1
xbd12 d12 l_d12 vbench 0 sg13g2_buf_1
xbd13 d13 l_d13 vbench 0 sg13g2_buf_1
xbd14 d14 l_d14 vbench 0 sg13g2_buf_1
xbd15 d15 l_d15 vbench 0 sg13g2_buf_1

xtierecal recal vbench 0 sg13g2_tielo
xdut clk rst_n en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 recal q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ready cal_fail cal_clip cal_floor code0 code1 code2 code3 vref vwl vdd vdda 0 lunwl_selftrim

* the user's logic on each output, 10 um of wire and a gate
xlq0 q0 0 cparasitic c=3f
xlq1 q1 0 cparasitic c=3f
xlq2 q2 0 cparasitic c=3f
xlq3 q3 0 cparasitic c=3f
xlq4 q4 0 cparasitic c=3f
xlq5 q5 0 cparasitic c=3f
xlq6 q6 0 cparasitic c=3f
xlq7 q7 0 cparasitic c=3f
xlq8 q8 0 cparasitic c=3f
xlq9 q9 0 cparasitic c=3f
xlq10 q10 0 cparasitic c=3f
xlq11 q11 0 cparasitic c=3f
xlq12 q12 0 cparasitic c=3f
xlq13 q13 0 cparasitic c=3f
xlq14 q14 0 cparasitic c=3f
xlq15 q15 0 cparasitic c=3f
xlready ready 0 cparasitic c=3f
xlcal_fail cal_fail 0 cparasitic c=3f
xlcal_clip cal_clip 0 cparasitic c=3f
xlcal_floor cal_floor 0 cparasitic c=3f
xlcode0 code0 0 cparasitic c=3f
xlcode1 code1 0 cparasitic c=3f
xlcode2 code2 0 cparasitic c=3f
xlcode3 code3 0 cparasitic c=3f

.control
set num_threads=1
* xspice devices would cut trtol to 1 and double the time points; the logic only switches on clock edges
set xtrtol=7
* trapezoidal integration stopped on a too-small time step at fs_hot
option method=gear
* KLU factored the matrix in a third of the time of the default solver at tt, with the same time points (design notes, solver and step limit)
option klu
save v(clk) v(rst_n) v(ready) v(check) v(alternate) v(vwl) v(vref) v(vdd) v(cal_fail) v(cal_clip) v(cal_floor) v(code0) v(code1) v(code2) v(code3) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7) v(expect8) v(expect9) v(expect10) v(expect11) v(expect12) v(expect13) v(expect14) v(expect15) i(vdd) i(vdda)
* a 2 ns step limit in place of the print step's 0.5 ns: the first 800 ns (ramp, reset wait, search start) take 30 % fewer points, the whole run 10 %
tran 0.5n 1890n 0 2n
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(clk) v(rst_n) v(ready) v(check) v(alternate) v(vwl) v(vref) v(vdd) v(cal_fail) v(cal_clip) v(cal_floor) v(code0) v(code1) v(code2) v(code3) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7) v(expect8) v(expect9) v(expect10) v(expect11) v(expect12) v(expect13) v(expect14) v(expect15) i(vdd) i(vdda)
.endc
.end
