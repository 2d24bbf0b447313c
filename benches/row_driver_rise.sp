lunwl_selftrim row_driver_rise: word-line rise of one row driver at the code 7 level, the first probe of the search, with one row of cells

.include $ROOT/spice/array.spice
.include $ROOT/build/xschem/bitcell.spice

.param vdd=1.2 vref=1.0
.param vlevel={vref*34/42}

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* regulator output without its 2 pF of decoupling, which moved the rise by less than 0.1 ps
vlevel level 0 {vlevel}
rlevel level vwl 20

* predecoded lines held high, wl_en from the timing block's kind of driver
vpa pa_source 0 {vdd}
vpb pb_source 0 {vdd}
ven en_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n 1)
xpa pa pa_source vdd 0 sg13g2_buf_1
xpb pb pb_source vdd 0 sg13g2_buf_1
xen wl_en en_source vdd 0 sg13g2_buf_4

* gates of the sixteen other drivers on wl_en (48 fF with the replica row's) and 64 um of wire
xcen wl_en 0 cparasitic c=61f

xdut pa pb wl_en wl vwl vdd 0 row_driver
xrow wl vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda 0 array_row

.control
set num_threads=1
option method=gear reltol=1e-4
save wl wl_en vwl vdd xdut.wlb
tran 10p 8n 0 5p

meas tran level find v(vwl) at=0.9n
let target = 0.9*level
meas tran supply find v(vdd) at=0.9n
let half = 0.5*supply
meas tran t_en when v(wl_en)=half rise=1
meas tran t_wl when v(wl)=target rise=1
meas tran t_gate when v(xdut.wlb)=half fall=1
let rise_ns = (t_wl - t_en)*1e9
let gate_ns = (t_gate - t_en)*1e9
let level_mv = level*1e3
echo "rise_ns = $&rise_ns"
echo "gate_ns = $&gate_ns"
echo "level_mv = $&level_mv"
.endc
.end
