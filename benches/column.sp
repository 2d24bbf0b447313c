column bench: 16 cells, precharge, write driver and sense amplifier; write 1, read, write 0, read
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param code=9
.param tsae=1.7n
.param vwl_set={vref*(27+code)/42}

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vwl vwl 0 {vwl_set}

* clock edges at 5, 15, 25 and 35 ns; clk itself is the timing reference only
vclk clk 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0
+ 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0)

* timing signals into kit buffers
vrst rst_in 0 pwl(0 0 2n 0 2.1n {vdd})
vsel sel_in 0 {vdd}
vpch pch_in 0 pwl(0 0 5.05n 0 5.15n {vdd} 10.3n {vdd} 10.4n 0 15.05n 0 15.15n {vdd} 20.3n {vdd} 20.4n 0
+ 25.05n 0 25.15n {vdd} 30.3n {vdd} 30.4n 0 35.05n 0 35.15n {vdd} 40.3n {vdd} 40.4n 0)
vwlen wlen_in 0 pwl(0 0 5.2n 0 5.3n {vdd} 10n {vdd} 10.1n 0 15.2n 0 15.3n {vdd} 20n {vdd} 20.1n 0
+ 25.2n 0 25.3n {vdd} 30n {vdd} 30.1n 0 35.2n 0 35.3n {vdd} 40n {vdd} 40.1n 0)
vwen wen_in 0 pwl(0 0 5.2n 0 5.3n {vdd} 10n {vdd} 10.1n 0 25.2n 0 25.3n {vdd} 30n {vdd} 30.1n 0)
vdin din_in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vsae sae_in 0 pwl(0 0 {15n+tsae} 0 {15.1n+tsae} {vdd} 20n {vdd} 20.1n 0
+ {35n+tsae} 0 {35.1n+tsae} {vdd} 40n {vdd} 40.1n 0)

xbrst rst_n rst_in vdd 0 sg13g2_buf_1
xbsel sel sel_in vdd 0 sg13g2_buf_1
xbpch pch_b pch_in vdd 0 sg13g2_buf_1
xbwlen wl_en wlen_in vdd 0 sg13g2_buf_1
xbwen wen wen_in vdd 0 sg13g2_buf_1
xbdin din din_in vdd 0 sg13g2_buf_1
xbsae sae sae_in vdd 0 sg13g2_buf_1

* row 0 selected; the other rows' drivers hold their word lines at vss
xrow sel sel wl_en wl0 vwl vdd 0 row_driver
* 15 more cells on the row (30 access gates, 15 fF) and 136 um of word line
xcwl wl0 0 cparasitic c=42f

xcell0 bl blb wl0 vdda 0 bitcell
xcell1 bl blb 0 vdda 0 bitcell
xcell2 bl blb 0 vdda 0 bitcell
xcell3 bl blb 0 vdda 0 bitcell
xcell4 bl blb 0 vdda 0 bitcell
xcell5 bl blb 0 vdda 0 bitcell
xcell6 bl blb 0 vdda 0 bitcell
xcell7 bl blb 0 vdda 0 bitcell
xcell8 bl blb 0 vdda 0 bitcell
xcell9 bl blb 0 vdda 0 bitcell
xcell10 bl blb 0 vdda 0 bitcell
xcell11 bl blb 0 vdda 0 bitcell
xcell12 bl blb 0 vdda 0 bitcell
xcell13 bl blb 0 vdda 0 bitcell
xcell14 bl blb 0 vdda 0 bitcell
xcell15 bl blb 0 vdda 0 bitcell
* 64 um of bit line each
xcbl bl 0 cparasitic c=13f
xcblb blb 0 cparasitic c=13f

xpch pch_b bl blb vdda precharge
xwd wen din bl blb vdd 0 write_driver
xsa sae bl blb rst_n dout vdd 0 sense_amp

* dout load: a logic input and 20 fF of wire
xbout dout_next dout vdd 0 sg13g2_buf_1
xcdout dout 0 cparasitic c=20f

* cell 0 starts at 0, the unselected cells hold a mixed pattern
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
+ v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0
+ v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell6.qb)={vdd}
+ v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0
+ v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)=0 v(xcell12.qb)={vdd}
+ v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0

.control
set num_threads=1
save clk sae dout bl blb wl0 vwl xcell0.q xcell0.qb vdd
tran 20p 45n 0 20p

meas tran supply find v(vdd) at=1n
let vhalf = supply/2

* writes, checked 4.5 ns after the word line falls
let dq = v(xcell0.q) - v(xcell0.qb)
meas tran dq1 find dq at=14.5n
meas tran dq0 find dq at=34.5n
let w_ok = (dq1 gt vhalf) * (dq0 lt -vhalf)

* bit-line split at sae, signed by the state read
let sp = v(bl) - v(blb)
meas tran tsae1 when v(sae)=vhalf rise=1
meas tran tsae0 when v(sae)=vhalf rise=2
meas tran split1 find sp at=tsae1
meas tran split0 find sp at=tsae0
meas tran state1 find dq at=tsae1
meas tran state0 find dq at=tsae0
let split_mv = 1000*min(split1*(2*(state1 gt 0) - 1), split0*(2*(state0 gt 0) - 1))

* reads against the state read, checked while dout is held in the next cycle
meas tran dout1 find v(dout) at=24.5n
meas tran dout0 find v(dout) at=44.5n
let r_ok = ((dout1 gt vhalf) eq (state1 gt 0)) * ((dout0 gt vhalf) eq (state0 gt 0))

* clock to word line at 90 % of vwl, first read
meas tran tclk1 when v(clk)=vhalf rise=2
meas tran tclk0 when v(clk)=vhalf rise=4
meas tran level find v(vwl) at=1n
let wl90 = 0.9*level
meas tran twl when v(wl0)=$&wl90 rise=2
let t_wl_ns = 1e9*(twl - tclk1)

* clock to dout, both directions
meas tran tdout1 when v(dout)=vhalf rise=1
meas tran tdout0 when v(dout)=vhalf fall=1
let t_read_ns = 1e9*max(tdout1 - tclk1, tdout0 - tclk0)

echo "w_ok = $&w_ok"
echo "r_ok = $&r_ok"
echo "split_mv = $&split_mv"
echo "t_read_ns = $&t_read_ns"
echo "t_wl_ns = $&t_wl_ns"
.endc
.end
