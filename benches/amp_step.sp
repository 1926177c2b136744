* VCO amplitude loop: a small step of its set point with the tank running, bias cell and I/Q divider load
.include setup.spice
* parameters, presets and the run's start
.include step.spice

* the time as a voltage, for pauses that set no breakpoint
vclock clock 0 pwl(0 0 1 1)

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

vcontrol vcontrol 0 {control}
rcontrol vcontrol vctrl 10k
ccontrol vctrl 0 1.6p

xvco tap_p tap_n vctrl band0 band1 band2 band3 ib_vco en vdd 0 vco q={qcoil}

xdiv tap_p tap_n i_p i_n q_p q_n ib_div en vdd 0 div2_iq
ci_p i_p 0 40f
ci_n i_n 0 40f
cq_p q_p 0 40f
cq_n q_n 0 40f

* The step is a current into the replica's output, the level that the amplitude amplifier holds
* the detector's peak to. The run turns it on with alter, so it sets no breakpoint.
istep 0 xvco.xcore.level dc 0

* differential kick that puts the tank near its final swing at once
ikick tap_p tap_n pulse(0 {kick} 20p 10p 10p 40p 1)

.end
