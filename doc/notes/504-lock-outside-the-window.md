# Lock declared with vctrl outside the window

In a scratch run of the logic bench's cold start at the nominal reference (stand-in fit at tt,
with the pump still driving `vctrl` under the clamp, so the search kept band 6 instead of 7), the
loop settled in band 6 at 0.30 V, below the `vc_low` threshold of 0.347 V. ACQUIRE declared lock
at 12.96 us after its 256 cycles of `phase_ok`, and the lock monitor dropped it 13 ns later on
`vc_low`. With `auto_relock` set the logic went back through BIAS and SEARCH, which kept the same
band again, so it would have gone round for ever and raised `lol` in a cold start.

ACQUIRE looked at the window flags only at its timeout, while RUN treats either flag as a loss of
lock, so a lock point outside the window was declared and lost in the same microsecond.

Lock is now declared only when both flags are low as well. A loop that settles outside the window
runs to the 4 us timeout, where the flag steps the band once in its direction. The same run then
stepped to band 7 at the timeout and locked at 16.5 us with `vctrl` at 0.72 V, and CAL and RUN
followed. The flags still cause no band step before the timeout.
