lunwl_selftrim cellwrite: minimum writing level of one column, word line from a fixed level

.include ../spice/array.spice
.include ../spice/column.spice

* supplies; vwl is the level under trial and stands in for the regulator, so no droop
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vwl vwl 0 {vdd}

* clock through a kit driver, first rising edge at 5 ns
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclk clk clk_source vdd 0 sg13g2_buf_8
xcclk clk 0 cparasitic c=20f

* write 0, read, write 1, read; we and din change at the falling edges
vwe we_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
vdin din_source 0 pwl(0 0 20n 0 20.1n {vdd})
xwe we_l we_source vdd 0 sg13g2_buf_2
xdin din din_source vdd 0 sg13g2_buf_2
xhigh high vdd 0 sg13g2_tiehi

* timing as in the macro; rbl is held high, so sae stays low and no read is sensed
xtiming clk high we_l high pch_b lat_g wl_en sae wen vdd 0 timing

* the monitor row: its own driver on vwl and a whole array_row, column 0 under test
xdriver high high wl_en wl vwl vdd 0 row_driver
xrow wl bl blb bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 bl1 vdda 0 array_row
vother bl1 0 {vdd}

* fifteen deselected cells of the column, their word lines low
xc1 bl blb 0 vdda 0 bitcell
xc2 bl blb 0 vdda 0 bitcell
xc3 bl blb 0 vdda 0 bitcell
xc4 bl blb 0 vdda 0 bitcell
xc5 bl blb 0 vdda 0 bitcell
xc6 bl blb 0 vdda 0 bitcell
xc7 bl blb 0 vdda 0 bitcell
xc8 bl blb 0 vdda 0 bitcell
xc9 bl blb 0 vdda 0 bitcell
xc10 bl blb 0 vdda 0 bitcell
xc11 bl blb 0 vdda 0 bitcell
xc12 bl blb 0 vdda 0 bitcell
xc13 bl blb 0 vdda 0 bitcell
xc14 bl blb 0 vdda 0 bitcell
xc15 bl blb 0 vdda 0 bitcell

* bit-line wire, the value of spice/array.spice
xcbl bl 0 cparasitic c=15f
xcblb blb 0 cparasitic c=15f

* column periphery and the dout load
xcolumn bl blb pch_b wen din sae high dout vdd vdda 0 column
xcdout dout 0 cparasitic c=3f

* power-up states: the cell under test holds 1, its neighbours alternate
.ic v(xrow.x0.q)={vdd} v(xrow.x0.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}
.ic v(xrow.x1.q)=0 v(xrow.x1.qb)={vdd} v(xrow.x2.q)={vdd} v(xrow.x2.qb)=0 v(xrow.x3.q)=0 v(xrow.x3.qb)={vdd}
.ic v(xrow.x4.q)={vdd} v(xrow.x4.qb)=0 v(xrow.x5.q)=0 v(xrow.x5.qb)={vdd} v(xrow.x6.q)={vdd} v(xrow.x6.qb)=0
.ic v(xrow.x7.q)=0 v(xrow.x7.qb)={vdd} v(xrow.x8.q)={vdd} v(xrow.x8.qb)=0 v(xrow.x9.q)=0 v(xrow.x9.qb)={vdd}
.ic v(xrow.x10.q)={vdd} v(xrow.x10.qb)=0 v(xrow.x11.q)=0 v(xrow.x11.qb)={vdd} v(xrow.x12.q)={vdd} v(xrow.x12.qb)=0
.ic v(xrow.x13.q)=0 v(xrow.x13.qb)={vdd} v(xrow.x14.q)={vdd} v(xrow.x14.qb)=0 v(xrow.x15.q)=0 v(xrow.x15.qb)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xrow.x0.q)
let supply = @vdd[dc]
let half = supply / 2

* a trial passes when q reads 0 at the end of the read after the first write
* and 1 at the end of the read after the second, so a flip that lands late
* still counts; values kept across trials live in the const plot
let low = 0.45
let high = supply - 0.05
let level = high
let trials = 0
let wrote = 0
let bracket = 0
while bracket < 2
  alter vwl dc = level
  tran 0.1n 45n
  meas tran after0 find v(xrow.x0.q) at=24.9n
  meas tran after1 find v(xrow.x0.q) at=44.9n
  let const.wrote = 0
  if after0 < half
    if after1 > half
      let const.wrote = 1
    end
  end
  destroy all
  let trials = trials + 1
  if bracket = 0
    if wrote = 0
      echo "cellwrite: no write at the top of the range"
      quit 1
    end
    let level = low
  else
    if wrote = 1
      echo "cellwrite: writes at the bottom of the range"
      quit 1
    end
  end
  let bracket = bracket + 1
end

while high - low > 0.002
  let level = (low + high) / 2
  alter vwl dc = level
  tran 0.1n 45n
  meas tran after0 find v(xrow.x0.q) at=24.9n
  meas tran after1 find v(xrow.x0.q) at=44.9n
  let const.wrote = 0
  if after0 < half
    if after1 > half
      let const.wrote = 1
    end
  end
  destroy all
  let trials = trials + 1
  if wrote = 1
    let high = level
  else
    let low = level
  end
end

let w_mv = 1000 * high
print w_mv
print trials
.endc
