* gunmetal-iq whole transistor loop started in lock, reference stepped ahead
* Run from its run folder, which holds setup.spice (header, netlist, cells), case.spice (.param
* values of the run), presets.spice (.ic on vctrl, the filter and the slow nodes), stops.spice (a
* breakpoint where the bench reads the run so far and may go on) and record.spice (the slow nodes
* that a chain pass writes to record.txt, for the passes after it).

.param supply=1.8
.param band0=0 band1=0 band2=0 band3=0
.param trim0=0 trim1=0 trim2=0 trim3=0 trim4=1
.param cp_on=1 ref_on=1
.param ref_period=6.4n ref_edge_width=50p
.param ref_edge=10n ref_start=8n step_at=1 step=0 tstop=20n
.param fb_e0=-60.4n fb_e1=-54n fb_e2=-47.6n fb_e3=-41.2n fb_e4=-34.8n fb_e5=-28.4n
.param fb_e6=-22n fb_e7=-15.6n fb_e8=-9.2n fb_e9=-2.8n fb_e10=3.6n fb_e11=10n

.include "setup.spice"
.include "case.spice"
.include "presets.spice"
.include "stops.spice"
.include "record.spice"

* supply
vvdd vdd 0 {supply}

* reference through 50 ohm, smooth edges with no breakpoints: phase in cycles, through the chain pass's
* feedback edges fb_e0 to fb_e11 (the last one at ref_edge, phase 0), so that up to ref_edge the
* reference meets the feedback as the pump-off pass had it while the tank's start settles, then at
* ref_period; gated on at ref_start in a low half; every edge after step_at (also in a low half) comes
* step earlier
.param ref_sharp={2.2 / (ref_edge_width * 6.283185307 / ref_period)}
bphase phase 0 v=pwl(time, {fb_e0}, -11, {fb_e1}, -10, {fb_e2}, -9, {fb_e3}, -8, {fb_e4}, -7, {fb_e5}, -6,
+ {fb_e6}, -5, {fb_e7}, -4, {fb_e8}, -3, {fb_e9}, -2, {fb_e10}, -1, {fb_e11}, 0, {fb_e11 + 1e4 * ref_period}, 1e4)
+ + ({step / ref_period}) * 0.5 * (1 + tanh((time - ({step_at})) / ({4 * ref_edge_width})))
bgate gate 0 v=({ref_on}) * 0.5 * (1 + tanh((time - ({ref_start})) / ({4 * ref_edge_width})))
bref ref_source 0 v=({supply}) * v(gate) * 0.5 * (1 + tanh(({ref_sharp}) * sin(6.283185307 * v(phase))))
rref ref_source ref 50

* preset codes, pump on and clamp off
vband0 band0 0 {band0 * supply}
vband1 band1 0 {band1 * supply}
vband2 band2 0 {band2 * supply}
vband3 band3 0 {band3 * supply}
vtrim0 trim0 0 {trim0 * supply}
vtrim1 trim1 0 {trim1 * supply}
vtrim2 trim2 0 {trim2 * supply}
vtrim3 trim3 0 {trim3 * supply}
vtrim4 trim4 0 {trim4 * supply}
ven_bias en_bias 0 {supply}
ven_vco en_vco 0 {supply}
ven_div en_div 0 {supply}
ven_cp en_cp 0 {cp_on * supply}
vclamp clamp 0 0
ven_det en_det 0 0
vcmp_clk cmp_clk 0 0
vcmp_az cmp_az 0 0

xtop ref oi_p oi_n oq_p oq_n clk_cfg fb phase_ok vc_low vc_high cmp_out vctrl
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ en_bias en_vco en_div en_cp clamp en_det cmp_clk cmp_az vdd 0 pll_top

* serializer load, 50 fF a side
cload_ip oi_p 0 50f
cload_in oi_n 0 50f
cload_qp oq_p 0 50f
cload_qn oq_n 0 50f

.tran 4p {tstop} 0 4p
.control
set num_threads=1
set wave_vectors = ( v(ref) v(fb) v(vctrl) v(xtop.xfilter.zero) v(xtop.tap_p) v(xtop.tap_n) i(vvdd) )
save $wave_vectors
if $?record_vectors
  save $record_vectors
end
run
rusage totiter traniter trantime
set wr_singlescale
set wr_vecnames
wrdata waves.txt $wave_vectors
if $?record_vectors
  wrdata record.txt $record_vectors
end
.endc
.end
