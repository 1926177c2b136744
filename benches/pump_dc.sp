* gunmetal-iq pump: up and down currents and idle node over the control window
.include pump_setup.spice
.option klu

* supply, enables and switch levels
vvdd vdd 0 {vdd}
ven_bias en_bias 0 {vdd}
ven en 0 {vdd}
vclamp clamp 0 0
vup up 0 {up_on*vdd}
vup_b up_b 0 {vdd - up_on*vdd}
vdn dn 0 {dn_on*vdd}
vdn_b dn_b 0 {vdd - dn_on*vdd}
.param up_on=0 dn_on=0

* pump fed by the bias cell, filter on its output
xbias vdd 0 en_bias vdd vdd vdd ib_cp vdd bias
xcp up up_b dn dn_b out clamp ib_cp en vdd 0 cp
vmeter out vctrl 0
xfilter vctrl 0 loop_filter

* control held at a share of the window, swept from 0.35 V to vdd - 0.45 V
vshare share 0 0
bhold vctrl 0 v=0.35 + v(share)*(vdd - 0.8)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam up_on=1
alterparam dn_on=0
reset
dc vshare 0 1 0.0625
wrdata pump_dc_up.txt v(vctrl) i(vmeter) v(xcp.idle)
alterparam up_on=0
alterparam dn_on=1
reset
dc vshare 0 1 0.0625
wrdata pump_dc_down.txt v(vctrl) i(vmeter) v(xcp.idle)
alterparam up_on=1
alterparam dn_on=1
reset
dc vshare 0 1 0.0625
wrdata pump_dc_both.txt v(vctrl) i(vmeter) v(xcp.idle)
alterparam up_on=0
alterparam dn_on=0
reset
dc vshare 0 1 0.0625
wrdata pump_dc_idle.txt v(vctrl) i(vmeter) v(xcp.idle)
quit
.endc
.end
