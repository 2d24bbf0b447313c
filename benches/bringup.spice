* supplies, reference, reset and clock of every bench that runs the search

* supplies and reference ramp in 100 ns; the bench's own drivers sit on vbench, so idd leaves them out
vdd vdd 0 pwl(0 0 100n {vdd})
vdda vdda 0 pwl(0 0 100n {vdd})
vbench vbench 0 pwl(0 0 100n {vdd})
vref vref_source 0 pwl(0 0 100n {vref})
rref vref_source vref 100

* rst_n is released 502 ns after the supply is in range, 3 ns before a falling clock edge
vrst rst_source 0 pwl(0 0 602n 0 602.1n {vdd})
xrst rst_n rst_source vbench 0 sg13g2_buf_2

* the clock runs from four cycles before the release, through a kit driver
vclk clk_source 0 pulse(0 {vdd} 560n 100p 100p 4.9n 10n)
xclk clk clk_source vbench 0 sg13g2_buf_8
xcclk clk 0 cparasitic c=20f
