Control logic
=============

``pll_ctrl`` (``rtl/``) is the synthesisable SystemVerilog that starts the PLL, chooses its band,
declares lock and its loss, calibrates the I/Q trim and serves the register port. It runs on
``clk_cfg``, the reference divided by 2 (78.125 MHz), and needs no register write to reach lock
after ``rst_n`` rises. ``rst_n`` is asserted asynchronously and released on the second
``clk_cfg`` edge. The feedback clock ``fb`` is counted in its own clock domain.

The design is split into a few modules:

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``pll_ctrl``
     - Top level: reset synchronizer, input synchronizers and the registered outputs
   * - ``sequencer``
     - States, band search, acquisition, relock
   * - ``fb_counter``
     - Feedback counter in the ``fb`` domain and its Gray-code crossing into ``clk_cfg``
   * - ``lock_monitor``
     - ``phase_ok`` runs and misses, window flags and the cumulative count drift
   * - ``calibration``
     - Chopped binary search of the trim code, and the one-code tracking of RECAL
   * - ``reg_block``
     - Register port

Normal start-up
---------------

After reset the logic waits in IDLE for one cycle and enters BIAS, where it turns on the bias,
oscillator, dividers and pump together with the clamp, which holds ``vctrl`` at the window centre.
The pump stays on from here, so releasing the clamp is the only event at ACQUIRE.

BIAS lasts ``BIAS_CYCLES`` = 117 cycles (1.50 us, the start-up budget). It must outlast the slowest
start-up at any corner, and the start-ups run side by side from the same enable. The slowest is the
clamp, which brings ``vctrl`` from 0 V to within 10 mV of its level in 0.62, 0.87 and 0.42 us at
tt, ss and ff and in 0.99 us at ss and -40 C (``pump`` bench, schematic, with the bias cell and
the loop filter). The oscillator reaches its settled frequency 191 ns (tt) and 215 ns (ff) after
its enable, bias cell included (the fit's ``vco_startup``, schematic). Its ss figure has not been
measured yet. BIAS therefore has 0.51 us of margin over the clamp. The logic bench checks the BIAS
length against 0.99 us and the fitted start-up, and runs a case whose oscillator starts 0.99 us
after its enable.

While the clamp is on, the pump steers both of its sources into the idle branch, so it stays
biased but does not drive ``vctrl``. The clamp alone then sets ``vctrl`` for the band search, and
its release is the only event at ACQUIRE.

SEARCH chooses the band on counts of ``fb`` over 256 reference cycles (128 ``clk_cfg`` cycles),
each after 16 cycles of settling, so a count takes 1.84 us. At lock ``fb`` runs at the reference,
so the target count is 256, and one count is 3900 ppm. Band 0 is the fastest and band 15 the
slowest. Four binary decisions keep each bit of the band while the count is above 256, which
leaves the slowest band that is still fast. One more count of the target's other neighbour then
keeps whichever of the two counts is nearer 256, so the search takes 5 counts (9.2 us), or 4 when
even band 15 is fast. For example, with the target between band 5 (count 258.3) and band 6 (count
255.4), the decisions try bands 8, 4, 6 and 5, keep 5, count band 6 and keep it.

The last step can go back to the band counted before, so the band may change right after the last
count. The chosen band then settles under the clamp for another 16 cycles (205 ns) before ACQUIRE,
so that the clamp's release is the only event there.

ACQUIRE releases the clamp and declares lock after 256 reference cycles of ``phase_ok`` in a row.
``phase_ok`` is renewed once a reference cycle and ``clk_cfg`` is half the reference, so it is
sampled on both edges of ``clk_cfg``. ``clk_cfg`` toggles on the reference's rising edge, and the
lock detector renews ``phase_ok`` from a flop clocked on the falling edge, so each change comes
about half a reference period (3.2 ns) from the nearer ``clk_cfg`` edge and every edge takes one
renewal. The ``clk_cfg`` edge at a rising reference edge therefore takes the phase comparison of
the cycle before. At tt the schematic gives ``clk_cfg`` 366 ps after the rising edge and
``phase_ok`` 222 ps after the falling edge, 3.04 ns from the nearer ``clk_cfg`` edge, and the
model uses the same two delays (pump and lock detector runs record, lock detector run 17).

The window flags move no band before the timeout of 313 cycles (4 us), because the first pump
pulses after the release can push ``vctrl`` past a window end while the band is right. At the
timeout a flag chooses the direction of one band step (``vc_high`` steps to the faster band,
``vc_low`` to the slower), and the timer starts once more. A second timeout raises ``lol``.

Lock is also held off while either flag is high. A loop can settle with ``vctrl`` outside the
window, and RUN would drop such a lock at once and relock into the same band, so the lock waits
and the timeout steps the band instead. A flag raised for a moment by the release has fallen long
before the 256 cycles are up.

The first lock after reset runs CAL, and ``locked`` is already high while it runs. CAL ends in RUN
with the code frozen and the detector's XOR core off (``en_det`` low).

.. list-table:: States
   :header-rows: 1

   * - Code
     - State
     - Outputs
     - Leaves when
   * - 5
     - IDLE
     - everything off
     - ``enable`` is set (the reset value)
   * - 0
     - BIAS
     - bias, oscillator, dividers and pump on, clamp on
     - 117 cycles have passed; to ACQUIRE directly when ``band_force`` is set
   * - 1
     - SEARCH
     - as BIAS, band under test
     - 5 counts (4 when band 15 is still fast) and 16 cycles for the chosen band
   * - 2
     - ACQUIRE
     - clamp off
     - 256 reference cycles of ``phase_ok`` with both window flags low (to CAL, or to RUN once a
       code is frozen), or a second timeout (``lol``)
   * - 3
     - CAL
     - ``en_det``, ``det_chop``, ``cmp_az`` and ``cmp_clk`` driven by the calibration
     - done or failed (to RUN), ``trim_force`` (to RUN), or loss of lock
   * - 4
     - RUN
     - trim code frozen, ``en_det`` low
     - loss of lock, a RECAL write (to RECAL) or a RELOCK write (to BIAS)
   * - 6
     - RECAL
     - as CAL, one code step at a time
     - done or failed (to RUN), ``trim_force`` (to RUN), or loss of lock

Loss of lock and relock
-----------------------

While ``locked`` is high (CAL, RUN, RECAL) the logic watches for 4 missed ``phase_ok`` in a row,
either window flag, and a cumulative count drift of at least 2. Each of these raises ``lol``
(sticky) and drops ``locked``.

``lock_monitor`` takes ``phase_ok`` on both ``clk_cfg`` edges, one sample a reference cycle, and
each rising edge hands it the falling-edge sample and its own, the older first. It counts misses
one sample at a time in that order, saturating at 4, and a good sample clears the count. A run is
flagged when the count reaches 4 on either sample of the pair, so it makes no difference which
edge the run starts on. For example, misses on the rising-edge sample of cycle n, on both samples
of cycle n+1 and on the falling-edge sample of cycle n+2 count 1, 2, 3 and 4, and lock is dropped
although the rising-edge sample of n+2 is good again. The flag is a flop, and ``locked`` falls
about 8 reference cycles after the fourth miss (synchronizers, flag and sequencer).

The drift is counted in windows of 256 ``clk_cfg`` cycles (512 reference cycles) from the rise of
``locked``. At the end of each window its feedback count less 512 is added to a signed sum, and
lock is lost once the sum reaches the tolerance either way (LOCKCFG 3:0, reset 2). A slip too slow
to show in one window therefore still builds up: one extra count holds lock, and a second extra
count in any later window drops it. A steady slip at any rate leaves the lock detector's window
long before it has slipped 2 counts, so the miss rule normally acts first, and the drift rule is
the backstop for a slip that ``phase_ok`` does not see.

With ``auto_relock`` set (its reset value), and on a RELOCK write, the logic goes back through BIAS,
so that the clamp can settle from wherever ``vctrl`` was left, and then runs SEARCH and ACQUIRE.
Once a code is frozen by CAL or RECAL, the relock returns straight to RUN with that code. CAL runs
only on the first lock that finds no frozen code and on a RECAL write, because the specification
freezes the code until a register write recalibrates. A RELOCK write is not a loss of lock and
leaves ``lol`` alone. Without ``auto_relock`` the logic stays where it is after ``lol``
until a RELOCK write.

The reference also clocks the logic, so a stopped reference stops the logic too. Loss of lock is
then seen within a few cycles of the reference's return.

I/Q calibration
---------------

The detector's XOR and the comparator have random offsets of a few degrees, more than the
0.5 deg that the I/Q budget allows. CAL therefore searches twice. It first auto-zeroes the
comparator (``cmp_az`` high for 16 cycles with ``cmp_clk`` low), then runs a 5-bit binary search
of ``trim`` with ``det_chop`` low. A second search follows with ``det_chop`` high, which inverts the
detector's Q input, and with the comparator's sense inverted in the logic, so that one search rule
serves both. An offset moves the two crossings apart by the same amount in opposite directions, so
their mean is free of it. The frozen code is ``(c1 + c2 + 1) / 2`` rounded down, where ``c1`` and
``c2`` are the last codes below each crossing.

The chop is not built yet: ``iq_detector`` has no chop input and ``pll_top`` no ``det_chop`` port,
so on the circuits as drawn the second search runs the wrong way and CAL fails, setting
``cal_fail`` and returning the trim to code 16.

Each decision waits 16 cycles (205 ns) after a code change for the detector's averager, strobes
``cmp_clk`` for one cycle, and reads ``cmp_out`` through a synchronizer 4 cycles later. The
averager's slower pole is about 23 to 26 ns, so 16 cycles leave well under 0.1% of a code step
(1.25 mV at the detector) against a comparator that resolves a few microvolts. With 8 cycles a
crossing that fell near a code was read on the wrong side (notes, calibration settling). A full
calibration takes about 4.3 us. Each search ends by deciding again at its code and the code above, which must disagree. A
search that ends at code 0 or 31, or whose final pair does not flip, sets ``cal_fail``. The code
then returns to 16 and the logic goes on to RUN, because the clocks are still locked.

The search rule needs to know which way the comparator turns as the code rises. ``cmp_out`` is
high for a positive detector output, and the fit at tt gives a detector gain of +2.8 mV/deg and a
trim slope of -0.43 deg per code, so the comparator is high below the crossing. ``TRIM_INVERT``
(set) says so. It belongs to the circuits, not to a corner, and must change only if the trim or
the detector is rewired.

RECAL runs while the clocks are in use, so it never jumps. It is started by a RECAL write in RUN
while locked with ``trim_force`` clear, and a RECAL write at any other time is ignored. It starts from the frozen code and
steps one code per decision towards the crossing with ``det_chop`` low, then with ``det_chop``
high towards the other crossing, and finally walks one code at a time to their mean. A crossing
past either end sets ``cal_fail`` and walks back to the old code. With a detector offset of 2 deg
and a trim step of 0.45 deg the walk reaches about 4 codes either side of the final code, which
is 2 deg of live I/Q error while RECAL runs.

Calibration cut short
---------------------

Every way out of CAL or RECAL other than its end aborts the calibration: a loss of lock, a RELOCK
write, ``enable`` written low and ``trim_force`` set. The abort is taken from the state, so it
also works in the cycle just after the calibration was started, when the calibration is not busy
yet. The trim follows the calibration's code only while the state is CAL or RECAL. In every other
state it is the frozen code, or the TRIM register's with ``trim_force``, and the calibration holds
the frozen code while it is idle, so that a RECAL starts without a step.

A calibration cut short leaves the frozen code and its valid mark as they were and sets
``cal_abort`` (STATUS bit 6). A CAL cut short leaves ``cal_done`` and ``cal_fail`` low, and the
next lock runs CAL again. A RECAL cut short raises ``cal_done`` again, so software polling it sees
the end, and leaves ``cal_fail`` as it was, because that flag still belongs to the frozen code in
use. Software that starts a RECAL therefore waits for ``cal_done`` and then reads ``cal_abort`` to
see whether the new code was taken. ``cal_abort`` is cleared when CAL or RECAL starts.

The trim returns to the frozen code in the cycle after the exit, which can be a step of a few codes
after RECAL has walked away from it. Each exit relocks through BIAS, turns the PLL off or forces
the code, so the clocks are not in use at that moment.

For example, software that sets ``trim_force`` as soon as it sees ``locked``, which rises at CAL's
entry about 4.3 us before ``cal_done``, cuts CAL short. The clocks stay locked on the forced code in
RUN with ``cal_done`` low and ``cal_abort`` set. Clearing ``trim_force`` then gives the trim the
frozen code (16 after reset), and the next relock runs CAL because no code was frozen.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk_cfg``
     - in
     - Logic clock, the reference divided by 2
   * - ``rst_n``
     - in
     - Reset, active low
   * - ``fb``
     - in
     - Feedback clock, up to 180 MHz during the search
   * - ``phase_ok``
     - in
     - Lock detector output, renewed on each falling edge of the reference
   * - ``vc_low``, ``vc_high``
     - in
     - Window flags of ``vctrl``
   * - ``cmp_out``
     - in
     - Comparator decision, high when the averaged detector output is positive
   * - ``reg_we``, ``reg_addr[2:0]``, ``reg_wdata[7:0]``
     - in
     - Register port, synchronous to ``clk_cfg``
   * - ``reg_rdata[7:0]``
     - out
     - Register addressed one cycle earlier
   * - ``band[3:0]``, ``trim[4:0]``
     - out
     - Band and trim code
   * - ``en_bias``, ``en_vco``, ``en_div``, ``en_cp``
     - out
     - Enables, all high from BIAS on
   * - ``clamp``
     - out
     - Holds ``vctrl`` at the window centre in BIAS and SEARCH
   * - ``en_det``, ``det_chop``
     - out
     - Detector XOR core enable and input chop, used in CAL and RECAL only; ``det_chop`` drives
       nothing yet
   * - ``cmp_clk``, ``cmp_az``
     - out
     - Comparator strobe and auto-zero
   * - ``locked``, ``lol``, ``cal_done``, ``cal_fail``
     - out
     - Status, as in STATUS
   * - ``state[2:0]``
     - out
     - State code

Every output comes from a flop, one ``clk_cfg`` cycle after the state that sets it.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Addr
     - Register
     - Bits
   * - 0
     - CTRL
     - 0 ``enable`` (reset 1), 1 ``recal`` (write 1 to start, reads 0), 2 ``relock`` (write 1 to
       start, reads 0), 3 ``auto_relock`` (reset 1), 4 ``band_force``, 5 ``trim_force``
   * - 1
     - STATUS
     - 0 ``locked``, 1 ``lol`` (sticky, write 1 to clear), 2 ``cal_done``, 3 ``cal_fail``,
       4 ``vc_low``, 5 ``vc_high``, 6 ``cal_abort`` (the last CAL or RECAL was cut short)
   * - 2
     - BAND
     - Reads the band in use. A write sets the forced band (reset 8)
   * - 3
     - TRIM
     - Reads the code in use. A write sets the forced code (reset 16)
   * - 4
     - LOCKCFG
     - 7:4 run length, lock after 16 x (value + 1) reference cycles of ``phase_ok`` (reset 15,
       256 cycles), 3:0 count tolerance, loss of lock at a drift of this many counts, 0 turning
       the drift check off (reset 2)
   * - 5
     - COUNT
     - Signed, the last search count less 256, or the cumulative drift while locked
   * - 6
     - STATE
     - 2:0 state code

STATUS has no room for the state beside its seven flags, so the state reads at address 6.

With ``band_force`` set the band is the BAND register's at once, SEARCH is skipped and ACQUIRE
takes no band step. With ``trim_force`` set the code is the TRIM register's at once, CAL and
RECAL are skipped, and setting it during either cuts it short. Clearing ``trim_force`` returns to
the frozen code.

Simulation model
----------------

``model/pll_ctrl.spice`` holds ``pll_ctrl_model``, which runs the logic through ngspice's d_cosim
with the Verilator library ``build/cosim/pll_ctrl.so`` (``make cosim``). Its pins are analog at
0 and ``supply`` (default ``fit_vdd``), through bridges with picosecond delays. The including deck
defines the library's absolute path as ``.param pll_ctrl_library="..."``; ngspice stops with a
formula error when it is missing. The library is built by ``vlnggen`` from ``rtl/cosim/pll_ctrl.v``,
which gathers the inputs into one vector and the outputs into a 32-bit vector and a 1-bit one,
because ngspice's Verilator shim reads each port through an ``int``. Verilator lists the 1-bit
vector first, and the ``cosim`` rule checks that order in the generated ``outputs.h``.

``make -C rtl lint`` runs Verilator's lint with every warning on, ``make -C rtl synth`` maps the
design with Yosys and fails on any latch, and ``make -C rtl reset`` runs the Icarus reset test.

Verification
------------

The ``logic`` bench (``benches/logic.py``) first runs the reset test in Icarus. Every output bit
must be 0 or 1 from the first assertion of ``rst_n`` on, through a start-up, a RECAL write and a
second reset asserted between clock edges. It prints ``unknown_outputs``.

It then runs the unit bench of ``lock_monitor`` in Icarus (``rtl/tb/lock_monitor_tb.sv``, also
``make -C rtl unit``), which prints one line a check and a summary. The bench changes ``phase_ok``
a quarter period after each ``clk_cfg`` edge, so exactly one edge takes each value, and drives
``fb_count`` at two counts a cycle with extra counts where a check needs them.

.. list-table::
   :header-rows: 1

   * - Check
     - Stimulus and expected result
   * - ``misses_4_rising``, ``misses_4_falling``
     - 4 misses in a row starting on a rising-edge sample, and on a falling-edge sample, raise ``lost``
   * - ``misses_3_rising``, ``misses_3_falling``
     - 3 misses in a row at either alignment leave ``lost`` low
   * - ``misses_5_rising``
     - 5 misses raise ``lost``
   * - ``drift_plus_1``, ``drift_minus_1``
     - one extra or one missing count in a window, then three windows without, leave ``lost`` low
       with the drift at +1 or -1
   * - ``drift_plus_2``, ``drift_minus_2``
     - a second count of the same sign three windows later raises ``lost``
   * - ``drift_plus_2_one_window``
     - two extra counts in one window raise ``lost``

Its checks and failures count in the bench's ``checks`` and ``failures``, named
``lock_monitor.NAME``. A unit bench that does not compile, run or print a summary that agrees
with its check lines counts as the failed check ``lock_monitor.run``.

It then fits the behavioural model at tt and runs each case below through
``benches/model_closed.sp``, with the logic closing its loops around the model. Every check that
fails is named on stderr, and the bench prints ``failures``, ``cases`` and ``checks``. Some checks
apply to every case that gets that far. ``locked`` may only be high while the phase error at each
reference edge stays inside the lock detector's window (``fit_lock_sample`` less
``fit_pfd_reset``), allowing 20 reference cycles for the reaction to a loss. The search must keep
the band whose count at the clamp level is nearest 256, or its neighbour when the two are within
2 counts. A frozen code must lie within 1 code of the fitted zero error code.

.. list-table::
   :header-rows: 1

   * - Rule
     - Case
   * - Cold start at the reference's nominal and both 2% ends: the state sequence, BIAS length,
       pump on under the clamp from BIAS, at most 6 counts, the band, lock within 20 us, CAL and
       the frozen code in RUN with the detector off
     - ``cold_nominal``, ``cold_fast``, ``cold_slow``
   * - ACQUIRE ignores the window flags until its timeout, with the clamp released at four
       feedback phases a quarter period apart (the band forced through BIAS and released in
       ACQUIRE, the reference stepped just before the release), each locking in its band. The
       bench prints the phase at the release and any flag raised before lock
     - ``acquire_0``, ``acquire_90``, ``acquire_180``, ``acquire_270``, and the cold starts
   * - At the timeout the flag at the window end steps the band once towards the target (the band
       forced two bands slower or faster than the best one through BIAS and released in ACQUIRE).
       The stepped band then locks with both flags low when the fitted table lets it reach the
       target between the flags, and otherwise ``lol`` rises at the second timeout with no lock
     - ``timeout_slow_band``, ``timeout_fast_band``
   * - BIAS outlasts the start-up, with the oscillator starting 0.99 us after its enable, and the
       search still finds the band
     - ``bias_startup``
   * - Loss of lock on a half-cycle reference phase jump and on a reference stopped for 1 us, each
       relocking through BIAS, SEARCH and ACQUIRE to RUN with the trim code kept and CAL not
       entered
     - ``relock_jump``, ``relock_stop``
   * - Loss of lock in RUN on the miss rule: locked near the top rail, the model's oscillator
       then steps down so that the band's rail falls 0.4% short of the target. ``locked`` must
       fall, with ``lol`` rising within 3 ``clk_cfg`` cycles, within 12 reference cycles of the
       fourth missed ``phase_ok`` in a row as read on the ``clk_cfg`` edges, with both window
       flags low while locked. The relock
       through BIAS and ACQUIRE must never read the slipping loop as locked
     - ``railed_short``
   * - As ``railed_short`` with the rail 0.1% short, a slip of 6.4 ps a reference cycle at the rail,
       and without ``auto_relock``, so the logic stays unlocked in RUN
     - ``slow_slip``
   * - Calibration that cannot succeed (12 deg of I/Q error) sets ``cal_fail`` and ``cal_done``,
       freezes code 16, and the clocks stay locked
     - ``cal_fail``
   * - A 2 deg detector offset is removed by the chopped search, and a RECAL write walks the live
       code with no step over one code
     - ``chop_recal``
   * - ``band_force`` and ``trim_force``, with BAND, TRIM, LOCKCFG and STATE read back
     - ``force``
   * - Reset in the middle of CAL: every output at its reset value, then a full restart with a
       passing calibration
     - ``reset_cal``

The railed and slipping cases force the best band with ``trim_force`` set, and scale the
oscillator so that the loop locks 0.15 V under the supply, where the pump still has most of its
current. ``vc_high``'s threshold is moved above the supply in these two cases, so the flag stays
low and neither the lock nor its loss can come from it. At 6 us, in RUN, the model's oscillator
scale steps down, as an oscillator drifting over temperature would, so far that the band's top
rail (``fit_vdd`` less 5 mV) falls short of the target by the stated amount (-0.845% and -0.547%
at tt). The reference is left alone. The step (``scale_step`` at ``scale_at`` in the model) is a
tanh of 1 ns, and the oscillator's phase stays continuous through it. The loop rails and slips,
and the miss rule drops lock.

In ``railed_short`` the logic then relocks through BIAS and ACQUIRE into the same band, where only
the run of ``phase_ok`` can refuse the lock. By hand, a run of good cycles lasts about 66 cycles at
0.4% (the window's 1.70 ns at 25.6 ps a cycle). ``slow_slip`` runs without ``auto_relock`` and
stays in RUN, because with ``vc_high`` held low a slip of 0.1% would give runs of about 265 good
cycles, enough to declare lock for a moment. In the product ``vc_high`` holds such a lock off.
Either way the slip runs on to the end. Each case checks its own set-up from ``vctrl`` before the
step, which must lie within 50 mV of the lock level, and from the feedback's measured frequency
over its last 2 us, which must be within a factor of 2 of the shortfall.

No model case reaches the drift rule. A slip crosses the lock detector's window (0.85 ns either
way at tt) in at most 265 cycles at 0.1%, long before 2 counts have slipped (about 2000 cycles),
so the miss rule acts first. The unit bench covers the drift rule.

The cases other than the cold starts and ``bias_startup`` force the band just after reset to skip
the 9.2 us search. Under the clamp the feedback runs freely at its band's
frequency, so its phase at the release is set by the time since the enable. The acquisition cases
therefore step the reference by a quarter period each just before the release, and the bench
prints the phase that results.

RTL bench
---------

The ``logic_rtl`` bench (``benches/logic_rtl.py``) runs ``pll_ctrl`` alone in Icarus
(``rtl/tb/pll_ctrl_tb.sv``) around a behavioural loop written in the testbench, and takes about
5 s of CPU. The reference runs at 156.25 MHz and ``clk_cfg`` toggles 10 ps after its rising edge.
Under the clamp ``fb`` runs at its band's frequency, 1.2% a band apart, with band 5 counting 257
and band 6 counting 254 in a window, so the search ends on band 5 by going back to the band it
counted before. Once the clamp is released in band 4, 5 or 6, the loop locks after 40 reference
cycles: ``fb`` follows the reference and ``phase_ok`` goes high. ``phase_ok`` is renewed 300 to
475 ps after each falling edge of the reference, as the lock detector renews it. The detector and
comparator are a sign in trim codes, with zero error at code 21.4 and an offset of 1.5 codes,
and ``det_chop`` inverts the error but not the offset. CAL therefore finds crossings at 22.9 and
19.9 and freezes code 21. The cases that run RECAL move the zero error to 24.4 first, so that the
live code walks.

Every case starts from a reset, and every wait is bounded in ``clk_cfg`` cycles. A case that runs
out of cycles fails its remaining checks and its ``completed`` check. Four checks are made over
every case:

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - ``trim_held``
     - The trim moves only in CAL or RECAL, in the cycle after them, or within 2 cycles of a CTRL or
       TRIM write
   * - ``calibration_idle``
     - ``en_det``, ``det_chop``, ``cmp_az`` and ``cmp_clk`` are low from the second cycle after CAL
       or RECAL on
   * - ``band_settled``
     - No release of the clamp into ACQUIRE comes within 8 cycles of a band change
   * - ``recal_steps``
     - No trim step in RECAL is over one code

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus and expected result
   * - ``cold_start``
     - Start-up through BIAS, SEARCH, ACQUIRE and CAL to RUN, band 5, code 21, STATUS 0x05
   * - ``relock_write``
     - A RELOCK write in RUN goes through BIAS, SEARCH and ACQUIRE to RUN with the code kept, no CAL
       and ``lol`` low
   * - ``enable_low_bias``, ``_search``, ``_acquire``, ``_cal``, ``_run``, ``_recal``
     - ``enable`` written low in that state: IDLE with every enable, the clamp and the calibration's
       outputs low, ``locked`` low and the frozen code on the trim. ``cal_abort`` is set only after
       CAL or RECAL, and after RECAL ``cal_done`` is high. Enabled again, the logic locks, and
       calibrates only when no code was frozen
   * - ``lol_window_flag``
     - ``vc_high`` raised in RUN drops ``locked`` within 6 cycles with ``lol``, and the relock
       returns to RUN with the code kept
   * - ``lol_in_cal``
     - A loss of lock in CAL aborts it with ``cal_abort`` set and ``cal_done`` low, the trim is 16
       during the relock, and the relock runs CAL again to code 21
   * - ``lol_in_recal``
     - A loss of lock in RECAL once the live code has moved: ``cal_done`` and ``cal_abort`` high,
       ``cal_fail`` low, the frozen code on the trim, and the relock straight to RUN
   * - ``lockcfg``
     - LOCKCFG written 0x70 and read back, lock 168 to 192 reference cycles after the release (a run
       of 128 and the loop's 40), then 0xf2 written and read back
   * - ``lol_clear``
     - ``lol`` stays set through the relock, survives a STATUS write of 0 and is cleared by a write of
       bit 1
   * - ``trim_force_cal``
     - ``trim_force`` set in CAL: RUN, locked, on the forced code at once, with ``cal_done`` and
       ``cal_fail`` low and ``cal_abort`` set. Cleared in RUN, the trim returns to 16, and the next
       relock runs CAL
   * - ``recal_lol_relock``
     - ``trim_force`` through the first lock (no CAL), cleared, then RECAL to code 21, then a loss of
       lock: the relock goes straight to RUN with ``cal_done`` high throughout
   * - ``recal_cut_short``
     - A RELOCK write in RECAL once the live code has moved: ``cal_done`` and ``cal_abort`` high,
       ``cal_fail`` low, the frozen code on the trim, and the relock straight to RUN
   * - ``recal_then_relock``
     - RECAL and RELOCK written in consecutive cycles: RECAL is entered, the calibration stops, and
       the relock returns to RUN with the code kept
   * - ``misses_3_rising``, ``misses_3_falling``, ``misses_4_rising``, ``misses_4_falling``
     - 3 and 4 ``phase_ok`` renewals missed in RUN, the first sampled on a rising or a falling
       ``clk_cfg`` edge. Three keep lock, and four drop it with ``lol`` within 24 cycles and relock

The bench prints a line at each case's start, one line a check and a summary. Its reader needs
every case once and in order, every check inside its case and a summary that agrees with the
check lines, and it prints ``failures``, ``checks``, ``cases`` and ``cpu_s``. A bench that does not
compile, crashes, runs past 120 s or prints anything it cannot read prints ``failures = 1`` and
exits with an error. The row ``logic_rtl`` holds ``failures`` to 0 at tt, and the planted faults
``cal_chop_sense`` and ``lock_miss_rule`` are judged on it. Patches in
``tests/cases/logic_rtl_rules/`` remove one rule each from a copy of the logic, and each fails the
bench (logic runs record). ``make -C rtl sequences`` runs the same testbench by hand.

What was run
------------

The Icarus reset test, the lock monitor's unit bench, the RTL bench, Verilator's lint and the
Yosys latch check pass on the RTL as committed. The RTL bench passes all 196 checks of its 21
cases in about 5 s of CPU. On the RTL before the sequences of the section on the calibration cut
short it failed 30 checks, and each of the eight rule patches and both planted faults fail it on a
copy of the tree (logic runs record, runs R3 and R5 to R15).

The ``logic`` bench ran at tt in the work tree on the same RTL, with its own fit at tt on the block
schematics: no unknown output, and all 18 cases and 182 checks passed, 10 of them the unit bench's.
Lock from reset came at 12.55 to 12.97 us over the reference's nominal and 2% ends, which includes
the band's 205 ns of settling, and CAL took 4.2 to 4.4 us more. In the slip cases lock fell 33 and
71 reference cycles after the oscillator's step, 6.6 and 7.5 cycles after the fourth missed
``phase_ok``. The bench took 1556 CPU seconds, of which the fit took 739, and 17 minutes of wall
time on a loaded machine (logic runs record, run 16).

After main was merged, with the model's new lock detector and reference divider timing, the bench
was stopped by its 30 minute time-out on a heavily loaded machine after 12 of its 18 cases, every
one of them passing. The other six then passed their 49 checks on the same fit in a separate run
(logic runs record, run 17 and scratch run S8), so the merged tree has no full bench run yet. In
the slip cases lock fell 6.1 reference cycles after the fourth missed ``phase_ok`` as the lock
monitor samples it.

With the miss rule deleted from a copy of the logic the unit bench failed its three checks of 4
and 5 misses, and the two slip cases alone on the same fit failed 5 checks, both with the reference
step and with the oscillator's step. Both planted faults are now judged on the RTL bench, which
the calibration sense fault fails in 12 checks and the miss rule fault in 19. Earlier runs on
stand-in fits, and their set-ups, are in the logic runs record. The VCO's start-up at ss has not
been measured yet, so BIAS is judged against the clamp's 0.99 us and the start-up fitted at tt.
