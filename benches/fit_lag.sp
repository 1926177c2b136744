* gunmetal-iq VCO frequency after a small step of vctrl, from a settled point
.include "fit_lag_setup.spice"
.param scale=1

vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ib_vco ib_div ib_buf ib_cp ib_det bias

* div2 shares ib_div, so its mirror input sits on that branch
xdiv2_input ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

vband0 band0 0 {band0}
vband1 band1 0 {band1}
vband2 band2 0 {band2}
vband3 band3 0 {band3}

* control stepped behind the loop filter's resistor and shunt capacitor
vcontrol vcontrol 0 pwl(0 {control} {step_at} {control} {step_at + step_edge} {control + scale * step})
rcontrol vcontrol vctrl 10k
ccontrol vctrl 0 1.6p

xvco tap_p tap_n vctrl band0 band1 band2 band3 ib_vco en vdd 0 vco q=11

* I/Q divider, outputs into their next stages' input estimate
xdiv tap_p tap_n i_p i_n q_p q_n ib_div en vdd 0 div2_iq
ci_p i_p 0 40f
ci_n i_n 0 40f
cq_p q_p 0 40f
cq_n q_n 0 40f

* tank started near its swing, with the common-mode and amplitude loops at the VCO table's end state
ikick tap_p tap_n pulse(0 {kick} 20p 10p 10p 40p)
.ic v(xvco.ctap)={preset_ctap} v(xvco.xcore.vgb)={preset_vgb}
.ic v(xvco.xcore.ctl)={preset_ctl} v(xvco.xcore.ci)={preset_ci}

.tran 4p {stop} {save} 4p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tap_p) v(tap_n) v(vctrl)

* still, then stepped
alterparam scale=0
reset
run
wrdata fit_lag_still.txt v(tap_p) v(tap_n) v(vctrl)
destroy all
alterparam scale=1
reset
run
wrdata fit_lag_step.txt v(tap_p) v(tap_n) v(vctrl)
quit
.endc
.end
