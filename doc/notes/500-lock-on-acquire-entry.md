# Lock declared in the first cycle of ACQUIRE

The first d_cosim run of `pll_ctrl_model` (a scratch deck with clk_cfg and fb from pulse sources at
the same frequency and phase_ok held high) went from ACQUIRE to CAL in one clk_cfg cycle, 13 ns
after the clamp's release.

The run counter of phase_ok counted all through SEARCH, and the sequencer cleared it with a pulse
that took effect one cycle after the state had changed, so ACQUIRE saw the long run from SEARCH in
its first cycle. In the loop the same path would declare lock on phase_ok picked up under the
clamp, before the loop had settled at all.

The run now counts only while a registered run_enable is high, which is set from the cycle after
ACQUIRE begins and dropped for a cycle at the timeout, so every run starts from zero inside
ACQUIRE. The same deck then locked 1.65 us after the release, which is 256 reference cycles.
