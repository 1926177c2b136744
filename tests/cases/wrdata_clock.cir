* clocks and a loaded supply, written by wrdata for the reader tests
vdd vdd 0 3.0
vref ref 0 pulse(0 1.8 0 20p 20p 180p 400p)
vfb fb 0 pulse(0 1.8 30p 20p 20p 180p 400p)
xload vdd divider

.subckt divider s
r1 s n 1k
r2 n gnd 500
.ends divider

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 1.2n
wrdata wrdata_clock.txt v(ref) v(fb) v(vdd) v(xload.n) i(vdd)
.endc
.end
