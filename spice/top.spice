* the IP: the macro and lunwl_ctrl

.subckt lunwl_selftrim clk rst_n en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 recal q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ready cal_fail cal_clip cal_floor code0 code1 code2 code3 vref vwl vdd vdda vss

* logic inputs
* one threshold for both levels: with two, a clock edge passes through x, and
* Icarus counts 1 to x and x to 0 as two falling edges
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
alogic_in [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 recal d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 a3 a2 a1 a0 we en rst_n clk]
+ [g_q15 g_q14 g_q13 g_q12 g_q11 g_q10 g_q9 g_q8 g_q7 g_q6 g_q5 g_q4 g_q3 g_q2 g_q1 g_q0 g_recal g_d15 g_d14 g_d13 g_d12 g_d11 g_d10 g_d9 g_d8 g_d7 g_d6 g_d5 g_d4 g_d3 g_d2 g_d1 g_d0 g_a3 g_a2 g_a1 g_a0 g_we g_en g_rst_n g_clk] to_logic

* lunwl_ctrl, co-simulated in Icarus
.model lunwl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lunwl_ctrl.vvp"] delay=10p
actrl [g_q15 g_q14 g_q13 g_q12 g_q11 g_q10 g_q9 g_q8 g_q7 g_q6 g_q5 g_q4 g_q3 g_q2 g_q1 g_q0 g_recal g_d15 g_d14 g_d13 g_d12 g_d11 g_d10 g_d9 g_d8 g_d7 g_d6 g_d5 g_d4 g_d3 g_d2 g_d1 g_d0 g_a3 g_a2 g_a1 g_a0 g_we g_en g_rst_n g_clk]
+ [g_m_rst_n g_cal_floor g_cal_clip g_cal_fail g_ready g_code3 g_code2 g_code1 g_code0 g_m_din15 g_m_din14 g_m_din13 g_m_din12 g_m_din11 g_m_din10 g_m_din9 g_m_din8 g_m_din7 g_m_din6 g_m_din5 g_m_din4 g_m_din3 g_m_din2 g_m_din1 g_m_din0 g_m_addr3 g_m_addr2 g_m_addr1 g_m_addr0 g_m_we g_m_en] lunwl_logic

* logic outputs, each into a kit buffer as the synthesised logic will drive it
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
alogic_out [g_m_rst_n g_cal_floor g_cal_clip g_cal_fail g_ready g_code3 g_code2 g_code1 g_code0 g_m_din15 g_m_din14 g_m_din13 g_m_din12 g_m_din11 g_m_din10 g_m_din9 g_m_din8 g_m_din7 g_m_din6 g_m_din5 g_m_din4 g_m_din3 g_m_din2 g_m_din1 g_m_din0 g_m_addr3 g_m_addr2 g_m_addr1 g_m_addr0 g_m_we g_m_en]
+ [l_m_rst_n l_cal_floor l_cal_clip l_cal_fail l_ready l_code3 l_code2 l_code1 l_code0 l_m_din15 l_m_din14 l_m_din13 l_m_din12 l_m_din11 l_m_din10 l_m_din9 l_m_din8 l_m_din7 l_m_din6 l_m_din5 l_m_din4 l_m_din3 l_m_din2 l_m_din1 l_m_din0 l_m_addr3 l_m_addr2 l_m_addr1 l_m_addr0 l_m_we l_m_en] to_analog

xb_cal_floor cal_floor l_cal_floor vdd vss sg13g2_buf_1
xb_cal_clip cal_clip l_cal_clip vdd vss sg13g2_buf_1
xb_cal_fail cal_fail l_cal_fail vdd vss sg13g2_buf_1
xb_ready ready l_ready vdd vss sg13g2_buf_1
xb_code3 code3 l_code3 vdd vss sg13g2_buf_1
xb_code2 code2 l_code2 vdd vss sg13g2_buf_1
xb_code1 code1 l_code1 vdd vss sg13g2_buf_1
xb_code0 code0 l_code0 vdd vss sg13g2_buf_1
xb_din0 m_din0 l_m_din0 vdd vss sg13g2_buf_1
xb_din1 m_din1 l_m_din1 vdd vss sg13g2_buf_1
xb_din2 m_din2 l_m_din2 vdd vss sg13g2_buf_1
xb_din3 m_din3 l_m_din3 vdd vss sg13g2_buf_1
xb_din4 m_din4 l_m_din4 vdd vss sg13g2_buf_1
xb_din5 m_din5 l_m_din5 vdd vss sg13g2_buf_1
xb_din6 m_din6 l_m_din6 vdd vss sg13g2_buf_1
xb_din7 m_din7 l_m_din7 vdd vss sg13g2_buf_1
xb_din8 m_din8 l_m_din8 vdd vss sg13g2_buf_1
xb_din9 m_din9 l_m_din9 vdd vss sg13g2_buf_1
xb_din10 m_din10 l_m_din10 vdd vss sg13g2_buf_1
xb_din11 m_din11 l_m_din11 vdd vss sg13g2_buf_1
xb_din12 m_din12 l_m_din12 vdd vss sg13g2_buf_1
xb_din13 m_din13 l_m_din13 vdd vss sg13g2_buf_1
xb_din14 m_din14 l_m_din14 vdd vss sg13g2_buf_1
xb_din15 m_din15 l_m_din15 vdd vss sg13g2_buf_1
xb_addr0 m_addr0 l_m_addr0 vdd vss sg13g2_buf_1
xb_addr1 m_addr1 l_m_addr1 vdd vss sg13g2_buf_1
xb_addr2 m_addr2 l_m_addr2 vdd vss sg13g2_buf_1
xb_addr3 m_addr3 l_m_addr3 vdd vss sg13g2_buf_1
xb_we m_we l_m_we vdd vss sg13g2_buf_1
xb_en m_en l_m_en vdd vss sg13g2_buf_1
* the macro reset fans out to the 22 input latches and the output latches of the 16 sense amplifiers, so it gets a 4x buffer
xb_m_rst_n m_rst_n l_m_rst_n vdd vss sg13g2_buf_4

xmacro clk m_rst_n m_en m_we m_addr0 m_addr1 m_addr2 m_addr3 m_din0 m_din1 m_din2 m_din3 m_din4 m_din5 m_din6 m_din7 m_din8 m_din9 m_din10 m_din11 m_din12 m_din13 m_din14 m_din15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 code0 code1 code2 code3 vref vwl vdd vdda vss lunwl_macro

* logic to macro wires, 20 um each
xc_m_en m_en vss cparasitic c=4f
xc_m_rst_n m_rst_n vss cparasitic c=4f
xc_m_we m_we vss cparasitic c=4f
xc_m_addr0 m_addr0 vss cparasitic c=4f
xc_m_addr1 m_addr1 vss cparasitic c=4f
xc_m_addr2 m_addr2 vss cparasitic c=4f
xc_m_addr3 m_addr3 vss cparasitic c=4f
xc_m_din0 m_din0 vss cparasitic c=4f
xc_m_din1 m_din1 vss cparasitic c=4f
xc_m_din2 m_din2 vss cparasitic c=4f
xc_m_din3 m_din3 vss cparasitic c=4f
xc_m_din4 m_din4 vss cparasitic c=4f
xc_m_din5 m_din5 vss cparasitic c=4f
xc_m_din6 m_din6 vss cparasitic c=4f
xc_m_din7 m_din7 vss cparasitic c=4f
xc_m_din8 m_din8 vss cparasitic c=4f
xc_m_din9 m_din9 vss cparasitic c=4f
xc_m_din10 m_din10 vss cparasitic c=4f
xc_m_din11 m_din11 vss cparasitic c=4f
xc_m_din12 m_din12 vss cparasitic c=4f
xc_m_din13 m_din13 vss cparasitic c=4f
xc_m_din14 m_din14 vss cparasitic c=4f
xc_m_din15 m_din15 vss cparasitic c=4f
xc_code0 code0 vss cparasitic c=4f
xc_code1 code1 vss cparasitic c=4f
xc_code2 code2 vss cparasitic c=4f
xc_code3 code3 vss cparasitic c=4f
.ends
