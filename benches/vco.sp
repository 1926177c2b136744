* VCO tuning points: bias cell, I/Q divider load, each point preset from the one before
.include setup.spice
.include points.spice
.param band0=0 band1=0 band2=0 band3=0 control=0.9 qcoil=11 kick=10m
.param preset_ctap=1 preset_vgb=0.6 preset_ctl=1.2 preset_ci=1.2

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
ikick tap_p tap_n pulse(0 {kick} 20p 10p 10p 40p)

* The common-mode and amplitude loops start where the last point ended, so the
* tank starts at its settled bias and current and the varactor slices are not disturbed.
.ic v(xvco.ctap)={preset_ctap} v(xvco.xcore.vgb)={preset_vgb}
.ic v(xvco.xcore.ctl)={preset_ctl} v(xvco.xcore.ci)={preset_ci}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tap_p) v(tap_n)
* slow nodes, written out for the points that ask for them
set slow_nodes = ( v(xvco.ctap) v(xvco.xcore.vgb) v(xvco.xcore.ctl) v(xvco.xcore.ci) v(xvco.xcore.peak) v(xvco.xcore.level) v(xvco.xcore.comp) v(xvco.xcore.ota_d) v(xvco.xcore.sense) v(xvco.xcore.ref) v(xvco.xvaractor.local) v(xvco.xvaractor.bias_low) v(xvco.xvaractor.well_low) v(xvco.xvaractor.slice_p1) v(xvco.xvaractor.slice_p2) v(xvco.xvaractor.slice_p3) v(xvco.xvaractor.slice_p4) v(xvco.xvaractor.slice_n1) v(xvco.xvaractor.slice_n2) v(xvco.xvaractor.slice_n3) v(xvco.xvaractor.slice_n4) v(xvco.xbank.drain_p0) v(xvco.xbank.drain_p1) v(xvco.xbank.drain_p2) v(xvco.xbank.drain_p3) v(xvco.xbank.drain_n0) v(xvco.xbank.drain_n1) v(xvco.xbank.drain_n2) v(xvco.xbank.drain_n3) )
save $slow_nodes

let index = 1
set end1_ctap = 0
set end1_vgb = 0
set end1_ctl = 0
set end1_ci = 0
set end2_ctap = 0
set end2_vgb = 0
set end2_ctl = 0
set end2_ci = 0
foreach name $point_names
  alterparam band0 = $point_band0[$&index]
  alterparam band1 = $point_band1[$&index]
  alterparam band2 = $point_band2[$&index]
  alterparam band3 = $point_band3[$&index]
  alterparam control = $point_control[$&index]
  alterparam qcoil = $point_q[$&index]
  alterparam kick = $point_kick[$&index]
  let mode = $point_preset[$&index]

  * preset 0: this point's own operating point, 1: the last point's end state,
  * 2: given, 3: extrapolated from the last two points along a band sweep
  set carry_ctap = $end1_ctap
  set carry_vgb = $end1_vgb
  set carry_ctl = $end1_ctl
  set carry_ci = $end1_ci
  if mode = 0
    reset
    op
    let op_ctap = v(xvco.ctap)
    let op_vgb = v(xvco.xcore.vgb)
    let op_ctl = v(xvco.xcore.ctl)
    let op_ci = v(xvco.xcore.ci)
    set carry_ctap = "$&op_ctap"
    set carry_vgb = "$&op_vgb"
    set carry_ctl = "$&op_ctl"
    set carry_ci = "$&op_ci"
    setplot const
    destroy all
  end
  if mode = 2
    set carry_ctap = $point_ctap[$&index]
    set carry_vgb = $point_vgb[$&index]
    set carry_ctl = $point_ctl[$&index]
    set carry_ci = $point_ci[$&index]
  end
  if mode = 3
    let next_ctap = 2 * $end1_ctap - $end2_ctap
    let next_vgb = 2 * $end1_vgb - $end2_vgb
    let next_ctl = 2 * $end1_ctl - $end2_ctl
    let next_ci = 2 * $end1_ci - $end2_ci
    set carry_ctap = "$&next_ctap"
    set carry_vgb = "$&next_vgb"
    set carry_ctl = "$&next_ctl"
    set carry_ci = "$&next_ci"
  end
  alterparam preset_ctap = $carry_ctap
  alterparam preset_vgb = $carry_vgb
  alterparam preset_ctl = $carry_ctl
  alterparam preset_ci = $carry_ci

  reset
  tran $point_step[$&index] $point_stop[$&index] $point_start[$&index] $point_step[$&index]
  wrdata {$name}.txt v(tap_p) v(tap_n) v(xvco.ctap) v(xvco.xcore.vgb) v(xvco.xcore.ctl) v(xvco.xcore.ci)
  if $point_nodes[$&index] = 1
    wrdata {$name}_nodes.txt $slow_nodes
  end

  let tail = $point_stop[$&index] - $point_tail[$&index]
  meas tran end_ctap avg v(xvco.ctap) from=$&tail to=$point_stop[$&index]
  meas tran end_vgb avg v(xvco.xcore.vgb) from=$&tail to=$point_stop[$&index]
  meas tran end_ctl avg v(xvco.xcore.ctl) from=$&tail to=$point_stop[$&index]
  meas tran end_ci avg v(xvco.xcore.ci) from=$&tail to=$point_stop[$&index]
  set end2_ctap = $end1_ctap
  set end2_vgb = $end1_vgb
  set end2_ctl = $end1_ctl
  set end2_ci = $end1_ci
  set end1_ctap = "$&end_ctap"
  set end1_vgb = "$&end_vgb"
  set end1_ctl = "$&end_ctl"
  set end1_ci = "$&end_ci"
  setplot const
  destroy all
  let index = index + 1
end
quit
.endc
.end
