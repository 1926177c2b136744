* gunmetal-iq loop filter alone: impedance from vctrl to ground for the R, C1 and C2 fit
.include "filter_setup.spice"

vtest vctrl 0 dc {vbias} ac 1
xfilter vctrl 0 loop_filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10k 1g
let zre = real(-v(vctrl)/i(vtest))
let zim = imag(-v(vctrl)/i(vtest))
wrdata filter.txt zre zim
quit
.endc
.end
