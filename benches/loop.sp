lunwl_selftrim loop: broken-loop gain of wl_dac and wl_regulator with the word-line load, codes 0 and 15

.include $ROOT/benches/wlload.spice

.param vdd=1.2 vref=1.0
.param bit0=0 bit1=0 bit2=0 bit3=0

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100

* code held by kit buffers
vc0 c0_source 0 {bit0*vdd}
vc1 c1_source 0 {bit1*vdd}
vc2 c2_source 0 {bit2*vdd}
vc3 c3_source 0 {bit3*vdd}
xc0 code0 c0_source vdd 0 sg13g2_buf_1
xc1 code1 c1_source vdd 0 sg13g2_buf_1
xc2 code2 c2_source vdd 0 sg13g2_buf_1
xc3 code3 c3_source vdd 0 sg13g2_buf_1

xdac vref code0 code1 code2 code3 vdac vdd 0 wl_dac
xregulator vdac vfb vwl vdd 0 wl_regulator

* loop opened at vfb: the inductor closes it for the operating point, the capacitor injects the test signal
lbreak vwl vfb 1G
cbreak vfb inject 1
vinject inject 0 dc 0 ac 1

* word-line load with the selected row idle and the wire to the row drivers
ven en_source 0 0
xen wl_en en_source vdd 0 sg13g2_buf_1
xload vwl wl_en vdd vdda 0 wl_load
xcvwl vwl 0 cparasitic c=12f

.control
set num_threads=1
save vwl vfb

ac dec 40 10k 1g
let loop = -v(vwl)/v(vfb)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf_code0 when mag=0 fall=1
meas ac phase_code0 find phase when mag=0 fall=1
meas ac dc_code0 find mag at=10k
set wr_singlescale
set wr_vecnames
wrdata loop_code0.txt mag phase
set ugf0 = $&ugf_code0
set phase0 = $&phase_code0
set dc0 = $&dc_code0

alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
reset
ac dec 40 10k 1g
let loop = -v(vwl)/v(vfb)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf_code15 when mag=0 fall=1
meas ac phase_code15 find phase when mag=0 fall=1
meas ac dc_code15 find mag at=10k
wrdata loop_code15.txt mag phase

* worst of the two codes; ngspice min() reduces one vector, so compare by hand
let pm_code0_deg = 180 + $phase0
let pm_code15_deg = 180 + phase_code15
let pm_deg = pm_code0_deg
if pm_code15_deg < pm_code0_deg
  let pm_deg = pm_code15_deg
end
let ugf_code0_mhz = $ugf0/1e6
let ugf_code15_mhz = ugf_code15/1e6
let ugf_mhz = ugf_code0_mhz
if ugf_code15_mhz > ugf_code0_mhz
  let ugf_mhz = ugf_code15_mhz
end
let dc_gain_db = $dc0
if dc_code15 < $dc0
  let dc_gain_db = dc_code15
end
echo "pm_deg = $&pm_deg"
echo "pm_code0_deg = $&pm_code0_deg"
echo "pm_code15_deg = $&pm_code15_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_code0_mhz = $&ugf_code0_mhz"
echo "ugf_code15_mhz = $&ugf_code15_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
