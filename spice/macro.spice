* the macro: array, periphery, timing and the word-line regulator
* floorplan estimate: array 92 um wide and 64 um tall, periphery below, row drivers at the left

.subckt lunwl_macro clk rst_n en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 code0 code1 code2 code3 vref vwl vdd vdda vss

* input latches, transparent while lat_g is low
xlen en_l en lat_g rst_n vdd vss sg13g2_dllrq_1
xlwe we_l we lat_g rst_n vdd vss sg13g2_dllrq_1
xla0 al0 a0 lat_g rst_n vdd vss sg13g2_dllrq_1
xla1 al1 a1 lat_g rst_n vdd vss sg13g2_dllrq_1
xla2 al2 a2 lat_g rst_n vdd vss sg13g2_dllrq_1
xla3 al3 a3 lat_g rst_n vdd vss sg13g2_dllrq_1
xld0 dl0 d0 lat_g rst_n vdd vss sg13g2_dllrq_1
xld1 dl1 d1 lat_g rst_n vdd vss sg13g2_dllrq_1
xld2 dl2 d2 lat_g rst_n vdd vss sg13g2_dllrq_1
xld3 dl3 d3 lat_g rst_n vdd vss sg13g2_dllrq_1
xld4 dl4 d4 lat_g rst_n vdd vss sg13g2_dllrq_1
xld5 dl5 d5 lat_g rst_n vdd vss sg13g2_dllrq_1
xld6 dl6 d6 lat_g rst_n vdd vss sg13g2_dllrq_1
xld7 dl7 d7 lat_g rst_n vdd vss sg13g2_dllrq_1
xld8 dl8 d8 lat_g rst_n vdd vss sg13g2_dllrq_1
xld9 dl9 d9 lat_g rst_n vdd vss sg13g2_dllrq_1
xld10 dl10 d10 lat_g rst_n vdd vss sg13g2_dllrq_1
xld11 dl11 d11 lat_g rst_n vdd vss sg13g2_dllrq_1
xld12 dl12 d12 lat_g rst_n vdd vss sg13g2_dllrq_1
xld13 dl13 d13 lat_g rst_n vdd vss sg13g2_dllrq_1
xld14 dl14 d14 lat_g rst_n vdd vss sg13g2_dllrq_1
xld15 dl15 d15 lat_g rst_n vdd vss sg13g2_dllrq_1

* predecode: pa from a1 a0, pb from a3 a2
xpda al0 al1 pa0 pa1 pa2 pa3 vdd vss predecoder
xpdb al2 al3 pb0 pb1 pb2 pb3 vdd vss predecoder

* row drivers, last gates on vwl
xrd0 pa0 pb0 wl_en wl0 vwl vdd vss row_driver
xrd1 pa1 pb0 wl_en wl1 vwl vdd vss row_driver
xrd2 pa2 pb0 wl_en wl2 vwl vdd vss row_driver
xrd3 pa3 pb0 wl_en wl3 vwl vdd vss row_driver
xrd4 pa0 pb1 wl_en wl4 vwl vdd vss row_driver
xrd5 pa1 pb1 wl_en wl5 vwl vdd vss row_driver
xrd6 pa2 pb1 wl_en wl6 vwl vdd vss row_driver
xrd7 pa3 pb1 wl_en wl7 vwl vdd vss row_driver
xrd8 pa0 pb2 wl_en wl8 vwl vdd vss row_driver
xrd9 pa1 pb2 wl_en wl9 vwl vdd vss row_driver
xrd10 pa2 pb2 wl_en wl10 vwl vdd vss row_driver
xrd11 pa3 pb2 wl_en wl11 vwl vdd vss row_driver
xrd12 pa0 pb3 wl_en wl12 vwl vdd vss row_driver
xrd13 pa1 pb3 wl_en wl13 vwl vdd vss row_driver
xrd14 pa2 pb3 wl_en wl14 vwl vdd vss row_driver
xrd15 pa3 pb3 wl_en wl15 vwl vdd vss row_driver
xrdrep vdd vdd wl_en rwl vwl vdd vss row_driver

xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 rbl rblb vdda vss array

* columns
xcol0 bl0 blb0 pch_b wen dl0 sae rst_n q0 vdd vdda vss column
xcol1 bl1 blb1 pch_b wen dl1 sae rst_n q1 vdd vdda vss column
xcol2 bl2 blb2 pch_b wen dl2 sae rst_n q2 vdd vdda vss column
xcol3 bl3 blb3 pch_b wen dl3 sae rst_n q3 vdd vdda vss column
xcol4 bl4 blb4 pch_b wen dl4 sae rst_n q4 vdd vdda vss column
xcol5 bl5 blb5 pch_b wen dl5 sae rst_n q5 vdd vdda vss column
xcol6 bl6 blb6 pch_b wen dl6 sae rst_n q6 vdd vdda vss column
xcol7 bl7 blb7 pch_b wen dl7 sae rst_n q7 vdd vdda vss column
xcol8 bl8 blb8 pch_b wen dl8 sae rst_n q8 vdd vdda vss column
xcol9 bl9 blb9 pch_b wen dl9 sae rst_n q9 vdd vdda vss column
xcol10 bl10 blb10 pch_b wen dl10 sae rst_n q10 vdd vdda vss column
xcol11 bl11 blb11 pch_b wen dl11 sae rst_n q11 vdd vdda vss column
xcol12 bl12 blb12 pch_b wen dl12 sae rst_n q12 vdd vdda vss column
xcol13 bl13 blb13 pch_b wen dl13 sae rst_n q13 vdd vdda vss column
xcol14 bl14 blb14 pch_b wen dl14 sae rst_n q14 vdd vdda vss column
xcol15 bl15 blb15 pch_b wen dl15 sae rst_n q15 vdd vdda vss column
xprerep pch_b rbl rblb vdda precharge

xtiming clk en_l we_l rbl pch_b lat_g wl_en sae wen vdd vss timing

* word-line level
xdac vref code0 code1 code2 code3 vdac vdd vss wl_dac
xregulator vdac vwl vwl vdd vss wl_regulator

* control wires, floorplan estimate at 0.2 fF/um
xcclk clk vss cparasitic c=16f
xcwlen wl_en vss cparasitic c=15f
xcpch pch_b vss cparasitic c=20f
xcsae sae vss cparasitic c=20f
xcwen wen vss cparasitic c=20f
xclatg lat_g vss cparasitic c=20f
xcpa0 pa0 vss cparasitic c=13f
xcpb0 pb0 vss cparasitic c=13f
xcpa1 pa1 vss cparasitic c=13f
xcpb1 pb1 vss cparasitic c=13f
xcpa2 pa2 vss cparasitic c=13f
xcpb2 pb2 vss cparasitic c=13f
xcpa3 pa3 vss cparasitic c=13f
xcpb3 pb3 vss cparasitic c=13f
xcvwl vwl vss cparasitic c=15f
.ends
