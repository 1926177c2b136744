* gunmetal-iq pump: up and down currents after the pump's enable, output held at the window centre
.include pump_setup.spice
.param up_on=1 dn_on=0 en_at=20n edge=0.1n

* supply, bias and switch levels; the enable rises smoothly to keep breakpoints off the time grid
vvdd vdd 0 {vdd}
ven_bias en_bias 0 {vdd}
ben en 0 v={vdd}*0.5*(1+tanh(max(-20, min(20, (time-{en_at})/{edge}))))
vclamp clamp 0 0
vup up 0 {up_on*vdd}
vup_b up_b 0 {vdd - up_on*vdd}
vdn dn 0 {dn_on*vdd}
vdn_b dn_b 0 {vdd - dn_on*vdd}

* pump fed by the bias cell, filter on its output, control held at the centre
xbias vdd 0 en_bias vdd vdd vdd ib_cp vdd bias
xcp up up_b dn dn_b out clamp ib_cp en vdd 0 cp
vmeter out vctrl 0
xfilter vctrl 0 loop_filter
vhold vctrl 0 {(vdd - 0.1)/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam up_on=1
alterparam dn_on=0
reset
tran 0.2n 800n
wrdata pump_enable_up.txt v(en) i(vmeter)
alterparam up_on=0
alterparam dn_on=1
reset
tran 0.2n 800n
wrdata pump_enable_down.txt v(en) i(vmeter)
quit
.endc
.end
