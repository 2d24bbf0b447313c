lunwl_selftrim levels: the 16 code levels of wl_dac and wl_regulator by operating point, as the trim bench takes them

.param vdd=1.2 vref=1.0

vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100

xdac vref code0 code1 code2 code3 vdac vdd 0 wl_dac
xregulator vdac vwl vwl vdd 0 wl_regulator

* code from kit buffers
vcode0 code_source0 0 0
xcode0 code0 code_source0 vdd 0 sg13g2_buf_1
vcode1 code_source1 0 0
xcode1 code1 code_source1 vdd 0 sg13g2_buf_1
vcode2 code_source2 0 0
xcode2 code2 code_source2 vdd 0 sg13g2_buf_1
vcode3 code_source3 0 0
xcode3 code3 code_source3 vdd 0 sg13g2_buf_1

* 16 rows and the replica row, idle, with their word-line wire
xidle idle vdd 0 sg13g2_tielo
xrd0 idle idle idle wl0 vwl vdd 0 row_driver
xrd1 idle idle idle wl1 vwl vdd 0 row_driver
xrd2 idle idle idle wl2 vwl vdd 0 row_driver
xrd3 idle idle idle wl3 vwl vdd 0 row_driver
xrd4 idle idle idle wl4 vwl vdd 0 row_driver
xrd5 idle idle idle wl5 vwl vdd 0 row_driver
xrd6 idle idle idle wl6 vwl vdd 0 row_driver
xrd7 idle idle idle wl7 vwl vdd 0 row_driver
xrd8 idle idle idle wl8 vwl vdd 0 row_driver
xrd9 idle idle idle wl9 vwl vdd 0 row_driver
xrd10 idle idle idle wl10 vwl vdd 0 row_driver
xrd11 idle idle idle wl11 vwl vdd 0 row_driver
xrd12 idle idle idle wl12 vwl vdd 0 row_driver
xrd13 idle idle idle wl13 vwl vdd 0 row_driver
xrd14 idle idle idle wl14 vwl vdd 0 row_driver
xrd15 idle idle idle wl15 vwl vdd 0 row_driver
xrd16 idle idle idle wl16 vwl vdd 0 row_driver
xcw0 wl0 0 cparasitic c=10f
xcw1 wl1 0 cparasitic c=10f
xcw2 wl2 0 cparasitic c=10f
xcw3 wl3 0 cparasitic c=10f
xcw4 wl4 0 cparasitic c=10f
xcw5 wl5 0 cparasitic c=10f
xcw6 wl6 0 cparasitic c=10f
xcw7 wl7 0 cparasitic c=10f
xcw8 wl8 0 cparasitic c=10f
xcw9 wl9 0 cparasitic c=10f
xcw10 wl10 0 cparasitic c=10f
xcw11 wl11 0 cparasitic c=10f
xcw12 wl12 0 cparasitic c=10f
xcw13 wl13 0 cparasitic c=10f
xcw14 wl14 0 cparasitic c=10f
xcw15 wl15 0 cparasitic c=10f
xcw16 wl16 0 cparasitic c=10f

.control
set num_threads=1
save vwl vdd vref_source

* each op makes a plot of its own, so the levels are kept as variables
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
op
let level = v(vwl)
set level0 = $&level
alter vcode0 dc = {vdd}
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
op
let level = v(vwl)
set level1 = $&level
alter vcode0 dc = 0
alter vcode1 dc = {vdd}
alter vcode2 dc = 0
alter vcode3 dc = 0
op
let level = v(vwl)
set level2 = $&level
alter vcode0 dc = {vdd}
alter vcode1 dc = {vdd}
alter vcode2 dc = 0
alter vcode3 dc = 0
op
let level = v(vwl)
set level3 = $&level
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = {vdd}
alter vcode3 dc = 0
op
let level = v(vwl)
set level4 = $&level
alter vcode0 dc = {vdd}
alter vcode1 dc = 0
alter vcode2 dc = {vdd}
alter vcode3 dc = 0
op
let level = v(vwl)
set level5 = $&level
alter vcode0 dc = 0
alter vcode1 dc = {vdd}
alter vcode2 dc = {vdd}
alter vcode3 dc = 0
op
let level = v(vwl)
set level6 = $&level
alter vcode0 dc = {vdd}
alter vcode1 dc = {vdd}
alter vcode2 dc = {vdd}
alter vcode3 dc = 0
op
let level = v(vwl)
set level7 = $&level
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = {vdd}
op
let level = v(vwl)
set level8 = $&level
alter vcode0 dc = {vdd}
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = {vdd}
op
let level = v(vwl)
set level9 = $&level
alter vcode0 dc = 0
alter vcode1 dc = {vdd}
alter vcode2 dc = 0
alter vcode3 dc = {vdd}
op
let level = v(vwl)
set level10 = $&level
alter vcode0 dc = {vdd}
alter vcode1 dc = {vdd}
alter vcode2 dc = 0
alter vcode3 dc = {vdd}
op
let level = v(vwl)
set level11 = $&level
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = {vdd}
alter vcode3 dc = {vdd}
op
let level = v(vwl)
set level12 = $&level
alter vcode0 dc = {vdd}
alter vcode1 dc = 0
alter vcode2 dc = {vdd}
alter vcode3 dc = {vdd}
op
let level = v(vwl)
set level13 = $&level
alter vcode0 dc = 0
alter vcode1 dc = {vdd}
alter vcode2 dc = {vdd}
alter vcode3 dc = {vdd}
op
let level = v(vwl)
set level14 = $&level
alter vcode0 dc = {vdd}
alter vcode1 dc = {vdd}
alter vcode2 dc = {vdd}
alter vcode3 dc = {vdd}
op
let level = v(vwl)
set level15 = $&level

compose levels values $level0 $level1 $level2 $level3 $level4 $level5 $level6 $level7 $level8 $level9 $level10 $level11 $level12 $level13 $level14 $level15
let steps = abs(levels[1,15] - levels[0,14])
let step_max = steps[0]
let index = 1
while index < 15
  if steps[index] > step_max
    let step_max = steps[index]
  end
  let index = index + 1
end
let offset_mv = (levels[15] - v(vref_source))*1e3
let headroom_mv = (v(vdd) - levels[15])*1e3
let step_max_mv = step_max*1e3
let level0_mv = levels[0]*1e3
let level15_mv = levels[15]*1e3
echo "offset_mv = $&offset_mv"
echo "headroom_mv = $&headroom_mv"
echo "step_max_mv = $&step_max_mv"
echo "level0_mv = $&level0_mv"
echo "level15_mv = $&level15_mv"
.endc
.end
