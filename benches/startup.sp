lunwl_selftrim startup: wl_dac and wl_regulator with the word-line load from a supply ramp, code 15

.include $ROOT/benches/wlload.spice

.param vdd=1.2 vref=1.0

vdd vdd 0 pwl(0 0 100n {vdd})
vdda vdda 0 pwl(0 0 100n {vdd})
vref vref_source 0 pwl(0 0 100n {vref})
rref vref_source vref 100

* code 15 and an idle word line from kit tie cells
xhigh high vdd 0 sg13g2_tiehi
xlow wl_en vdd 0 sg13g2_tielo

xdac vref high high high high vdac vdd 0 wl_dac
xregulator vdac vwl vwl vdd 0 wl_regulator
xload vwl wl_en vdd vdda 0 wl_load
xcvwl vwl 0 cparasitic c=12f

.control
set num_threads=1
option method=gear reltol=1e-4
save vwl vdac
tran 100p 800n

meas tran final find v(vwl) at=799n
meas tran target find v(vdac) at=799n
meas tran peak max v(vwl) from=100n to=800n

* last time outside 10 mV of the code 15 tap, so a level that never comes up runs to the end
let outside = (abs(v(vwl) - target) gt 10m) * time
meas tran out_last max outside from=100n to=799n
let settle_ns = (out_last - 100n)*1e9
if settle_ns < 0
  let settle_ns = 0
end
let overshoot_mv = (peak - final)*1e3
let level_error_mv = (final - target)*1e3
echo "settle_ns = $&settle_ns"
echo "overshoot_mv = $&overshoot_mv"
echo "level_error_mv = $&level_error_mv"
.endc
.end
