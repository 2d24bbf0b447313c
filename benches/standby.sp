lunwl_selftrim standby: the macro idle after writes, clock stopped, bit lines precharged

.include ../spice/array.spice
.include ../spice/column.spice
.include ../spice/macro.spice
.include ../build/benches/powerup_macro.ic

vdd vdd 0 pwl(0 0 100n {vdd})
vdda vdda 0 pwl(0 0 100n {vdd})
vbench vbench 0 pwl(0 0 100n {vdd})
vref vref_source 0 pwl(0 0 100n {vref})
rref vref_source vref 100

* reset, then 16 clock cycles that write the checkerboard into every row, then the clock stops low
vrst rst_source 0 pwl(0 0 300n 0 300.1n {vdd})
xrst rst_n rst_source vbench 0 sg13g2_buf_2
vclk clk_source 0 pulse(0 {vdd} 310n 100p 100p 4.9n 10n)
vrun run_source 0 pwl(0 0 305n 0 305.1n {vdd} 465n {vdd} 465.1n 0)
xgate clk clk_source run_source vbench 0 sg13g2_and2_1
xcclk clk 0 cparasitic c=20f

* address counts up at each falling edge; data follow the row's parity
va0 a0_source 0 pulse(0 {vdd} 315n 100p 100p 9.9n 20n)
va1 a1_source 0 pulse(0 {vdd} 325n 100p 100p 19.9n 40n)
va2 a2_source 0 pulse(0 {vdd} 345n 100p 100p 39.9n 80n)
va3 a3_source 0 pulse(0 {vdd} 385n 100p 100p 79.9n 160n)
vodd odd_source 0 pulse(0 {vdd} 315n 100p 100p 9.9n 20n)
veven even_source 0 pulse({vdd} 0 315n 100p 100p 9.9n 20n)
xa0 a0 a0_source vbench 0 sg13g2_buf_1
xa1 a1 a1_source vbench 0 sg13g2_buf_1
xa2 a2 a2_source vbench 0 sg13g2_buf_1
xa3 a3 a3_source vbench 0 sg13g2_buf_1
xodd odd odd_source vbench 0 sg13g2_buf_4
xeven even even_source vbench 0 sg13g2_buf_4
xhigh high vbench 0 sg13g2_tiehi
xcode low vbench 0 sg13g2_tielo

xdut clk rst_n high high a0 a1 a2 a3 even odd even odd even odd even odd even odd even odd even odd even odd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 low high high high vref vwl vdd vdda 0 lunwl_macro
xl0 q0 0 cparasitic c=5f
xl1 q1 0 cparasitic c=5f
xl2 q2 0 cparasitic c=5f
xl3 q3 0 cparasitic c=5f
xl4 q4 0 cparasitic c=5f
xl5 q5 0 cparasitic c=5f
xl6 q6 0 cparasitic c=5f
xl7 q7 0 cparasitic c=5f
xl8 q8 0 cparasitic c=5f
xl9 q9 0 cparasitic c=5f
xl10 q10 0 cparasitic c=5f
xl11 q11 0 cparasitic c=5f
xl12 q12 0 cparasitic c=5f
xl13 q13 0 cparasitic c=5f
xl14 q14 0 cparasitic c=5f
xl15 q15 0 cparasitic c=5f

.control
set num_threads=1
save i(vdda) i(vdd) i(vref) v(clk) v(xdut.xarray.xrow0.x0.q) v(xdut.xarray.xrow15.x15.q)
tran 1n 700n
meas tran idda avg i(vdda) from=600n to=700n
meas tran iddp avg i(vdd) from=600n to=700n
meas tran iref avg i(vref) from=600n to=700n
meas tran row0 find v(xdut.xarray.xrow0.x0.q) at=690n
meas tran row15 find v(xdut.xarray.xrow15.x15.q) at=690n
let leak_pa = -idda / 256 * 1e12
let idle_periphery_ua = -iddp * 1e6
let vref_ua = -iref * 1e6
print leak_pa idle_periphery_ua vref_ua
.endc
.end
