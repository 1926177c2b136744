* Device stress of the whole I/Q path and feedback divider through the enable edges, the detector's too
.include setup.spice
.include case.spice
.param qcoil=12 edge=1n kick=18u det_on=20n det_off=50n

* the time as a voltage, for pauses that set no breakpoint
vclock clock 0 pwl(0 0 1 1)

vsupply vdd 0 {vdd}

* each enable from its own two kit inverters, as pll_ctrl's outputs drive pll_top
ven en_in 0 pwl(0 0 {edge} 0 {edge + 100p} {vdd})
xbias_a en_in 0 0 vdd vdd bias_b sky130_fd_sc_hd__inv_1
xbias_b bias_b 0 0 vdd vdd en_bias sky130_fd_sc_hd__inv_1
xvco_a en_in 0 0 vdd vdd vco_b sky130_fd_sc_hd__inv_1
xvco_b vco_b 0 0 vdd vdd en_vco sky130_fd_sc_hd__inv_1
xdiv_a en_in 0 0 vdd vdd div_b sky130_fd_sc_hd__inv_1
xdiv_b div_b 0 0 vdd vdd en_div sky130_fd_sc_hd__inv_1

* the detector's enable rises and falls once the bias is up, as at the start and end of CAL
vdet det_in 0 pwl(0 0 {det_on} 0 {det_on + 100p} {vdd} {det_off} {vdd} {det_off + 100p} 0)
xdet_a det_in 0 0 vdd vdd det_b sky130_fd_sc_hd__inv_1
xdet_b det_b 0 0 vdd vdd en_det sky130_fd_sc_hd__inv_1

xbias vdd 0 en_bias ib_vco ib_div ib_buf ib_cp ib_det bias

vband0 band0 0 {band0}
vband1 band1 0 {band1}
vband2 band2 0 {band2}
vband3 band3 0 {band3}

vcontrol vcontrol 0 {control}
rcontrol vcontrol vctrl 10k
ccontrol vctrl 0 1.6p

xvco tap_p tap_n vctrl band0 band1 band2 band3 ib_vco en_vco vdd 0 vco q={qcoil}

* I/Q path as in pll_top, trim at its middle code, buffers into the serializer's 50 fF a side
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}
xdiv tap_p tap_n i_p i_n q_p q_n ib_div en_div vdd 0 div2_iq
xtrim i_p i_n q_p q_n trim0 trim1 trim2 trim3 trim4 vdd 0 iq_trim
xbuf i_p i_n q_p q_n oi_p oi_n oq_p oq_n ib_buf vdd 0 iq_buf
cload_ip oi_p 0 50f
cload_in oi_n 0 50f
cload_qp oq_p 0 50f
cload_qn oq_n 0 50f
xdet oi_p oi_n oq_p oq_n avg_p avg_n ib_det en_det vdd 0 iq_detector

* feedback divider
xdiv2 i_p i_n half_p half_n ib_div vdd 0 div2
xcml half_p half_n clk_div8 vdd 0 cml2cmos
xtspc clk_div8 fb vdd 0 tspc_div8

* 1 mV kicks once a nanosecond for the first 40 ns stand in for noise
ikick tap_p tap_n pulse(0 {kick} {edge} 10p 10p 30p 1n)
ikick_end tap_n tap_p pulse(0 {kick} {edge + 40n} 10p 10p 30p 1n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save $stress_nodes v(clock)
tran $case_step $case_stop 0 $case_step
.endc
.end
