* gunmetal-iq pump: clamp settling from a discharged filter, bias, pump and clamp enabled together
.include pump_setup.spice
.option klu
.param en_at=50n edge=0.1n

* supply and enables, all rising together as the logic leaves reset
vvdd vdd 0 {vdd}
ben_bias en_bias 0 v={vdd}*0.5*(1+tanh(max(-20, min(20, (time-{en_at})/{edge}))))
ben en 0 v={vdd}*0.5*(1+tanh(max(-20, min(20, (time-{en_at})/{edge}))))
bclamp clamp 0 v={vdd}*0.5*(1+tanh(max(-20, min(20, (time-{en_at})/{edge}))))
vup up 0 0
vup_b up_b 0 {vdd}
vdn dn 0 0
vdn_b dn_b 0 {vdd}

* pump fed by the bias cell into the filter, which starts discharged
xbias vdd 0 en_bias vdd vdd vdd ib_cp vdd bias
xcp up up_b dn dn_b vctrl clamp ib_cp en vdd 0 cp
xfilter vctrl 0 loop_filter
.ic v(vctrl)=0 v(xfilter.zero)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 3u
wrdata pump_start.txt v(en) v(vctrl)
quit
.endc
.end
