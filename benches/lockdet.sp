* gunmetal-iq lock detector driven by the phase detector, with the pump and filter as its load
.include lockdet_setup.spice
.param period=6.4n edge=50p first=2n

* supply, bias and pump on, clamp off as in ACQUIRE
vvdd vdd 0 {vdd}
ven_bias en_bias 0 {vdd}
ven_cp en_cp 0 {vdd}
vclamp clamp 0 0

* reference clock through 50 Ohm, with smooth 50 ps edges and no breakpoints; the feedback, with
* its offset stepped from case to case, comes from lockdet_feedback.spice
bref ref_source 0 v={vdd}*0.5*(1+tanh({2.2*period/(6.283185307*edge)}*sin(6.283185307*(time-{first})/{period})))
rref ref_source ref 50
.include lockdet_feedback.spice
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

* Every case runs in one transient, the lock case first from the operating point; the bench cuts the
* wave into the cases' spans, which end 2 ns after the last rising reference edge (400.8 ns).

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 400.8n
wrdata lockdet.txt v(ref) v(fb) v(up) v(dn) v(xlock.sample_up) v(xlock.sample_dn) v(phase_ok) v(clk_cfg)
quit
.endc
.end
