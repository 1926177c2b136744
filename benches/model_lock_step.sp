* gunmetal-iq fitted loop in the lock band: pump on, clamp off, reference stepped ahead
* Run from its run folder, which holds fit.spice (a lock-band fit) and case.spice (.param values:
* vinit, fb_phase0, ref_phase0, ref_jump_at, ref_jump_s and tstop).

.include "fit.spice"
.param vinit={fit_win_mid} fb_phase0=0
.param ref_freq=156.25meg ref_phase0=3.2n ref_jump_at=1.6n ref_jump_s=0
.param tstop=1u tstep=0.5n max_step=10p
.include "case.spice"

.include "../model/vcodiv_lock.spice"
.include "../model/pll_model.spice"

* supply and reference through 50 ohm
vvdd vdd 0 {fit_vdd}
nref ref_source vdd 0 reference
.model reference refclock freq={ref_freq} first={ref_phase0} jump_at={ref_jump_at} jump_s={ref_jump_s}
+ max_step={max_step}
rref ref_source ref 50

* oscillator running from t = 0 at fb_phase0, phase detector, pump on and the filter charged to vinit
ven en 0 {fit_vdd}
vclamp clamp 0 0
xvcodiv vctrl fb 0 0 0 0 en vdd 0 vcodiv_model phase0={fb_phase0} max_step={max_step}
xpfd ref fb up dn 0 pfd_model
ncp up dn vctrl clamp en vdd 0 chargepump_fitted
.model chargepump_fitted chargepump
+ iup_lo={fit_iup_lo} iup_mid={fit_iup_mid} iup_hi={fit_iup_hi}
+ idn_lo={fit_idn_lo} idn_mid={fit_idn_mid} idn_hi={fit_idn_hi}
+ win_lo={fit_win_lo} win_mid={fit_win_mid} win_hi={fit_win_hi}
+ vclamp={fit_vclamp} rclamp={fit_rclamp} enable={fit_cp_enable}
+ share={fit_cp_share} lag={fit_cp_lag}
nfilter vctrl 0 loopfilter_fitted
.model loopfilter_fitted loopfilter r={fit_r} c1={fit_c1} c2={fit_c2} vinit={vinit}

.tran {tstep} {tstop} 0 {max_step}
.control
pre_osdi $inputdir/../build/osdi/vcodiv.osdi $inputdir/../build/osdi/refclock.osdi
pre_osdi $inputdir/../build/osdi/chargepump.osdi $inputdir/../build/osdi/loopfilter.osdi
set num_threads=1
save v(ref) v(fb) v(vctrl)
run
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata step.txt v(ref) v(fb) v(vctrl)
.endc
.end
