lunwl_selftrim step: wl_dac and wl_regulator with the word-line load, code steps and a switching word line

.include $ROOT/benches/wlload.spice

.param vdd=1.2 vref=1.0

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100

* codes 2, 3, 2, 15, 14, 15, 7, 0, 1, 8, 11, 15, 7, 11, 3, 7, 8 at 0, 100, 180, 260, 360, 440, 520, 620, 700, 780, 860, 960, 1110, 1210, 1360, 1460 and 1610 ns
vc0 c0_source 0 pwl(0 0 100n 0 100.1n {vdd} 180n {vdd} 180.1n 0 260n 0 260.1n {vdd} 360n {vdd} 360.1n 0 440n 0 440.1n {vdd} 620n {vdd} 620.1n 0 700n 0 700.1n {vdd} 780n {vdd} 780.1n 0 860n 0 860.1n {vdd} 1610n {vdd} 1610.1n 0)
vc1 c1_source 0 pwl(0 {vdd} 620n {vdd} 620.1n 0 860n 0 860.1n {vdd} 1610n {vdd} 1610.1n 0)
vc2 c2_source 0 pwl(0 0 260n 0 260.1n {vdd} 620n {vdd} 620.1n 0 960n 0 960.1n {vdd} 1210n {vdd} 1210.1n 0 1460n 0 1460.1n {vdd} 1610n {vdd} 1610.1n 0)
vc3 c3_source 0 pwl(0 0 260n 0 260.1n {vdd} 520n {vdd} 520.1n 0 780n 0 780.1n {vdd} 1110n {vdd} 1110.1n 0 1210n 0 1210.1n {vdd} 1360n {vdd} 1360.1n 0 1610n 0 1610.1n {vdd})
xc0 code0 c0_source vdd 0 sg13g2_buf_1
xc1 code1 c1_source vdd 0 sg13g2_buf_1
xc2 code2 c2_source vdd 0 sg13g2_buf_1
xc3 code3 c3_source vdd 0 sg13g2_buf_1

xdac vref code0 code1 code2 code3 vdac vdd 0 wl_dac
xregulator vdac vwl vwl vdd 0 wl_regulator

* word lines pulsed at 100 MHz from 1710 ns, 5 ns high
ven en_source 0 pulse(0 {vdd} 1710n 100p 100p 4.9n 10n 10)
xen wl_en en_source vdd 0 sg13g2_buf_1
xload vwl wl_en vdd vdda 0 wl_load
xcvwl vwl 0 cparasitic c=12f

.control
set num_threads=1
option method=gear reltol=1e-4
save vwl vdac
tran 100p 1820n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vwl) v(vdac)

* final levels, 1 ns before the next change
meas tran final3 find v(vwl) at=179n
meas tran final2 find v(vwl) at=259n
meas tran final15 find v(vwl) at=359n
meas tran final14 find v(vwl) at=439n
meas tran final15b find v(vwl) at=519n
meas tran final7 find v(vwl) at=619n
* where the first probe writes, 4 cycles after the step from 15 to 7
meas tran wait8 find v(vwl) at=560n
meas tran final0 find v(vwl) at=699n
meas tran final1 find v(vwl) at=779n
meas tran final8 find v(vwl) at=859n
meas tran final11 find v(vwl) at=959n
meas tran final15c find v(vwl) at=1109n
meas tran final7b find v(vwl) at=1209n
meas tran final11b find v(vwl) at=1359n
meas tran final3b find v(vwl) at=1459n
meas tran final7c find v(vwl) at=1609n
meas tran final8b find v(vwl) at=1709n

* last time outside the band after each one-code step
let err = abs(v(vwl) - final3)
meas tran out_up_low when err=10m cross=last from=100n to=179n
let err = abs(v(vwl) - final2)
meas tran out_down_low when err=10m cross=last from=180n to=259n
let err = abs(v(vwl) - final14)
meas tran out_down_high when err=10m cross=last from=360n to=439n
let err = abs(v(vwl) - final15b)
meas tran out_up_high when err=10m cross=last from=440n to=519n
let err = abs(v(vwl) - final7)
meas tran out_eight when err=2m cross=last from=520n to=619n
let err = abs(v(vwl) - final1)
meas tran out_01 when err=10m cross=last from=700n to=779n

* upward steps of four codes, to 2 mV
let err = abs(v(vwl) - final7c)
meas tran out_up4_low when err=2m cross=last from=1460n to=1609n
let err = abs(v(vwl) - final11b)
meas tran out_up4_high when err=2m cross=last from=1210n to=1359n
let err = abs(v(vwl) - final15c)
meas tran out_up4_top when err=2m cross=last from=960n to=1109n

* droop of the settled level while the word line switches
meas tran low_wl min v(vwl) from=1710n to=1820n

let settle_up_low_ns = (out_up_low - 100n)*1e9
let settle_down_low_ns = (out_down_low - 180n)*1e9
let settle_down_high_ns = (out_down_high - 360n)*1e9
let settle_up_high_ns = (out_up_high - 440n)*1e9
let settle_ns = settle_up_low_ns
if settle_down_low_ns > settle_ns
  let settle_ns = settle_down_low_ns
end
if settle_up_high_ns > settle_ns
  let settle_ns = settle_up_high_ns
end
if settle_down_high_ns > settle_ns
  let settle_ns = settle_down_high_ns
end
let settle8_2mv_ns = (out_eight - 520n)*1e9
let error8_at_wait_mv = (wait8 - final7)*1e3
let settle01_ns = (out_01 - 700n)*1e9
let settle_up4_low_2mv_ns = (out_up4_low - 1460n)*1e9
let settle_up4_high_2mv_ns = (out_up4_high - 1210n)*1e9
let settle_up4_top_2mv_ns = (out_up4_top - 960n)*1e9
* the search steps up by four codes only from 7 to 11; 3 to 7 and 11 to 15 are printed beside it
let settle_up4_2mv_ns = settle_up4_high_2mv_ns
let droop_mv = (final8b - low_wl)*1e3
let step_low_mv = (final3 - final2)*1e3
let step_high_mv = (final15b - final14)*1e3
echo "settle_ns = $&settle_ns"
echo "settle_up_low_ns = $&settle_up_low_ns"
echo "settle_down_low_ns = $&settle_down_low_ns"
echo "settle_up_high_ns = $&settle_up_high_ns"
echo "settle_down_high_ns = $&settle_down_high_ns"
echo "settle8_2mv_ns = $&settle8_2mv_ns"
echo "error8_at_wait_mv = $&error8_at_wait_mv"
echo "settle01_ns = $&settle01_ns"
echo "settle_up4_2mv_ns = $&settle_up4_2mv_ns"
echo "settle_up4_low_2mv_ns = $&settle_up4_low_2mv_ns"
echo "settle_up4_high_2mv_ns = $&settle_up4_high_2mv_ns"
echo "settle_up4_top_2mv_ns = $&settle_up4_top_2mv_ns"
echo "droop_mv = $&droop_mv"
echo "step_low_mv = $&step_low_mv"
echo "step_high_mv = $&step_high_mv"
.endc
.end
