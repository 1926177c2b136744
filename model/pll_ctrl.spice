* Control logic through d_cosim: the Verilator library of pll_ctrl between XSPICE bridges.
* The including deck defines .param pll_ctrl_library as the library's absolute path, and
* the logic levels follow fit_vdd unless supply is given.
.subckt pll_ctrl_model clk_cfg rst_n fb phase_ok vc_low vc_high cmp_out
+ reg_we reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ en_bias en_vco en_div en_cp clamp en_det det_chop cmp_clk cmp_az
+ locked lol cal_done cal_fail state2 state1 state0
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 vdd vss
+ library={pll_ctrl_library} supply={fit_vdd}

* inputs, most significant first as the wrapper's input vector
ain [clk_cfg rst_n fb phase_ok vc_low vc_high cmp_out reg_we reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [d_clk_cfg d_rst_n d_fb d_phase_ok d_vc_low d_vc_high d_cmp_out d_reg_we
+ d_reg_addr2 d_reg_addr1 d_reg_addr0 d_wdata7 d_wdata6 d_wdata5 d_wdata4
+ d_wdata3 d_wdata2 d_wdata1 d_wdata0] ctrl_adc

* Verilator lists the one-bit vector (rdata0) ahead of the 32-bit one
alogic [d_clk_cfg d_rst_n d_fb d_phase_ok d_vc_low d_vc_high d_cmp_out d_reg_we
+ d_reg_addr2 d_reg_addr1 d_reg_addr0 d_wdata7 d_wdata6 d_wdata5 d_wdata4
+ d_wdata3 d_wdata2 d_wdata1 d_wdata0]
+ [d_rdata0 d_band3 d_band2 d_band1 d_band0 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_en_bias d_en_vco d_en_div d_en_cp d_clamp d_en_det d_det_chop d_cmp_clk d_cmp_az
+ d_locked d_lol d_cal_done d_cal_fail d_state2 d_state1 d_state0
+ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1] ctrl_logic

* outputs
aout [d_band0 d_band1 d_band2 d_band3 d_trim0 d_trim1 d_trim2 d_trim3 d_trim4
+ d_en_bias d_en_vco d_en_div d_en_cp d_clamp d_en_det d_det_chop d_cmp_clk d_cmp_az
+ d_locked d_lol d_cal_done d_cal_fail d_state2 d_state1 d_state0
+ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0]
+ [band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ en_bias en_vco en_div en_cp clamp en_det det_chop cmp_clk cmp_az
+ locked lol cal_done cal_fail state2 state1 state0
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0] ctrl_dac

.model ctrl_adc adc_bridge(in_low={supply/2} in_high={supply/2} rise_delay=1p fall_delay=1p)
.model ctrl_logic d_cosim(simulation={library} delay=10p)
.model ctrl_dac dac_bridge(out_low=0 out_high={supply} t_rise=20p t_fall=20p)
.ends pll_ctrl_model
