* VCO bands in turn with the tank running: bias cell, I/Q divider load, band bits as smooth steps
.include setup.spice
* parameters, presets and the run's start
.include bands.spice

* the time as a voltage, for pauses that set no breakpoint
vclock clock 0 pwl(0 0 1 1)

vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ib_vco ib_div ib_buf ib_cp ib_det bias

* div2 shares ib_div, so its mirror input sits on that branch
xdiv2_input ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Each band bit moves from v(fromN) to v(toN) along a raised cosine that starts at v(step_at). The
* run alters these sources between bands, so the steps need no breakpoints.
vstep_at step_at 0 0
vfrom0 from0 0 {band0}
vfrom1 from1 0 {band1}
vfrom2 from2 0 {band2}
vfrom3 from3 0 {band3}
vto0 to0 0 {band0}
vto1 to1 0 {band1}
vto2 to2 0 {band2}
vto3 to3 0 {band3}
bband0 band0 0 v = v(from0) + (v(to0) - v(from0)) * (time <= v(step_at) ? 0 : (time >= v(step_at) + {ramp} ? 1 :
+ 0.5 - 0.5 * cos(pi * (time - v(step_at)) / {ramp})))
bband1 band1 0 v = v(from1) + (v(to1) - v(from1)) * (time <= v(step_at) ? 0 : (time >= v(step_at) + {ramp} ? 1 :
+ 0.5 - 0.5 * cos(pi * (time - v(step_at)) / {ramp})))
bband2 band2 0 v = v(from2) + (v(to2) - v(from2)) * (time <= v(step_at) ? 0 : (time >= v(step_at) + {ramp} ? 1 :
+ 0.5 - 0.5 * cos(pi * (time - v(step_at)) / {ramp})))
bband3 band3 0 v = v(from3) + (v(to3) - v(from3)) * (time <= v(step_at) ? 0 : (time >= v(step_at) + {ramp} ? 1 :
+ 0.5 - 0.5 * cos(pi * (time - v(step_at)) / {ramp})))

* control through the loop filter's resistor and shunt capacitor
vcontrol vcontrol 0 {control}
rcontrol vcontrol vctrl 10k
ccontrol vctrl 0 1.6p

xvco tap_p tap_n vctrl band0 band1 band2 band3 ib_vco en vdd 0 vco q={qcoil}

* I/Q divider, outputs into their next stages' input estimate
xdiv tap_p tap_n i_p i_n q_p q_n ib_div en vdd 0 div2_iq
ci_p i_p 0 40f
ci_n i_n 0 40f
cq_p q_p 0 40f
cq_n q_n 0 40f

* differential kick that puts the tank near its final swing at once
ikick tap_p tap_n pulse(0 {kick} 20p 10p 10p 40p 1)

.end
