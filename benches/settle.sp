lunwl_selftrim settle: the first 520 ns of the step deck, one-code steps at both ends of the range

* The same circuit and code sequence as benches/step.sp up to 519 ns, where its
* settle_ns is measured; the later steps and the switching word line are left
* out, so the crossings run about a third of the step deck's time.

.include $ROOT/benches/wlload.spice

.param vdd=1.2 vref=1.0

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100

* codes 2, 3, 2, 15, 14, 15 at 0, 100, 180, 260, 360 and 440 ns
vc0 c0_source 0 pwl(0 0 100n 0 100.1n {vdd} 180n {vdd} 180.1n 0 260n 0 260.1n {vdd} 360n {vdd} 360.1n 0 440n 0 440.1n {vdd})
vc1 c1_source 0 {vdd}
vc2 c2_source 0 pwl(0 0 260n 0 260.1n {vdd})
vc3 c3_source 0 pwl(0 0 260n 0 260.1n {vdd})
xc0 code0 c0_source vdd 0 sg13g2_buf_1
xc1 code1 c1_source vdd 0 sg13g2_buf_1
xc2 code2 c2_source vdd 0 sg13g2_buf_1
xc3 code3 c3_source vdd 0 sg13g2_buf_1

xdac vref code0 code1 code2 code3 vdac vdd 0 wl_dac
xregulator vdac vwl vwl vdd 0 wl_regulator

* the word-line load held idle
xen wl_en 0 vdd 0 sg13g2_buf_1
xload vwl wl_en vdd vdda 0 wl_load
xcvwl vwl 0 cparasitic c=12f

.control
set num_threads=1
option method=gear reltol=1e-4
save vwl
tran 100p 520n

* final levels, 1 ns before the next change
meas tran final3 find v(vwl) at=179n
meas tran final2 find v(vwl) at=259n
meas tran final14 find v(vwl) at=439n
meas tran final15b find v(vwl) at=519n

* last time outside the 10 mV band after each one-code step
let err = abs(v(vwl) - final3)
meas tran out_up_low when err=10m cross=last from=100n to=179n
let err = abs(v(vwl) - final2)
meas tran out_down_low when err=10m cross=last from=180n to=259n
let err = abs(v(vwl) - final14)
meas tran out_down_high when err=10m cross=last from=360n to=439n
let err = abs(v(vwl) - final15b)
meas tran out_up_high when err=10m cross=last from=440n to=519n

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
echo "settle_ns = $&settle_ns"
echo "settle_up_low_ns = $&settle_up_low_ns"
echo "settle_down_low_ns = $&settle_down_low_ns"
echo "settle_up_high_ns = $&settle_up_high_ns"
echo "settle_down_high_ns = $&settle_down_high_ns"
.endc
.end
