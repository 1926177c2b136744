* gunmetal-iq pump: vctrl after the clamp lets go, the phase detector pulsing up and down in lock
.include pump_setup.spice
.option klu
.param period=6.4n edge=50p fb_edge=90p first=2n clamp_edge=0.1n
.param release_at={first + period + 0.7n}

* supply, bias and pump on; the clamp holds from the operating point and lets go where the logic
* releases it, a clk_cfg edge and a flop after a reference edge, so just after the in-lock pulse
vvdd vdd 0 {vdd}
ven_bias en_bias 0 {vdd}
ven_cp en_cp 0 {vdd}
bclamp clamp 0 v={vdd}*0.5*(1-tanh(max(-20, min(20, (time-{release_at})/({clamp_edge})))))

* reference and feedback in phase through 50 Ohm, smooth edges as in the lock detector bench
bref ref_source 0 v={vdd}*0.5*(1+tanh({2.2*period/(6.283185307*edge)}*sin(6.283185307*(time-{first})/{period})))
rref ref_source ref 50
bfb fb_source 0 v={vdd}*0.5*(1+tanh({2.2*period/(6.283185307*fb_edge)}*sin(6.283185307*(time-{first})/{period})))
rfb fb_source fb 50

* blocks
xbias vdd 0 en_bias vdd vdd vdd ib_cp vdd bias
xpfd ref fb up up_b dn dn_b vdd 0 pfd
xcp up up_b dn dn_b vctrl clamp ib_cp en_cp vdd 0 cp
xfilter vctrl 0 loop_filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 311.6n
wrdata pump_release.txt v(ref) v(clamp) v(xcp.clamp_late) v(vctrl) v(xcp.rep) v(xcp.idle) v(xcp.vtrim) v(xcp.vtrim_m) v(xcp.usw) v(xcp.dsw) v(xfilter.zero)
quit
.endc
.end
