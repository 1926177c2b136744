# Starting the whole transistor loop in lock

The first loop bench started the whole transistor deck with the clamp holding vctrl at the window
centre and ran 1.0 us after the step (2403 s of CPU, `runs/loop.md` run 7), mostly because the
clamp level sat 90 mV from the lock point and the varactor slices' bias drifted for 100 ns after the
operating point. The ten-cycle run and the loop bench now start in lock instead, and the step is the
only event.

We preset every slow node. The VCO bench settles the oscillator alone at two control voltages around
the lock point (`vco_settled_nodes`), and the slow nodes inside the `vco` instance are interpolated
between the two. The filter's C1 sits at the lock point, and the phase detector's reset net is held
low through the operating point so that both flip-flops start cleared. A tank kick of 40 mV starts
the oscillation.

Two effects still moved the start. vctrl rises by about 4.6 mV as the tank starts, because the
varactors' mean charge moves with the swing. With C1 at the lock point this left C2 5 mV high and
drifted the frequency by about 6 ppm/ns while it relaxed, so the chain passes now preset vctrl that
much lower. The whole deck also runs about 200 ppm above the VCO bench at the same vctrl, and the
fitted table's straight lines miss the settled curve by up to 800 ppm, so the fitted lock point alone
was 1032 ppm off at tt (run 14). Chain passes of 20 ns with the pump off measure the tank's frequency
over their last 10 ns, and vctrl is retuned on the VCO bench's local slope until it is within 20 ppm
(three passes at tt: +1032, -63.6 and +3.3 ppm).

The locked run then repeats the last chain pass with the pump on and the reference placed on its
feedback edges. At tt the phase error before the step was -0.05 ps, so the step of 100 ps starts
from lock and the run is only as long as the step response needs.

## Run length of the whole loop

The model's settling time alone is too short a run when the transistors settle more slowly (run 15
missed lock that way), so the loop bench now pauses ngspice where the model would have settled and
held lock, reads the waveforms so far, and goes on by 16 cycles while the transistors' own phase error
has not settled within 10 ps of its last 20 samples or their last 50 cycles do not read locked by the
lock rule. It stops there, or 130 cycles after the step, and the figures are those of the whole record.
At tt the error rings to -25 ps after the 100 ps step and takes 117 cycles (run 20), against 69 for
the model, which costs about 1460 CPU seconds for the locked run alone.
