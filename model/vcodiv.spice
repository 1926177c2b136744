* VCO and divide-by-32 as one fitted oscillator, fb at fvco/32
.subckt vcodiv_model vctrl fb band0 band1 band2 band3 en vdd vss
+ vco_scale=1 scale_step=0 scale_at=1 startup={fit_vco_startup} phase0=0 max_step=10p
nosc vctrl fb band0 band1 band2 band3 en vdd vss vcodiv_fitted
.model vcodiv_fitted vcodiv
+ f_b0_lo={fit_f_b0_lo} f_b0_mid={fit_f_b0_mid} f_b0_hi={fit_f_b0_hi}
+ f_b1_lo={fit_f_b1_lo} f_b1_mid={fit_f_b1_mid} f_b1_hi={fit_f_b1_hi}
+ f_b2_lo={fit_f_b2_lo} f_b2_mid={fit_f_b2_mid} f_b2_hi={fit_f_b2_hi}
+ f_b3_lo={fit_f_b3_lo} f_b3_mid={fit_f_b3_mid} f_b3_hi={fit_f_b3_hi}
+ f_b4_lo={fit_f_b4_lo} f_b4_mid={fit_f_b4_mid} f_b4_hi={fit_f_b4_hi}
+ f_b5_lo={fit_f_b5_lo} f_b5_mid={fit_f_b5_mid} f_b5_hi={fit_f_b5_hi}
+ f_b6_lo={fit_f_b6_lo} f_b6_mid={fit_f_b6_mid} f_b6_hi={fit_f_b6_hi}
+ f_b7_lo={fit_f_b7_lo} f_b7_mid={fit_f_b7_mid} f_b7_hi={fit_f_b7_hi}
+ f_b8_lo={fit_f_b8_lo} f_b8_mid={fit_f_b8_mid} f_b8_hi={fit_f_b8_hi}
+ f_b9_lo={fit_f_b9_lo} f_b9_mid={fit_f_b9_mid} f_b9_hi={fit_f_b9_hi}
+ f_b10_lo={fit_f_b10_lo} f_b10_mid={fit_f_b10_mid} f_b10_hi={fit_f_b10_hi}
+ f_b11_lo={fit_f_b11_lo} f_b11_mid={fit_f_b11_mid} f_b11_hi={fit_f_b11_hi}
+ f_b12_lo={fit_f_b12_lo} f_b12_mid={fit_f_b12_mid} f_b12_hi={fit_f_b12_hi}
+ f_b13_lo={fit_f_b13_lo} f_b13_mid={fit_f_b13_mid} f_b13_hi={fit_f_b13_hi}
+ f_b14_lo={fit_f_b14_lo} f_b14_mid={fit_f_b14_mid} f_b14_hi={fit_f_b14_hi}
+ f_b15_lo={fit_f_b15_lo} f_b15_mid={fit_f_b15_mid} f_b15_hi={fit_f_b15_hi}
+ win_lo={fit_win_lo} win_mid={fit_win_mid} win_hi={fit_win_hi} mid_ratio={fit_mid_ratio}
+ lag_fast={fit_lag_fast} lag_short={fit_lag_short} lag_tau_short={fit_lag_tau_short} lag_tau_long={fit_lag_tau_long}
+ vco_scale={vco_scale} scale_step={scale_step} scale_at={scale_at} startup={startup} phase0={phase0}
+ max_step={max_step}
.ends vcodiv_model
