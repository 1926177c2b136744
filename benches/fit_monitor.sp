* Window monitor thresholds from slow sweeps of vctrl, up and then down
.include "fit_monitor_setup.spice"

vsupply vdd 0 {vdd}
vvctrl vctrl 0 0
xmon vctrl vc_low vc_high vdd 0 vctrl_mon

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vvctrl 0 1.9 2m
wrdata fit_monitor_up.txt v(vc_low) v(vc_high)
* written against the negated sweep, so the table's first column rises
dc vvctrl 1.9 0 -2m
let negated = -1 * v(vctrl)
setscale negated
wrdata fit_monitor_down.txt v(vc_low) v(vc_high)
quit
.endc
.end
