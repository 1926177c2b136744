* gunmetal-iq pump: clamp level and output resistance with the pump on
.include pump_setup.spice
.option klu

* supply, enables and switch levels (both switches to the idle branch)
vvdd vdd 0 {vdd}
ven_bias en_bias 0 {vdd}
ven en 0 {vdd}
vclamp clamp 0 {vdd}
vup up 0 0
vup_b up_b 0 {vdd}
vdn dn 0 0
vdn_b dn_b 0 {vdd}

* pump fed by the bias cell into the filter
xbias vdd 0 en_bias vdd vdd vdd ib_cp vdd bias
xcp up up_b dn dn_b vctrl clamp ib_cp en vdd 0 cp
xfilter vctrl 0 loop_filter

* test current into vctrl, swept through zero
itest 0 vctrl 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc itest -10u 10u 10u
wrdata pump_clamp.txt v(vctrl) v(xcp.idle)
quit
.endc
.end
