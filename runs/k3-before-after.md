# Every met row before and after the bench cuts (K3)

The worst figure over the corners and conditions of every row that was met before the cuts.
"Before" is the CI run of 703c1db (CI record run 12), or of f18ed6b (run 17) for the settle and
loop rows that changed between them, as the README of bc5e9ab gives them; where it gives no figure, the row says so. "After" is the CI run of
8298c3f (run 19). All are schematic figures, or model figures where the row judges the model. The
runs of each bench at tt before and after its own cut, with their CPU, are in the K3 records of the
VCO benches, the model and logic benches, the pump and lock detector benches and the loop benches.

| Row | Limit | Before | After | Note |
|---|---|---|---|---|
| `vco_fmin` | at most 4.90 GHz | 4.679 (ff) | 4.679 (ff) | |
| `vco_fmax` | at least 5.10 GHz | 5.288 (ss) | 5.288 (ss) | |
| `vco_overlap` | at least 10 MHz | 55.0 (ss) | 55.0 (ss) | |
| `vco_ctap` | within 20 mV | -8.67 (ff) | -8.67 (ff) | |
| `vco_table_ctap` | within 10 mV | 7.37 (ss) | 7.07 (ss) | 20.07 at ss in the CI run of 24fa23a, before the cut at a skipped band (note 945) |
| `vco_startup`, `vco_startup_b0` | 1 | 1 | 1 | |
| `device_stress` | at most 1.95 V | 1.912 (ff, 27 C) | 1.912 (ff, 27 C) | read at the crests now (note 945) |
| `vco_temp_fmin` / `vco_temp_fmax` | 4.90 / 5.10 GHz | 4.679 / 5.288 | 4.679 / 5.288 | |
| `vco_temp_swing_min` / `_max` | 0.527 to 0.657 V | 0.540 / met, figure not given | 0.540 / 0.640 | |
| `vco_temp_ctap` | within 20 mV | -7.56 (ff) | -7.97 (ff, -40 C) | the start-up now stops at the first 5 ns pause where its rule holds (note 945) |
| `vco_temp_startup` | 1 | 1 | 1 | |
| `amp_step_overshoot` | at most 20% | 1.32% | 1.54% (ss, -40 C) | the 8 ps step's crest ripple (note 945) |
| `amp_step_settling`, `_modulation`, `_held` | 300 ns, 1%, 1 | met, figures not given | 49.0 ns, 0.365%, 1 | |
| `pump_mismatch` | at most 10% | 0.93 (ff) | 0.93 (ff) | the pump decks are unchanged |
| `pump_recovery` | at most 19.2 ns | 15.5 (ss) | 15.5 (ss) | |
| `pump_release_excursion` | at most 10 mV | 6.43 (ff) | 6.43 (ff) | |
| `clamp_start` | at most 1.2 us | met, figure not given (0.629 at tt in pump run 44) | 0.948 (ss) | |
| `static_phase_offset` / `_top` | within 20 ps | -15.60 / 18.94 | -15.60 / 18.94 | the lock detector decks are unchanged |
| `lockdet_phase_ok_margin` | at least 2 ns | 2.960 (ss) | 2.960 (ss) | |
| every lock detector case | | right | right | |
| `lock_time` | at most 20 us | 13.043 (ss) | 12.964 (tt) | tank model of the VCO table, cold starts stopped at their events (K3 record of the model and logic benches) |
| `phase_margin` | at least 45 deg | 48.01 (ss) | 47.86 (ss) | as above |
| `filter_margin` | at least 65.5 deg | 68.52 (ss) | 68.52 (ss) | |
| `lock_settle`, `lock_count`, `lock_sign` | 1, 0, 1 | 1, 0, 1 | 1, 0, 1 | |
| `settle_pre_step_drift` | within 0.1 ps a cycle | 0.000 | 0.000 | twin subtracted at every corner |
| `settle_phase_agreement` | at most 10% | 2.97 (tt) | 2.92 (tt) | |
| `lock_tt` | 1 | 1 | 1 | 129 cycles after the step both times |
| `power` | at most 36 mW | 26.445 | 26.445 | |
| `loop_phase_agreement` | at most 10% | 8.95 | 8.89 | |
| `logic_bench`, `logic_reset`, `logic_rtl` | 0 | 0 | 0 | |
