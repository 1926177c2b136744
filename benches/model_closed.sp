* gunmetal-iq closed behavioural loop: fitted model and control logic from reset
* Run from its run folder, which holds values.spice (the corner's fit, or the model's design
* values), case.spice (.param overrides, among them pll_ctrl_library, the logic's absolute path, and
* the case_* values of the model), stimulus.spice (sources on rst_n and the register port) and
* control.spice (the run, its pauses and the records it writes). The reference has a rising edge at
* ref_phase0 and every ref period from it; ref_jump_s moves every edge after ref_jump_at earlier, and
* the reference stays low from ref_stop_at.

.include "values.spice"
.param ref_freq=156.25meg ref_ppm=0 ref_phase0=1n ref_jump_at=1 ref_jump_s=0 ref_stop_at=1
.param rst_at=20n tstop=20u tstep=0.5n max_step=40p
.param case_vco_scale=1 case_scale_step=0 case_scale_at=1 case_iq_extra=0 case_det_extra=0
+ case_startup={fit_vco_startup}
.include "case.spice"
.include "stimulus.spice"

.include "../model/vcodiv.spice"
.include "../model/pll_model.spice"
.include "../model/pll_ctrl.spice"

* supply and reference through 50 ohm
vvdd vdd 0 {fit_vdd}
nref ref_source vdd 0 reference
.model reference refclock freq={ref_freq} ppm={ref_ppm} first={ref_phase0} jump_at={ref_jump_at}
+ jump_s={ref_jump_s} stop_at={ref_stop_at} max_step={max_step}
rref ref_source ref 50

* fitted loop
xmodel ref clk_cfg fb phase_ok vc_low vc_high cmp_out vctrl
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ en_bias en_vco en_div en_cp clamp en_det det_chop cmp_clk cmp_az vdd 0 pll_model
+ vco_scale={case_vco_scale} scale_step={case_scale_step} scale_at={case_scale_at} iq_extra={case_iq_extra}
+ det_extra={case_det_extra} startup={case_startup} max_step={max_step}

* the time as a voltage, for pauses that set no breakpoint
vclock clock 0 pwl(0 0 1 1)

* control logic
xctrl clk_cfg rst_n fb phase_ok vc_low vc_high cmp_out
+ reg_we reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ en_bias en_vco en_div en_cp clamp en_det det_chop cmp_clk cmp_az
+ locked lol cal_done cal_fail state2 state1 state0
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 vdd 0 pll_ctrl_model

.tran {tstep} {tstop} 0 {max_step}
.control
pre_osdi $inputdir/../build/osdi/vcodiv.osdi $inputdir/../build/osdi/refclock.osdi
pre_osdi $inputdir/../build/osdi/chargepump.osdi $inputdir/../build/osdi/loopfilter.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl) v(phase_ok) v(vc_low) v(vc_high) v(rst_n) v(clk_cfg) v(clock)
+ v(band0) v(band1) v(band2) v(band3) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(en_bias) v(en_vco) v(en_div) v(en_cp) v(clamp) v(en_det) v(det_chop) v(cmp_clk) v(cmp_az) v(cmp_out)
+ v(locked) v(lol) v(cal_done) v(cal_fail) v(state0) v(state1) v(state2)
+ v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
.endc
.include "control.spice"
.end
