* gunmetal-iq lock detector driven by the phase detector, with the pump and filter as its load
.include lockdet_setup.spice
.param offset=0 period=6.4n edge=50p first=2n fb_on=1 swing=0

* supply, bias and pump on, clamp off as in ACQUIRE
vvdd vdd 0 {vdd}
ven_bias en_bias 0 {vdd}
ven_cp en_cp 0 {vdd}
vclamp clamp 0 0

* reference and feedback clocks through 50 Ohm, with smooth 50 ps edges and no breakpoints;
* the feedback's rising edges come offset after the reference's, and fb_on=0 stops the feedback.
* swing moves the feedback in and out of lock, from offset to offset + swing and back every four cycles.
bref ref_source 0 v={vdd}*0.5*(1+tanh({2.2*period/(6.283185307*edge)}*sin(6.283185307*(time-{first})/{period})))
rref ref_source ref 50
bfb fb_source 0 v={vdd*fb_on}*0.5*(1+tanh({2.2*period/(6.283185307*edge)}*sin(6.283185307*(time-{first}-{offset}
+ -{swing}*0.5*(1-cos(6.283185307*(time-{first})/({4*period}))))/{period})))
rfb fb_source fb 50

* blocks
xbias vdd 0 en_bias vdd vdd vdd ib_cp vdd bias
xpfd ref fb up up_b dn dn_b vdd 0 pfd
xlock ref fb up dn phase_ok vdd 0 lock_det
xcp up up_b dn dn_b vctrl clamp ib_cp en_cp vdd 0 cp
xfilter vctrl 0 loop_filter
xrefdiv ref clk_cfg vdd 0 refdiv2
.ic v(vctrl)={(vdd - 0.1)/2} v(xfilter.zero)={(vdd - 0.1)/2}

* register input and clock tree of the logic
cphase_ok phase_ok 0 5f
cclk_cfg clk_cfg 0 50f

* The judged cycles end at the last rising reference edge (40.4 ns). Each run stops 2 ns after it,
* which still holds that edge's reset pulse, sample edges and clk_cfg edge.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam offset=0
reset
tran 20p 42.4n
wrdata lockdet_lock.txt v(ref) v(fb) v(up) v(dn) v(xlock.sample_up) v(xlock.sample_dn) v(phase_ok) v(clk_cfg)
alterparam offset=-50p
reset
tran 20p 42.4n
wrdata lockdet_lock_early.txt v(ref) v(fb) v(up) v(dn) v(xlock.sample_up) v(xlock.sample_dn) v(phase_ok) v(clk_cfg)
alterparam offset=50p
reset
tran 20p 42.4n
wrdata lockdet_lock_late.txt v(ref) v(fb) v(up) v(dn) v(xlock.sample_up) v(xlock.sample_dn) v(phase_ok) v(clk_cfg)
alterparam offset=-1n
reset
tran 20p 42.4n
wrdata lockdet_early.txt v(ref) v(fb) v(up) v(dn) v(xlock.sample_up) v(xlock.sample_dn) v(phase_ok) v(clk_cfg)
alterparam offset=-2n
reset
tran 20p 42.4n
wrdata lockdet_early2.txt v(ref) v(fb) v(up) v(dn) v(xlock.sample_up) v(xlock.sample_dn) v(phase_ok) v(clk_cfg)
alterparam offset=1n
reset
tran 20p 42.4n
wrdata lockdet_late.txt v(ref) v(fb) v(up) v(dn) v(xlock.sample_up) v(xlock.sample_dn) v(phase_ok) v(clk_cfg)
alterparam offset=2n
reset
tran 20p 42.4n
wrdata lockdet_late2.txt v(ref) v(fb) v(up) v(dn) v(xlock.sample_up) v(xlock.sample_dn) v(phase_ok) v(clk_cfg)
alterparam offset=0
alterparam fb_on=0
reset
tran 20p 42.4n
wrdata lockdet_no_fb.txt v(ref) v(fb) v(up) v(dn) v(xlock.sample_up) v(xlock.sample_dn) v(phase_ok) v(clk_cfg)
alterparam fb_on=1
alterparam swing=2n
reset
tran 20p 42.4n
wrdata lockdet_swing.txt v(ref) v(fb) v(up) v(dn) v(xlock.sample_up) v(xlock.sample_dn) v(phase_ok) v(clk_cfg)
quit
.endc
.end
