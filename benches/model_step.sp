* gunmetal-iq fitted loop from lock: band fixed, clamp off, pump on, reference stepped ahead
* Run from its run folder, which holds fit.spice (the corner's fit) and case.spice (.param values:
* the band bits, vinit, fb_phase0, ref_phase0, ref_jump_at, ref_jump_s and tstop).

.include "fit.spice"
.param band0=0 band1=0 band2=0 band3=0 vinit={fit_win_mid} fb_phase0=0
.param ref_freq=156.25meg ref_phase0=3.2n ref_jump_at=1.6n ref_jump_s=0
.param tstop=1u tstep=0.5n max_step=10p
.include "case.spice"

.include "../model/vcodiv.spice"
.include "../model/pll_model.spice"

* supply and reference through 50 ohm
vvdd vdd 0 {fit_vdd}
nref ref_source vdd 0 reference
.model reference refclock freq={ref_freq} first={ref_phase0} jump_at={ref_jump_at} jump_s={ref_jump_s}
+ max_step={max_step}
rref ref_source ref 50

* fixed band, mid trim, everything on but the detector, clamp off
vband0 band0 0 {band0 * fit_vdd}
vband1 band1 0 {band1 * fit_vdd}
vband2 band2 0 {band2 * fit_vdd}
vband3 band3 0 {band3 * fit_vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {fit_vdd}
ven_bias en_bias 0 {fit_vdd}
ven_vco en_vco 0 {fit_vdd}
ven_div en_div 0 {fit_vdd}
ven_cp en_cp 0 {fit_vdd}
vclamp clamp 0 0
ven_det en_det 0 0
vdet_chop det_chop 0 0
vcmp_clk cmp_clk 0 0
vcmp_az cmp_az 0 0

* fitted loop, oscillator running from t = 0 at fb_phase0 and the filter charged to vinit
xmodel ref clk_cfg fb phase_ok vc_low vc_high cmp_out vctrl
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ en_bias en_vco en_div en_cp clamp en_det det_chop cmp_clk cmp_az vdd 0 pll_model
+ vinit={vinit} phase0={fb_phase0} max_step={max_step}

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
