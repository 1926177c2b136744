Design review
=============

The plan was reviewed twice before and during the first design work. The first review found
R1 to R9 by working concrete cases through the plan with hand calculation. The second found
S1 to S4 the same way. Neither review was simulated. The table gives each failing case, its
severity, the fix now in the design (or the reason for none) and the test or run that covers it.
A covering run that is not built yet is named as such, and its rows stand in ``signoff/pending``.
The figures name their runs, which the records in ``runs/`` describe.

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
     - ``vco`` bench prints the reach from the centre. At ss the bands that cover 4.90 to 5.10 GHz
       reach 62.37 MHz up and 59.77 MHz down (VCO runs, schematic), short of the 70 MHz that the
       fix asks for, so ``vco_reach_ss`` stays open. The model's cold starts at ss still lock at
       the nominal reference and both 2% ends (model run 18), and the logic bench's timeout cases
       step one band in the flag's direction.
   * - R3
     - Lock declared on coarse counts reads a loop 0.4% off its target as locked.
     - serious
     - Lock from ``phase_ok`` over 256 cycles, loss of lock on missed ``phase_ok``, count drift
       or a window flag.
     - ``lock_det`` is built with both edges sampled (see S2). The logic bench's cases
       ``railed_short`` (a loop 0.4% short must not read locked) and ``slow_slip`` (loss of lock
       must rise) pass at tt (logic runs).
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
     - ``vco`` bench prints Kvco per band at both window ends. ``phase_margin`` from the model
       fitted at each corner: 61.87, 58.88 and 59.51 deg (model runs 17, 18, 20).
   * - R6
     - The raw detector offset makes a chopped search clip at 0 or 31 and report success, and
       RECAL stepped the live clocks by up to 7 deg.
     - serious
     - Symmetric XOR, auto-zeroed comparator, one binary search with a sign-flip check,
       RECAL tracking one code at a time.
     - The logic bench's ``cal_fail`` case (an error no code can trim sets cal_fail and keeps
       the clocks locked) and ``chop_recal`` (RECAL moves one code at a time) pass at tt (logic
       runs). The I/Q mismatch bench is not built yet.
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
     - ``minutes = 90`` for the ``loop`` bench, CPU time recorded.
     - The ``loop`` bench's CPU time, recorded in the README.
   * - S1
     - At the clamp release the feedback phase is arbitrary, and the first pump pulses can push
       ``vctrl`` past a window end in the right band, so ACQUIRE steps to a wrong band.
     - serious
     - ACQUIRE ignores the window flags until its timeout and then uses them only for the
       direction of the band step.
     - The logic bench's four acquisition cases release the clamp at feedback phases of +148,
       -121, -32 and +60 deg, and its two timeout cases step one band each way; all pass at tt
       (logic runs).
   * - S2
     - With ``up`` and ``dn`` sampled after the reference edge alone, an early feedback edge
       reads as lock, so a loop running fast can report lock.
     - serious
     - ``lock_det`` takes ``fb`` and samples ``up`` and ``dn`` a fixed delay after the earlier of
       the reference and feedback edges, later than the in-lock pulse at every corner, and needs
       both low. A feedback edge 1 or 2 ns early now reads as no lock.
     - The ``lockdet`` bench's rows of the project's own (in lock, 50 ps early and late, 1 and
       2 ns early and late, feedback stopped, sample margin) at -40, 27 and 125 C at every
       corner, all met (lockdet runs 9 and 11).
   * - S3
     - BIAS lasts 0.82 us, less than the bias and VCO start-up may take at ss, and the model's
       oscillator has no start-up time, so lock from reset is judged too kindly.
     - serious
     - Measure enable to settled frequency on transistors at each corner, delay the model's
       oscillator by it, and make BIAS longer than the worst case.
     - BIAS lasts 1.50 us. The clamp from 0 V, bias cell included, takes at most 0.986 us (ss,
       -40 C, ``clamp_start`` row), and the VCO reaches its settled frequency 193, 363 and 266 ns
       after enable at tt, ss and ff (VCO runs). The model's oscillator starts after the fitted
       start-up, and the logic bench's ``bias_startup`` case passes (logic runs).
   * - S4
     - Automatic relock goes through CAL and replaces the frozen trim code without a register
       write.
     - moderate
     - After ACQUIRE, go straight to RUN when a valid frozen code exists.
     - The logic bench's relock cases, after a reference phase jump and a stopped reference,
       relock with the trim code kept and CAL skipped (logic runs).

Review of the first landing
---------------------------

The first landing (the whole loop on first-cut transistors, locking at typical) was reviewed by
reading its netlists, bench scripts, notes and waveforms. F1 was confirmed by operating points of
the ``bias`` cell at all nine process and temperature pairs and by the ``stress`` bench fed from
it. The rest came from reading and hand calculation. Each finding now has a run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ``ib_vco`` spans 13.0 to 31.5 uA over process and temperature, and the tank's swing
       followed it: 2.40 V across the end MIM at ff and 125 C with the ``bias`` cell in place of
       an ideal 20 uA, while at ss and -40 C the tail would fall to about 3.9 mA.
     - serious
     - Every VCO deck takes its current from the ``bias`` cell. An amplitude loop on the tail
       (peak detectors at the taps, an OTA integrator) sets the swing, so it no longer follows
       the reference (notes, tank swing followed the bias reference).
     - ``device_stress`` at 1.89 V at -40, 27 and 125 C at every corner (``stress`` bench, from
       enable), and the rows ``vco_temp_fmin``, ``vco_temp_fmax`` and ``vco_temp_startup``
       (``vco_temp`` bench, band 15 at the window bottom with coil Q 10) at both temperature
       ends at every corner. With a 0.1 pF capacitor on the core's enable input (notes, enable undershoot), the stress bench reads at most 1.912, 1.920 and 1.912 V at tt, ss and ff, and band 15 starts at the window bottom with Q 10 at -40 and 125 C at every corner, the slowest in 551 ns at ss and -40 C (VCO runs, schematic).
   * - F2
     - The pump current and Kvco follow the reference and the process, so the bandwidth may
       span 1.2 to 7 MHz.
     - moderate
     - The spread is shown on the model fitted at each corner rather than designed out.
     - ``phase_margin``, ``bandwidth`` and ``lock_time`` at every corner (``model`` bench).
       The fitted model gives 61.87, 58.88 and 59.51 deg, 2.87, 3.28 and 2.25 MHz and at most 12.79, 12.73 and 13.13 us at tt, ss and ff (model runs 17, 18 and 20). The crossings of ``make sweeps`` are not built yet.
   * - F3
     - The XOR's random offset (about 1.3 deg rms) is larger than the I/Q budget allows, and one
       search cannot remove it.
     - serious
     - CAL runs a second search with ``det_chop`` high and the comparator's sense inverted and
       freezes the mean code. The detector's chop switch comes with the drawn divider.
     - Logic bench case with a 2 deg detector offset, which the chopped search must remove.
       The logic bench's case ``chop_recal`` (2 deg detector offset, then a RECAL write) passes with the fitted model at tt, and the planted fault ``cal_chop_sense`` fails six of its checks (logic runs). ``iq_error_mismatch`` on the extracted divider is not built yet.
   * - F4
     - The trim step falls steeply with the divider's output capacitance, so extracted wiring
       may leave the reach short of 6 deg, and only four codes were measured.
     - serious
     - Size the units on the extracted divider and measure every code at 4.90, 5.00 and
       5.10 GHz.
     - Not built yet: ``trim_step`` and ``trim_span`` come with the drawn divider and stand in
       ``signoff/pending``.
   * - F5
     - ``locked`` accepted 100 ppm over 20 cycles, so a loop slipping 0.64 ps a cycle passed.
     - serious
     - ``locked`` needs the frequency error within 10 ppm over at least 50 cycles and vctrl
       inside the window.
     - The unit test of a 50 ppm slip, which must read unlocked (``tests/test_measure.py``), and
       ``lock_tt`` (``loop`` bench). The whole loop at tt read locked 114 cycles after a 100 ps step, 2.75 ps peak to peak and +2.56 ppm over its last 50 cycles (loop run 23, schematic).
   * - F6
     - VCO points were read 48 to 64 ns after their operating point while the varactor slices'
       bias settled over about 100 ns, and Kvco was read only at the window centre.
     - moderate
     - Slice feeds cut from 46 to 12 kOhm, each point preset from its neighbour and read after
       its slow nodes settle, and a point whose early and late frequencies differ by more than
       0.2 MHz fails. Kvco is printed at both window ends.
     - ``vco`` bench and the fit's frequency table at every corner. Every point of the ``vco`` bench stays within 0.2 MHz at tt, ss and ff, after up to three reruns (VCO runs, schematic). Since the slices' follower and bias divider hang from the coil's centre tap (notes, varactor bias taken from the centre tap), 3 of 96 points rerun at tt where about 20 did, and the frequency follows a vctrl step within about 150 ns (loop runs 27 to 33, schematic).
   * - F7
     - The pump's up and down currents may differ by 6 to 10% near the window top at ss, and
       the idle node drifts from vctrl, which shows as static phase error (-17 ps at tt).
     - moderate
     - Pump switches doubled and the replica amplifier's tails tripled. The static error was
       split into its causes (notes, static phase error).
     - Rows of the project's own ``pump_mismatch``, ``pump_idle_offset`` and
       ``static_phase_offset`` at -40, 27 and 125 C at every corner (``pump`` and ``lockdet``
       benches). Mismatch at most 5.15, 3.92 and 6.90%, idle node at most 78.7 mV from vctrl and static offset -7.85 to +0.63 ps over the corners and temperatures (pump runs 16 and 17, lockdet runs 9 and 11). The static error splits into the up and down currents, the switch drive and the feedback edge (notes, static phase error). ``ref_spur`` is not built yet.
   * - F8
     - CI took 41 minutes with the loop bench at tt alone, mostly because the loop started at
       the clamp level with the slice bias still drifting.
     - moderate
     - The ``loop`` and ``settle`` benches start the phase step from the lock point with the
       oscillator's slow nodes preset to their settled values. The block fit is budgeted.
     - CI wall time and each bench's CPU in the README. The fit still takes 435 to 741 s of CPU a corner and the ``loop`` bench 2862 to 3213 s at tt (43 to 50 minutes of wall), so CI takes longer than 45 minutes (4549 s in the CI run of 0f343e7, 4224 s for 64f1b95, 4017 s for 55eb682). The benches use about 23,000 s of CPU, 48 minutes on 8 cores even without a gap, so their CPU must come down; running a bench's parts at once shortens a lone bench and not CI (runs, CI time). Both stand in ``signoff/pending`` with the attempts made.
   * - F9
     - The pump takes 100 to 130 ns to turn on, with the up source ahead of the sink, and kicks
       vctrl by about 0.45 V, which at ACQUIRE could trip the window flags.
     - moderate
     - The logic enables the pump with the bias and the clamp at the start of BIAS, so the kick
       falls inside the clamp's own start-up and the clamp's release is the only event at
       ACQUIRE (notes, pump enable under the clamp).
     - ``clamp_start`` at -40, 27 and 125 C at every corner (``pump`` bench), against BIAS of
       1.50 us, and the logic bench's cold starts. BIAS lasts 1.50 us against a clamp start of at most 0.986 us (ss, -40 C) and a VCO start-up of 193, 363 and 266 ns at tt, ss and ff (VCO runs), and the logic bench's start-up case waits for them (logic runs).

Review of the third landing
---------------------------

The landings of the logic, the fitted model and the corners were reviewed from the netlists, the
logic and its bench, the bench scripts and their run records. The findings taken up so far are
below. G8 and the revised plan's H1 and H3 are not built yet and stand in ``signoff/pending``.
G10 was taken up with the register sequences of the last review and has its row there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - CI took 4549 s of wall and about 23,000 s of CPU. The block fit ran twelve times, each
       with the whole VCO table and a start-up run that only two benches read, and the
       whole transistor deck's 80 ns start was simulated again in every pass.
     - serious
     - Each bench's fit measures what it reads: the ``settle`` and ``loop`` benches fit every
       band at the window centre, the lock band's two ends, the pump, the filter and the lag,
       with model files that leave the rest out. The VCO table is one transient a control that
       steps the band code with the tank running, start-up runs stop once their rule holds, the
       later chain passes and the locked run start from the first pass's end state, and the
       locked run is judged every four cycles (notes 820, 821 and 830 to 832). Benches that need
       the same fit shared it through a store keyed on the hash of its inputs, which J1 below
       removed again: every bench now measures the fit it reads.
     - The ``settle`` bench at tt: fit 162.5 s of CPU against 456 s, bench 1034 s against 1657 s,
       every row as before (fit run 21, schematic). The whole fit at tt 368 s against 430 s (model
       run 31). CI run of f2341ae: 2888 s of wall against 3348 s, the ``loop`` job 32.0 minutes,
       every row as before, each bench's CPU in the README. The fit and the faults are still over
       their budgets, so ``ci_time`` and ``fit_cpu`` stay in ``signoff/pending``. CI run of
       c5a4887: the ``logic`` bench 549 s of CPU with the shared fit against 944 s, the faults
       728 s of wall against 941 s.
   * - G2
     - The amplitude loop's margin was never measured. A set-point step of about 4% in band 0 at
       the window top, coil Q 12, rang at about 125 MHz with 70.8% overshoot at ff, 125 C and
       85.1% at tt, 27 C (VCO runs, amplitude step on the old compensation).
     - moderate
     - R14 cut from 20 to 5 kOhm and C14 raised from 0.8 to 3.2 pF, so the integrator dominates
       with its zero kept near 10 MHz. ctl is preset to a tap at 0.45 of vdd (R13 split into
       R13 and R15) until enable, so start-up no longer begins from the rail (note 842).
     - ``amp_step`` at every corner and both temperature ends: overshoot at most 10.5% (ff,
       -40 C, one 2 mV excess within 4 ns), settling at most 40 ns, modulation over the last
       40 ns at most 0.21% (VCO runs, amplitude step at 8ae25f3, schematic).
   * - G3
     - At ss, -40 C, 1.71 V the tail's reference branch ran out of headroom: with ctl at the
       supply the tail stopped at 5.43 mA with M5 in triode, where the amplitude loop asks for
       7.3 to 8.1 mA, so the swing followed the reference.
     - serious
     - M5 from 8 to 12 units and the tail's mirror pfets M6 to M9 as low-threshold devices. The
       ceiling at ss, -40 C, 1.71 V is now 8.82 mA with 0.457 V on M5's drain (note 840).
     - Scratch operating points of ``bias`` and ``vco_core`` with ctl at the supply (VCO runs).
       ``vco_temp_swing_min`` and ``vco_temp_swing_max`` at both temperature ends at every
       corner; ``stress`` from enable, ``device_stress`` at most 1.9123 V (VCO runs at 923b109,
       schematic).
   * - G4
     - The peak detector reads 0.09 to 0.16 V under the true peak, more when hot, so the swing
       rose about 15% from -40 to 125 C.
     - moderate
     - The set point's replica M22 runs at four times the detector's current density (one 2 um
       device at 40 uA) and the step above it is 0.14 of vdd. The swing now falls 2.9 to 4.3%
       from -40 to 125 C at each corner (note 841). Typical's swing is 2 to 6% lower than before.
     - ``vco_temp_swing_min`` at least 0.527 V and ``vco_temp_swing_max`` at most 0.657 V, 10%
       each way of typical's 0.5852 and 0.5969 V: 0.5355 V at the lowest (ss, 125 C) and
       0.6401 V at the highest (ff, -40 C), VCO runs at 4b98fa9, schematic. ``trim_step`` and
       ``trim_span`` at each corner's swing wait for the drawn divider (``signoff/pending``).
   * - G5
     - The pump's sink was a plain mirror, so down differed from up by 3 to 7% over the window
       and the idle node sat up to 78.7 mV from vctrl (ff, 125 C), with its charge on the
       switched nodes at the window ends.
     - serious
     - A replica branch, a seventh of the pump, and a matching amplifier with nfet and pfet
       input pairs hold the replica's node at vctrl and set seven of the sink's 21 units, so
       down equals up at the present vctrl. The up source's units are 32 um wide for room at the
       window top (note 850).
     - ``pump_mismatch`` 0.454 to 0.897% (3 to 7% before), ``static_phase_offset`` -15.21 to
       +0.67 ps and ``static_phase_offset_top`` -1.06 to +19.78 ps, met at every corner, three
       temperatures and both supply ends (pump run 21 and lock detector run 14, schematic).
       Not met: ``pump_idle_offset`` 15.56 to 29.14 mV against 10 mV, now the idle follower's
       own offset, and ``static_phase_offset_low`` -28.40 to -16.18 ps at 15 of 18 conditions.
       A follower at L 2 um met both (pump run 20, lock detector run 13) but its input gates on
       vctrl broke the loop filter's fit, so both rows stay in ``signoff/pending`` with the
       attempts.
   * - G6
     - ``lock_monitor`` counted misses in pairs of samples, so four misses starting on a
       rising-edge sample never raised ``lost``.
     - serious
     - Misses are counted one sample at a time, saturating at 4, and a good sample clears the
       count (notes, lock monitor pair count).
     - The lock monitor's Icarus bench, run by the ``logic`` bench: four misses raise ``lost`` at
       both alignments, three do not, and the drift rule's checks (10 checks, 0 failures, logic
       runs 11 and 12). On the old monitor it fails ``misses_4_rising``. The planted fault
       ``lock_miss_rule`` deletes the miss rule and fails 3 of its checks (logic run S7).
   * - G7
     - ``slow_slip`` and ``railed_short`` never locked, so they passed with the miss and drift
       rules deleted.
     - serious
     - Both cases lock 0.15 V under the supply with ``vc_high`` held low, then the model's
       oscillator steps down in RUN so that the band's top rail falls 0.4% or 0.1% short
       (notes, slip cases that never locked).
     - ``logic_bench``: 182 checks, 0 failures (logic run 12, model fitted at tt). ``locked``
       falls 33 and 69 reference cycles after the step, 7.5 cycles after the fourth miss, with
       ``lol``. With the miss rule deleted the two cases fail 5 checks (logic run S7). The drift
       rule is covered by the Icarus bench only.
   * - G9
     - ``phase_margin`` used the settled tuning slope without the oscillator's lag or the
       sampling delay.
     - moderate
     - The loop gain takes the fitted lag shares and a third-order Pade delay of half a
       reference period. With it the margin at ss was 42.61 deg, so the filter's own C2 went
       from 1.61 to 0.9 pF, and vctrl again carries about 1.6 pF with its loads (notes, phase
       margin with the tuning lag).
     - ``phase_margin`` 52.68, 48.55 and 52.61 deg and ``bandwidth`` 2.60, 2.89 and 2.29 MHz at
       tt, ss and ff, lock time 12.663 us (model runs 26 to 28, model fitted to the schematics);
       52.65, 48.42 and 52.59 deg in the CI run of f2341ae.
       A unit test checks the margin with and without the lag against hand-worked values. The
       model's own phase step overshoots 19.5, 20.0 and 23.6% where the loop gain gives 23.5,
       25.6 and 26.1%, so the row reads on the safe side. The planted fault ``filter_c2_side``
       gives 38.39 deg at tt (model run 29).
   * - H2
     - The faults ran after the spec rows and ``div2_iq.toml`` after ``pll.toml``, leaving no
       margin under 60 minutes.
     - serious
     - The whole transistor loop's rows are listed first, so its job starts first. CI starts
       every configuration at once.
     - CI run of f2341ae: the ``loop`` job ran 32.0 minutes from the start, the spec runs 1922 s
       and the faults 941 s, 2888 s of wall in all (README, run time). CI run of c5a4887, with
       fits shared between benches and the repaired VCO and pump: 3370 s of wall, spec runs
       2615 s with the ``loop`` job at 43.6 minutes, faults 728 s. The ``loop`` job and the faults
       are over their 40 and 10 minutes (``ci_time``).
   * - H4
     - In lock the idle node was already within about 8 mV of vctrl at tt; the charge that the
       model lacked came after a vctrl step, while the idle and source nodes recovered over
       several cycles, and the replica amplifier was 21.9 mV off at 0.35 V.
     - serious
     - The matching amplifier works over the whole window with its two pairs. The ``pump`` bench
       steps vctrl by 50 mV in lock and prints how long the idle and source nodes take to come
       within 5 mV (``pump_recovery``, at most 19.2 ns, three reference periods), and the fitted
       pump carries a charge that follows vctrl's change through one lag, fitted from the same
       run (note 852).
     - ``pump_recovery`` 9.1 to 15.5 ns at 17 of 18 conditions, 21.9 ns at ss, -40 C, 1.71 V
       (pump run 21 and the CI run of c5a4887, in ``signoff/pending``). ``model_agreement``
       24.97, 17.10 and 27.47% at tt, ss and ff against 29.45, 25.52 and 16.31% before, so met
       at ss only, and ``model_agreement_tt`` 24.97% against 29.75% (CI run of c5a4887, schematic
       and model fitted to it).
   * - H5
     - The fast hot crossing is ff, 125 C at 1.71 V, where the pump has its highest current
       with the least room at the window top, and the pump and lock detector rows were held
       at one supply.
     - serious
     - Every ``pump`` and ``lockdet`` row is held at 1.71 and 1.89 V as well as -40, 27 and
       125 C at every corner. ``make sweeps`` is not built yet.
     - Pump run 21 and lock detector run 14 (schematic): the worst idle offset is at ff, 125 C,
       1.71 V (29.14 mV); every lock detector case is right at all 18 conditions.

Review of the bench-cost and VCO-and-pump landings
--------------------------------------------------

The landings that cut the benches' cost, repaired the VCO's swing over temperature and matched the
pump were reviewed from the schematics, the benches, the logic and the run records. Each finding
below has its fix in the design and the run or test that covers it. Figures are from the
schematic unless a row says model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - A store of block fits keyed on a hash let later benches read another bench's fit, so the
       ``logic`` bench and both logic faults were judged on the ``model`` bench's fit, chosen by
       a race.
     - serious
     - The store and its reads are gone. Every bench measures the fit it reads in its own run
       folder, and the lock-band fit runs one start-up from enable for both of its tables. The
       logic faults point at the short RTL bench (J8).
     - ``model`` at tt on its own fit: lock time 12.663 us, phase margin 52.90 deg, calibration
       code 16, as before (model run 33, model fitted to the schematics). Fit runs 23 and 24.
       The fits' CPU is in ``fit_cpu`` in ``signoff/pending``.
   * - J2
     - The common-mode amplifier's tail M13 was a regular-threshold pfet on ``pbias``, under
       threshold, so the amplifier was starved. From enable the centre tap settled at 0.840 V at
       tt (0.866 at ss, 0.777 at ff) against its target near 1.0 V, while every bench was preset
       at 1.0 V.
     - serious
     - M13 is a pfet_01v8_lvt (W 30, L 0.5, 5 fingers), the inputs M14 and M15 are lvt at W 80,
       L 1, the sense divider takes one half of the centre tap with C16 across its upper leg.
       By hand and by an AC run with the loop cut, the loop crosses at 5.3 to 8.8 MHz with 74 to
       77 deg of phase margin at every corner and both temperature ends (note 860). Every preset
       of the VCO benches and of ``vco_settled_nodes`` comes from a run from enable (note 861).
     - Rows ``vco_ctap`` (-5.74, -4.74 and -8.67 mV at tt, ss and ff), ``vco_table_ctap`` (3.22,
       7.37 and -1.34 mV) and ``vco_temp_ctap`` (-7.56 to -2.46 mV at -40 and 125 C). VCO range,
       overlap, swing, amp_step and stress rows met again (VCO runs of the centre-tap work, rows
       14 to 26). The before and after table is in the VCO runs record. ``vco_reach_ss`` is still
       short (62.92 up and 60.12 MHz down against 70).
   * - J3
     - ``lock_det`` renewed ``phase_ok`` about 1 ns after the reference's rising edge, where
       ``refdiv2`` also toggles ``clk_cfg``, so the lock monitor sampled within about 1 ns of a
       change.
     - moderate
     - ``phase_ok`` is renewed by a kit flop on the inverted reference, half a reference period
       from each ``clk_cfg`` edge. The model's lock detector and reference divider take the
       cells' delays at tt (222 ps after the falling edge, 366 ps after the rising edge, lock
       detector run 17). The logic bench reads ``phase_ok`` on ``clk_cfg``'s edges.
     - Row ``lockdet_phase_ok_margin``, 2.960 to 3.070 ns at every condition (at least 2 ns; lock
       detector runs 22, 24 and 25). The known-answer test of the logic bench's miss count.
   * - J4
     - A RECAL that ended left ``code_valid`` low, so after trim_force, a RECAL and a loss of
       lock the relock ran a whole CAL again.
     - moderate
     - A RECAL that ends marks its code valid.
     - ``logic_rtl`` case ``recal_lol_relock``; it fails on the RTL before the fix and with the
       rule removed (RTL bench runs R3 and R5).
   * - J5
     - trim_force written in CAL made the search decide on codes it did not drive and freeze
       ``cal_fail`` with code 16 as valid.
     - moderate
     - trim_force aborts CAL and RECAL to RUN on the forced code and leaves the frozen code, its
       valid mark, ``cal_done`` and ``cal_fail`` as they were, with ``cal_abort`` set.
     - ``logic_rtl`` case ``trim_force_cal`` (RTL bench runs R3 and R6).
   * - J6
     - A RECAL cut short left ``cal_done`` and ``cal_fail`` low, so polling never ended, and the
       trim stepped back to the old code in one cycle.
     - moderate
     - Every exit from RECAL before its end raises ``cal_done`` and ``cal_abort`` (STATUS bit 6).
       The trim follows the calibration's code only in CAL and RECAL.
     - ``logic_rtl`` cases ``recal_cut_short``, ``lol_in_recal`` and ``enable_low_recal`` (RTL
       bench runs R3 and R7).
   * - J7
     - Under the clamp the matching amplifier was off and its replica node drifted 0.12 to
       0.23 V below vctrl. At the release vctrl rose by up to 109 mV with equal up and down
       pulses (pump run 22, ss, -40 C, 1.71 V).
     - moderate
     - The matching amplifier reads ``out`` and runs under the clamp, transmission gates hold
       the switch nodes at ``idle`` while clamped, and the clamp lets go in two steps, the
       follower's hold last through ``clamp_late``, an RC of a res_high_po and a MIM between two
       inverters, 1.98 to 4.26 ns behind ``clamp`` (notes 881 to 883).
     - Row ``pump_release_excursion``, 3.29 to 6.43 mV at every condition (at most 10 mV; pump
       runs 37, 39 and 40). ``pump_recovery`` is now met at every condition (9.1 to 15.5 ns).
   * - J8
     - The logic bench had no case for a RELOCK write, enable written low, a loss of lock on a
       window flag, a loss in CAL or RECAL, LOCKCFG, clearing ``lol`` or trim_force, and three
       rules could be deleted with every case passing.
     - moderate
     - ``logic_rtl``, a self-checking Icarus bench of ``pll_ctrl`` alone with 21 cases and 196
       checks, is its own sign-off bench and row. Both logic faults point at it and rerun in
       seconds.
     - Row ``logic_rtl`` (0 failures, RTL bench run R17). Eight rule-removal patches each fail
       it (runs R5 to R12). ``cal_chop_sense`` fails 12 checks and ``lock_miss_rule`` 19 (runs
       R13 and R14).
   * - J9
     - ``startup_ok`` and ``startup_b0_ok`` of the ``vco`` bench had no rows.
     - moderate
     - Rows ``vco_startup`` and ``vco_startup_b0`` at every corner.
     - ``vco`` at tt, ss and ff, both 1.
   * - J10
     - The unit test of ``amp_step``'s overshoot accepted anything over 40% on a case that
       reads 75.5%.
     - moderate
     - The case is checked within 2% of its known answer, and a second case reads 15.0%.
     - ``tests/test_amp_step.py``.
   * - J11
     - ``model_agreement`` compared the model with transistor runs that still drifted when the
       reference stepped (0.4 to -1.9 ps over seven cycles at tt).
     - serious
     - Both benches print the phase error's drift over the last four cycles before the step.
       The ``settle`` bench subtracts a twin run without the step when it drifts over 0.1 ps a
       cycle, and the model is compared less its own unstepped run. Both print the agreement of
       the phase-error response, and the model is also run on the tuning gain at the lock point
       (notes 870 and 871).
     - Rows ``settle_pre_step_drift`` and ``loop_pre_step_drift`` (at most 0.1 ps a cycle),
       ``settle_phase_agreement`` and ``loop_phase_agreement`` (at most 10%). At tt the phase
       responses agree within 2.72% of the step while ``model_error_pct`` reads 27.81 (loop run
       57, schematic and model). The repaired centre tap leaves the start's drift at -0.510 ps a
       cycle (loop run 56), so ``loop_pre_step_drift`` stands in ``signoff/pending``. With
       the reference placed at the phase detector's static offset the drift is -0.146 ps a cycle
       and the whole loop's phase responses agree within 8.95% (loop run 59, note 900).
   * - G10
     - An exit from CAL or RECAL in the cycle after ``cal_start`` was missed, so the calibration
       ran on and the trim walked during the relock.
     - moderate
     - The abort is taken from the state, and the trim follows the calibration's code only in
       CAL and RECAL. The chosen band also settles under the clamp before its release, so the
       release is the only event at ACQUIRE.
     - ``logic_rtl`` case ``recal_then_relock`` and the checks made over every case (RTL bench
       runs R3, R8 and R9).

Also noted and taken up: the pump bench no longer runs its enable and surge decks, which no row
read. The matching amplifier's triode at the window top at ss, -40 C, 1.71 V was read once (pump
run 35), with the recovery at 28.3 ns at 0.35 V and 15.5 ns at the top, the same as before the
release repair; no row reads the window ends yet.

Review of the refused centre-tap and logic repairs
--------------------------------------------------

The repairs of the centre tap, the fits and the logic were refused by CI three times, the last run
stopped at CI's 120-minute limit. The review timed landed main on a clean clone pinned to two
cores and read the benches for where their CPU goes. Each finding below has its fix and the run that
covers it. CPU figures are from the benches' own ``cpu_s`` on this project's machine (8 cores),
whose speed moved between sessions, so a before and after pair is only compared within one session.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The sign-off cost about 18,300 s of CPU, and a clean clone pinned to two cores took 134
       minutes, past CI's 120. A run that timed out printed nothing of its cause.
     - serious
     - ``.ci/run`` prints its cores, each phase's wall, the CPU of the whole run and a table of
       each bench's CPU from its ``cpu_s``, and stops the sign-off 105 minutes after the start
       with the runs still going, their wall, CPU and log tails, and fails. Each bench has
       ``minutes`` of about three times its quiet wall.
     - The CI run of 8298c3f on 6 cores (CI record run 19): 3010 s of wall and 15,619 s of CPU,
       with the table of each bench's CPU. The sign-off is over its 9,000 s, and the two-core run
       of the same commit (CI record run 20) was stopped by the guard at 105 minutes with the lock
       detector's runs still going and printed, so ``ci_time`` stands in
       ``signoff/pending``.
   * - K2
     - The planted faults reran long benches at every corner (the stress bench at nine
       conditions, the model's fit at three corners, the logic bench twice with its fit), about
       4,400 s.
     - serious
     - Both logic faults fail ``logic_rtl``, the Icarus bench of ``pll_ctrl`` alone. The filter
       fault fails ``filter_margin``, the fitted filter's largest phase margin from the
       ``filter`` bench (about 0.4 s a corner; the product reads 68.5 deg, the patched filter
       50.6 deg against 65.5). ``bank_drain_vdd`` fails ``device_stress`` on the cut stress bench
       (2.635 / 2.613 / 2.569 V at -40 / 27 / 125 C and tt against 1.95 V, VCO benches record).
     - The fault phase of the CI run of 8298c3f: 4 of 4 caught in 887 s of CPU, of which the
       stress bench 882 s, over the 500 s budget and listed under ``ci_time``.
   * - K3
     - Runs lasted longer than their rules need: stress cases judged from 100 ns, cold starts run
       to 21 us past lock and ``cal_done``, the settling run judged over 160 cycles, the model's
       VCO table measured as 48 dwells, every fit run again by each bench.
     - moderate
     - Each run stops on its own rule (stress and start-ups every 5 ns from 80 ns, cold starts at
       lock and ``cal_done``, the settling run at the lock window). The model's VCO table is the
       tank model 1/(2 pi f)^2 = A(vctrl) + sum of bit x D_bit through 20 measured points, with
       its largest residual printed (0.82 / 0.93 / 0.59 MHz at tt / ss / ff). The ``vco`` bench
       measures its inner controls in bands 0 and 15 and the lock bands. The lock-band fit
       measures band centres around the band nearest 5.0 GHz. The ``logic`` bench runs on the
       model's design values and fits nothing. Two cuts that weakened a judged run were tried
       and not kept (notes 935 and 980).
     - Before and after tables of every met row in the runs records of the VCO benches, the
       model and logic benches, the pump and lock detector benches and the loop benches, and
       the CI run of 8298c3f, in which every row met before is met. The cut VCO table missed
       ``vco_table_ctap`` at ss in the CI run of 24fa23a (20.07 mV) and reads 7.07 mV since a
       stepped run is cut wherever it skips a band (note 945).

Crossing corners
----------------

These faults were found in runs at crossings of the specification's ranges that the sign-off's
corners do not pair (slow transistors with low passives, enables driven one by one).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``div2_iq`` stops dividing at 125 C with low passives, and with typical passives at tt,
       1.71 V: hold-pair gm R 1.22 (note 205).
     - serious
     - Hold pairs W 20, track pairs W 12, gm R 1.64 or more.
     - ``divider_ratio``, ``divider_swing``; divider runs 11 to 13.
   * - L2
     - Enables driven one by one, as ``pll_top`` wires them: the divider's and detector's enable
       inverters reach 2.08 V (note 660).
     - moderate
     - 0.1 pF MIM on ``en`` in both cells.
     - ``device_stress``; stress runs 1 and 2.
