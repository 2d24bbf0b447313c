* column periphery: precharge, write driver and sense amplifier of one bit

.subckt column bl blb pch_b wen din sae rst_n dout vdd vdda vss
xpre pch_b bl blb vdda precharge
xwrite wen din bl blb vdd vss write_driver
xsense sae bl blb rst_n dout vdd vss sense_amp

* dout runs 20 um to the output pin
xcdout dout vss cparasitic c=4f
.ends
