* Design values of the behavioural loop, not a fit: the architecture's plan at 1.8 V, in the
* model's parameter names. The logic bench closes its loops on these and reads no bench's results.

* supply and control window, 0.35 V to vdd - 0.45 V, with the window flags at its ends
.param fit_vdd=1.8 fit_win_lo=0.35 fit_win_mid=0.85 fit_win_hi=1.35
.param fit_vc_low=0.35 fit_vc_high=1.35

* band plan: 16 bands 60 MHz apart, 5.45 GHz down to 4.55 GHz at the window centre, and Kvco
* 150 MHz/V straight across the window
.param fit_f_b0_lo=5.375e9 fit_f_b0_mid=5.450e9 fit_f_b0_hi=5.525e9
.param fit_f_b1_lo=5.315e9 fit_f_b1_mid=5.390e9 fit_f_b1_hi=5.465e9
.param fit_f_b2_lo=5.255e9 fit_f_b2_mid=5.330e9 fit_f_b2_hi=5.405e9
.param fit_f_b3_lo=5.195e9 fit_f_b3_mid=5.270e9 fit_f_b3_hi=5.345e9
.param fit_f_b4_lo=5.135e9 fit_f_b4_mid=5.210e9 fit_f_b4_hi=5.285e9
.param fit_f_b5_lo=5.075e9 fit_f_b5_mid=5.150e9 fit_f_b5_hi=5.225e9
.param fit_f_b6_lo=5.015e9 fit_f_b6_mid=5.090e9 fit_f_b6_hi=5.165e9
.param fit_f_b7_lo=4.955e9 fit_f_b7_mid=5.030e9 fit_f_b7_hi=5.105e9
.param fit_f_b8_lo=4.895e9 fit_f_b8_mid=4.970e9 fit_f_b8_hi=5.045e9
.param fit_f_b9_lo=4.835e9 fit_f_b9_mid=4.910e9 fit_f_b9_hi=4.985e9
.param fit_f_b10_lo=4.775e9 fit_f_b10_mid=4.850e9 fit_f_b10_hi=4.925e9
.param fit_f_b11_lo=4.715e9 fit_f_b11_mid=4.790e9 fit_f_b11_hi=4.865e9
.param fit_f_b12_lo=4.655e9 fit_f_b12_mid=4.730e9 fit_f_b12_hi=4.805e9
.param fit_f_b13_lo=4.595e9 fit_f_b13_mid=4.670e9 fit_f_b13_hi=4.745e9
.param fit_f_b14_lo=4.535e9 fit_f_b14_mid=4.610e9 fit_f_b14_hi=4.685e9
.param fit_f_b15_lo=4.475e9 fit_f_b15_mid=4.550e9 fit_f_b15_hi=4.625e9
.param fit_mid_ratio=1

* tuning follows vctrl at once
.param fit_lag_fast=1 fit_lag_short=0 fit_lag_tau_short=15e-9 fit_lag_tau_long=70e-9

* start-up from enable
.param fit_vco_startup=200e-9

* pump of 400 uA both ways, on within 100 ns, and the band-search clamp at the window centre
.param fit_iup_lo=400e-6 fit_iup_mid=400e-6 fit_iup_hi=400e-6
.param fit_idn_lo=400e-6 fit_idn_mid=400e-6 fit_idn_hi=400e-6
.param fit_cp_enable=100e-9 fit_cp_lag=1e-9 fit_cp_share=0
.param fit_vclamp=0.85 fit_rclamp=2e3

* loop filter
.param fit_r=10e3 fit_c1=24e-12 fit_c2=1.6e-12

* phase detector's reset pulse and the lock detector's sample after the earlier edge
.param fit_pfd_reset=150e-12 fit_lock_sample=1e-9

* I/Q path: 0.45 deg a code with zero error halfway between codes 15 and 16, detector 2.9 mV/deg
* with no offset, comparator auto-zeroed to nothing
.param fit_iq_mid=-0.225 fit_trim_slope=-0.45
.param fit_det_gain=2.9e-3 fit_det_offset=0 fit_cmp_offset=0
