* VCO and divide-by-32 in the lock band alone, for the benches whose fit measures that band only.
* The band pins are left open: the oscillator's own band inputs sit at band 0, which carries the
* lock band's curve, so the caller must drive the lock band (fit_lock_band).
.subckt vcodiv_model vctrl fb band0 band1 band2 band3 en vdd vss
+ vco_scale=1 phase0=0 max_step=10p
nosc vctrl fb vss vss vss vss en vdd vss vcodiv_lock_band
.model vcodiv_lock_band vcodiv
+ f_b0_lo={fit_f_lock_lo} f_b0_mid={fit_f_lock_mid} f_b0_hi={fit_f_lock_hi}
+ win_lo={fit_win_lo} win_mid={fit_win_mid} win_hi={fit_win_hi} mid_ratio={fit_mid_ratio}
+ lag_fast={fit_lag_fast} lag_short={fit_lag_short} lag_tau_short={fit_lag_tau_short} lag_tau_long={fit_lag_tau_long}
+ vco_scale={vco_scale} phase0={phase0} max_step={max_step}
.ends vcodiv_model
