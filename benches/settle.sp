* gunmetal-iq settling run: fitted oscillator and dividers, every other block as transistors
* Run from its run folder, which holds setup.spice (header, netlist, fit, cells and the oscillator's
* compiled model), case.spice (.param values of the run), presets.spice (.ic on vctrl and the filter)
* and stops.spice (a breakpoint where the bench reads the run so far and may go on).

.param supply=1.8
.param band0=0 band1=0 band2=0 band3=0
.param ref_period=6.4n ref_edge_width=50p
.param ref_edge=2n ref_start=0.4n fb_phase=0 max_step=20p tstop=100n

.include "setup.spice"
.include "case.spice"
.include "presets.spice"
.include "stops.spice"

* supply
vvdd vdd 0 {supply}

* reference through 50 ohm, smooth edges with no breakpoints: phase in cycles from the rising edge at
* ref_edge, gated on at ref_start in a low half
.param ref_sharp={2.2 / (ref_edge_width * 6.283185307 / ref_period)}
bphase phase 0 v=(time - ({ref_edge})) / ({ref_period})
bgate gate 0 v=0.5 * (1 + tanh((time - ({ref_start})) / ({4 * ref_edge_width})))
bref ref_source 0 v=({supply}) * v(gate) * 0.5 * (1 + tanh(({ref_sharp}) * sin(6.283185307 * v(phase))))
rref ref_source ref 50

* preset codes, pump on and clamp off
vband0 band0 0 {band0 * supply}
vband1 band1 0 {band1 * supply}
vband2 band2 0 {band2 * supply}
vband3 band3 0 {band3 * supply}
ven_bias en_bias 0 {supply}
ven_vco en_vco 0 {supply}
ven_cp en_cp 0 {supply}
vclamp clamp 0 0

* bias cell, its unused outputs into mirror inputs like the blocks' own
xbias vdd 0 en_bias ib_vco ib_div ib_buf ib_cp ib_det bias
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2
xload_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2
xload_det ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2

* fitted oscillator and divide-by-32, running from t = 0 at fb_phase (deg, 0 is a rising edge)
xvcodiv vctrl fb band0 band1 band2 band3 en_vco vdd 0 vcodiv_model phase0={fb_phase} max_step={max_step}

* phase detector, lock detector, pump, filter, window monitor and logic clock
xpfd ref fb up up_b dn dn_b vdd 0 pfd
xlock ref fb up dn phase_ok vdd 0 lock_det
xcp up up_b dn dn_b vctrl clamp ib_cp en_cp vdd 0 cp
xfilter vctrl 0 loop_filter
xmon vctrl vc_low vc_high vdd 0 vctrl_mon
xrefdiv ref clk_cfg vdd 0 refdiv2

.tran 20p {tstop} 0 20p
.control
set num_threads=1
set wave_vectors = ( v(ref) v(fb) v(vctrl) v(xfilter.zero) v(phase_ok) i(vvdd) )
save $wave_vectors
run
rusage totiter traniter trantime
set wr_singlescale
set wr_vecnames
wrdata waves.txt $wave_vectors
.endc
.end
