* HAMSUB calibration logic, cosimulated

* Sample the logic inputs at half supply
Acal_in [rst_n clk comp_mid] [cal_rst_n_d cal_clk_d cal_comp_d] hamsub_cal_adc
.model hamsub_cal_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* Run the state machine
* The outputs are low at the operating point and take their reset values only
* at the first input event (the first clock edge), so hold rst_n low past it.
Acal [cal_rst_n_d cal_clk_d cal_comp_d]
+ [cal_half_d cal_sat_d cal_done_d cal_short_d cal_trim4_d cal_trim3_d cal_trim2_d cal_trim1_d cal_trim0_d]
+ hamsub_cal_state
.model hamsub_cal_state d_cosim simulation="$ROOT/build/cosim/hamsub_cal_cosim.so" delay=50p

* Return to analog levels
Acal_out [cal_half_d cal_sat_d cal_done_d cal_short_d cal_trim4_d cal_trim3_d cal_trim2_d cal_trim1_d cal_trim0_d]
+ [cal_half_a cal_sat_a cal_done_a cal_short_a cal_trim4_a cal_trim3_a cal_trim2_a cal_trim1_a cal_trim0_a]
+ hamsub_cal_dac
.model hamsub_cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p

* Buffer onto the analog nodes
Xcal_buf_sat cal_sat cal_sat_a vdd 0 sg13g2_buf_2
Xcal_buf_done cal_done cal_done_a vdd 0 sg13g2_buf_2
Xcal_buf_short cal_short cal_short_a vdd 0 sg13g2_buf_2
Xcal_buf_trim4 trim4 cal_trim4_a vdd 0 sg13g2_buf_2
Xcal_buf_trim3 trim3 cal_trim3_a vdd 0 sg13g2_buf_2
Xcal_buf_trim2 trim2 cal_trim2_a vdd 0 sg13g2_buf_2
Xcal_buf_trim1 trim1 cal_trim1_a vdd 0 sg13g2_buf_2
Xcal_buf_trim0 trim0 cal_trim0_a vdd 0 sg13g2_buf_2
Xcal_buf_half trim_half cal_half_a vdd 0 sg13g2_buf_2
