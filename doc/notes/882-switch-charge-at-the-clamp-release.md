# Switch charge on vctrl at the clamp's release

With the matching loop fixed (note 881), vctrl still jumped by 13 to 16 mV in the first cycle after
the release at ss, -40 C, 1.71 V and decayed over about 50 ns. Scratch runs of the release with the
clocks stopped (pump run 28) put about +15 fC onto `out` within 3 ns of the release, and three
things made it.

- The switch nodes floated under the clamp. `usw` charged to 1.35 V and `dsw` fell to 0.52 V from
  the pulses that the phase detector still gives, and each shared its charge with `out` when the
  series switches (M39, M42) closed.
- `clamp_b` comes from an inv_1 that drives about 90 um of gates, so it rises in about 1.2 ns at ss,
  -40 C. While it rose, M42's gate bootstrapped the floating `dsw` to 1.10 V before M42 conducted,
  and `dsw` then dumped 23 fC into `out`.
- At ff, 125 C a stopped-clock run (pump run 29) took about 18 fC from `out` in the first 0.5 ns,
  the other sign. M39
  (pfet 80 um, gate on `clamp`) turns on there, while at ss, -40 C it stays near its threshold, so we
  put this down to its channel charge. No single compensating device fits both corners.

A charge on `out` first lands on C2 (0.88 pF) and leaks into C1 through R with a time constant of
about 8 ns, so 15 fC reads about 10 mV at the first sample after the release.

The fix has two parts. Transmission gates (nfet 4 um, pfet 8 um) hold `usw` and `dsw` at the idle node
while clamped, and they are wide enough to carry the up and down pulses there. The clamp now lets
go in two steps. `clamp` and `clamp_b` still steer the sources (M39 to M42) at once, while everything
that holds `out` (the follower's switch to `out`, `amp_in`'s switches, the ladder, the follower's
boost tails and the new gates) waits for `clamp_late`, eight clkdlybuf4s50_1 behind `clamp`. It falls
2.07 to 3.61 ns after `clamp` (ff, -40 C, 1.89 V to ss, -40 C, 1.71 V; 3.03 ns at tt, 27 C, 1.71 V),
where `clamp_b` is at 90% after 0.73 to 1.04 ns (pump run 34). The follower still drives `out` while the series switches close and supplies their charge, so
C2 does not. A delay of five cells (about 2 ns) left 6.3 mV at ff, 125 C, 1.71 V, and a scratch run
with ten cells read about 2.7 mV less there 5 ns after the release (pump run 30). With eight cells
`pump_release_excursion` reads 2.84 to 6.05 mV over tt, ss and ff at both supplies and the three
temperatures, worst at ff, -40 C, 1.71 V (pump runs 31 to 33).

The release case runs at a 20 ps step. At 50 ps the excursion read within 1.3 mV of it but the
per-cycle charge aliased, with a four-cycle pattern of about 1.7 mV on the samples and a drift of the
wrong sign at ff, 125 C (pump run 30).

The gates cost a little static offset at the window bottom. Their junctions add to the switch nodes,
and the offset at 0.35 V moved 0.4 to 1.1 ps towards negative (-29.32 to -16.56 ps over the 18
conditions, lock detector runs 18 to 20). Without them it read -26.13 against -26.70 ps at tt, -40 C,
1.71 V (lock detector run 21). At the clamp level the nfets alone conduct, so the two pfets, two thirds
of the gates' width, could go; this was not run.
