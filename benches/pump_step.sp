* gunmetal-iq pump: idle and source nodes after a step of vctrl, pulsed in lock by the phase detector
.include pump_setup.spice
.option klu
.param period=6.4n edge=50p fb_edge=90p first=2n step=50m step_edge=0.5n
.param step_at={first + 3.5*period} vstart={(vdd - 0.1)/2}

* supply, bias and pump on, clamp off
vvdd vdd 0 {vdd}
ven_bias en_bias 0 {vdd}
ven_cp en_cp 0 {vdd}
vclamp clamp 0 0

* reference and feedback in phase through 50 Ohm, smooth edges as in the lock detector bench
bref ref_source 0 v={vdd}*0.5*(1+tanh({2.2*period/(6.283185307*edge)}*sin(6.283185307*(time-{first})/{period})))
rref ref_source ref 50
bfb fb_source 0 v={vdd}*0.5*(1+tanh({2.2*period/(6.283185307*fb_edge)}*sin(6.283185307*(time-{first})/{period})))
rfb fb_source fb 50

* blocks; vctrl is held and stepped between two reference edges, with an ammeter at the pump
xbias vdd 0 en_bias vdd vdd vdd ib_cp vdd bias
xpfd ref fb up up_b dn dn_b vdd 0 pfd
xcp up up_b dn dn_b out clamp ib_cp en_cp vdd 0 cp
vmeter out vctrl 0
bhold vctrl 0 v={vstart} + {step}*0.5*(1+tanh(max(-20, min(20, (time-{step_at})/{step_edge}))))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 78.8n
wrdata pump_step.txt v(ref) v(vctrl) i(vmeter) v(xcp.idle) v(xcp.src_p) v(xcp.src_n)
quit
.endc
.end
