# Band search counted with vctrl pushed off the clamp level

The first cold start on the fitted model (tt, schematic fit, `runs/model.md` run 6) locked in
band 4 at 0.378 V, 28 mV above the window flag's 0.347 V, although band 6 reads 4.989 GHz at the
clamp level (11 MHz from the target) and would have locked near 0.92 V. The runs at the reference's
2% ends locked at 0.364 V (band 6) and 0.361 V (band 2).

During SEARCH the clamp held vctrl only loosely. The pump stays on under the clamp, and with the
feedback off frequency the phase detector's average output is close to half the pump current in
one direction. The fit gives the clamp 1.36 kOhm of output resistance, so about 200 uA moved vctrl
to 1.14 V in band 8 and to 0.22 to 0.42 V in band 4, and each 256-cycle count was taken at that
voltage instead of 0.845 V. The nearer-band count then compared bands at different control
voltages and kept the one that was only near the target because vctrl had been pulled down.

The model is not at fault here: the transistor pump drives its switches while clamped, and the
clamp resistance is the pump bench's own figure. The count must be taken with vctrl at the clamp
level. Either the clamp must be stiff against the pump (below about 100 Ohm for 20 mV at 200 uA),
or the pump's switches must be held off while the clamp is on, which keeps the pump biased as the
plan asks and leaves the clamp's release as the only event at ACQUIRE. The pump now does the
latter, and the behavioural pump with it (notes, pump switches under the clamp).
