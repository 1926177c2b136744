* Fitted behavioural loop: oscillator and dividers, phase detector, pump, filter, lock detector,
* window flags, logic clock and the I/Q calibration path

.subckt pll_model ref clk_cfg fb phase_ok vc_low vc_high cmp_out vctrl
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ en_bias en_vco en_div en_cp clamp en_det det_chop cmp_clk cmp_az vdd vss
+ vco_scale=1 scale_step=0 scale_at=1 iq_extra=0 det_extra=0 startup={fit_vco_startup} vinit=0 phase0=0
+ max_step=10p

* oscillator and dividers, running once bias, VCO and dividers are all enabled
ben_chain en_chain vss v={fit_vdd}*(v(en_bias,vss)>{fit_vdd/2})*(v(en_vco,vss)>{fit_vdd/2})*(v(en_div,vss)>{fit_vdd/2})
xvcodiv vctrl fb band0 band1 band2 band3 en_chain vdd vss vcodiv_model
+ vco_scale={vco_scale} scale_step={scale_step} scale_at={scale_at} startup={startup} phase0={phase0}
+ max_step={max_step}

* phase detector
xpfd ref fb up dn vss pfd_model

* pump, on with the bias, and filter
ben_pump en_pump vss v={fit_vdd}*(v(en_bias,vss)>{fit_vdd/2})*(v(en_cp,vss)>{fit_vdd/2})
ncp up dn vctrl clamp en_pump vdd vss chargepump_fitted
.model chargepump_fitted chargepump
+ iup_lo={fit_iup_lo} iup_mid={fit_iup_mid} iup_hi={fit_iup_hi}
+ idn_lo={fit_idn_lo} idn_mid={fit_idn_mid} idn_hi={fit_idn_hi}
+ win_lo={fit_win_lo} win_mid={fit_win_mid} win_hi={fit_win_hi}
+ vclamp={fit_vclamp} rclamp={fit_rclamp} enable={fit_cp_enable}
+ share={fit_cp_share} lag={fit_cp_lag}
nfilter vctrl vss loopfilter_fitted
.model loopfilter_fitted loopfilter r={fit_r} c1={fit_c1} c2={fit_c2} vinit={vinit}

* lock detector and window flags
xlock ref up dn phase_ok vss lockdet_model
bvc_low vc_low vss v={fit_vdd}*0.5*(1+tanh(({fit_vc_low}-v(vctrl,vss))/1m))
bvc_high vc_high vss v={fit_vdd}*0.5*(1+tanh((v(vctrl,vss)-{fit_vc_high})/1m))

* logic clock
xrefdiv ref clk_cfg vss refdiv2_model

* I/Q calibration path
xiq trim0 trim1 trim2 trim3 trim4 en_det det_chop cmp_clk cmp_az cmp_out vss iq_model
+ iq_extra={iq_extra} det_extra={det_extra}
.ends pll_model

* Tri-state phase detector. The reset pulse (up and dn both high) is the fitted one: the AND's
* delay plus the flip-flops' reset delay.
.subckt pfd_model ref fb up dn vss
aref [ref fb] [refd fbd] model_adc
aone one model_one
aup one refd null rst upd upbd pfd_dff
adn one fbd null rst dnd dnbd pfd_dff
aand [upd dnd] rst pfd_and
aout [upd dnd] [up dn] model_dac
.model pfd_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay={max(fit_pfd_reset-10e-12,1e-12)} fall_delay=1p)
.ends pfd_model

* Lock detector: up and dn sampled a fixed delay after the earlier of the reference and feedback
* edges, phase_ok high when both are low, renewed on the reference's falling edge. The earlier edge
* is where up or dn rises.
.subckt lockdet_model ref up dn phase_ok vss
ain [ref up dn] [refd upd dnd] model_adc
aone one model_one
aearly [upd dnd] early model_or
aarm one early null sampled armed armed_b lock_dff
adelay armed sampled lock_delay
aboth [upd dnd] quiet model_nor
asample quiet sampled null null ok ok_b lock_dff
aref_b refd ref_b model_inv
arenew ok ref_b null null renewed renewed_b renew_dff
aout [renewed] [phase_ok] model_dac
.model lock_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model lock_delay d_buffer(rise_delay={max(fit_lock_sample-20e-12,1e-12)} fall_delay=1p)
* phase_ok 222 ps after the reference's falling edge at tt, 1.8 V, 27 C (lock detector run 17, schematic),
* less the 13 ps of the bridges, the inverter and the flop's output
.model renew_dff d_dff(clk_delay=209p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.ends lockdet_model

* Reference divided by 2 for the logic; clk_cfg 366 ps after the reference's rising edge at tt, 1.8 V,
* 27 C (lock detector run 17, schematic), less the 12 ps of the bridges and the flop's output
.subckt refdiv2_model ref clk_cfg vss
ain [ref] [refd] model_adc
atoggle toggle_b refd null null toggle toggle_b div_dff
aout [toggle] [clk_cfg] model_dac
.model div_dff d_dff(clk_delay=354p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.ends refdiv2_model

* I/Q path: the trim code sets the I/Q error, the detector's average goes through its two-pole
* averager to a comparator clocked by cmp_clk. The comparator decides only once it has been
* auto-zeroed after en_det rose; before that its output stays low.
.subckt iq_model trim0 trim1 trim2 trim3 trim4 en_det det_chop cmp_clk cmp_az cmp_out vss
+ iq_extra=0 det_extra=0
bcode code vss v=(v(trim0,vss)>{fit_vdd/2})+2*(v(trim1,vss)>{fit_vdd/2})+4*(v(trim2,vss)>{fit_vdd/2})
+ +8*(v(trim3,vss)>{fit_vdd/2})+16*(v(trim4,vss)>{fit_vdd/2})
berror error vss v={fit_iq_mid}+{fit_trim_slope}*(v(code,vss)-16)+{iq_extra}
bdetector detector vss v=(v(en_det,vss)>{fit_vdd/2})*({fit_det_gain}*v(error,vss)*(v(det_chop,vss)>{fit_vdd/2}?-1:1)
+ +{fit_det_offset}+{det_extra*fit_det_gain})

* averager, 2 x 10 ns
raverage1 detector average1 10k
caverage1 average1 vss 1p
raverage2 average1 average 10k
caverage2 average vss 1p

* comparator, its residual offset after auto-zero at the input
bdecide decide vss v={fit_vdd}*0.5*(1+tanh((v(average,vss)-{fit_cmp_offset})/100u))
ain [decide cmp_clk cmp_az en_det] [decided clock zeroing enabled] model_adc
aaz_end zeroing zero_done model_inv
aclear enabled disabled model_inv
azeroed one zero_done null disabled zeroed zeroed_b az_dff
aone one model_one
agate [decided zeroed] valid model_and
alatch valid clock null null out out_b cmp_dff
aout [out] [cmp_out] model_dac
.model az_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model cmp_dff d_dff(clk_delay=100p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.ends iq_model

* Shared digital models, every delay in picoseconds
.model model_adc adc_bridge(in_low={fit_vdd/2} in_high={fit_vdd/2} rise_delay=1p fall_delay=1p)
.model model_dac dac_bridge(out_low=0 out_high={fit_vdd} t_rise=20p t_fall=20p)
.model model_one d_pullup(load=1f)
.model model_or d_or(rise_delay=1p fall_delay=1p)
.model model_nor d_nor(rise_delay=1p fall_delay=1p)
.model model_and d_and(rise_delay=1p fall_delay=1p)
.model model_inv d_inverter(rise_delay=1p fall_delay=1p)
