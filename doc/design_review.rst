Design review
=============

The plan was reviewed twice before and during the first design work. The first review found
R1 to R9 by working concrete cases through the plan with hand calculation. The second found
S1 to S4 the same way. Nothing in either review was simulated. The table keeps each failing
case, its severity, the fix now in the design (or the reason for none) and the test or run that
covers it. A covering run that is not built yet is named as such, and its rows stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the pair's gates cross-coupled at DC, the centre tap equals the pair's Vgs, so gm/Id
       falls near 4 and a 1.2 nH tank cannot start with margin at ss, 125 C.
     - serious
     - 2.0 nH coil, gates cross-coupled through MIM with their own bias, a common-mode loop on
       the gate bias holding the centre tap at 1.0 V. Start-up margin of 2 or more in the
       highest band.
     - ``vco`` bench at all three corners (no oscillation gives no frequency) with its start-up
       case in band 0, and ``stress`` at 1.89 V.
   * - R2
     - A four-step binary band search leaves the target up to a step plus a count away, beyond
       the varactor's reach, and ACQUIRE had no exit.
     - serious
     - Nearer-band count, clamp at the window centre, varactor reach of 70 MHz each way at ss,
       ``vctrl_mon`` flags, one band step on a flag or timeout.
     - ``vco`` bench prints the reach from the centre. In the CI sign-off run of 2026-12-22 (schematic)
       the bands that cover 4.90 to 5.10 GHz reach 69.4 MHz up and 65.9 MHz down from the window
       centre at ss, short of the 70 MHz that the fix asks for; this is open. The cold-start runs
       and logic bench cases are not built yet.
   * - R3
     - Lock declared on coarse counts reads a loop 0.4% off its target as locked.
     - serious
     - Lock from ``phase_ok`` over 256 cycles, loss of lock on missed ``phase_ok``, count drift
       or a window flag.
     - ``lock_det`` is built with both edges sampled (see S2). The logic bench cases are not
       built yet.
   * - R4
     - The MIM bank step grows 14 to 21% at ss while the varactor range does not, so adjacent
       bands lose their overlap.
     - serious
     - Varactor sized from the ss case, bank step budgeted over cap and transistor corners
       together.
     - ``vco_overlap`` at every corner (``vco`` bench).
   * - R5
     - A MOS varactor's local gain at the window ends is a fraction of its peak, so the phase
       margin falls below 45 deg at ff.
     - serious
     - Offset-biased varactor slices, filter zero near a quarter and pole near four times the
       crossover.
     - ``vco`` bench prints Kvco per band. ``lock_tt`` runs the whole loop to settling. The
       model's phase margin is not built yet.
   * - R6
     - The raw detector offset makes a chopped search clip at 0 or 31 and report success, and
       RECAL stepped the live clocks by up to 7 deg.
     - serious
     - Symmetric XOR, auto-zeroed comparator, one binary search with a sign-flip check,
       RECAL tracking one code at a time.
     - ``iq_detector`` and ``comparator`` are built and sit in the loop switched off. The I/Q
       mismatch bench and the logic bench are not built yet.
   * - R7
     - The detector sensed at the divider while the row is judged at the buffer loads, and
       div2 loaded I alone.
     - serious
     - Detector at the buffer outputs through followers that stay biased, dummy of div2's input
       on Q.
     - Built into ``iq_detector`` and ``div2_iq``. The I/Q benches are not built yet.
   * - R8
     - The ripple row is met with no margin at the planned pushing and delay sensitivity.
     - moderate
     - Design targets of 40 MHz/V and 10 ps/V.
     - The ripple bench is not built yet.
   * - R9
     - The loop bench takes 25 to 50 minutes, past the default time-out of one run.
     - moderate
     - ``minutes = 60`` for the ``loop`` bench, CPU time recorded.
     - The ``loop`` bench's CPU time, recorded in the README.
   * - S1
     - At the clamp release the feedback phase is arbitrary, and the first pump pulses can push
       ``vctrl`` past a window end in the right band, so ACQUIRE steps to a wrong band.
     - serious
     - ACQUIRE ignores the window flags until its timeout and then uses them only for the
       direction of the band step.
     - Not built yet: the rule is in the control logic description, and the cold-start cases
       from several feedback phases are pending.
   * - S2
     - With ``up`` and ``dn`` sampled after the reference edge alone, an early feedback edge
       reads as lock, so a loop running fast can report lock.
     - serious
     - ``lock_det`` takes ``fb`` and samples ``up`` and ``dn`` a fixed delay after the earlier of
       the reference and feedback edges, later than the in-lock pulse at every corner, and needs
       both low. A feedback edge 1 or 2 ns early now reads as no lock.
     - The ``lock_det`` cell's early, late and in-lock cases at tt, ss and ff, run on its schematic
       with the real ``pfd`` outside CI. A bench with rows for them is not built yet.
   * - S3
     - BIAS lasts 0.82 us, less than the bias and VCO start-up may take at ss, and the model's
       oscillator has no start-up time, so lock from reset is judged too kindly.
     - serious
     - Measure enable to settled frequency on transistors at each corner, delay the model's
       oscillator by it, and make BIAS longer than the worst case.
     - The ``vco`` bench prints the tank's start-up time. The bias (62 ns at ss) and the clamp
       (0.98 us at ss) were measured on their schematics outside CI. The whole loop's runs at tt
       show the oscillator's frequency still falling by about 1500 ppm between 30 and 100 ns
       after its operating point, as its varactor slices' bias settles, so the settled-frequency
       time is longer than the tank's start-up. The model and the logic are not built yet.
   * - S4
     - Automatic relock goes through CAL and replaces the frozen trim code without a register
       write.
     - moderate
     - After ACQUIRE, go straight to RUN when a valid frozen code exists.
     - Not built yet: the rule is in the control logic description, and the logic bench case is
       pending.
