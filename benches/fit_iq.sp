* I/Q path at 5.0 GHz: divider, trim, buffers and detector over a few trim codes
.include "fit_iq_setup.spice"

vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ib_vco ib_div ib_buf ib_cp ib_det bias

* tank taps through their own impedance
vtap_p source_p 0 dc {tap_dc} sin({tap_dc} {swing/2} {fclk} 0 0 0)
vtap_n source_n 0 dc {tap_dc} sin({tap_dc} {swing/2} {fclk} 0 0 180)
rtap_p source_p tap_p {rtap}
rtap_n source_n tap_n {rtap}

* I/Q path as in pll_top
xdiviq tap_p tap_n i_p i_n q_p q_n ib_div en vdd 0 div2_iq
xtrim i_p i_n q_p q_n trim0 trim1 trim2 trim3 trim4 vdd 0 iq_trim
xbuf i_p i_n q_p q_n oi_p oi_n oq_p oq_n ib_buf vdd 0 iq_buf
xdiv2 i_p i_n half_p half_n ib_div vdd 0 div2
xcml half_p half_n clk_div8 vdd 0 cml2cmos

* serializer load
cload_ip oi_p 0 50f
cload_in oi_n 0 50f
cload_qp oq_p 0 50f
cload_qn oq_n 0 50f

* detector with its comparator idle
xdet oi_p oi_n oq_p oq_n avg_p avg_n ib_det en vdd 0 iq_detector
vcmp_clk cmp_clk 0 0
vcmp_az cmp_az 0 0
xcmp avg_p avg_n cmp_clk cmp_az cmp_out vdd 0 comparator

* trim code steps from code_a to code_b and code_c
.func trimbit(code, n) {vdd*(floor(code/pow(2, n)) - 2*floor(code/pow(2, n + 1)))}
vtrim0 trim0 0 pwl(0 {trimbit(code_a, 0)} {t_b} {trimbit(code_a, 0)} {t_b + edge} {trimbit(code_b, 0)}
+ {t_c} {trimbit(code_b, 0)} {t_c + edge} {trimbit(code_c, 0)})
vtrim1 trim1 0 pwl(0 {trimbit(code_a, 1)} {t_b} {trimbit(code_a, 1)} {t_b + edge} {trimbit(code_b, 1)}
+ {t_c} {trimbit(code_b, 1)} {t_c + edge} {trimbit(code_c, 1)})
vtrim2 trim2 0 pwl(0 {trimbit(code_a, 2)} {t_b} {trimbit(code_a, 2)} {t_b + edge} {trimbit(code_b, 2)}
+ {t_c} {trimbit(code_b, 2)} {t_c + edge} {trimbit(code_c, 2)})
vtrim3 trim3 0 pwl(0 {trimbit(code_a, 3)} {t_b} {trimbit(code_a, 3)} {t_b + edge} {trimbit(code_b, 3)}
+ {t_c} {trimbit(code_b, 3)} {t_c + edge} {trimbit(code_c, 3)})
vtrim4 trim4 0 pwl(0 {trimbit(code_a, 4)} {t_b} {trimbit(code_a, 4)} {t_b + edge} {trimbit(code_b, 4)}
+ {t_c} {trimbit(code_b, 4)} {t_c + edge} {trimbit(code_c, 4)})

.tran 4p {t_stop} 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(oi_p) v(oi_n) v(oq_p) v(oq_n) v(xdet.out_p) v(xdet.out_n) v(avg_p) v(avg_n) v(trim4)
run
wrdata fit_iq.txt v(oi_p) v(oi_n) v(oq_p) v(oq_n) v(xdet.out_p) v(xdet.out_n) v(avg_p) v(avg_n) v(trim4)
quit
.endc
.end
