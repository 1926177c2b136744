* VCO and I/Q divider device stress, from enable to the settled swing
.include setup.spice
.include case.spice
.param qcoil=12 edge=1n kick=18u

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
xbias vdd 0 en_bias ib_vco ib_div ib_buf ib_cp ib_det bias

* div2 shares ib_div, so its mirror input sits on that branch
xdiv2_input ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

vband0 band0 0 {band0}
vband1 band1 0 {band1}
vband2 band2 0 {band2}
vband3 band3 0 {band3}

vcontrol vcontrol 0 {control}
rcontrol vcontrol vctrl 10k
ccontrol vctrl 0 1.6p

xvco tap_p tap_n vctrl band0 band1 band2 band3 ib_vco en_vco vdd 0 vco q={qcoil}

xdiv tap_p tap_n i_p i_n q_p q_n ib_div en_div vdd 0 div2_iq
ci_p i_p 0 40f
ci_n i_n 0 40f
cq_p q_p 0 40f
cq_n q_n 0 40f

* 1 mV kicks once a nanosecond for the first 40 ns stand in for noise
ikick tap_p tap_n pulse(0 {kick} {edge} 10p 10p 30p 1n)
ikick_end tap_n tap_p pulse(0 {kick} {edge + 40n} 10p 10p 30p 1n)

* The run pauses where its include asks, and the bench writes the record and goes on.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save $stress_nodes v(clock)
tran $case_step $case_stop 0 $case_step
.endc
.end
