* gunmetal-iq PLL top level, instances only
.subckt pll_top ref oi_p oi_n oq_p oq_n clk_cfg fb phase_ok vc_low vc_high cmp_out vctrl
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ en_bias en_vco en_div en_cp clamp en_det cmp_clk cmp_az vdd vss

* bias
xbias vdd vss en_bias ib_vco ib_div ib_buf ib_cp ib_det bias

* oscillator and I/Q path
xvco tap_p tap_n vctrl band0 band1 band2 band3 ib_vco en_vco vdd vss vco
xdiviq tap_p tap_n i_p i_n q_p q_n ib_div en_div vdd vss div2_iq
xtrim i_p i_n q_p q_n trim0 trim1 trim2 trim3 trim4 vdd vss iq_trim
xbuf i_p i_n q_p q_n oi_p oi_n oq_p oq_n ib_buf vdd vss iq_buf

* feedback divider
xdiv2 i_p i_n half_p half_n ib_div vdd vss div2
xcml half_p half_n clk_div8 vdd vss cml2cmos
xtspc clk_div8 fb vdd vss tspc_div8

* phase detector, pump and filter
xpfd ref fb up up_b dn dn_b vdd vss pfd
xlock ref fb up dn phase_ok vdd vss lock_det
xcp up up_b dn dn_b vctrl clamp ib_cp en_cp vdd vss cp
xfilter vctrl vss loop_filter
xmon vctrl vc_low vc_high vdd vss vctrl_mon

* I/Q calibration, held off in normal running
xdet oi_p oi_n oq_p oq_n avg_p avg_n ib_det en_det vdd vss iq_detector
xcmp avg_p avg_n cmp_clk cmp_az cmp_out vdd vss comparator

* logic clock
xrefdiv ref clk_cfg vdd vss refdiv2
.ends pll_top
