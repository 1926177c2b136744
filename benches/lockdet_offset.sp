* gunmetal-iq phase detector and pump: net charge a cycle near zero phase offset, for the static phase error
.include lockdet_setup.spice
.include lockdet_point.spice
.param offset=0 period=6.4n edge=50p fb_edge=90p first=2n

* supply, bias and pump on, clamp off as in ACQUIRE
vvdd vdd 0 {vdd}
ven_bias en_bias 0 {vdd}
ven_cp en_cp 0 {vdd}
vclamp clamp 0 0

* reference and feedback through 50 Ohm with smooth edges and no breakpoints. The feedback edge is as
* slow as the TSPC divider's output at tt (90 ps), because the static offset follows its edge rate.
bref ref_source 0 v={vdd}*0.5*(1+tanh({2.2*period/(6.283185307*edge)}*sin(6.283185307*(time-{first})/{period})))
rref ref_source ref 50
bfb fb_source 0 v={vdd}*0.5*(1+tanh({2.2*period/(6.283185307*fb_edge)}*sin(6.283185307*(time-{first}-{offset})/{period})))
rfb fb_source fb 50

* blocks, with an ammeter between the pump and the filter
xbias vdd 0 en_bias vdd vdd vdd ib_cp vdd bias
xpfd ref fb up up_b dn dn_b vdd 0 pfd
xlock ref fb up dn phase_ok vdd 0 lock_det
xcp up up_b dn dn_b out clamp ib_cp en_cp vdd 0 cp
vmeter out vctrl 0
xfilter vctrl 0 loop_filter
.ic v(vctrl)={vstart} v(xfilter.zero)={vstart}

* register input of the logic
cphase_ok phase_ok 0 5f

* The charge is taken up to half a period before the last rising reference edge (40.4 ns), so each
* run stops just after that edge.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam offset=0
reset
tran 20p 40.6n
wrdata lockdet_offset_0.txt v(ref) v(fb) v(up) v(dn) v(xcp.idle) v(vctrl) i(vmeter)
alterparam offset=20p
reset
tran 20p 40.6n
wrdata lockdet_offset_20.txt v(ref) v(fb) v(up) v(dn) v(xcp.idle) v(vctrl) i(vmeter)
quit
.endc
.end
