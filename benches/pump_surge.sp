* gunmetal-iq pump: vctrl when the pump turns on under a settled clamp
.include pump_setup.spice
.param en_at=50n edge=0.1n

* supply, bias and clamp on from the operating point; the pump's enable rises smoothly
vvdd vdd 0 {vdd}
ven_bias en_bias 0 {vdd}
ben en 0 v={vdd}*0.5*(1+tanh(max(-20, min(20, (time-{en_at})/{edge}))))
vclamp clamp 0 {vdd}
vup up 0 0
vup_b up_b 0 {vdd}
vdn dn 0 0
vdn_b dn_b 0 {vdd}

* pump fed by the bias cell into the filter
xbias vdd 0 en_bias vdd vdd vdd ib_cp vdd bias
xcp up up_b dn dn_b vctrl clamp ib_cp en vdd 0 cp
xfilter vctrl 0 loop_filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1.5u
wrdata pump_surge.txt v(en) v(vctrl)
quit
.endc
.end
