lunwl_selftrim dac_steps: the 16 levels of wl_dac alone by operating point, its output unloaded

.param vdd=1.2 vref=1.0

vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100

xdac vref code0 code1 code2 code3 vdac vdd 0 wl_dac
xcload vdac 0 cparasitic c=10f

* code from kit buffers; each bit of the swept code is a rail level at its buffer
vcode code 0 0
bcode0 code_source0 0 v = {vdd}*(v(code) - 2*floor(v(code)/2 + 0.01))
bcode1 code_source1 0 v = {vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
bcode2 code_source2 0 v = {vdd}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
bcode3 code_source3 0 v = {vdd}*floor(v(code)/8 + 0.01)
xcode0 code0 code_source0 vdd 0 sg13g2_buf_1
xcode1 code1 code_source1 vdd 0 sg13g2_buf_1
xcode2 code2 code_source2 vdd 0 sg13g2_buf_1
xcode3 code3 code_source3 vdd 0 sg13g2_buf_1

.control
set num_threads=1
save vdac vref code

* the default reltol lets a step move by up to 1 mV between Newton stops
option reltol=1e-6
dc vcode 0 15 1

let levels = v(vdac)
let taps = v(vref)*(27 + v(code))/42
let steps = levels[1,15] - levels[0,14]
let step_max_mv = 1e3*vecmax(abs(steps))
let step_min_mv = 1e3*vecmin(steps)
let error_max_mv = 1e3*vecmax(abs(levels - taps))
let level0_mv = 1e3*levels[0]
let level15_mv = 1e3*levels[15]
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "error_max_mv = $&error_max_mv"
echo "level0_mv = $&level0_mv"
echo "level15_mv = $&level15_mv"
.endc
.end
