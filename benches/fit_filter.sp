* Impedance from vctrl to ground: the loop filter with what else hangs on vctrl in the loop (the pump
* enabled with both switches off, fed from the bias cell; the window monitor; the VCO's varactor cell
* with its taps and centre tap on the tank's DC), for the R, C1 and C2 fit
.include "fit_filter_setup.spice"

vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ib_vco ib_div ib_buf ib_cp ib_det bias
* div2 shares ib_div, so its mirror input sits on that branch
xdiv2_input ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

vtest vctrl 0 dc {vbias} ac 1
xfilter vctrl 0 loop_filter
xcp 0 vdd 0 vdd vctrl 0 ib_cp en vdd 0 cp
xmon vctrl vc_low vc_high vdd 0 vctrl_mon
* the tank's DC from the VCO table's run; the taps are AC ground for the varactor's control input
vtank tank 0 {tank}
xvaractor tank tank tank vctrl 0 vco_varactor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 1g
let zre = real(-v(vctrl)/i(vtest))
let zim = imag(-v(vctrl)/i(vtest))
wrdata fit_filter.txt zre zim
quit
.endc
.end
