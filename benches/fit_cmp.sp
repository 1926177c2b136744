* Comparator offset after auto-zero, from a slow differential ramp through the averager's last stage
.include "fit_cmp_setup.spice"

vsupply vdd 0 {vdd}

* clocked as in CAL, auto-zero over the first cycles with the input at its start value
vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2 - edge} {period})
vaz az 0 pwl(0 {vdd} {az_cycles*period} {vdd} {az_cycles*period + edge} 0)

* input ramp, from -span/2 to +span/2 after auto-zero
vin_p drive_p 0 pwl(0 {cm - span/4} {az_cycles*period + period/4} {cm - span/4}
+ {(az_cycles + decisions)*period + period/4} {cm + span/4})
vin_n drive_n 0 pwl(0 {cm + span/4} {az_cycles*period + period/4} {cm + span/4}
+ {(az_cycles + decisions)*period + period/4} {cm - span/4})
xsource_p drive_p in_p 0 sky130_fd_pr__res_high_po W=0.35 L=39.2
xsource_n drive_n in_n 0 sky130_fd_pr__res_high_po W=0.35 L=39.2
xhold_p in_p 0 sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 MF=1
xhold_n in_n 0 sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 MF=1

xcmp in_p in_n clk az out vdd 0 comparator

.tran 20p {(az_cycles + decisions + 1)*period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(out) v(in_p) v(in_n)
run
wrdata fit_cmp.txt v(clk) v(out) v(in_p) v(in_n)
quit
.endc
.end
