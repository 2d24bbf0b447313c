lunwl_selftrim regulator_pm: broken-loop gain of wl_regulator alone with a fixed word-line load, code 0 and code 15 levels

.param vdd=1.2 vref=1.0
.param top=0

vdd vdd 0 {vdd}
* code 0 level (tap 27 of 42) or code 15 level (vref)
vdac vdac 0 {vref*(27 + 15*top)/42}

xregulator vdac vfb vwl vdd 0 wl_regulator

* loop opened at vfb: the inductor closes it for the operating point, the capacitor injects the test signal
lbreak vwl vfb 1G
cbreak vfb inject 1
vinject inject 0 dc 0 ac 1

* word lines and row drivers as a fixed load: 5 uA (two rows of 25 fC at 100 MHz) and 60 fF
xrload vwl 0 0 rppd w=0.5e-6 l=385e-6
xcload vwl 0 cparasitic c=60f

.control
set num_threads=1
save vwl vfb

ac dec 40 10k 1g
let loop = -v(vwl)/v(vfb)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf_code0 when mag=0 fall=1
meas ac phase_code0 find phase when mag=0 fall=1
set ugf0 = $&ugf_code0
set phase0 = $&phase_code0

alterparam top=1
reset
ac dec 40 10k 1g
let loop = -v(vwl)/v(vfb)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf_code15 when mag=0 fall=1
meas ac phase_code15 find phase when mag=0 fall=1

let pm_code0_deg = 180 + $phase0
let pm_code15_deg = 180 + phase_code15
let pm_deg = pm_code0_deg
if pm_code15_deg < pm_code0_deg
  let pm_deg = pm_code15_deg
end
let ugf_code0_mhz = $ugf0/1e6
let ugf_code15_mhz = ugf_code15/1e6
echo "pm_deg = $&pm_deg"
echo "pm_code0_deg = $&pm_code0_deg"
echo "pm_code15_deg = $&pm_code15_deg"
echo "ugf_code0_mhz = $&ugf_code0_mhz"
echo "ugf_code15_mhz = $&ugf_code15_mhz"
.endc
.end
